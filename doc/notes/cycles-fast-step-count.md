# Ten-cycle run took a third more steps at the fast corner

## What failed

The cycles bench is the longest bench-corner of CI, and its fast corner set the spec stage's wall time on 8 cores. Single runs of the bench through `signoff sim` on an otherwise idle 8-core machine, one ngspice thread each, gave these costs.

| Corner | Whole bench (min) | Start run, 46 ns (steps, ms a step) | Ten-cycle run, about 126 ns (steps, ms a step) |
|---|---|---|---|
| typical | 19.9 | 9,081, 35.0 | 24,236, 31.6 |
| fast | 30.3 | 12,185, 37.6 | 33,275, 36.7 |

Both whole-loop decks ask for 6.4 ps steps, which would be about 7,200 and 19,700 steps. At typical ngspice took 1.23 to 1.26 times as many, and at fast 1.69 times as many.

## Cause

ngspice lowers trtol, the factor on its truncation error estimate, from its default of 7 to 1 for the whole circuit as soon as any XSPICE device is in it, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The whole-loop decks hold one, the modulator's RTL through d_cosim. No other deck of CI holds an XSPICE device, so every other deck runs at 7.

At trtol 1 the tank and the CML cells' edges hold the steps at 3.5 to 6.4 ps, and at fast one step in five was rejected. The first 15 ns of the fast start deck, run alone with one change each:

| Change | Accepted steps | Rejected steps | Analysis time (s) |
|---|---|---|---|
| none (trtol 1) | 3,292 | 839 | 127 |
| `.options trtol=10` or `trtol=14` | 3,292 | 839 | 124 to 125, the option has no effect |
| `.options itl4=20` or `itl4=50` | 3,292 | 839 | 129 to 132 |
| `set xtrtol=7` before `tran` | 2,415 | 11 | 76 |

The step size matters for the figures too. The trapezoidal rule lowers an LC tank's frequency by about (w h)^2/12 for a step h. A lone LC tank at 3.125 GHz run at fixed steps in ngspice gave -1,313 ppm at 6.4 ps, -802 at 5 ps, -514 at 4 ps, -32 at 1 ps and -1 at 0.2 ps, as that formula gives. At trtol 1 the step, and with it the whole-loop oscillator's numerical frequency, moved by hundreds of ppm with the state of the run: the first 15 ns of the fast start deck put the divide-by-two's 25th edge 5.9 ps later at trtol 7 than at trtol 1, about 390 ppm. The start run measures the whole-loop oscillator's frequency and corrects the lock voltage by it, so the correction only holds if the judged run keeps the start run's steps.

## Fix

The whole-loop decks set `xtrtol=7` before their transient, so they run at ngspice's default like every other deck, and their steps sit on the 6.4 ps limit (7,311 to 7,321 steps for the start run and 19,911 to 19,935 for the ten-cycle run at every corner). Both runs now share one step, so the tank's numerical offset, about -1,300 ppm at 6.4 ps, is the same in both and the start run's correction takes it out. The start run's measured offset from the tank curve moved from -148 to -587 ppm at fast and is -324 ppm at typical and -476 ppm at slow.

The decks also share one tie cell for each logic level among their static control inputs (`loop::shared_levels`), which takes 68 of the whole loop's compact-model instances and 24 of the settling run's 329 transistors out of every Newton iteration. The settling run's rows did not move (typical: hold error 0.52377 against 0.52385 ps, drift 4.4635 against 4.4636 ps, model 14.899% both; slow and fast drift 5.5105 and 6.0087 ps).

The cycles rows, `signoff sim` of the cycles bench at each corner (schematic, extracted bank), before the change (at slow, the last clean-clone run), at trtol 7, and at trtol 7 with the shared tie cells:

| Corner | freq_error_ppm | net_charge_fc | Start run's offset from the tank curve (ppm) | User time of the bench (min) |
|---|---|---|---|---|
| typical | 54.2, 54.9, 54.4 | -8.94, -9.03, -9.03 | not recorded, -324, -330 | 19.9 idle, 20.9 and 17.3 beside five and two other runs |
| slow | 156.2, 157.7, 158.2 | -5.09, -5.10, -5.11 | not recorded, -476, -482 | not recorded, 18.8, 15.0 |
| fast | 56.9, 68.5, 68.8 | -8.74, -9.36, -9.37 | -148, -587, -591 | 30.3 idle, 22.1, 18.8 |

Every row keeps its state: lock_frequency stays unmet at slow and met at typical and fast, and lock_charge, lock_count, lock_sign and power stay met. The slow corner's miss is therefore not the step control's doing. The start run's offset now includes the tank's numerical -1,300 ppm at 6.4 ps.

The same rule applies to the tank transients that no loop follows. The tuning bench runs them at 5.56 ps (50 points a cycle at 3.6 GHz) and the loop benches' operating point at 5 ps, so their frequencies read about 980 and 800 ppm low at 3.1 GHz, and the curves that the settling and relock models are fitted to carry that offset. This is not corrected yet (tank-step-frequency in signoff/pending).
