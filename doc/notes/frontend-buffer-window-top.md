# Replica buffer low at the top of the window

## What failed

After the replica buffer's sink was raised from 30 to 40 units, the pump bench at the slow corner read the up and down currents 2.35% apart, against 1.18% before. The error sat at out = 0.9 V, where vbuf stayed 26 mV below out at the end of the 1.5 us segment with up steered to out, and the up current read 3 uA high.

## Cause

Two effects add at 1.14 V and 125 C. The buffer's input select is an NMOS switch whose gate sits only 0.24 V above a 0.9 V level, so it passes a rising level slowly. The buffer's output PMOS then sources the 400 uA sink current plus the dumped down current with 0.24 V across it, and the output stage loses gain. The 20 kohm load that ties rx to vbuf turns any vbuf error into replica current, which the matching loop copies into the up source. With the 30-unit sink vbuf stayed 19 mV low, and with a 60-unit output PMOS 12 mV low.

## Fix

The replica now runs at half scale, which halves the share of the up current that a vbuf error reaches. The pump bench reads 0.95% at typical, 1.01% at the slow corner and 1.36% at fast. The 40-unit sink and the 40-unit output PMOS are kept. A faster select at the top of the window and more output headroom remain open.
