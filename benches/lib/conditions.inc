* ----------------------------------------------------------------------------
* conditions.inc  bench conditions shared by every deck
* ----------------------------------------------------------------------------

.param vcm   = 1.2
.param vrefh = 1.27
.param vrefl = 1.13
.param ibias = 20u
.param cload = 250f
