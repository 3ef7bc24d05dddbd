# Output buffer duty cycle at the crossings

## What failed

The divider bench without mismatch missed its rows at three crossings. At the slow and cold crossing (ss, 1.14 V, -40 C, wcs) it read 17.5 deg of quadrature error and a lowest duty cycle of 45.8%. At the fast and hot crossing (ff, 1.14 V, 125 C, bcs) it read 3.15 deg, and with ss devices and bcs passives (1.14 V, 125 C) 3.19 deg. The limits are 2 deg and 48.5%. With ff devices and wcs passives every row is met (0.90 deg).

## Cause

The same deck at slow_cold, run for 30 ns instead of 13 ns, shows the divide-by-two's I and Q at 49.95 and 49.98% duty, with their differential crossings within 0.4 deg of quadrature. The four buffered outputs settle at 45.4 to 46.1% duty, so the figure at that crossing is the output buffers' duty cycle. The output stage's NMOS is sized wider than usual to set 50% at typical, so its threshold against the self-biased stage before it is likely to move with process and temperature, as at the slow corner (quadrature_corners in `signoff/pending`). The buffer's inner stages were not probed. The buffers' rising edges also take about 12 ns to reach quadrature at slow_cold, against the 4.4 ns that the bench allows before its first window.

## Fix

None yet. The case is listed in `signoff/pending` (divider-crossings). It needs the duty-cycle corrector or a buffer whose duty cycle does not move with the corner.
