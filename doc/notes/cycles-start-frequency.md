# Ten-cycle run not started at the loop's own frequency

## What failed

The ten-cycle run is meant to start in lock, and it now prints the oscillator frequency over the ten judged cycles (freq_error_ppm) and the mean net pump charge a judged cycle (net_charge_fc), each with a row of 100 ppm and 10 fC. At typical the first run read +314 ppm and -11.5 fC, although the whole loop's oscillator, measured over a whole divider period while the detector was held in reset, ran at -14 ppm at the tank's lock voltage (0.474 V) and the lock voltage was corrected to 0.475 V from it. At the slow corner the reset run read -458 ppm at 0.558 V, the lock voltage was corrected to 0.589 V, and the run read +366 ppm and -6.7 fC.

## Cause

The start run now measures what the tank probe misses (-14 ppm at typical and -458 ppm at slow at the tank's lock voltage). The bleed no longer pulls vtune down while the detector is in reset, and the start's frequency is timed over a whole divider period on the divider input's edges, because the first feedback edge after reset comes through the reset path with a different delay (4 ps at typical on the previous chain, which read as +218 ppm against -174 ppm) and the divider's own switching pulls the tank within a period by up to 1,200 ppm.

The rest appears after the start run's window. At typical, over the divider period that ends at 22 ns (held in reset) the oscillator ran at -6 ppm, and over the next one (released at 17 ns) at +292 ppm, then at +160 to +440 ppm for the rest of the run. At the slow corner the same periods read +37 ppm, then +279 ppm and +210 to +510 ppm. The mean of vtune over a divider period moved by up to 17 mV with the modulator's charge, which explains the changes from period to period, but its mean over the run stayed within 1 mV of its value in reset at typical and within 5 mV at slow. Taking vtune out with the curve's gain leaves +178 ppm in the first released period at typical, rising to +350 to +390 ppm after 80 ns.

Two causes fit that, and these runs cannot tell them apart. The oscillator may still be settling from its start, as the tank alone does after its kick (time constant near 9 ns, and still rising by about 24 ppm a nanosecond at 18 ns, see the note on band search probes), or the pump's switching may pull it through the bias line that the pump's reference and the oscillator's tail mirror share, whose gate has no filter. The runs save neither the bias lines nor a reset run long enough to see the settling end.

The net charge followed from it. The judged time errors less quantization were placed at the balance point that the switching pump keeps (1535 ps at typical, from a run of the detector and pump at two time errors), but the fast oscillator brought every feedback edge about 3 ps earlier a cycle, and the mean error was 1483 ps.

## Fix

Not fixed yet. A start run held in reset for about 130 ns, saving the tail mirror's gate, will show whether the oscillator settles by itself. If it does, the detector must be released only after the oscillator has settled, and the start's frequency measured there. If it does not, the start must measure the frequency with the pump switching, and the oscillator's mirror gate needs an RC filter of its own.

## Cause found

A start run held in reset for 130 ns at typical, at the tank's lock voltage of 0.684 V, shows the first divider period after the kick running slow of the rest. Timed over 16 divider input periods, the oscillator ran at -189 ppm around 15 ns, and then at -85 to -172 ppm in every later window up to 117 ns, -117 ppm on average. The windows alternate by about 40 ppm with the modulus that the chain runs, because the divider's switching pulls the tank. The tail gate, the tail's source and the bias line had settled by 15 ns, and the mean of vtune fell by 4 mV over the run, which alone would slow the oscillator by 50 ppm.

The start run times one divider period that begins about 11 ns after the kick. It therefore reads the oscillator 70 to 100 ppm slower than it runs over the judged cycles, the lock voltage is corrected by that much too far, and the judged cycles run fast by about the same amount (+123 ppm at typical).

## Fix

The start run is now held in reset for 46 ns instead of 26 ns and reaches the fourth feedback edge, and the oscillator is timed over the two whole divider periods from the paired (second) feedback edge on, so the first period after the kick is left out. It costs about 3,000 more time steps a corner in the cycles bench. The figures that it gives are in the README's results, from the clean-clone run of the commit that makes it.
