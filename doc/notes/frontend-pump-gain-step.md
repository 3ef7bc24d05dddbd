# Pump gain deck at fast with the drawn medium bank

## What failed

With the extracted medium bank in the tank, the pump bench's gain deck stopped at the fast corner: "Timestep too small" at 0.18 ns of its second tank run (vtune 0.75 V), with ngspice naming the bias block's start-up bipolar xbias.xbq3. Every pump row then had no value at fast. The same deck on the schematic bank had run, and the deck already carried a 1e12 ohm shunt for an earlier stop in the same place.

## Cause

The tank's kick and the bias block's start-up bipolar at -40 C leave ngspice a stiff first nanosecond, and the extracted bank's extra nodes moved the step sequence into a point where the step collapsed. Gear integration stopped in the same place, so the cause lies in the step control, not in the integration method.

## Fix

The gain deck's step is limited to 2 ps instead of 5.56 ps. The fast corner's deck then runs both vtune values (8,079 time steps, 198 s), and every pump row is met at every corner (clean-clone run of the commit that keeps the first output buffer). The pump bench costs about 1 CPU minute more a corner.
