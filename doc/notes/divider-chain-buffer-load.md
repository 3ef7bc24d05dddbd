# Divider chain on the loaded divide-by-two

## What failed

The chain bench drove the chain from a divide-by-two that carried only the Q dummy, while in the loop the same outputs also drive the four output buffers. The chain bench's loaded deck now drives clock_out as the analog top wires it (four output buffers on inv_4 and 50 fF, the Q dummy) from a tank-like source at the loaded tank's swing, with the moduli of the modulator's RTL at INT 15 and FRAC 0xA000. On the commit that adds that deck (chain bench, schematic) the chain lost feedback edges:

| Corner | Oscillator (GHz) | Periods in error or lost | Divide-by-two, differential amplitude (mV) | First cell's clock (mV) |
|---|---|---|---|---|
| typ | 3.20 | 0 of 7 | 358 | 230 |
| slow | 3.20 | 1 of 6 | 327 | 219 |
| fast_hot (ff, 1.14 V, 125 C, bcs) | 3.125, 3.20 | 8, 8 (no edge of fb after the release) | 297 | 190 |
| fast_hot_high (ff, 1.26 V, 125 C, bcs) | 3.125, 3.20 | 8, 6 | 311 | 197 |

At slow a period of 15 ran on to 31, at the step from 15 to 16 where the register turns the fourth cell on.

## Cause

Each output buffer's receiver is a self-biased inverter behind a 160 fF coupling capacitor, with a 10.5 kohm resistor from its output to its input. At a gain of about 6 that resistor looks like about 1.5 kohm at the input, so two receivers on each divider output load the 560 ohm latch loads by about a third. A development run at ff, 1.26 V and 125 C gave 347 mV of differential amplitude on I with the output buffers and 502 mV without them.

The first cell's clock then reached only about 200 mV, and the state master holds its value with part of the tail still on its track pair. The register changes p0 about 0.4 ns after mod3 rises, and in the failing cases that edge lands just after cell 1's output edge. The 32 um program switch then kicks strack, the master's tail node, and the master loses its value. clock2 gives a runt and fb loses an edge.

## What was tried

Development runs of the loaded deck alone, schematic, 3.20 GHz and the source at 0.36 V a side unless noted:

| Change | Result |
|---|---|
| CML buffer of 1.5 mA on I and on Q ahead of the output buffers, source at 0.5 V a side | slow and fast_hot_high met, fast_hot 1 error at the same 15 to 16 step |
| The same at the tank's swing | fast_hot 6 errors, slow_cold and fast_hot_high met, ss_bcs 1 error |
| p0 through a buf_1 in place of the buf_4 | fast_hot 6 errors, the slower edge lands later in the same phase |
| First cell's and dummy's coupling from 150 to 250 fF | every corner and crossing met at 3.20 GHz, slow meets 3.20 GHz with 306 mV on the clock and misses 3.36 GHz with 296 mV |
| 350 fF | slow meets 3.36 GHz (309 mV), misses 3.52 GHz |
| 250 fF and a charge-cancelling device on strack | slow meets 3.36 GHz at 296 mV, misses 3.52 GHz |

A buffer of 1 mA or 2 to 2.5 mA gave the same duty cycles within 0.1%. A buffer pair at 0.2 um put more load on the divide-by-two and gave 6.23 deg over the 30 mismatch samples and 2.08 deg at slow without mismatch, so the pair stays at 0.13 um. Driving the buffers' tails from ibn_buf in place of ibn_cml stopped the operating point of one mismatch sample (typ sample 5, timestep too small in the bias block), so they share ibn_cml with the other CML tails.

## Fix

A CML buffer (`circuits/cml_buffer.spice`, 1.5 mA, about 370 ohm loads) sits on I and on Q between the divide-by-two and the output buffers, so the divide-by-two sees one 10 um pair on each output. The first cell's and the dummy's coupling capacitors are 250 fF. A half-size device on the inverse of p, with drain and source on strack, takes back the program switch's charge. The chain bench's decks carry a 1 Tohm shunt on every node, because with the new device their operating points met a singular matrix during source stepping at slow_cold and ff_wcs.

On the mended design (chain bench, schematic, `signoff sim` at the CI corners and `make crossings`, both on the commit that puts CML buffers ahead of the output buffers) every period counts at 3.20 GHz at typ, slow and fast, and at 3.125 and 3.20 GHz at slow_cold, fast_hot, fast_hot_high and ff_wcs. At ss_bcs the bench stops on its ratio-31 deck first (chain-crossing-ss-bcs in `signoff/pending`), and the loaded deck run alone there counts every period. The first cell's clock reaches 287 to 359 mV of differential amplitude, lowest at ss_bcs and slow (306 mV at slow). The loaded deck alone also counts every period at 3.36 GHz, 5% above the band, at slow and fast_hot, with 296 and 307 mV on the clock.

The buffer shifted the output buffers' duty cycle down by 0.1 to 0.6% over the corners, which moved the quadrature error without mismatch at slow from 2.79 to 3.88 deg. Their output NMOS is now 8.9 um in place of 9.7 um, which centres the duty cycle over the CI corners (9.1 um left slow at 2.07 deg).

| Divider bench, schematic | Before | After |
|---|---|---|
| Quadrature error without mismatch, typ, slow, fast (deg) | 0.50, 2.79, 1.03 | 1.34, 1.44, 0.41 |
| Duty cycle without mismatch, lowest and highest (%) | 49.21 to 50.07 | 49.67 to 50.32 |
| Quadrature error, worst of 30 mismatch samples (deg) | 6.90 | 6.30 |
| Duty cycle, 30 mismatch samples (%) | 49.36 to 50.58 | 49.73 to 50.80 |
| Quadrature error at slow_cold, fast_hot, ss_bcs, ff_wcs (deg) | 17.5, 3.15, 3.19, 0.90 | 4.71, 1.68, 2.53, 0.80 |

The before figures are `signoff sim signoff/pll.toml divider` on the commit that adds the loaded deck, and the crossing figures before are from the crossing run of the commit that adds the corners. The after figures are the same bench and `make crossings` on the commit that puts CML buffers ahead of the output buffers. The crossing at ff, 1.26 V and 125 C is new, and reads 1.26 deg after.
