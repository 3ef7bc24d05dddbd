# No start-up at the slow corner with the lowest trim

## What failed

At the slow corner (ss, 1.14 V, 125 C, cap wcs) with tail trim 0 and every bank unit on at vtune 0.3 V, the oscillator did not start within 25 ns from a 10 mV kick. The differential amplitude stayed at 11 mV.

## Cause

This is the lowest band, where the coil's Q is lowest and every bank switch is on. The coarse switch's Q fell from 19 at typical to 13 at the slow corner, so the tank's parallel resistance was near 175 ohm differential. The pair (80 um at 0.26 um) gave about 13 mS a side at 1.5 mA, barely above the 11.5 mS that this loss needs.

## Fix

The pair is 160 um at 0.26 um, the coarse switch is 24 um and the medium switch 6 um, which raises the switches' Q to about 23 and 25 at the slow corner. The case now starts in about 3 ns and settles at about 250 mV differential. The tuning bench runs this start-up case at every corner and prints `startup_ns` and `startup_amplitude_mv`, so a regression shows as a failed measurement.
