# Bias turn-on too slow, with a current overshoot

## What failed

The sequencer gives the bias block 64 reference cycles (640 ns) in its BIAS state before it turns on the other blocks. In the first netlist the outputs took 709 ns at typical to settle within 1% after en rose, and the bias unit current on ibn_cml overshot to 124 uA (2.5 times its 50 uA) for about 50 ns.

## Cause

The amplifier that sets the mirror gate line (pbias) had a 6 uA tail and a 2 pF cmim capacitor on its output. The gate line also carries about 5 pF of mirror gates, so the amplifier slewed it for about 300 ns. The cascode gate of the tail replicas came from a 10 uA replica into a 0.6 pF filter. It rose after the mirror had already pushed 100 uA into each gate line, so each line ran high until the cascodes conducted.

## Fix

The 2 pF capacitor was removed, because the mirror gates alone set the dominant pole. The amplifier tail was raised to 19 uA. The cascode replica now runs at 50 uA into 6 kohm with a 0.2 pF filter, so the cascode gate leads the lines.

The bias bench prints the settling time as settle_ns. It is 151 ns at typical, 245 ns at slow and 139 ns at fast, and the unit current now overshoots by at most 15% during turn-on.
