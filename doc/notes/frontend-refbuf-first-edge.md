# Pump bench locked one edge off with the receiver in place

## What failed

With refbuf in place of the kit buffer that stood in for it, the pump bench's lock run reported a down pulse of 7.7 ns, a negative reset delay and a C1 drift of -377 mV/us. The spur row still passed, but the pulse widths were wrong.

## Cause

refbuf is AC-coupled and self-biased. At the operating point its output sits high with the input low, so the first rising edge of the reference gives no output edge. The detector was released before that edge, so the first feedback edge set DN with no reference edge to end it.

## Fix

The bench holds the detector in reset until just before the second reference edge, as the logic does on a wake. The loop benches that run the whole loop release the detector before the second reference edge for the same reason.
