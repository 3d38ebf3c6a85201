Noise vectors named below the kit's device
==========================================

The noise bench ranks devices by their share of the output noise power.
ngspice names each device's noise vector by its full instance path, and
the first ranking took every leading x component of the name as that
path. It failed on the first resistor: the kit's res_high_po_1p41 is a
subcircuit that holds another subcircuit, x0, with the body and head
elements inside, so the vectors read onoise_r.xdut.xcore.x103.x0.rbody and
x0 was taken for a device that the netlist does not hold.

A vector now belongs to the longest path in its name that is a leaf of the
flattened netlist, where a leaf is any instance of a subcircuit that the
project's netlists do not define. The powers of the leaves add up to the
square of onoise_spectrum, and the ranking checks this to one part in a
thousand before it prints anything.
