# Settling run needs its 50 ps steps

## What failed

The settling run spends about 200 of its 229 time steps a reference cycle on the 50 ps limit, so a larger limit was tried to pay for the longer run. With 200 ps the run stopped at 24 ns with a time step too small. With 100 ps it ran, but over the first nine reference cycles single detector time errors differed from the 50 ps run by up to 35 ps (11 ps on average), and they jittered from cycle to cycle by about 20 ps. A softer behavioural feedback edge (tanh of 4 times the sine in place of 50) ran at 200 ps, but it still differed from its own 50 ps run by up to 18 ps.

## Cause

The behavioural feedback edge is a voltage source, so the truncation error does not see it coming, and with a long step its timing falls on the step grid. The pump's pulses on the filter are also integrated into the behavioural oscillator's phase, and a long step misses part of each pulse.

## Fix

The run keeps its 50 ps limit. At 4 us it took 90,490 steps at typical, a third more than the 68,048 of the 3 us run.
