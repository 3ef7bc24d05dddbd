# Lock detector lost lock on the first cycle after each release

## What failed

In the first closed-loop run of the logic testbench, CLOSE never reached LOCKED. The count test flagged a difference of two on the first reference edge after every divider release, so the sequencer held the divider again, released it, and repeated this until the CLOSE timeout.

## Cause

The count test compares reference edges with modulator steps that reach ref_clk through two synchroniser flops, and it expects the synchronised count to trail by two. On the first edge after a release the reference count is still zero while the expected lag is already subtracted, so the difference reads -2 even though no edge was missed.

## Fix

The lock detector leaves the first two reference cycles after each release unjudged, until the synchroniser carries real counts. From the third cycle on, the difference reads 0 with the feedback edge late and -1 with it early, as intended.
