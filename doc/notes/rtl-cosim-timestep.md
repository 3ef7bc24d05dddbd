# Co-simulation stopped with timestep too small

## What failed

With a 5 ps or 2 ps step, the co-simulation deck stopped with `Timestep too small; time = 3e-08, timestep = 6.25e-24: trouble with node "vsupply#branch"`. The stop came at the first source breakpoint after the first change of the modulus (the pulse corner at 30 ns). With a sine clock source it stopped later (393 ns). The same deck ran at a 10 ps step.

## Cause

The stop needs three things together: d_cosim, a dac_bridge ramp of 30 or 100 ps, and kit buffers on the bridge outputs. With capacitors or resistors in place of the buffers, with an XSPICE flip-flop in place of d_cosim, or with no modulus change (fraction 0, integer part 16), the deck ran. The mechanism inside XSPICE was not found.

Setting `irreversible=0` on d_cosim is no way out. The run then completes, but Icarus never advances and the modulus stays at 0.

## Fix

The dac_bridge ramp is 5 ps. With it, 100 ns runs complete at 2, 5 and 10 ps steps with a pulse clock and at 2 and 5 ps with a sine clock, and the 535 ns test run at a 5 ps step matches the model with either clock. A 1 ps ramp also runs. The kit buffer after the bridge sets the real edge, so the short ramp changes only the buffer's delay by a few picoseconds. If you change the ramp, run the co-simulation test at the step size of your deck first.
