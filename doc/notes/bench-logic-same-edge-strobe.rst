COMP_CLK rising with the code unseen by the spacing check
=========================================================

In the first run of the logic fault, where COMP_CLK rises at the clock edge
that sets the trial code, the codes came out wrong but only a few COMP_CLK
rises were reported as too close to a code change. COMP_CLK and code bits
D4 to D0 leave d_cosim at the same instant through bridges of equal delay,
so their crossings had the same time, and a change was only counted when it
came strictly before the rise. Only D5, which passes the extra inverter and
lands 100 ps later, was ever seen.

The check now counts a code change up to 1 ns after a COMP_CLK rise as one
before it, with a negative spacing. The same faulty run reports every rise
after the first in each search, and the clean design still spaces each rise
99.9 ns or more from the last code change.
