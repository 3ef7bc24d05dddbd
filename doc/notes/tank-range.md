# Tank range too high

## What failed

The first oscillating tank ran at 4.52 GHz at the middle code (coarse 8, medium 7, vtune 0.6 V), against a plan of 3.125 GHz.

## Cause

The core, varactor and banks together give only about 0.78 pF across the 1.6 nH coil at the middle code. The frequency plan needs about 1.6 pF there. The banks cannot simply grow, because their unit steps are set by the band plan.

## Fix

A fixed cap_cmim is placed across the tank as two plates in opposite directions, so that both nodes are loaded alike. It was 0.89 pF at first and is 0.72 pF now, because the pair and the bank switches grew (see the start-up note). If you change the pair, varactor or bank switches, rerun the tuning bench and adjust this capacitor to keep the typical range at 2.75 to 3.60 GHz.
