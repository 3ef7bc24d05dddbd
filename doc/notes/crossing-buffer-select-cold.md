# Replica buffer select at ss and -40 C

## What failed

At the slow and cold crossing (ss, 1.14 V, -40 C, wcs passives) the hold bench read 8236 mV of standby droop from the top of the window, against 150 mV. In the standby run from 0.9 V, vtune fell to 0.71 V within 30 ns while C1 held 0.90 V, and then crept back up to 0.79 V over 20 us. The droop fit extrapolated that creep to 10 ms.

## Cause

In standby the replica buffer drives vtune through R3 to the level on its input sel, which the out switch takes from C1. The out switch was an NMOS alone (xselout_n), with its gate at the 1.14 V supply and its source near 0.9 V. At ss and -40 C its threshold with body effect leaves it in subthreshold above about 0.7 V, so sel charged towards 0.9 V over tens of microseconds and vbuf followed it. At the CI slow corner (125 C) the same switch still passed 0.9 V, and the top of the window was only slow to settle (frontend-buffer-window-top note).

## Fix

The out switch now has a PMOS beside it (xselout_p, w=1u, l=0.13u, gate seloutb), in its own n-well on vbuf like the steering switches. The buffer holds vbuf at sel, so the well's junctions see only the buffer's offset and add no leakage onto C1 in standby. The preset tap switches stay NMOS alone, because the highest tap is 0.71 V at this crossing.

With the PMOS in place the hold deck's operating point met a singular first matrix at the crossing (bias block resistor nodes), so the hold deck now sets rshunt=1e12 as the gain deck does. Its 1 pA a volt moves C1 (about 40 pF) by 0.2 mV in 10 ms.

The figures below are from `signoff sim` on the schematic (hold and wake benches) and on the schematic with the extracted medium bank (pump bench). The crossing reads 8.0 mV of droop, and the pump bench meets every row there (mismatch -0.36%).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Standby droop over 10 ms (mV, at most 150) | 17.6 | 23.3 | 37.3 |
| Up and down mismatch over 0.3 to 0.9 V (%, within 3) | -0.43 | -0.63 | -0.34 |
| Hold drift over 10 ms at 125 C from 0.6 V (mV, within 30) | 4.96 | 0.38 | 19.3 |
| Replica buffer error at trim 7 with boost (mV, at most 20) | 9.05 | 8.54 | 10.7 |
| Reference spur (dBc, at most -40) | -64.4 | -67.7 | -61.1 |
| vtune at the release against C1 (mV, within 5) | 0.97 | 0.70 | 1.45 |
| Up and down mismatch, worst of 30 mismatch samples (%, within 3) | -1.28 |  |  |

The loop benches (model, settle and cycles) were not run again after this change. The model bench's standby droop comes from the same hold deck, shunt included.
