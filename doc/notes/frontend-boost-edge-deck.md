# Boost edge run lost in the step grid

## What failed

The boost edge run (`relock::boost_edges`) judges the net charge of 100 reference cycles against a steady charge of about 150 to 380 fC a cycle, so each cycle must repeat to a few hundredths of a femtocoulomb. Its first deck fed ref and fb through kit buffers into the detector, clocked boost from a kit flip-flop on the reference and let ngspice step up to 200 ps. On the old pump at typical it took 173 s, and in a steady state the charge of a cycle jumped between values up to 7.5 fC apart. With the detector's drivers alone (kit inverters on ideal sources) the jumps were 0.2 to 0.7 fC, and the start figure at slow moved by up to 47 fC between runs that differed only in their tolerances.

## Cause

ngspice's truncation error estimate cannot see a kit cell's output edge that falls between two time points, so the grid places those edges, and an accepted or rejected step early in a pulse sends the rest of the cycle onto one of a few grids. Each grid gives its own charge for the same pulse. A hundred judged cycles and the ten steady ones then hold different mixes of the grids, and the difference is multiplied by a hundred.

The tries below were run at slow on the pump variants of Boost edges moving the pump's bias (Fix), with each run as then built, and give the largest difference between two steady cycles.

| Run | Pump | Spread of a steady cycle (fC) | Run time (s) |
|---|---|---|---|
| Kit inverters on ideal sources, default tolerances | variant 1 | 0.46 | 35 |
| Ideal ramps on up, upb, dn and dnb, a breakpoint 0.5 ns before each pulse | variant 4 | 0.08 | 39 |
| The same with trtol 1 | variant 5 | 0.11 | 59 |
| The same with reltol 1e-4 and trtol 1 | variant 5 | under 0.01 | 89 |
| The same with chgtol 1e-16 | variant 5 | under 0.01, but 0.06 at typical and fast | 50 |
| Ideal ramps and pacing corners at 0, 10, 30, 70, 150 and 310 ps after each pulse edge | variant 5 | under 0.01 at every corner | 56 to 58 |

## Fix

The run drives up, upb, dn and dnb with ideal 50 ps ramps, as wide as the lock run's reset path, and a pacing source puts corners 0.5 ns before each pulse and 0, 10, 30, 70, 150 and 310 ps after each of its edges. The grid is then the same in every steady cycle, and at typical the figures agree within 0.3 fC with runs at reltol 1e-4 and at chgtol 1e-16.

Boost changes through a kit buffer half a period after the reference edge, so that every judged cycle begins and ends where out carries only the bleed. With boost moved onto the pulses, the figure read from the run agreed within 0.1 fC with one read from cycle bounds in the quiet part of the period, so the run resolves that case as well.

The run costs 57 to 58 s at each corner in the pump bench, which took 233, 224 and 239 s at typical, slow and fast before it and 275, 273 and 287 s with it.
