# Loop bandwidth under 0.8 MHz

## What failed

The gain trim aimed at 40 MHz/V times the trim-4 pump current of 110 uA, and the model bench gave a crossover of 0.66 MHz at typical and 0.45 MHz at the fast corner's least-margin gain, against the specification's 0.8 MHz.

## Cause

The model took the oscillator's gain from the band search's tank runs and the loop's current from the pump's static currents. Neither is what the loop sees.

The tank runs read the frequency 3 to 7 ns after the kick, while the core still drifts upward by about 350 ppm over its first 20 ns. A deck that holds vtune 20 mV below, above and below the lock voltage again, and averages the two low windows to cancel the drift, gives 42.9 MHz/V at typical with the tank and divide-by-two alone and 42.8 MHz/V with the output buffers and the chain as well, against 38.3 MHz/V from the tank runs. The model bench now runs that deck with every load (gain in place 42.63, 42.60 and 38.32 MHz/V at typical, slow and fast).

The pump's net charge per cycle against the detector's time error has a slope of 85.0 uA at typical, 0.77 of the static 110 uA, because the switched currents take part of each pulse to reach full value. The model bench now uses that slope, with the pulses scaled to it so that the bleed still balances at the static point.

With both figures the loop at the old design ran at 0.57 MHz (model bench at slow, 0.565 MHz).

## Attempts

Figures are from the model bench (schematic, drawn medium bank) unless noted. Bandwidths are at the lock voltage.

| Change | Typical | Slow | Fast | Result |
|---|---|---|---|---|
| none, with the gain in place and the charge slope | about 0.57 MHz (estimate) | 0.565 MHz | about 0.6 MHz (estimate) | too narrow |
| R1 raised 1.45 times, C1 and C2 halved, pump unchanged (model estimate) | 0.80 MHz | 0.75 MHz | 0.87 MHz | rejected, because half of C1 doubles the standby droop and the pump's 10 ms hold drift (19.3 mV at typical) passes 30 mV |
| pump reference diode 14 to 10 units (1.4 times every pump current), filter unchanged, logic's nominal gain 42 MHz/V | 0.770 MHz, jitter 1.474 ps | 0.762 MHz | 0.815 MHz | bandwidth met, but the modulator's shaped noise rose from 0.70 to 1.08 ps and left 1.7% of the jitter limit |
| the same with R3 raised from 33 to 56 kohm (model noise run on the typical corner's saved blocks, then the model bench) | 0.755 MHz, jitter 1.31 ps | 0.746 MHz | 0.804 MHz | met, with the logic's nominal gain raised to 42 MHz/V |
| logic's nominal gain at 42 MHz/V, wake relock timer at 450 or 480 cycles, and the logic bench's plant at the new pump current | | | | rejected, because the logic bench's plant then relocks after the logic raises lock in one or two of its four wakes (plant 4.63 us against lock 4.58 us with 450 cycles, 5.05 us against 4.84 us with 480 cycles) |
| logic unchanged (nominal 40 MHz/V), pump reference diode 14 to 9 units (1.56 times every pump current), R3 at 56 kohm | see the README | | | taken |

The logic measures the gain between the taps and takes the trim nearest its nominal product. The gain in place is 43 MHz/V at the typical corner's taps, so the logic takes trim 3 there, and trim 4 at the slow and fast corners. Both choices at typical and fast are within a few percent of the next trim, so a shift of the gain by about 3% moves them. The model bench reports the trim that it takes (pump_trim).

## Fix

Every pump current is 1.56 times larger (the reference diode has 9 units instead of 14), so that the logic's nominal product, 40 MHz/V times the trim-4 charge slope of 132 uA at typical, crosses over at 0.80 MHz with the drawn filter. R3 is 56 kohm, which moves the third pole from about 8 to 5 MHz and holds the modulator's shaped noise. R1, C1 and C2 are unchanged, so the standby droop stays as it was. The model bench measures the gain in place (loop::insitu_gain) and takes the charge slope (loop::charge_slope) at every corner, and the project row loop_bandwidth holds the crossover at the lock voltage to 0.8 MHz within 15%. The figures of the finished design are in the README's results table, with their runs.
