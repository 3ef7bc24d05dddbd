# Plots

`make_plots.py` draws these files from the run folders that `signoff sim` leaves under `build/signoff/`, and `make plots` runs it. tuning.png and lock.png come from the typical-corner runs of the tuning, settle and cycles benches of the first loop, before the varactor, pump and tail changes, and are not redrawn yet.

| File | What it shows |
|---|---|
| tuning.png | frequency against vtune for every coarse code, shaded over the medium codes, with the 3.05 and 3.20 GHz limits (schematic) |
| lock.png | the settling run after a phase step (behavioural oscillator and dividers, transistor detector, pump and filter), and vtune and pump current of the whole transistor loop started in lock (schematic) |
| phase_noise.png | phase noise by source at the quadrature clock from a development run of the model bench's noise steps at typical, before the varactor's slices (model estimate from the impulse sensitivity and .noise); the clean-clone run's figures are in the top-level README |
