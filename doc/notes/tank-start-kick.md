# Tank frequencies depend on the start of each run

## What failed

The tuning bench's transients could not be shortened. Each run starts from a kick of 0.25 V a side and lasts 6 ns, and its frequency is the mean over the last 3 ns. At 6 ns the frequency of each cycle is still rising by up to about 40 ppm a cycle. Ending the same runs at 5.5 ns moves the frequencies by up to 246, 479 and 300 ppm at typical, slow and fast, and ending them at 4 ns by up to 1700, 1562 and 3623 ppm.

A kick of 0.04 V a side starts the tank near its final swing, but after 6 ns its frequencies lie between 25 ppm above and 2390 ppm below those of the present runs at typical. The highest bands move most, so fmax would fall by about 0.22%, from 3.566 to 3.558 GHz at typical.

## Cause

The kick displaces slow nodes, and their recovery outlasts any run that the bench can afford. The 0.25 V kick drives the tank to 2.5 V of differential amplitude in its first cycle, so the tail's common source jumps and couples through the tail device's gate-drain capacitance into the tail filter (200 kohm and 4 pF, 0.8 us). Even with the small kick, the tail gate sits about 2.7 mV above its DC level for the rest of the run. Starting the common source at its level during oscillation (0.7405 V at coarse 8, medium 7, 0.3 V) raised that run's frequency by 670 ppm. The kick also moves the varactor's AC-coupled gates (40 kohm with 0.3 and 0.6 pF, 12 and 24 ns). With the 0.25 V kick, starting them at their bias moved the same run by 200 ppm only.

## Fix

None yet. The transients keep the 0.25 V kick and their 6 ns, so their figures stay as they were. The capacitance .ac was made cheaper instead, by stepping one bank of each kind through its codes. The KLU solver ran the transients 7% faster but reported a singular matrix at the PSP models' internal noise nodes, which fails the bench, so it is not used. A shorter run needs a start that places the common source and the varactor gates at their levels during oscillation, for example from a short first run of each band. It must then be checked against runs of several hundred nanoseconds, because the tail filter's error does not settle within 6 ns either.
