# Waveform time did not increase

## What failed

The co-simulation test stopped in the waveform reader with `time does not increase`.

## Cause

wrdata prints numbers with the default precision of about nine digits. The XSPICE bridges force time points a few femtoseconds apart near each event, and at that precision some of them print as the same time.

## Fix

The deck sets `numdgt=15` before wrdata, which prints every time point apart.
