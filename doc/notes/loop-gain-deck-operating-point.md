# Gain-in-place deck without an operating point

## What failed

The first deck for the oscillator's gain in place (tank, clock outputs and the whole divider chain at modulus 16, vtune from a source) stopped at typical and fast with "Transient op failed, timestep too small" after gmin and source stepping; slow ran. A copy of the same deck with the chain written out by hand had run at typical.

## Cause

Not isolated. The log shows the tie cells' nodes as not-a-number from the first iteration, so the Newton start was lost before the bias block settled, and the order of the devices, which differed between the two copies, decides whether it recovers.

## Fix

A shunt of 1e12 ohm on every node (`.options rshunt=1e12`), as the pump bench's gain deck already uses for the bias block's bipolars. A node set on the tie cells also converged. The deck later dropped the chain for a copy of its input stage, which halved its cost and moved the gain by 0.3%.
