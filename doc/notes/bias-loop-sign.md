# Reference amplifier wired for positive feedback

## What failed

In the first netlist the master current came out at 2 to 4 times its design value, the mirror gate line sat about 0.5 V too low, and at the fast corner with high temperature the operating point landed with every output off.

## Cause

The amplifier has an NMOS input pair with a PMOS mirror load. The input on the diode side of the mirror is the non-inverting one, and the sensed node had been connected to the other input. The loop around the mirror and the sense resistor was therefore positive and latched at either end.

## Fix

The sensed node was moved to the diode-side input. When you change this amplifier, check the loop sign at the operating point: a higher sensed voltage must raise the mirror gate line and so lower the mirror current.
