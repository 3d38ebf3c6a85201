Loop gain of the model bench read from the wrong plot
=====================================================

The first loop deck of the model bench solved two operating points to set
the trim code, then ran the two .ac injections and combined them as
ac1.v(fbo) and ac2.i(vbreak), as the loop bench does. The fitted t0 came
out as 1.12 against 2.16 from the loop bench at the same code. ngspice had
numbered the two .ac plots ac2 and ac3 after the operating points, so the
voltage run was paired with nothing sensible.

Each injection now writes its own table straight after its run, and the
bench combines the two tables in Python with Tian's formula, which has a
test of its own against a loaded amplifier with a known return ratio.
