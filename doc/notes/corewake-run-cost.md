# Oscillator wake bench too slow for CI

## What failed

The corewake bench ran its two decks at a 6.4 ps step, and through `signoff sim` at typical on this machine they took 268 and 107 s (about 13 CPU minutes a corner were counted on an earlier machine). Once the run that never slept had to cover the same 171 ns as the wake (see the design note "Oscillator tail short after a wake"), the two decks took 470 s a corner at 6.4 ps.

## Cause

The step was chosen for the tank's frequency, but both decks take the same step, so the trapezoidal rule's frequency offset cancels between them. A longer step therefore serves if the figures stay within a tenth of their limits (0.1%, 10 ppm and 10 ns). The following steps were tried on the wake design that is kept, each against its own 6.4 ps run.

| Step and options | Typical | Slow | Fast |
|---|---|---|---|
| 25 ps | 99.994%, -2.23 ppm, 9.14 ns, but ngspice shortened the step to 18 ps on average (24,650 steps, 268 s) | 99.968%, 0.19 ppm, 18.08 ns | stopped, time step too small in the bias block's bipolar xbq3 |
| 32 ps, trtol 100 | 99.998%, 55.3 ppm | 99.969%, 51.8 ppm | stopped, as above |
| 25 ps, trtol 20 | 99.996%, -2.29 ppm, 9.15 ns (161 s) | 99.968%, -1.03 ppm, 18.08 ns | stopped, as above, also with itl4 50 or rshunt 1e12 |
| 25 ps, trtol 20, xmu 0.45 | 99.996%, 3.89 ppm, 11.3 ns | 99.971%, -29.6 ppm, 32.4 ns | 99.998%, 1.01 ppm, 6.86 ns |
| 25 ps, trtol 20, xmu 0.49 | | | stopped, as above |

## Fix

Both decks now take a fixed 20 ps step with trtol 20, so that ngspice does not shorten it at typical. The wake's standby lead before en is 1 ns instead of 5 ns, the tie cells are shared, and the decks save only the nodes that the measurement reads. The divide-by-two load, the drawn medium bank and every corner are kept.

| Figure | 6.4 ps, typical | 20 ps, typical | 6.4 ps, slow | 20 ps, slow | 6.4 ps, fast | 20 ps, fast |
|---|---|---|---|---|---|---|
| Tail current at the release (%) | 99.993 | 99.997 | 99.963 | 99.970 | 99.994 | 99.998 |
| Frequency at the release (ppm) | -3.14 | -3.56 | 0.90 | 3.78 | -3.03 | 3.23 |
| Start (ns) | 8.84 | 9.10 | 17.46 | 17.8 | 5.95 | 6.18 |
| ngspice time (s) | 469 | 213 | 448 | 220 | 476 | 237 |

The 6.4 ps runs have the 5 ns standby lead. At 20 ps ngspice needs 4.0 Newton iterations a step against 3.1 at 6.4 ps, so a step costs 12.6 to 15.0 ms on this machine (load about 11) against 8 to 9 ms. The bench therefore takes 3.6 to 3.9 CPU minutes a corner, against 6.3 for the former bench with its 70 ns reference and 7.8 for the present decks at 6.4 ps, and still over the 3 minutes aimed at. A shorter run that never slept would need its bank plates to start where the wake's are after 150 ns of oscillation.
