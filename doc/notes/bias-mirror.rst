bias_mirror cascode bias
========================

1 Design
--------

bias_mirror turns the 20 uA bench current into the three gate voltages of the
project's current units: VBN for the NMOS unit (W 10, L 0.5, 10 uA), VBC for
the NMOS cascode unit above it, and VBP for the PMOS unit (W 20, L 0.5,
10 uA). It has four legs.

The reference leg takes the bench current into a cascoded pair of two NMOS
units whose top drain is the gate of the bottom device (IBIAS). The lower
device therefore runs at exactly the drain-source voltage that VBC gives every
copy, and a cascoded copy reproduces the reference density at any drain
voltage that keeps its cascode saturated. VBN is taken from IBIAS through
RVBN, which carries no DC current. The resistor exists because IBIAS and VBN
are separate pins of one node, and it also filters the reference against the
2 pF of unit gates on VBN.

The VBC leg stacks a diode-connected cascode unit (MNCAS) on 12 kOhm of
res_high_po (RSHIFT). Because MNCAS is a replica of every cascode unit at
about the same current, VBC sits one cascode gate-source voltage above the
RSHIFT drop, and the lower unit of every copy gets that drop as its
drain-source voltage, 0.13 V.

The VBP leg sinks 20 uA from a pair of PMOS units (MPVBP) through a cascoded
NMOS copy. A PMOS cascode (MPVBPC) holds the source-drain voltage of MPVBP
near 0.3 V, which is where the follower sources that copy VBP sit (drains at
1.3 to 1.55 V). A plain diode would put the reference at 0.87 to 1.16 V of
source-drain voltage, and the copies would carry up to 13 % less at ss_cold.

The start-up leg feeds both PMOS gates. One uncascoded NMOS unit on VBN pulls
10 to 12 uA through a diode-connected PMOS unit (MPSTART) behind 28 kOhm of
res_high_po (RSTART). MPCAS copies this current 1:1 into the VBC leg through
an equal resistor, and the gate node (PGATE) also biases MPVBPC, whose source
then sits one RSTART drop below VDD. The start-up leg depends on VBN alone,
so once IBIAS flows VBC cannot stay at zero. Feeding the VBC leg from the
cascoded VBP leg instead would close a loop through VBC with a stable state
in which every leg is off.

The uncascoded start-up unit carries more current where its drain is high
(ff_hot) and less where it is low (ss_cold). This works against the spread of
RSHIFT, so the drain-source voltage of the lower unit stays within 0.127 to
0.134 V over the three corners.

2 Ports
-------

The subcircuit is netlisted with the ports below, in this order.

====== ========= ===========================================================
Port   Direction Function
====== ========= ===========================================================
VDD    supply    supply
VSS    supply    ground
IBIAS  inout     bench current input, 20 uA into an NMOS diode at VBN level
VBN    output    NMOS unit gate, no DC load allowed
VBC    output    NMOS cascode unit gate, no DC load allowed
VBP    output    PMOS unit gate, no DC load allowed
====== ========= ===========================================================

3 Devices
---------

The devices, their sizes and the reason for each are listed below.

=============== ================================ ==============================================
Device          Size                             Reason
=============== ================================ ==============================================
MNREF, MNREFC   nfet W 20, L 0.5, nf 2           two units at the 20 uA bench current
RVBN            res_high_po W 0.69, L 4          2.4 kOhm between IBIAS and VBN, no DC current
MNSTART         nfet W 10, L 0.5                 one unit, uncascoded so it conducts as soon
                                                 as IBIAS does
RSTART1..4      res_high_po W 0.69, L 13.7       28 kOhm, about 0.3 V at 11 uA
MPSTART         pfet W 20, L 0.5                 one unit
RCAS1..4        res_high_po W 0.69, L 13.7       equal to RSTART, so MPCAS copies 1:1
MPCAS           pfet W 20, L 0.5                 one unit
MNCAS           nfet W 10, L 0.5                 replica of the cascode unit
RSHIFT1, 2      res_high_po W 0.69, L 11.6       12 kOhm, 0.13 V at 11 uA
MNVBP, MNVBPC   nfet W 20, L 0.5, nf 2           two units, 20 uA
MPVBPC          pfet W 40, L 0.5, nf 2           two units at the MPSTART density
MPVBP           pfet W 40, L 0.5, nf 2           two units at 0.3 V source-drain
CW*             1 to 5 fF                        wire estimate on each routed net
=============== ================================ ==============================================

4 Performance
-------------

All figures come from ngspice runs of the schematic netlist (kit junction
areas, wire estimates). The DC testbench pushes 20 uA into IBIAS and checks
two loads built from the units: a 25-unit cascoded sink (the main tail) with
its drain swept from 0.3 to 0.6 V, and a 4-unit PMOS source (a follower) with
its drain swept from 1.3 to 1.55 V.

4.1 Operating point
~~~~~~~~~~~~~~~~~~~

