# Whole loop found no operating point

## What failed

The first whole-loop deck stopped before its transient. Gmin stepping, true gmin stepping and source stepping all failed, and every node voltage was NaN. The tank, clock and divider chain alone found their operating point in 16 s, and so did the detector, pump and filter once the detector was left out.

## Cause

With the detector's flip-flops at an undefined state and the pump's output node held only by the filter's capacitors, the operating point has no DC path that fixes the pump node, and the Newton iterations ran off before any stepping could help.

## Fix

Every loop deck starts the filter at the lock voltage with .ic on the pump node, the R3 node, vtune and vbuf, and gives the detector its reset state with .nodeset. The operating point of the whole loop now takes about 16 s.
