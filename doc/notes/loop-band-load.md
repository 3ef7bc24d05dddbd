# Band chosen on the unloaded tank

## What failed

The first ten-cycle runs picked their band with the tank alone and then corrected vtune from the frequency that the whole loop ran at while its detector was held in reset. The correction moved vtune to 1.09 V at typical and 1.50 V at fast, outside the 0.3 to 0.9 V window, and at the slow corner two cycles showed a pump correction of the wrong sign.

## Cause

The quadrature divider's input capacitance pulls the tank down by 20 to 30 MHz, so the unloaded band was one or two medium codes off. The correction then made it worse, because with the detector in reset the bleed pulls the pump node down through R1 (by up to 0.48 V with a time constant near 32 ns), so the frequency measured in that window was low for a reason that has nothing to do with the load. The pump's currents, measured at the unloaded lock voltage, then no longer matched the operating point, and the balance point moved by about 230 ps.

## Fix

The band search and the tuning curve of every loop bench load the tank with div2, as the tuning bench does, and the vtune correction was removed. The lock voltage now lies inside the window at every corner (0.47, 0.56 and 0.67 V), and the runs show no count or sign error.
