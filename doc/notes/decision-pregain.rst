Latch offset through a strong tail
==================================

The first sizing used a strong tail (W/L 8/0.15) under a 32 um2 input pair.
Twenty seeds at tt gave an offset sigma of 3.6 mV, against 0.9 mV expected
from the pair alone.

With the strong tail the pair ran at a large overdrive, so it gained only
about 1.3 before the cross-coupled NMOS turned on. A 10 mV shift on the gate
of one latch NMOS moved the input offset by 7.4 mV, and the 1 um2 latch
devices dominated the spread.

The tail is now W/L 2/1 and the input devices are 64 um2 (W/L 64/1), which
keeps the pair near weak inversion. The same 10 mV latch shift now moves the
offset by 0.9 to 1.5 mV over the corners, with 4 um x 0.5 um latch
devices, and the 3 sigma offset is 1.5 to 1.7 mV over seeds 1 to 20. The
decision delay at 0.2 mV grew from 0.9 ns to 3.7 to 4.2 ns.
