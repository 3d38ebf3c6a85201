Offset bench reading the decision too early
===========================================

The first offset bench read DECISION 4 ns after the clock edge. With no
mismatch it returned offsets up to 0.19 mV instead of zero, and the latch
sensitivities it gave changed sign between runs.

Near the threshold the weak-tail comparator needs more than 4 ns to resolve,
so the bisection read the hold latch before it was set and took the state
left by the operating point, which biased the search.

The bench now reads DECISION 14 ns after the edge. With no mismatch it returns
zero to within the 10 uV step of the bisection at every corner.
