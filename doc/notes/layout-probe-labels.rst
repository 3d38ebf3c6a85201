Inner net labels under a layout fault
=====================================

The first labels of the inner nets were the schematic's names (TAIL, FS).
While LVS matches, the extracted nets take the schematic's flattened names
(xpair_tail, xfb_fs) whatever the labels say, and a probe such as
v(xcore.xpair.tail) is rewritten to that name. Once a layout fault breaks the
match, the nets keep the label texts instead (tail, fs), and the same probe
names no node. A label with the hierarchical name (xpair/TAIL) does not help:
Magic takes the slash for a path into a subcell and drops it, and the net is
named from its place.

The inner nets are now labelled with the flattened names themselves
(xpair_TAIL, xfb_FS and so on), and a bench of the models configuration read
v(xcore.xpair.tail), v(xcore.src), v(xcore.xfb.fs), v(xcore.xfb.ft),
v(xcore.xfb.fbb), v(xcore.xfb.rp) and v(xcore.xfb.vbf) both on the matching
extraction and under a layout fault.
