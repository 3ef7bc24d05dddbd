# Plots

`make_plots.py` draws these files from the run folders that `signoff sim` leaves under `build/signoff/`, and `make plots` runs it. The files here were drawn from the typical-corner `signoff sim` runs of the tuning, settle, cycles and model benches that give the top-level README's results, with the run folders passed as options.

| File | What it shows |
|---|---|
| tuning.png | frequency against vtune for every coarse code, shaded over the medium codes, with the 3.05 and 3.20 GHz limits (schematic) |
| lock.png | the settling run after a phase step (behavioural oscillator and dividers, transistor detector, pump and filter), and vtune and pump current of the whole transistor loop started in lock (schematic) |
| phase_noise.png | phase noise by source at the quadrature clock from the model bench at typical (model estimate from the impulse sensitivity and .noise) |
| medium_bank_layout.png | the drawn medium bank from build/gds/medium_bank.gds in the kit's layer colours, drawn by layout_plot.py (`make layout-plot`) |
| relock_transient.png | vtune and the oscillator's frequency error over 64 reference cycles after a wake from the start after 10 ms of droop, from the standby bench's runs at every corner (transistor front end and bias, control logic's RTL, behavioural oscillator and chain), drawn by relock_plot.py from the bench's run folder |
| loop_step.png | the whole transistor loop's detector time error less the modulator's quantization after a phase step, against the model's step fitted to it, and vtune, from the `make loop-full` run at typical (schematic and extracted bank), drawn by loop_step_plot.py with `--run` naming that run's folder and `--start 1.98638521293e-08 --kvco 38337902.495 --icp 0.00011020622` from its log |
