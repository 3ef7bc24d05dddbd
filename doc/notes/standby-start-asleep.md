# Standby run's loop pumping down from the start

## What failed

The first complete standby runs never settled. In the stretch before standby, vtune fell from the lock voltage to about 0.11 V at typical within 0.5 us while the feedback edges came 0.5 to 4 ns late, and each up pulse took charge from the pump node. After the wake at slow, vtune fell from 0.50 to 0.16 V within 0.4 us and the loop swung by up to 3,600 ppm, so the run read 5.11 us against the relock model's 4.35 us for the same wake. At typical the frequency error was still over 10 ppm at the end of the run.

## Cause

The bench, not the design. The logic's levels reach the analog side through dac_bridge outputs, which hold 0 at the operating point. The pump and bias were therefore solved asleep (en, en_bias and the detector's reset all low), and the pump's matching amplifier then has to slew the up source's gate from vdd, which takes over a microsecond (`doc/notes/frontend-wake-up-current.md`). Until it arrives, the up steering switch only shares charge with the up source's node. The 200 ns standby of the run was too short for the gate to recover there either.

## Fix

The bench holds en, en_bias, rst_pfd, rst_div and the top trim bit at vdd through the operating point and the first 0.5 ns, where the logic's own levels take over with the same values. The pump and bias then start awake, as the settling run's tie cells start them, and in a 300 ns check deck each up pulse raised the pump node by 40 to 100 mV, where before it lowered it by about 50 mV. The stretch before standby was also lengthened from 70 to 120 reference cycles, because the loop still rings there from its close.
