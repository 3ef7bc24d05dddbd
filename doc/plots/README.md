# Plots

`make_plots.py` draws these files from the run folders that `signoff sim` leaves under `build/signoff/`, and `make plots` runs it. The committed plots come from the typical-corner runs of the tuning, settle and cycles benches named in the top-level README.

| File | What it shows |
|---|---|
| tuning.png | frequency against vtune for every coarse code, shaded over the medium codes, with the 3.05 and 3.20 GHz limits (schematic) |
| lock.png | the settling run after a phase step (behavioural oscillator and dividers, transistor detector, pump and filter), and vtune and pump current of the whole transistor loop started in lock (schematic) |
