# WAKE ran the oscillator for 17 reference cycles

## What failed

Reading the WAKE step against its cycle count showed that the divider was released on the 17th reference edge after en rose, not the 16th.

## Cause

The WAKE timer is cleared on the edge that raises en, so it reads k - 1 on the k-th edge after it. The release was compared with 16.

## Fix

The release is compared with WAKE_CYCLES - 1, and the clears of the divider-domain bookkeeping moved with it. The logic testbench now counts the reference edges between en rising and rst_div falling in every wake and expects exactly 16. The phase kept through standby did not depend on it, because the accumulator counts the wake cycles whatever their number.
