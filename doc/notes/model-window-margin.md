# Phase margin misses at the low end of the window at the fast corner

## What failed

The model bench now judges the phase margin at the gain of the searched band at 0.3, 0.45, 0.6, 0.75 and 0.9 V and at the lock voltage, with half a reference period and the measured receiver and feedback buffer delays in the loop (5.10 to 5.24 ns). At the fast corner the least margin was 38.9 deg, at 0.3 V, where the band's gain is 5.3 MHz/V and the loop's bandwidth 0.14 MHz. Typical and slow met the row with 54.6 deg (11.6 MHz/V at 0.3 V) and 57.2 deg (49.2 MHz/V at 0.9 V).

## Cause

The varactor's gain falls steeply towards the low end of the window. At the fast corner band 8/8 reads 3.1155, 3.1176 and 3.1221 GHz at 0.3, 0.45 and 0.6 V, so the gain is 14 MHz/V between the first two points and about 5 MHz/V at 0.3 V, against 41.7 MHz/V at the lock voltage (0.674 V). With the crossover that low, the filter's zero gives little phase lead. The delay itself costs only 1.4 to 1.6 deg at 0.8 MHz.

## Fix

Not fixed. The gain over the window belongs to the varactor's design, as in the review's relock finding on the low end of the window at the fast corner: a flatter gain over 0.3 to 0.9 V, or a lock voltage placed nearer the window's middle, would lift the low-end margin and the relock time together.