The table gives the bias voltages, the supply current and the checks at the
three corners. The supply current is taken from VDD with the two check loads
removed from the total.

========================================= ============= ============= =============
Figure                                    tt            ss_cold       ff_hot
========================================= ============= ============= =============
VBN (V)                                   0.654         0.713         0.594
VBC (V)                                   0.809         0.865         0.747
VBP (V)                                   0.769         0.545         1.015
Own legs from VDD (uA)                    42.0          40.3          43.4
With the bench current (uA)               62.0          60.3          63.4
Lower unit VDS, sink drain 0.3 to 0.6 V   0.130-0.134   0.127-0.130   0.128-0.133
Lower unit VDSAT (V)                      0.075         0.059         0.093
Lower unit VDS - VDSAT at 0.3 V (mV)      55            68            36
Cascode VDS - VDSAT at 0.3 V (mV)         96            114           79
25-unit sink (uA)                         249.0-249.9   250.6-251.3   247.7-248.9
4-unit PMOS source (uA)                   39.5-41.2     38.5-40.7     40.4-41.9
========================================= ============= ============= =============

Under mismatch (MC_MM_SWITCH = 1, seeds 1 to 5 at tt) the sink carried 243 to
265 uA and the PMOS source 38.2 to 43.0 uA, and the lower unit VDS stayed
within 0.126 to 0.140 V. The spread comes mostly from the two-unit reference
pair, so it moves every tail of the chip together.

4.2 Start-up
~~~~~~~~~~~~

The start-up testbench ramps VDD from 0 V in 10 ns and switches the bench
current on 200 ns later with a 10 ns edge. VBN and VBC carry 44 unit pairs
(25, 15 and 4 unit tails) and VBP carries 8 PMOS units. The table gives the
time after the bench current starts until VBN, VBC, VBP, the 25-unit tail
current and a 4-unit PMOS current stay within 1 % of their final values. The
second row starts from an operating point forced to the zero-current state
(VBN, VBC at 0 V, VBP and PGATE at VDD) with the same current edge.

=========================================== ======== ======== ========
Start                                       tt       ss_cold  ff_hot
=========================================== ======== ======== ========
Supply ramp, bench current 200 ns later     156 ns   180 ns   143 ns
Forced zero-current state                   159 ns   184 ns   147 ns
=========================================== ======== ======== ========

Until the cascode turns on, the bench current charges IBIAS alone, so VBN
overshoots to 0.85 to 1.2 V and VBC to 1.0 V. The 25-unit tail then peaks
at 1.1 to 1.2 mA and stays above 300 uA for 28 to 42 ns. A 5 % step of the
bench current overshoots by 5 to 20 % on VBN, VBC and VBP at the three
corners.

These runs use the Gear integration method. With the default trapezoidal
method the 4-unit PMOS current drifted by up to 2 % over 6 us at ff_hot
while its gate stayed within a few microvolts.

4.3 Crossings
~~~~~~~~~~~~~

The DC testbench was run once at nine crossings of process, resistor corner,
temperature and supply. The lower unit VDS follows the res_high_po sheet
resistance and leaves the 0.12 to 0.15 V band where the resistor corner does
not match the transistor corner. It stays at least 31 mV above VDSAT, and
both check loads stay within 6 % of their targets.

============================== ============= ============ ============ ============
Crossing                       Lower VDS (V) Margin (mV)  Sink         PMOS source
============================== ============= ============ ============ ============
ff, low R, 105 C, 1.71 V       0.124-0.128   31           -1.0..-0.4 % -4.0..+2.3 %
ff, high R, 105 C, 1.71 V      0.153-0.158   61           -0.8..-0.4 % -5.4..+0.8 %
ss, high R, 105 C, 1.71 V      0.147-0.152   53           +0.0..+0.4 % -4.9..+1.0 %
ss, low R, -40 C, 1.71 V       0.103-0.106   44           +0.1..+0.5 % -2.7..+2.9 %
ss, high R, -40 C, 1.89 V      0.136-0.140   77           +0.3..+0.5 % +0.3..+4.1 %
sf, high R, -40 C, 1.71 V      0.128-0.131   69           -1.4..-1.1 % -3.8..+2.0 %
fs, high R, -40 C, 1.71 V      0.132-0.135   73           +0.7..+1.0 % -4.5..+1.3 %
ff, low R, -40 C, 1.89 V       0.114-0.117   56           -1.0..-0.7 % +1.4..+5.7 %
tt, 105 C, 1.89 V              0.141-0.146   48           -0.4..+0.0 % +0.3..+3.9 %
============================== ============= ============ ============ ============

5 Before the bench current
--------------------------

With VDD up and no bench current every leg is off and VBP floats. In the
start-up testbench it settled at 0.55 to 0.74 V before the current arrived,
so a 4-unit PMOS source carried 38 to 470 uA until then. The core's followers
therefore draw several times their bias until IBIAS is present. This is
harmless to the calibration, which starts only after the bias has settled,
but the supply current of the macro before IBIAS is not bounded by this block.
