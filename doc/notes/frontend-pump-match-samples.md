# Pump matching under mismatch

## What failed

The match bench holds out with a source, steps it down from 0.9 to 0.3 V and reads the pump's up, down and off currents at each level, with the bias cell and 30 fixed-seed mismatch samples at typical. With the replica at a quarter scale the worst up-to-down mismatch was 5.7%, and 13 of the 30 samples lay outside the 3% that the noise model assumes. Without mismatch the same bench reads 1.4%. At half scale the worst of 30 samples was still 3.96% (-2.71 to 3.96), with 4 samples outside 3%.

## Cause

Each sample's mismatch is mostly a fixed offset across the window, on top of a systematic rise of about 1.3% towards 0.3 V. To find the sources, a shortened copy of the match deck (out at 0.9, 0.6 and 0.3 V, seeds 1 to 8) was run with the kit's mismatch switched off (mm_ok=0) on every pump device outside one group. The table gives each group's rms share at out = 0.6 V about the figure without mismatch.

| Group | Devices | Half-scale replica (%) | w=4u l=8u nset unit, larger amplifier, 40 kohm (%) |
|---|---|---|---|
| Down source and replica | xdnsrc, xrepdn | 1.08 | 0.32 |
| Up source and replica | xupsrc, xrepup | 0.49 | 0.48 |
| Matching amplifier | xman*, xmap*, xmand, xmanm and tails | 0.39 | 0.12 |
| Replica buffer | xb* | 0.29 | 0.18 |
| Steering and replica switches | xdnout, xrepdnsw, xupout, xrepupsw, dump switches | 0.15 | not run |

The down mirror dominated. Its 2u by 2u units ran at a gm/Id of 10 /V, and the kit's threshold spread on the 80 and 40 um2 of the two devices gave about 0.75%, while the width spread of a 2 um finger added about 0.3%. The amplifier's NMOS pair (w=1u, l=1u) alone had about 5.5 mV of offset spread. Its NMOS mirror (w=1u, l=2u) added about 4 mV at the bottom of the window, where only the PMOS pair works and its low gm refers the mirror's error to the input at more than twice its size. The rx load turns the amplifier's and the replica buffer's offsets into replica current, 0.2% of it per millivolt at 20 kohm.

The systematic rise at 0.3 V also came from the amplifier. The output of its NMOS mirror sits at vbp (0.72 V) and its diode at 0.35 V, so the short mirror ran 13% high and held rx 10.7 mV above out. The replica's down device, near the edge of saturation at 0.3 V, then carried more current than the pump's.

## Fix

The sizes below are now in circuits/pump.spice. They met the row on the match bench, and the pump and wake benches passed with them at every corner, before the loop benches (model, settle, cycles, hold) were run with them in the clean-clone run that the README's results come from.

The candidate has these sizes, with the same device count and the same half-scale replica.

| Devices | Before | Now |
|---|---|---|
| Every mirror on nset (set diode, boost half, down source, replica, bleed) | w=2u l=2u | w=6u l=6u |
| Up source and replica | w=6u l=2u, 40 and 20 units | w=6u l=3u, 60 and 30 units |
| Amplifier NMOS pair | w=1u l=1u | w=4u l=4u |
| Amplifier PMOS pair | w=0.5u l=2u | w=1u l=4u |
| Amplifier NMOS mirror | w=1u l=2u | w=2u l=8u |
| rx load | 20 kohm (l=39.1u) | 40 kohm (l=78.2u) |

The nset unit keeps W/L at 1. A w=4u l=8u unit matched as well, but at the slow corner it left the down source without headroom at high current, and the pump bench read a boost ratio of 1.56 and only 124 uA at trim 7. The PMOS pair keeps the W/L of 0.25 that holds its common source clear of vbp at the fast corner. The longer NMOS mirror also removes most of the systematic rise, so the figure without mismatch stays within 0.4% over the window at typical.

The larger gates on rx and vbp and the doubled rx load change the matching loop. A 1 uA step into rx at out = 0.3, 0.6 and 0.9 V now settles to 10% in 49 to 116 ns over the corners, against 53 to 140 ns before, with an undershoot of at most 5% of the peak. The exception is the slow corner at 0.9 V, which takes 251 ns, as it did before (249 ns).

## Results

The pump bench at each corner, with the match bench's worst of 30 samples at typical:

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| pump_match (%) | -3 to 3 | -1.33 | | |
| pump_mismatch (%) | -3 to 3 | -0.39 | -0.39 | -0.49 |
| bleed_share (%) | 12.5 to 20 | 15.21 | 15.27 | 15.20 |
| reset_path (ns) | 0.4 to 1.0 | 0.631 | 0.882 | 0.472 |
| boost_ratio | 1.8 to 2.2 | 1.935 | 1.932 | 1.933 |
| boost_short (%) | 40 to 50 | 44.5 | 44.4 | 44.5 |
| pump_hold_drift (mV) | -30 to 30 | 5.11 | 0.39 | 20.8 |
| buffer_sink (mV) | at most 20 | 9.05 | 8.54 | 10.71 |
| ref_spur (dBc) | at most -40 | -64.7 | -66.8 | -63.2 |
| Pump current at trim 4 (uA) | | 110.1 | 98.9 | 124.6 |

The hold drift is largest at the fast corner, 20.8 mV against the row's 30 mV. The larger input pairs put more gate area on out, and their leakage at 125 C can add to it, so check this row before you grow the pairs further.

The wake bench reads the up current at the release at 99.99 to 100.00% of a run that never slept, vtune within 1.7 mV of the level that C1 held, and a reset bleed below 1 fA at every corner.

## Attempts

| Design | Run | Worst of the run (%) |
|---|---|---|
| Quarter-scale replica | match bench, 30 samples | 5.71 |
| Half-scale replica | match bench, 30 samples | 3.96 |
| Half-scale replica | match bench, 8 samples | 3.15 |
| nset unit w=4u l=8u, larger amplifier, 40 kohm rx load | shortened deck, seeds 1 to 8 | -0.94 |
| As above, up source and replica at l=3u | match bench, 30 samples | -1.43 (-1.43 to 0.99) |
| As above, nset unit w=6u l=6u | match bench, 30 samples | -1.33 (-1.33 to 1.15) |

The last row is the candidate. No sample lies outside 2%, and the bench's time per sample is unchanged at about 15 s.
