N-tap ring of the R8 band too close to the resistors
====================================================

The first drawing of the R8 band put its n-tap ring at the same distance
from the res_high_po_0p35 units as the p-tap ring of the R4 band. Magic
reported four distances under 0.525 um from the precision resistor to N+
diffusion (rpm.3 + rpm.6 + nsd.5a), on all four sides of the ring. A p-tap
ring has no such rule, which is why the R4 band passed.

The n-tap ring of a band now stands 0.4 um further out on every side, and
the R4 band and everything above it moved up by the same amount.
