# CML 2/3 cell did not divide

## What failed

In the first chain run the CML 2/3 cell stayed at its balance point: every latch output sat near 1.0 V and the cell's CMOS outputs never toggled, so fb had no edges. After the first fix the cell divided at typical but stopped again at the slow corner (ss, 1.14 V, 125 C).

## Cause

The cell is clocked by the I output of the divide-by-two, which reaches the clock gates through the coupling capacitors with only about 0.2 V of swing. Each latch stacks a data pair, a clock pair and a tail of bias units. With 5 um clock devices at 0.5 mA the overdrive was near 0.3 V, so the clock pair never steered the tail, and the tail device was in triode (0.15 V across it). Widening the devices made the cell work at typical, but at the slow corner the tail still had only 0.18 V and the latch did not regenerate.

## Fix

Each latch now runs at 0.35 mA (7 bias units) with 1.4 kohm loads, which keeps the 0.5 V swing. The clock devices are 12 um and the track and hold pairs 8 um, so every device of the stack is in moderate inversion and the tail keeps its headroom. The cell divides by 2 and by 3 at the typical, slow and fast corners. The swallow and modulus-gate devices are 24 um, three times the track device, because they must overpower it: at 12 um they lost to the widened track devices, and the cell ignored p (ratios 17 and 31 came out as 16 and 30).

Two other fixes were tried and dropped. A clock bias of 0.8 vdd gave the tail its headroom but put the clock pair in triode at typical, where the cell then skipped periods. A dc-coupled clock with 690 ohm loads left too little latch gain at the slow corner.

## Simulation start

Without noise a simulation keeps a CML latch pair at its balance point. Each CML block (div2, div23_cml and the dummy load) therefore carries a .nodeset that starts one latch away from balance and puts the clock bias near its value. An .ic was tried first, but on one mismatch sample it made the operating point singular at the clock bias node, which the bench treats as an error.
