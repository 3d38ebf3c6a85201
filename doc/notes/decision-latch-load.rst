Hold latch loading the comparator outputs
=========================================

In the first cut the StrongARM outputs drove the nand2_1 hold latch directly.
The comparator decided FN > FP with +2 mV at its input after a decision the
other way, at tt with no mismatch.

The input capacitance of a nand2_1 pin depends on the state of its other
input and its output, so the two comparator outputs saw different loads
whenever the latch held a decision. A StrongARM is sensitive to a load
imbalance of a few percent, and the imbalance always favoured the previous
decision, which gave several millivolts of hysteresis.

Each output now drives a kit buf_1, and the buffers drive the latch. Both
buffers sit in the same state while the comparator resets, so the loads are
equal whatever the latch holds. The comparator now decides 0.2 mV correctly
after an opposite decision at every corner.
