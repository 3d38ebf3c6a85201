IBIAS and VBN on one node
=========================

In the first bias prototype the bench current flowed into the reference
diode while the tails hung on a separate VBN net. IBIAS and VBN are the same
node of a wide-swing reference, and a subcircuit cannot bring one internal
net out on two ports without an element between them. The tails' gates were
left floating at 52 mV and carried no current.

RVBN, a res_high_po of 2.4 kOhm (W 0.69, L 4), now joins IBIAS to VBN. It
carries no DC current, so VBN equals the reference gate voltage, and with the
2 pF of unit gates on VBN it forms a 5 ns filter on the reference.
