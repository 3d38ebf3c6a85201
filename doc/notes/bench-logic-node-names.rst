DONE merged with a digital node of the same name
================================================

In the first cal runs DONE read 1.8 V at the operating point and 3.27 V after
calibration. The bench model of the logic named its digital nodes done and
sat, and SPICE names are case-insensitive, so the event nodes were the ports
DONE and SAT themselves, driven by both the bridge and the kit buffer. The
digital nodes now carry a q_ prefix.
