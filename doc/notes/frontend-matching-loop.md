# Matching amplifier oscillating

## What failed

In the preset transient, vbp, vbuf and out rang at about 50 MHz with a few millivolts of amplitude, and the run later stopped with a time step too small. The loop gain of the matching amplifier, broken at its rx input, had 28 dB left at 10 MHz with 111 degrees of phase lag and crossed unity above 100 MHz.

## Cause

The matching loop runs from the amplifier through vbp to the replica PMOS and back from the replica drain rx. Both vbp and rx were high-impedance nodes. rx joins two current sources, so its resistance is a few megohms and its pole sits near 1 MHz even with only a few hundred femtofarads on it. Two low-frequency poles inside one loop left no phase margin.

## Fix

An rppd resistor now ties rx to vbuf. It carries no current when the replica branch is balanced, so the match is kept, but it moves the rx pole far above the loop's crossover. Note that an offset of the amplifier then appears as a current error of the offset divided by the resistor. The resistor is 20 kohm (0.2% of the replica current per millivolt), and the amplifier runs from 2.5 uA tails into 4 pF on vbp, so the loop crosses unity near 2.5 MHz with about 87 degrees of margin (see the note on pump mismatch).
