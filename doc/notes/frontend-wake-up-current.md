# No up current after a wake

## What failed

The wake bench starts the detector, pump, filter and bias in standby (en low, hold and the detector's reset high, the bias enabled on its own), raises en for the 16 reference cycles of WAKE and then releases the detector. At the slow corner the pump's up current at the release was 0.13% of its value in a run that never slept, and vtune fell from 0.60 to 0.36 V in the five reference cycles after the release.

## Cause

With en low, the matching amplifier's tails were off and xmaoff held vbp at vdd. On wake the amplifier's 2.5 uA tail had to slew vbp, with its 4 pF and the gates of the up source and its replica, from vdd down to about 0.65 V, which takes about 1.3 us at the slow corner. Until then every reset pulse and the bleed took charge from C1, with no up current to balance them.

## Fix

The set diode, the matching loop and both current sources now run whenever the pump is awake (en, hold or a preset high), and en gates the bleed alone. In standby, hold keeps the pump awake while the detector's reset holds up and dn low, so both currents flow into vbuf, where they cancel, and the amplifier keeps vbp at its working level. The bleed stays off while rst is high.

Holding vbp on its capacitor behind a switch was not taken. With the up source stopped in standby its channel charge changes on wake by about 0.5 pC, which moves vbp by about 50 mV through the 4 pF and the gate capacitance, and the amplifier would again need hundreds of nanoseconds to restore it.

Running the up current through the dump switch in standby lifts nu about 40 mV above out. With the steering switches' n-well on nu, the drain junction of the out switch then leaked into C1, and the hold droop at 125 C rose from 6.9 to 25.4 mV in 10 ms at typical. The well of both steering switches is now on vbuf, which the buffer holds at out's level, and the droop at typical is 4.5 mV in 10 ms.

The pump draws its own current in standby, about 0.2 mA at trim 4, beside the replica buffer's 0.4 mA.

With these changes the wake bench reads the up current at the release at 99.99 to 100.00% of the run that never slept at every corner, vtune within 1.7 mV of the level that C1 held, and no bleed current into out while the detector is held in reset.
