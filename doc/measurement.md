# Measurement of the whole-circuit transient

The package `pixelboost` turns a run of the whole-circuit benches `top`, `light` and `events` into the figures that sign-off judges. Its command `python3 -m pixelboost.post BENCH` reads the run folder named by the environment variable `SIGNOFF_DIR`, or by `--dir PATH` when it is run by hand. It prints one figure a line as `name = number`, and every other line it prints has another form. A missing or garbled input ends it with a message on stderr and a non-zero exit, before any figure is printed.

| Module | Role |
|---|---|
| `reading.py` | Flattens the netlist and reads the waveforms that ngspice writes with `wrdata` |
| `figures.py` | Computes each figure from the waveforms, and holds the measurement windows |
| `events.py` | Finds the mode changes of bench `events` and times the return of VOUT after each |
| `post.py` | Command line |
| `saves.py` | Types out the deck's save list from the netlists |
| `conditions.py` | Turns the make variables RANGE and ILOAD into bench parameters |
| `results.py` | Reads a sign-off run's report, table and values, and finds each row's worst figure |
| `plots.py` | Reads the model's records and draws the datasheet's plots |
| `datasheet.py` | Writes `doc/datasheet.md` (`make datasheet`) |

## Inputs

| File in the run folder | Content |
|---|---|
| `run.sp` | The deck as run, with the files it includes relative to its folder (`cells.spice`) |
| `top.dat`, `light.dat` or `events.dat` | Output of `wrdata`, with `set wr_singlescale` and `set wr_vecnames` |

The first line of the data file names the vectors and starts with `time`, and each further line holds one number per vector. Where a name repeats, as `time` does, the first column is used. Every value must be finite and time must not run backwards.

The deck saves the vectors below and every node of a MOS or MIM capacitor, from the list that `python3 -m pixelboost.saves` types out during `make build` (`build/top_saves.spice`). Saving every node instead wrote 1.2 GB for one run.

| Vector | Meaning |
|---|---|
| `vin` | VIN pin |
| `vvin#branch` | Current of the bench source Vvin that feeds VIN, negative while it supplies |
| `vout` | VOUT |
| `vsense#branch` | Load current through the 0 V source Vsense, positive |
| `en` | EN pin, at VIN level |
| `clk` | CLK pin, at VIN level |
| `target` | Node at the target output, constant except at the RANGE steps of bench `events` |
| `part` | Node at the parameter `part` of bench `events`, which selects its part |

## Figures

Means are weighted by the time step, since ngspice's steps are not uniform. Waveforms are interpolated linearly at the window edges. A window that the run does not cover, or that holds fewer than two samples, is an error. The windows are `LOAD_WINDOW`, `NO_LOAD_WINDOW` and `LIGHT_WINDOWS` in `figures.py`.

| Bench | Window | Span |
|---|---|---|
| top | load | 35 to 45 us, with 50 uA drawn |
| top | no load | 55 to 60 us |
| light | light | 40 to 45 us at 5 uA, 60 to 65 us at 10 uA, 80 to 85 us at 15 uA |

Ripple and drift are read over the whole clock periods of a window, from its first to its last rising edge of CLK through VIN/2. A window with fewer than two whole periods is an error.

| Figure | Window | Definition |
|---|---|---|
| `vout_v` | load | Mean VOUT |
| `vout_err_pct` | load, then no load | 100 (VOUT - target) / target at the sample farthest from target, signed, printed once for each window |
| `ripple_mv` | load | Peak-to-peak VOUT over the whole clock periods, with nothing subtracted |
| `drift_mv` | load | Mean VOUT over the last whole period less that over the first, in magnitude |
| `eff_pct` | load | 100 mean(VOUT x load current) / mean(VIN pin power) |
| `t90_us` | whole run | From the first rising crossing of EN through VIN/2 to the first time VOUT reaches 0.9 target |
| `pin_noload_mw` | no load | Mean VIN pin power, where the pin power is V(vin) times minus the current of Vvin |
| `vg_max_v` | whole run | Largest gate-to-source, gate-to-drain or gate-to-body voltage of any MOS |
| `vmim_max_v` | whole run | Largest voltage across any MIM capacitor |

Bench `light` prints `load_ua` (the mean load current), `vout_err_pct`, `ripple_mv` and `drift_mv` for each of its windows, and then `vg_max_v` and `vmim_max_v`. A drift row holds each ripple window to steady state, since a window in which VOUT still settles would otherwise read as ripple or pass unseen.

When VOUT never reaches 0.9 target, `t90_us` is the time from the EN crossing to the end of the run, which is a lower bound, and a line `t90_note` says so. With the bench's run length this bound exceeds the start-up limit, so the row fails as unmet instead of the post failing. The lines `vg_max_device` and `vmim_max_device` name the device, the terminal pair and the time of each worst case. Exact ties go to the device found first in the netlist, and then to the pair in the order of the table above.

## Mode changes

Bench `events` runs the whole circuit in two parts, chosen by its parameter `part`, so that no single run sets the wall time of the sign-off. Each part starts up at 50 uA and holds its first event 20 us after EN rises.

| Part | Events |
|---|---|
| 0 | EN low for 5 us, CLK held for 10 us, RANGE down to 3.3 V, at 50 uA |
| 1 | load released from 50 uA to 0 and restored 15 us later in the 3.3 V range, RANGE up to 3.8 V, the same load steps in the 3.8 V range, all load edges 100 ns |

The rows of the events bench run both parts at every corner, so each row sees every event. `events.py` finds the events in the waveforms once VOUT has first reached 90% of target after enable, and times each from its end.

| Event | Found as | Timed from | Starts at |
|---|---|---|---|
| enable | a second rising crossing of EN through VIN/2 | that crossing | the falling crossing before it |
| clock | a gap of more than 1 us between crossings of CLK through VIN/2 | the first crossing after the gap | the last crossing before it |
| range_down, range_up | a crossing of target through the middle of its span | that crossing | the same time |
| release, restore | a crossing of the load current through half of its largest value | that crossing | the same time |

The post reads the part from node `part`, which must hold one whole number, 0 or 1, through the run. A run that lacks a kind of its part, or whose releases or restores do not fall in both ranges, is an error. Each event's window runs from its time to the start of the next event, or to the end of the run. The target in a window is the median of the target node over it. For each event the post prints a line that names it, and then three figures.

| Figure | Definition |
|---|---|
| `peak_pct` | Largest 100 (VOUT - target) / target in the window, or zero if VOUT stays at or below target. After a RANGE step it counts only from the first time VOUT reaches the new target. |
| `recover_us` | From the event to the last time that VOUT leaves the 3% band, interpolated, or zero if it never leaves it |
| `recover_1pct_us` | The same for the 1% band |

When VOUT is still outside the band at the end of the window, the figure is the window's length, which is a lower bound, and for the 3% band a line `recover_note` says so. After each release and restore the post prints a second line and three more figures over the same window.

| Figure | Definition |
|---|---|
| `load_dip_pct` | Largest 100 (target - VOUT) / target, or zero if VOUT stays at or above target |
| `load_peak_pct` | Largest 100 (VOUT - target) / target, or zero if VOUT stays at or below target |
| `load_excursion_pct` | The larger of the two, which row events_load_band judges |

The bench also prints `vg_max_v` and `vmim_max_v` over the whole run.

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

A plain M element counts as a MOS with pins d g s b. A device node that the data file lacks is an error that names the node and the device.

## Tests

`python3 -m pytest` from the project root runs the tests in `tests/` on synthetic waveforms with known answers and on small netlists, some kept in `tests/cases/`. They use the package from `python/` directly, so they need no installed copy.
