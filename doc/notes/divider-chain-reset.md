# Divider chain start after reset

## What failed

The chain's modulus register was reset to zero and the CMOS cells' modulus flip-flops to low, while the CML cell had no reset. The first period after rst_div was therefore 8 input periods whatever the modulator asked for (its RTL holds 16 in reset), and after a wake the first feedback edge landed 4 to 6 ns from the detector's balance point.

## Cause

Just after an edge of fb every cell's state is low and every modulus output is high. A cycle model of the chain shows that a start from that state gives the programmed modulus as the first period for every modulus from 8 to 31, while a start with the modulus outputs low gives 8 or 16 (or 9 and 17, depending on the free-running CML cell).

## Fix

While rst is high every cell now holds that state. The CML cell has two 24 um devices that overpower the track pairs of its masters, and the CMOS cells' modulus flip-flops set on reset. The register bits are kit flip-flops with set and reset (sg13g2_sdfbbp_1), loaded from m0..m4 while rst is high. fb is therefore high in reset, falls at the first input edge that the chain takes, and rises m input periods after the release.

The first attempt released every cell at once. At the slow corner the CML cell left reset before cell 2's flip-flops had recovered, cell 2 missed the first edge of clock2, and fb gave a pulse one input period after the release. The CML cell is now released through a kit delay gate and buffer, about 0.4 ns after the others, while clock2 is still held low.

With the resets in place the operating point at t = 0 failed at the slow corner on some decks, with rst high. The clocked keepers of the new flip-flop left a node between two off transistors while rst was high. The keepers are now weak inverters with long channels, which leave no such node, and the CML cell's .nodeset starts every latch in the reset state.

Cell 4 now waits in the same state while m4 is low, so the chain also steps from 8..15 straight to 24..31 without losing 8 input periods. The chain bench runs 31 and 8 on alternate periods.
