# Hold droop misread from the buffer's settling

## What failed

The first hold run at the slow corner fitted a straight line to vtune from 2 us to 10 us after the start and read a rise of 1.93 V in 10 ms from 0.9 V, while C1's voltage fell by 6.6 mV over the same run.

## Cause

In standby the replica buffer drives the R3 side of the hold switch. From a start at 0.9 V it settles to about 6 mV below C1's voltage with a tail of about 2 us, and it is still moving by a few microvolts a microsecond at 10 us. A straight line through that tail is taken for leakage and grows a thousand times on its way to 10 ms. A 60 us run showed vtune following C1 down at 0.54 V/s once the buffer had settled.

## Fix

The hold run is 20 us long. After 8 us the waveform is fitted with a straight line plus one decaying exponential, whose time constant is searched, and only the line is carried to 10 ms. The droop is the change from the start, so the buffer's offset is included. On the 60 us run the 20 us fit gives -10.75 mV for vtune and -5.43 mV for C1 over 10 ms, against -10.75 mV and -5.43 mV from a fit after 20 us.
