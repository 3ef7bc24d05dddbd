# Relock on transistors missing 5 us after boost ends

## What failed

The standby bench's typical run from the start after 10 ms of droop did not relock within its 5.6 us after the wake. The frequency error over 64 reference cycles was under 10 ppm (5.5 ppm) 3.1 us after the wake, while boost was still on. Boost ends 316 reference cycles after the wake, and the error then swung to +780 and -790 ppm and was still 14 ppm at the end of the run. The relock model gives 4.31 us for the same wake (held modulator state, wake phase 57344, 0.75 ns release delay, the run's start) and 4.36 us as its worst over 1,152 cases from that start. The slow and fast runs ended the same way, 17 and 16 ppm at their ends against the model's 4.34 and 4.33 us.

## Cause

Not found. The run had settled under boost, so the miss comes from the step that ends it. In the model, boost's end changes R1 and the pump currents at once. On transistors the boost switch on R1 opens and the pump's boosted mirror turns off through their own gates, and their charge and timing are not in the model. The run saves only vtune, the pump node and the logic's levels, so the split between the two was not measured.

## Fix

None yet. The row is kept open (standby-relock in `signoff/pending`). The next step is a run that saves the current through R1's boost switch and the pump's output current around the end of boost, and the model's boost end taken from it.
