# Measurement of the whole-circuit transient

The package `pixelboost` turns a run of bench `top` into the figures that sign-off judges. Its command `python3 -m pixelboost.post top` reads the run folder named by the environment variable `SIGNOFF_DIR`, or by `--dir PATH` when it is run by hand. It prints one figure a line as `name = number`, and every other line it prints has another form. A missing or garbled input ends it with a message on stderr and a non-zero exit, before any figure is printed.

| Module | Role |
|---|---|
| `reading.py` | Flattens the netlist and reads the waveforms that ngspice writes with `wrdata` |
| `figures.py` | Computes each figure from the waveforms, and holds the measurement windows |
| `post.py` | Command line |
| `saves.py` | Types out the deck's save list from the netlists |
| `conditions.py` | Turns the make variables RANGE and ILOAD into bench parameters |

## Inputs

| File in the run folder | Content |
|---|---|
| `run.sp` | The deck as run, with the files it includes relative to its folder (`cells.spice`) |
| `top.dat` | Output of `wrdata top.dat all`, with `set wr_singlescale` and `set wr_vecnames` |

The first line of `top.dat` names the vectors and starts with `time`, and each further line holds one number per vector. Where a name repeats, as `time` does, the first column is used. Every value must be finite and time must not run backwards.

The deck saves the vectors below and every node of a MOS or MIM capacitor, from the list that `python3 -m pixelboost.saves` types out during `make build` (`build/top_saves.spice`). Saving every node instead wrote 1.2 GB for one run.

| Vector | Meaning |
|---|---|
| `vin` | VIN pin |
| `vvin#branch` | Current of the bench source Vvin that feeds VIN, negative while it supplies |
| `vout` | VOUT |
| `vsense#branch` | Load current through the 0 V source Vsense, positive |
| `en` | EN pin, at VIN level |
| `target` | Constant node at the target output |

## Figures

Means are weighted by the time step, since ngspice's steps are not uniform. Waveforms are interpolated linearly at the window edges. A window that the run does not cover, or that holds fewer than two samples, is an error. The windows are `LOAD_WINDOW` and `NO_LOAD_WINDOW` in `figures.py`.

| Window | Span |
|---|---|
| load | 35 to 45 us, with 50 uA drawn |
| no load | 55 to 60 us |

| Figure | Window | Definition |
|---|---|---|
| `vout_v` | load | Mean VOUT |
| `vout_err_pct` | load, then no load | 100 (VOUT - target) / target at the sample farthest from target, signed, printed once for each window |
| `ripple_mv` | load | Peak-to-peak VOUT after subtracting a straight line fitted by least squares with time-step weights |
| `eff_pct` | load | 100 mean(VOUT x load current) / mean(VIN pin power) |
| `t90_us` | whole run | From the first rising crossing of EN through VIN/2 to the first time VOUT reaches 0.9 target |
| `pin_noload_mw` | no load | Mean VIN pin power, where the pin power is V(vin) times minus the current of Vvin |
| `vg_max_v` | whole run | Largest gate-to-source, gate-to-drain or gate-to-body voltage of any MOS |
| `vmim_max_v` | whole run | Largest voltage across any MIM capacitor |

When VOUT never reaches 0.9 target, `t90_us` is the time from the EN crossing to the end of the run, which is a lower bound, and a line `t90_note` says so. With the bench's run length this bound exceeds the start-up limit, so the row fails as unmet instead of the post failing. The lines `vg_max_device` and `vmim_max_device` name the device, the terminal pair and the time of each worst case. Exact ties go to the device found first in the netlist, and then to the pair in the order of the table above.

## Netlist

The netlist is read without regard to case. Continuation lines, comments, `.control` blocks, `.global`, quoted or braced parameter values and nested subcircuits are understood. The title line and everything after `.end` are skipped. A flat node is the instance path joined by dots and the net name (`xtop.xcore.n1`), as ngspice names it, and `0` and `gnd` are ground. A subcircuit defined twice keeps its first definition, as in ngspice, with a note line. Included files inside the kit (a path through `libs.tech` or `libs.ref`), `.lib` lines and parameter values are not read.

| Subcircuit | Treated as | Pins |
|---|---|---|
| `sky130_fd_pr__nfet_*`, `sky130_fd_pr__pfet_*` | MOS | d g s b |
| `sky130_fd_pr__cap_mim_m3_1`, `sky130_fd_pr__cap_mim_m3_2` | MIM capacitor | c0 (top) c1 |
| other `sky130_fd_pr__*` | passive, left out | |
| `sky130_fd_sc_hd__*` | standard cell, left out with a note line, since its gates see at most VIN | |
| defined in the files read | flattened | its ports |
| anything else | error | |

A plain M element counts as a MOS with pins d g s b. A device node that `top.dat` lacks is an error that names the node and the device.

## Tests

`python3 -m pytest` from the project root runs the tests in `tests/` on synthetic waveforms with known answers and on small netlists, some kept in `tests/cases/`. They use the package from `python/` directly, so they need no installed copy.
