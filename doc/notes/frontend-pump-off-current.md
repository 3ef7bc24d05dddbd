# Pump drawing 98 uA with en low

## What failed

With en, hold and preset low, the pump still drew about 100 uA from vdd.

## Cause

The power-down pull-ups hold vbp and the buffer's first-stage output at vdd. Each of those nodes is also the drain of a PMOS input device whose gate sits low when the pump is off. The idle PMOS pair then conducts backwards, from the pulled-up output through its common source into the NMOS diode load, and that diode mirrors the current back onto the output node.

## Fix

The NMOS loads of both PMOS input pairs now return to vss through a series footer switch, gated by en for the matching amplifier and by the buffer's own enable for the replica buffer. With the footers open the reversed path has no way to ground. The pump now draws about 4 nA with en low at typical.
