# $isunknown reports a concatenation as unknown

## What failed

After the reset fix, the testbench still printed `unknown after reset`, with every printed value known (`y 0000 modulus 10000`).

## Cause

In Icarus Verilog 13, `$isunknown({y, modulus_q})` returned 1 for known values. A one-line check showed the same for a concatenation of a single known vector, while `$isunknown(y)` on the bare signal was right.

## Fix

Call `$isunknown` on each signal alone and combine the results with `||`.
