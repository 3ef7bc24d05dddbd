# Control voltage drifting in standby

## What failed

The hold run at 125 C showed vtune and the C1 voltage rising by about 1 mV in 10 us at the typical process, which extrapolates to about 1 V in 10 ms of standby. After a first fix, the fast process at 125 C still showed 1.5 V in 10 ms, and a later revision of the pump brought back about 0.5 V in 10 ms at every corner.

## Cause

In this kit a PMOS whose n-well sits at vdd leaks from the well into its source and drain, about 60 pA for each micron of width at 125 C. Every PMOS with a terminal on the C1 network charged C1 that way:

- the boost switch across part of R1 (w=32u, about 4 nA), when R1 sat between the C1/C2 node and C1;
- the PMOS of the preset gate and of the up steering switch, both on out;
- the PMOS of the tap selectors, which leaked into the buffer's select node, and from there through the out selector onto out.

At the fast process the bleed stack also leaked from out to vss by subthreshold conduction.

## Fix

- C1 now sits above R1, so R1 and the boost switch sit near vss. The boost switch is a single NMOS.
- The up steering switches sit in an n-well tied to their common node nu, the preset PMOS in a well tied to vbuf and the hold PMOS in a well tied to the R3 side. In standby each of those wells is within a few millivolts of out.
- The select switches in front of the buffer are NMOS only, because they drive gates.
- The bleed's inner node is held at vbuf while the bleed is off.

With out held at 0.6 V at 125 C, the leakage into C1 is now about 28 pA at the typical process and 100 pA at the fast process. Note that a well tied to a signal node adds its well-to-substrate diode to that node. That diode is not in the device model, and it loads nu, vbuf and the R3 side, which the buffer drives, not C1.
