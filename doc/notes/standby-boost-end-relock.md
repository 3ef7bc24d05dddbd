# Relock on transistors missing 5 us after boost ends

## What failed

The standby bench's typical run from the start after 10 ms of droop did not relock within its 5.6 us after the wake. The frequency error over 64 reference cycles was under 10 ppm (5.5 ppm) 3.1 us after the wake, while boost was still on. Boost ends 316 reference cycles after the wake, and the error then swung to +780 and -790 ppm and was still 14 ppm at the end of the run. The relock model gives 4.31 us for the same wake (held modulator state, wake phase 57344, 0.75 ns release delay, the run's start) and 4.36 us as its worst over 1,152 cases from that start. The slow and fast runs ended the same way, 17 and 16 ppm at their ends against the model's 4.34 and 4.33 us.

## Cause

Not found. The run had settled under boost, so the miss comes from the step that ends it. In the model, boost's end changes R1 and the pump currents at once. On transistors the boost switch on R1 opens and the pump's boosted mirror turns off through their own gates, and their charge and timing are not in the model. The run saves only vtune, the pump node and the logic's levels, so the split between the two was not measured.

## Cause found later

Boost halved the pump's set diode, so nset settled within about 50 ns of a boost edge while vbp, slewed by the matching amplifier's small tail, took about 400 ns. The up current stayed boosted while down and the bleed had halved, which left hundreds of femtocoulombs on C1 at each edge (note "Boost edges moving the pump's bias"). The R1 switch injects only a few femtocoulombs.

## Fix

Boost adds always-running copies of the pump's output sources on the same bias nodes (pump bench rows boost_edge_start and boost_edge_end, within 4 fC at every corner). With them, and the loop raised to 0.8 MHz, the standby bench relocks in 4.57 to 4.71 us at typical and slow from every start, and in 4.97 to 5.02 us at fast, within 5.5 to 17.6% of the model's same wakes (README, standby on transistors). The fast start after 10 ms of droop still misses 5 us by 0.02 us and stays open.
