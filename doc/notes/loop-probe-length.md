# Band search probes cannot be shortened

## What failed

The band search and the tuning curve take most of the model bench's 5 CPU minutes a corner, and every loop bench repeats them. Shortening each 7 ns tank run was tried to cut that. A 20 ns run of the loaded tank at coarse 0 and vmid (typical corner) read 3.4206 GHz between 1.0 and 2.5 ns, 3.4460 GHz between 2 and 5 ns, 3.4485 GHz between 3 and 7 ns (the window that the search uses) and 3.4511 GHz between 10 and 20 ns. A shorter window therefore moves every probe by 700 to 8,000 ppm, which moves the band codes and the lock voltage.

## Cause

The kick from the .ic settles in two steps. The amplitude settles within about 3 ns, but the oscillation pumps charge into the tail mirror's gate line and into the vtune node, and those relax with a time constant near 9 ns. The period was still falling by about 0.002 ps a cycle at 18 ns. Fits of one exponential to short windows extrapolated to anywhere between 3.4487 and 3.4516 GHz, so no short run gives the settled frequency.

## Fix

The probe stays at 7 ns with 5 ps steps, and its reading is used only to choose the band and shape the curve. The whole-loop runs correct the lock voltage from their own oscillator. The bench now shares probes instead: every frequency measured during the search is kept for the rest of the bench run, the coarse search's last probe serves as the medium search's first, code 0 is run only when the search ends there, and the curve reuses the band's vmid probe. At typical that is 7 search probes instead of 9, and the curve's four runs at 0.3, 0.45, 0.75 and 0.9 V go in one deck, so the control window's ends come at no extra cost. The codes, lock voltage and gain are unchanged (band 6/8, 0.474 V and 35.0 MHz/V at typical).
