# Ten-cycle run takes a third more steps at the fast corner

## What failed

The cycles bench is the longest bench-corner of CI, and its fast corner sets the spec stage's wall time on 8 cores. Single runs of the bench through `signoff sim` on an otherwise idle 8-core machine, one ngspice thread each, gave these costs.

| Corner | Whole bench (min) | Start run, 46 ns (steps, ms a step) | Ten-cycle run, about 126 ns (steps, ms a step) |
|---|---|---|---|
| typical | 19.9 | 9,081, 35.0 | 24,236, 31.6 |
| fast | 30.3 | 12,185, 37.6 | 33,275, 36.7 |

Both whole-loop decks ask for 6.4 ps steps, which would be about 7,200 and 19,700 steps. At typical ngspice already takes 1.23 to 1.26 times as many, and at fast 1.69 times as many, so the fast corner costs about 10 minutes more for the same simulated time. The cost a step differs by only 5 to 16%. The figures of both runs matched the clean-clone run (typical: freq_error_ppm 54.2, net_charge_fc -8.94, power 15.68 mW).

## Cause

The extra steps are shorter than the 6.4 ps limit, so they come from the truncation error control or from rejected steps, not from the limit. Which nodes shorten them at fast (the faster kit cells' edges, the chain's CML cells or the bias block's bipolars) has not been found yet, because the decks do not print their rejected steps or the nodes that limit them.

## Fix

None yet. The next run must print the accepted and rejected time points (`rusage` of the rejected count) and the limiting node, and then try a tolerance that leaves the 6.4 ps grid in place. A change must be checked against the figures above at typical and fast before it is used, because lock_frequency and lock_charge depend on the start run's timing.
