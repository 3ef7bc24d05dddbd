# Preset missing the upper tap by 12 mV

## What failed

In the preset run, out settled 11.8 mV below vhi.

## Cause

The bleed stayed on during preset and drew its 16 uA from out through the preset transmission gate, about 5 mV of drop, and the replica buffer adds a few millivolts of offset near 0.75 V.

## Fix

The bleed switch is now gated by en and by the absence of a preset, so the preset gate carries only the charging current of C1.
