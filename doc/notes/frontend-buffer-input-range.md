# Replica buffer stuck below 0.8 V

## What failed

With out swept from 0.2 to 1.0 V, the replica buffer followed out only up to about 0.76 V. Above that, vbuf stayed near 0.79 V, so the dump node no longer matched out and the static up current could not be measured near the top of the control window.

## Cause

The NMOS input pair of each amplifier had PMOS diode loads of w=2u, l=1u. At 10 uA their drains sat about 0.7 V below vdd, near 0.5 V. With the input at 0.9 V the pair's source rose above 0.45 V, which left the NMOS input device on the diode side with almost no drain-source voltage. The pair went into triode and the stage lost its gain.

## Fix

The PMOS loads of the NMOS pairs are now w=8u, l=0.5u and the NMOS loads of the PMOS pairs w=2u, l=0.5u, which lowers each diode voltage to about 0.45 V. The output stage was also made stronger (PMOS w=80u, l=0.5u over a 300 uA NMOS sink), because it must source the whole down current while up is on. The buffer now follows out from 0.2 to 1.0 V within 16 mV at typical.
