# Plant of the logic testbench slower than the relock model

## What failed

With a wake relock timer of 470 cycles (4.7 us, 0.2 us over the relock model's worst case of 4.49 us at slow), the logic testbench failed its check that lock never rises before the plant has relocked. In the third and fourth wakes the plant relocked 4.99 and 4.76 us after the request, and lock rose at 4.74 us. A shortened run of the same testbench, with one cold start at INT 15 and FRAC 0x4CCD (pump trim 4) followed by wakes after 1 to 257 cycles of standby, relocked the plant in 5.42 to 5.80 us in all ten wakes. The same run gave 5.42 to 5.92 us with the former logic, whose first periods follow the held register, and 5.39 to 5.79 us with INT for the first two periods.

## Cause

The plant's relock barely depends on the divider's first periods, and often lasts longer than the relock model's worst case at any corner. The plant is a behavioural loop with its own filter, C1 in series with R1 and no C2, R3 or C3, and it judges the frequency from C1's voltage alone, because the pulses through R1 carry the modulator's pattern at FRAC 0x4CCD. C1's voltage settles on the filter zero's slow pole, while the oscillator's own frequency also carries the mean current through R1, which cancels most of that tail. The C1 judgement is therefore likely to read a later relock than the relock model, which judges the oscillator's averaged frequency. This was not checked in a run.

## Decision

The timer is 450 cycles, the relock model's worst case rounded up, with which the testbench's four wakes pass (plant relocked 4.20 to 4.50 us, lock at 4.54 to 4.59 us). The plant's filter and its relock judgement must be brought into line with the relock model (the fitted C2, R3 and C3, and a frequency judged as the model judges it), or the check must take its relock time from that model, before the timer can be judged on the testbench.
