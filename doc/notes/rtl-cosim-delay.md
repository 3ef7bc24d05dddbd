# Modulus changed 1.46 ns after the clock edge

## What failed

The first co-simulation gave the right sequence, but the modulus outputs changed 1.46 ns after the rising edge of fb, against about 0.4 ns expected from a kit flip-flop and the buffers.

## Cause

d_cosim has its own output delay parameter, `delay`, which defaults to 1 ns, like the other XSPICE digital models.

## Fix

Set `delay=180p` on the d_cosim model, which is the clock-to-output delay of sg13g2_dfrbp_1 at typical with a buffer load (0.17 to 0.19 ns measured). The input bridge adds only 10 ps. The co-simulation test checks that the modulus changes between 0.15 and 0.8 ns after the rising edge of fb, so a missing delay setting fails.
