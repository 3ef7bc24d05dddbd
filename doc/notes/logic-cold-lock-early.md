# Lock rose before the frequency had settled after a search

## What failed

In the first cold start of the logic testbench, lock rose 0.75 us after the divider release, while the control voltage was still at 0.36 V against a lock voltage of 0.53 V, about 2000 ppm from the target.

## Cause

The loop is closed from a preset tap, and the bleed pulls the control voltage down until the feedback edge reaches its balance point. Over 64 cycles a 2000 ppm error moves the feedback edge by only 1.3 ns, which stays inside the count test and the 5 ns phase window, so 64 good cycles do not show that the frequency has settled. The relock timer was loaded only on a wake.

## Fix

The relock timer (500 reference cycles, the worst-corner relock time) is now loaded at every divider release as well as at a wake request, so lock needs both the timer and 64 good cycles after a search too. The cold start takes 4 us longer.
