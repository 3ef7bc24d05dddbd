# Relock missing 5 us with the first boost

## What failed

With boost doubling the pump and shorting 30% of R1 for 300 reference cycles after the detector's release, the relock model gave 6.24 us from vtune at 0.3 V at the slow corner (4.19 us from 0.9 V and 4.55 us from 10 ms of standby), and 5.76 us from 0.3 V at typical, against 5 us.

## Cause

Two things set the time. While vtune is low the oscillator's gain is small (14.8 MHz/V at 0.3 V at the slow corner, 7.3 MHz/V at typical against 33.6 MHz/V at its lock voltage), so the loop pulls in slowly from the low end of the window. The second is the end of boost. When boost ends the detector's time error moves by about 20 ps and returns over a few hundred nanoseconds, and the frequency error averaged over 64 reference cycles rises to 25 to 60 ppm and needs about 1.1 us to fall back under 10 ppm. In the model the kick stays when the boosted pump is made exactly twice the normal one and R1 is left alone, so the pump's ratios are not the whole cause. The likely source is the charge of the last boosted pulses, still on its way from C2 through R1 (R1 C2 is about 40 ns, four reference cycles) when the pump halves. The measured bleed-to-up ratio, which differs by 0.8% between boosted and normal operation at the slow corner, adds a further 15 ps. A boost that lasts until the loop has settled therefore always relocks about 1.1 us after its own end.

## Attempts

Every figure is from the relock model on the slow corner's measured blocks, with the droop that the hold run measured at that time, except where noted.

| Boost current | R1 shorted | Timer (cycles) | End | From 0.3 V (us) | From 0.9 V (us) | Boosted margin (deg) |
|---|---|---|---|---|---|---|
| x2 | 30% | 300 | on a reference edge | 6.24 | 4.19 | 53.9 |
| x2 | 30% | 400 | on a reference edge | 5.57 | 5.20 | 54.1 |
| x2 | 30% | 600 | on a reference edge | 7.28 | 7.26 | 54.1 |
| x2 | 30% | 250 | ramp over 200 cycles | 5.99 | 5.07 | 54.1 |
| x2 | 40% | 340 | on a reference edge | 4.89 | 4.67 | 54.7 |
| x2 | 45% | 300 | on a reference edge | 4.51 | 4.25 | 52.0 |
| x2 | 45% | 300 | pump halved 5 to 60 cycles before or after R1's short opens | 4.55 to 5.00 | 4.22 to 4.87 | 52.0 |
| x2 | 50% | 260 | on a reference edge | 4.12 | 3.89 | 48.8 |
| x3 | 50% | 300 | on a reference edge | 4.48 | 4.32 | 54.2 |

A longer timer only moves the end of boost, and the 1.1 us tail that follows it, later. A gradual end, with the pump current and R1 stepped back in proportion each reference cycle, spreads the kick but keeps the loop away from full gain for longer, and it gained nothing, nor did ending the pump's boost and R1's short on different cycles. Shorting more of R1 speeds up the slow pole that the filter zero leaves, so the loop comes close to lock before boost ends and the kick is absorbed in the settling. Half of R1 fails the boosted margin, and a larger boost current needs a pump change for no gain.

## Fix

Boost still doubles the pump, and now shorts 45% of R1 (17.6 kohm kept, 14.4 kohm shorted). The boost timer is 300 reference cycles (3.0 us) counted from the detector's release, and boost ends on a reference edge. With the filter as now drawn, the relock run gives 4.49 us at typical, 4.53 us at the slow corner and 4.25 us at the fast corner from the worst start. The boosted margin is at least 50.4 degrees wherever the oscillator's gain is 17 MHz/V or more. Below that, in the lowest 50 mV of the window at typical and fast, even the normal loop has less than 50 degrees (47.3 at typical and 37.1 at fast at 0.3 V), which is the varactor's gain.

The remaining cost of the varactor's gain is small once boost is in place. With a gain held at its lock-voltage value over the whole window the slow corner relocks from 0.3 V in 4.34 us instead of 4.51 us, and the fast corner gains nothing. Without boost the same comparison is 6.72 against 7.18 us at the slow corner and 5.02 against 5.58 us at the fast corner.

Note that every start now relocks about 1.1 us after boost ends, because the kick at the end of boost sets the last part of the settling. The model takes the first divider period after the release as 16 input periods, the modulus register's reset value, with no delay in the divider, so the first feedback edge lands about 240 ps after the reference edge while the balance point is about 1.5 ns. Placing that edge at the balance point shortens the slow corner's relock only from 4.34 to 4.26 us from standby and from 4.58 to 4.33 us from 0.3 V.
