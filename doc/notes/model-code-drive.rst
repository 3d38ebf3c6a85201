Trim code left at zero in a model deck
======================================

A first model deck set the trim code with alter vcode4 dc = {vdd}.
Parameters in braces are not expanded inside .control, so ngspice printed
"no such vector vdd", left the sources at 0 and went on. The run finished
at code 000000 with a 442 mV output offset where the trim search had left
8.2 mV, and the loop gain it gave belonged to that code.

The decks now read the logic level from v(vddd) after an operating point
and alter each code source to it, as the trim search does. The bench stops
on any ngspice line that begins with "Error", and it also stops when the
loop deck's residue differs from the trim search's by more than 0.1 mV.
