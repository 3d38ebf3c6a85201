Repeated time stamps in transient tables
========================================

The cal, startup and system decks wrote their tables with eight significant
digits, which resolve 0.1 ps at 1 us. Two time points closer than that at a
clock edge were printed with the same time, and the measurement script
stopped with "time does not increase". In a long mismatch run this voided
one sample.

The decks now print thirteen significant digits. A repeated time stamp is
still a valid record, so the script keeps the later of the two points, from
which the run went on, and measures the table as usual. A time that runs
backwards still voids the run, and the error gives its line.
