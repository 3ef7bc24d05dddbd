# Gain trim out of reach at 0.75 of nominal gain

## What failed

In the logic testbench the case with the oscillator gain at 0.75 of nominal missed its 25% band. The plant's varactor then lost half of its gain at the ends of the control window, the search placed the lock voltage at 0.81 V, and trim 7 left gain times pump current 29% below nominal.

## Cause

The medium code is chosen at vmid to the nearest 10 MHz, and with a 3 MHz count resolution the lock voltage can sit 0.2 V from vmid. The pump trim spans 0.47 to 1.4 times the nominal current, so it holds the product within 25% only while the local gain at the lock voltage stays between 0.54 and 2.7 times nominal. A gain of 0.75 of nominal that falls to 0.72 of its peak at 0.81 V gives 0.54, at the edge of that range, and the gain measured between vmid and vhi does not see the further drop.

## Fix

The plant now follows the frequency plan's varactor, about 40 MHz/V over 0.3 to 0.9 V (0.79 of the peak at the window's ends), and the case chooses trim 7 with the product 11% low. Note that the trim cannot cover a varactor whose gain falls faster than this, so the varactor's flatness over the window is part of the trim's range as well as of the relock.
