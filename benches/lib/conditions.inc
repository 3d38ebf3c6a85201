* ----------------------------------------------------------------------------
* conditions.inc  bench conditions shared by every deck
* ----------------------------------------------------------------------------

.param vcm   = 1.2
.param vrefh = 1.235
.param vrefl = 1.165
.param ibias = 20u
.param cload = 250f
