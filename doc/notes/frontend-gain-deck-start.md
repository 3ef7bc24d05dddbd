# Pump bench gain deck stopped at the fast corner

## What failed

After the varactor became three staggered slices, the pump bench's oscillator-gain deck stopped at the fast corner with "Timestep too small" at 0.2 ns in the bias block's bipolar (xbias.xbq3), at vtune 0.45 V. The pump bench then printed none of its figures at that corner.

## Cause

The bias block's bipolar fails to converge in the first fraction of a nanosecond after the tank's kick couples into the bias line through the tail mirror. It is numerical and fragile: with a 0.2 V kick the run at 0.45 V went through and the run at 0.75 V stopped at the same place, with a 0.15 V kick both went through, and gmin=1e-13 did not help. The varactor's slices moved the operating point only slightly.

## Fix

The gain deck keeps its 0.25 V kick and sets rshunt=1e12, a 1 Tohm shunt on every node, which let both runs through at the fast corner. The shunt draws 1 pA a volt, far below every current that the deck measures, and the oscillator's frequency is read on the settled cycles. The bias block's start remains numerically fragile in such decks, and another deck may meet it again.
