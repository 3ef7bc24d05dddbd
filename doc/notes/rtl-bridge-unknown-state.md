# Modulator counted each clock edge twice

## What failed

With a 100 MHz sine as the clock source and a 5 ps step, the modulus sequence in ngspice did not match the model (15, 15, 15, 16, 17, 13 against 15, 15, 16, 15, 15, 15). A copy of the top that printed every clock edge showed two rising edges 5 ps apart in every cycle.

## Cause

The adc_bridge had in_low at 0.4 vdd and in_high at 0.6 vdd. An input between the two reads as unknown, so a slow edge went from 0 to x and then from x to 1 in the digital domain. Verilog treats both 0 to x and x to 1 as a posedge, so the modulator stepped twice. With a steep pulse and a 10 ps step the middle state was skipped, which hid the fault.

## Fix

Give the bridge one threshold (in_low and in_high both 0.5 vdd), so its output is never unknown. The kit buffer in front of the bridge keeps the edge fast, and no hysteresis is needed.
