# Medium bank DRC on the first passes

## What failed

The first complete drawing failed one metal3 minimum-area check (0.144 um2) at a decoder track. After plate_p was moved to metal5, its stack failed 14 metal3 and 14 metal4 spacing checks.

## Cause

The track of a net whose only stub lies under its own bus line had no length, so it was a single via landing. The new plate_p stack placed two vias 0.5 um apart with separate 0.39 um landings, which left a 0.11 um notch between them on metal3 and metal4.

## Fix

A track is now at least 0.79 um long, and the two landings of the plate_p stack are drawn as one rectangle on metal3 and metal4. DRC then reported zero errors.
