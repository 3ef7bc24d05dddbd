# Output buffer converters that were dropped

## What failed

Two CML-to-CMOS converters were tried in place of the self-biased receivers and dropped on their nominal run at typical, before any mismatch run.

| Converter | Nominal quadrature error | Nominal duty cycle |
|---|---|---|
| Two resistor-loaded CML stages, then the receivers with the output inverter on the receiver directly | 8.07 degrees | 47.8% |
| Current-mirror comparator (input pair, PMOS diodes, a PMOS mirror pulling the output up and a PMOS and NMOS mirror pulling it down), then one inverter | 23.9 degrees | 43.5% |

## Cause

The divide-by-two's outputs are close to sine waves, with a differential slope of only 4.4 mV/ps at the crossing. A CML stage at 1.2 mA with 400 ohm loads gains only about 1.4 in slope at that point, so two of them did not steepen the edge, and the output inverter loaded the receiver until its delay reached 165 ps. In the mirror comparator the falling edge passes two mirrors and the rising edge one, so the output node (8 mV/ps) fell late and the duty cycle moved by 6.5%.

## Fix

The kept buffer has one CML pre-amplifier, whose job is to make the decision on the differential input, and self-biased AC-coupled stages after it, which do not depend on a fixed threshold (see the note on quadrature error under mismatch).
