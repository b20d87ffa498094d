import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from . import figures, load_steps, modelsim, params, pumpfit
from .cellvalues import flying_units
from .reading import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
ASSEMBLY = ROOT / "spice" / "pb_top.spice"

# fit loads; 50 uA is left out, since the reference runs there
LOADS_A = (0.0, 10e-6, 20e-6, 30e-6, 40e-6, 60e-6)
PUMP_START_S = 7e-6
PUMP_STEP_S = 3e-6
PUMP_WINDOW_S = 1e-6

REFERENCE_LOAD_A = 50e-6
LOGIC_LINK = "pb_ctrl_logic.vvp"
REFERENCE_RANGE = 1
REFERENCE_ENABLE_S = 3e-6
# the whole circuit starts up with no load, takes 50 uA at the step, and settles at 50 uA by its end
REFERENCE_STEP_S = 25e-6
REFERENCE_END_S = 40e-6
REFERENCE_WINDOW_S = 5e-6
# VOUT's settled level is its mean over the last microsecond before the step, and the dip is sought after it
LEVEL_WINDOW_S = 1e-6
DIP_SEARCH_S = 5e-6

MODEL_ENABLE_S = 1e-6
MODEL_STOP_S = 60e-6
MODEL_STEP_S = 50e-6
MODEL_PERIODS = 200

OUTPUT_F = 200e-12
REFERENCE_V = 1.2
TARGETS_V = (3.3, 3.8)
REGULATOR_LOAD_A = 50e-6
# the regulator transient: start-up at 50 uA, the release to no load, the step back up to 50 uA,
# a light load, then dropout at 50 uA, each change with an edge of 100 ns
REGULATOR_LIGHT_A = 8e-6
REGULATOR_RELEASE_S = 25e-6
REGULATOR_STEP_S = 45e-6
REGULATOR_LIGHT_S = 60e-6
REGULATOR_DROPOUT_S = 85e-6
REGULATOR_WINDOWS = {"full": (20e-6, 25e-6), "none": (40e-6, 45e-6),
                     "light": (80e-6, 85e-6), "dropout": (95e-6, 100e-6)}
REGULATOR_DROPOUT_V = 3.45
EDGE_S = 100e-9
BUDGET_RS_OHM = 5000
FEEDTHROUGH_HZ = 20e6
# the sweep of the output admittance, which must hold the crossover
ADMITTANCE_HZ = (1e3, 10e6)


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", f".include {ASSEMBLY}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def pump_deck(header, netlist):
    # the load at VPUMP steps through LOADS_A; each value holds PUMP_STEP_S, the first one PUMP_START_S
    points = ["0 0"]
    for index, load in enumerate(LOADS_A[1:]):
        edge = PUMP_START_S + index * PUMP_STEP_S
        points += [f"{edge:.6g} {1e6 * LOADS_A[index]:.6g}", f"{edge + 50e-9:.6g} {1e6 * load:.6g}"]
    stop = PUMP_START_S + (len(LOADS_A) - 1) * PUMP_STEP_S
    return deck_head("pump fit: clock generator, drivers, core, bulk stage and filter at stepped loads",
                     header, netlist) + [
        ".options klu",
        "vsupply supply 0 {vdd}",
        "rsupply supply vin 1",
        "vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)",
        "rclock clock clk 50",
        "xpump clk vin vpump vpf vin 0 pb_pump",
        f"vlevel level 0 pwl({' '.join(points)})",
        "* the load fades out near 0 V, since before the pump runs it would pull VPUMP below ground",
        "bload vpump 0 i = 1e-6 * v(level) * tanh(max(v(vpump), 0) / 0.1)",
        ".save v(vpump) v(clk) v(vin) v(level)",
    ] + control([f"tran 0.5n {stop:.6g}", "wrdata pump.dat all"])


def cells_deck(header, netlist, units, vdd):
    lines = deck_head("cell values: flying capacitor unit, filter and divider", header, netlist)
    for index, (width, length) in enumerate(units):
        lines += [f"vunit{index} unit{index} 0 dc 0 ac 1",
                  f"xunit{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines += [
        "vfilter_in filter_in 0 dc 5 ac 1",
        "vfilter_out filter_out 0 dc 4.9 ac 0",
        f"vfilter_return filter_return 0 dc {vdd}",
        "xfilter filter_in filter_out filter_return 0 pb_filter",
        "vdivider divider_top 0 dc 3.3",
        "vselect select 0 dc 0",
        "xdivider divider_top divider_tap select 0 pb_divider",
    ]
    measures = [
        "op",
        "let filter_ohm = 0.1 / (-i(vfilter_in))",
        "let divider_ohm = 3.3 / (-i(vdivider))",
        "let ratio_low = v(divider_tap) / 3.3",
        'echo "filter_ohm = $&filter_ohm"',
        'echo "divider_ohm = $&divider_ohm"',
        'echo "ratio_low = $&ratio_low"',
        f"alter vselect dc = {vdd}",
        "op",
        "let ratio_high = v(divider_tap) / 3.3",
        'echo "ratio_high = $&ratio_high"',
        "ac lin 1 1k 1k",
        "let reservoir_f = imag(-i(vfilter_in)) / (2 * pi * 1e3)",
        'echo "reservoir_f = $&reservoir_f"',
    ]
    for index in range(len(units)):
        measures += [f"let unit{index}_f = imag(-i(vunit{index})) / (2 * pi * 1e3)",
                     f'echo "unit{index}_f = $&unit{index}_f"']
    measures += [
        "alter vfilter_in acmag = 0",
        "alter vfilter_out acmag = 1",
        "ac lin 1 1k 1k",
        "let filter_f = imag(-i(vfilter_out)) / (2 * pi * 1e3)",
        'echo "filter_f = $&filter_f"',
    ]
    return lines + control(measures)


def regulator_circuit(sources):
    # the regulator of the loop bench, fed from the budget's pump, 3 VIN behind 5 kohm, in place of
    # the frozen pump, so that these runs measure the regulator whatever the pump does
    return sources + [
        "rsupply vsupply vin 1",
        "rreference reference vref 1k",
        "ribias ibias 0 100meg",
        "renable enable_source eng 1k",
        "vselect select 0 0",
        "rselect select rsel 50",
        "xbias ibias vref ib biasok vin vpf 0 pb_bias",
        "xfilter vpump vpf vin 0 pb_filter",
        f"rpump pump_source vpump {BUDGET_RS_OHM:g}",
        "xota vref fb_ota eng pg vout_ota vpf vin ib 0 pb_ota",
        "xpass pg vpf pass_out pb_pass",
        "vpass pass_out vout 0",
        "xdivider vout fb rsel 0 pb_divider",
        "vinject fb_ota fb dc 0 ac 0",
        "vinner vout_ota vout dc 0 ac 0",
        "cload vout 0 200p",
        "vsense vout load 0",
    ]


def loop_deck(header, netlist):
    sources = [
        "vsupply vsupply 0 {vdd}",
        "vreference reference 0 1.2",
        "ibias 0 ibias 1u",
        "venable enable_source 0 {vdd}",
        "vpump pump_source 0 dc {3 * vdd} ac 0",
        f"iload load 0 {REGULATOR_LOAD_A:.6g}",
        "iprobe 0 vout dc 0 ac 0",
    ]
    low, high = ADMITTANCE_HZ
    return deck_head("regulator loop gain, feed-through and output admittance at 50 uA, 3.3 V range",
                     header, netlist) + \
        regulator_circuit(sources) + control([
            "op",
            "alter vinject acmag = 1",
            "ac dec 40 10 100meg",
            "let loop = -v(fb) / v(fb_ota)",
            "let loop_db = db(loop)",
            "let loop_phase = cph(loop) * 180 / pi",
            "meas ac crossover_hz when loop_db=0 fall=1",
            "meas ac crossover_phase find loop_phase at=crossover_hz",
            'echo "crossover_hz = $&crossover_hz"',
            'echo "crossover_phase = $&crossover_phase"',
            "alter vinject acmag = 0",
            "alter vpump acmag = 1",
            f"ac lin 1 {FEEDTHROUGH_HZ:g} {FEEDTHROUGH_HZ:g}",
            "let feedthrough_ratio = mag(v(vout) / v(vpf))",
            'echo "feedthrough_ratio = $&feedthrough_ratio"',
            "alter vpump acmag = 0",
            "alter iprobe acmag = 1",
            f"ac dec 40 {low:g} {high:g}",
            "* with both loops closed, the real part at the crossover is the model's gm",
            "let conductance = real(-i(vpass) / v(vout))",
            "wrdata admittance.dat conductance",
        ])


def steps_pwl(first, changes):
    # each change (time_s, value) ramps from the value before it over EDGE_S
    points = [f"0 {first:g}"]
    value = first
    for time, level in changes:
        points += [f"{1e6 * time:.6g}u {value:g}", f"{1e6 * (time + EDGE_S):.6g}u {level:g}"]
        value = level
    return f"pwl({' '.join(points)})"


def regulator_deck(header, netlist):
    full, light = 1e6 * REGULATOR_LOAD_A, 1e6 * REGULATOR_LIGHT_A
    level = steps_pwl(full, [(REGULATOR_RELEASE_S, 0), (REGULATOR_STEP_S, full), (REGULATOR_LIGHT_S, light),
                             (REGULATOR_DROPOUT_S, full)])
    lowered = REGULATOR_DROPOUT_S + 2e-6
    sources = [
        "vsupply vsupply 0 pwl(0 0 2u {vdd})",
        "vreference reference 0 pwl(0 0 2u 1.2)",
        "ibias 0 ibias pwl(0 0 2u 1u)",
        "venable enable_source 0 pwl(0 0 3u 0 3.005u {vdd})",
        f"vpump pump_source 0 pwl(0 0 2u {{3 * vdd}} {1e6 * REGULATOR_DROPOUT_S:g}u {{3 * vdd}} "
        f"{1e6 * lowered:g}u {REGULATOR_DROPOUT_V:g})",
        f"vlevel level 0 {level}",
        "bload load 0 i = 1e-6 * v(level) * tanh(max(v(load), 0) / 0.1)",
    ]
    stop = REGULATOR_WINDOWS["dropout"][1]
    saves = "v(vout) v(vpf) v(vpump) v(eng) v(vin) i(vpump) i(vsense) i(vpass)"
    return deck_head("regulator start-up, load steps and dropout, 3.3 V range", header, netlist) + \
        [".options klu"] + regulator_circuit(sources) + [f".save {saves}"] + \
        control([f"tran 10n {stop:.6g}", "wrdata regulator.dat all"])


def reference_deck(header, netlist):
    load = f"{REFERENCE_LOAD_A:.6g}"
    saves = "v(xtop.vpump) v(clk) v(vin) v(vout)"
    enable = 1e6 * REFERENCE_ENABLE_S
    return deck_head("whole circuit, a step from no load to 50 uA, the model's reference", header, netlist) + [
        f".include {ROOT / 'spice' / 'pb_ctrl_cosim.spice'}",
        f".include {ROOT / 'build' / 'pb_ctrl_cells.spice'}",
        # ngspice lowercases the model line, so the compiled logic is reached through a link in the run folder
        f'.model pb_ctrl_logic d_cosim(simulation="ivlng" sim_args=["./{LOGIC_LINK}"])',
        ".options klu",
        "xtop vin 0 clk rstn en range vref ibias vout pb_top",
        "vvin supply 0 pwl(0 0 2u {vdd})",
        "rvin supply vin 0.5",
        "vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)",
        "rclk clock_source clk 50",
        "vrstn reset_source 0 pwl(0 0 2.5u 0 2.505u {vdd})",
        "rrstn reset_source rstn 1k",
        f"ven enable_source 0 pwl(0 0 {enable:g}u 0 {enable + 0.005:g}u {{vdd}})",
        "ren enable_source en 1k",
        f"vrange range_source 0 pwl(0 0 2u {{{REFERENCE_RANGE} * vdd}})",
        "rrange range_source range 1k",
        "vvref reference_source 0 pwl(0 0 1n 0 2u 1.2)",
        "rvref reference_source vref 1k",
        "iibias 0 ibias pwl(0 0 2u 1u)",
        "ribias ibias 0 100meg",
        "cload vout 0 200p",
        f"vlevel level 0 {steps_pwl(0, [(REFERENCE_STEP_S, 1)])}",
        f"bload vout 0 i = {load} * v(level) * tanh(max(v(vout), 0) / 0.1)",
        f".save {saves}",
    ] + control(["* the logic's XSPICE devices would lower trtol to 1 for the whole circuit",
                 "set xtrtol=7", f"tran 1n {REFERENCE_END_S:.6g}", "wrdata reference.dat all"])


def run_errors(text):
    # a co-simulation that cannot load its logic only warns, and the run goes on without it
    signs = ("simulation interrupted", "unable to open input file", "mismatched xspice/co-simulator")
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or any(sign in line.lower() for sign in signs)]


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = run_errors(result.stdout + result.stderr)
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck}: " + ("; ".join(errors[:3]) or f"exit {result.returncode}"))
    return result.stdout


def echoed(text, names, source):
    values = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{source}: cannot read {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} came out as {value}")
    return values


def period_mean(waves, column, span):
    edges = figures.whole_periods(waves.time, waves.column("clk"), waves.column("vin"), span)
    return figures.mean_volts(waves.time, waves.column(column), (edges[0], edges[-1])), edges


def pump_windows():
    ends = [PUMP_START_S + index * PUMP_STEP_S for index in range(len(LOADS_A))]
    return [(end - PUMP_WINDOW_S, end) for end in ends]


def fit_pump(folder):
    waves = read_wrdata(folder / "pump.dat")
    volts, drift = [], []
    for span in pump_windows():
        mean, edges = period_mean(waves, "vpump", span)
        volts.append(mean)
        drift.append(figures.drift_mv(waves.time, waves.column("vpump"), edges))
    # a broken pump, such as one of the planted faults, still gets its line, and the run says so
    return pumpfit.fit_line(LOADS_A, volts, require_falling=False), volts, max(drift)


def window_mean(waves, column, span):
    return figures.mean_volts(waves.time, waves.column(column), span)


def slew_v_per_s(waves, target):
    # VOUT slope between 25% and 65% of target, where the OTA's slew sets it
    time, vout = waves.time, waves.column("vout")
    low = figures.rising_edge(time, vout, 0.25 * target)
    high = figures.rising_edge(time, vout, 0.65 * target)
    if low is None or high is None or high <= low:
        raise MeasureError("VOUT never rose through 25% and 65% of target in the regulator run")
    return 0.4 * target / (high - low)


def regulator_figures(waves, divider_ohm):
    means = {name: {column: window_mean(waves, column, span)
                    for column in ("vout", "vpf", "vpump#branch", "vsense#branch", "vpass#branch")}
             for name, span in REGULATOR_WINDOWS.items()}

    def drawn(name):
        return -means[name]["vpump#branch"]

    def divider(name):
        return means[name]["vout"] / divider_ohm

    def load(name):
        return means[name]["vsense#branch"]

    # the bleeder is off at 50 uA, so there the rest of the drawn current is the regulator's own
    quiescent = drawn("full") - load("full") - divider("full")
    bleed = {name: drawn(name) - quiescent - load(name) - divider(name) for name in ("none", "light")}
    passes = {name: load(name) + divider(name) + bleed[name] for name in ("none", "light")}
    if bleed["none"] <= bleed["light"] or passes["light"] <= passes["none"]:
        raise MeasureError(f"the bleeder does not fall with the pass current: {bleed} at {passes}")

    # the bleeder falls linearly with the pass current, bleed = bleed_a (1 - pass / bleed_off_a)
    falling = (bleed["none"] - bleed["light"]) / (passes["light"] - passes["none"])
    bleed_a = bleed["none"] + falling * passes["none"]
    dropout = means["dropout"]
    pass_dropout = load("dropout") + divider("dropout")
    # the pass current's slew each way, between its settled levels at 50 uA and at no load
    passing = {name: means[name]["vpass#branch"] for name in ("full", "none")}
    current = waves.column("vpass#branch")
    fall = load_steps.equivalent_slew(waves.time, current, (REGULATOR_RELEASE_S, REGULATOR_WINDOWS["none"][0]),
                                      passing["full"], passing["none"], "the pass current after the release")
    rise = load_steps.equivalent_slew(waves.time, current, (REGULATOR_STEP_S, REGULATOR_LIGHT_S),
                                      passing["none"], passing["full"], "the pass current after the step up")
    return {
        "pass_fall": fall,
        "pass_rise": rise,
        "quiescent_a": quiescent,
        "bleed_a": bleed_a,
        "bleed_off_a": bleed_a / falling,
        "dropout_ohm": (dropout["vpf"] - dropout["vout"]) / pass_dropout,
        "dropout_v": dropout["vpf"] - dropout["vout"],
        "slew_v_per_s": slew_v_per_s(waves, TARGETS_V[0]),
        "vout_full_v": means["full"]["vout"],
    }


def pass_conductance_s(path, crossover_hz):
    waves = read_wrdata(path, scale="frequency", columns=["conductance"])
    return pumpfit.conductance_at(waves.column("frequency"), waves.column("conductance"), crossover_hz)


def run_model(folder, parameter_file):
    steps = [modelsim.Step(0.0, REFERENCE_LOAD_A, REFERENCE_RANGE, 0),
             modelsim.Step(MODEL_ENABLE_S, REFERENCE_LOAD_A, REFERENCE_RANGE, 1)]
    samples = modelsim.run(parameter_file, steps, MODEL_STOP_S, 1e-9, folder / "icarus")
    start = MODEL_STOP_S - MODEL_PERIODS * modelsim.CLOCK_PERIOD_S
    return modelsim.period_mean(samples, "vpump_v", start, MODEL_PERIODS)


def step_dip(time, vout, step_s):
    settled = (step_s - LEVEL_WINDOW_S, step_s)
    return load_steps.dip_below(time, vout, step_s, settled, step_s + DIP_SEARCH_S)


def run_model_step(folder, parameter_file):
    # the reference's step from no load, once the model has settled, which takes it longer than the circuit
    steps = [modelsim.Step(0.0, 0.0, REFERENCE_RANGE, 0), modelsim.Step(MODEL_ENABLE_S, 0.0, REFERENCE_RANGE, 1)]
    steps += modelsim.ramp(MODEL_STEP_S, EDGE_S, 0.0, REFERENCE_LOAD_A, REFERENCE_RANGE)
    # the record runs a clock period past the search, since each row stands at the middle of its interval
    stop = MODEL_STEP_S + DIP_SEARCH_S + modelsim.CLOCK_PERIOD_S
    samples = modelsim.run(parameter_file, steps, stop, 1e-9, folder / "icarus_step")
    return step_dip(samples["time_s"], samples["vout_v"], MODEL_STEP_S)


def measure(folder, header, netlist, corner, vdd, reference):
    lines = []

    # cell values
    units = flying_units(netlist)
    shapes = sorted({shape for counter in units.values() for shape in counter})
    text = simulate(folder, "cells", cells_deck(header, netlist, shapes, vdd))
    names = ["filter_ohm", "divider_ohm", "ratio_low", "ratio_high", "reservoir_f", "filter_f"]
    cells = echoed(text, names + [f"unit{index}_f" for index in range(len(shapes))], "the cells run")
    unit_f = {shape: cells[f"unit{index}_f"] for index, shape in enumerate(shapes)}
    flying = {plate: sum(unit_f[shape] * count for shape, count in counter.items())
              for plate, counter in units.items()}
    flying_f = pumpfit.stage_capacitance_f(flying.values())

    # pump fit
    simulate(folder, "pump", pump_deck(header, netlist))
    line, volts, drift_mv = fit_pump(folder)
    cs_f = pumpfit.effective_cs_f(line.rs_ohm, flying_f)
    for load, value in zip(LOADS_A, volts):
        lines.append(f"fit point: {1e6 * load:g} uA, VPUMP {value:.4f} V")
    if not pumpfit.falls(LOADS_A, volts):
        lines.append("fit_note: VPUMP does not fall with every rise of the load, so this pump is not Vo behind Rs")

    # regulator loop and transient
    text = simulate(folder, "loop", loop_deck(header, netlist))
    loop = echoed(text, ["crossover_hz", "crossover_phase", "feedthrough_ratio"], "the loop run")
    loop["conductance_s"] = pass_conductance_s(folder / "admittance.dat", loop["crossover_hz"])
    simulate(folder, "regulator", regulator_deck(header, netlist))
    regulator = regulator_figures(read_wrdata(folder / "regulator.dat"), cells["divider_ohm"])
    feedthrough = loop["feedthrough_ratio"]
    if not 0 < feedthrough < 1:
        raise MeasureError(f"feed-through of {feedthrough} from VPF to VOUT at 20 MHz is not a ratio")

    entries = [
        ("vin_v", vdd, "VIN of the corner"),
        ("clock_hz", pumpfit.CLOCK_HZ, "pump clock, both half periods transfer charge"),
        ("vo_v", line.vo_v, "pump open-circuit voltage, least-squares line through the fit loads"),
        ("rs_ohm", line.rs_ohm, "pump output resistance from the same line"),
        ("fit_residual_mv", line.residual_mv, "rms residual of the line"),
        ("flying_f", flying_f, "flying capacitance C from the extracted core's MIM units and the kit's unit value"),
        ("cs_f", cs_f, "effective Cs from Rs = N/(2f(C+Cs)), which also holds the switches' resistance"),
        ("reservoir_f", cells["reservoir_f"], "pb_filter capacitance at VPUMP, from an AC run of the cell"),
        ("filter_ohm", cells["filter_ohm"], "pb_filter series resistor, from an operating point of the cell"),
        ("filter_f", cells["filter_f"], "pb_filter capacitance at VPF, from an AC run of the cell"),
        ("output_f", OUTPUT_F, "load capacitance at VOUT, from the specification"),
        ("divider_ohm", cells["divider_ohm"], "pb_divider total resistance, from an operating point of the cell"),
        ("ratio_low", cells["ratio_low"], "pb_divider ratio with RSEL low, 3.3 V"),
        ("ratio_high", cells["ratio_high"], "pb_divider ratio with RSEL high, 3.8 V"),
        ("reference_v", REFERENCE_V, "bench reference"),
        ("crossover_hz", loop["crossover_hz"], "loop crossover at 50 uA, 3.3 V range, loop run"),
        ("crossover_ratio", cells["ratio_low"], "divider ratio at which the crossover was measured"),
        ("pass_conductance_s", loop["conductance_s"],
         "pass current per volt of VOUT at the crossover, the real part of the output admittance, loop run"),
        ("slew_v_per_s", regulator["slew_v_per_s"], "VOUT slope at start-up, 25% to 65% of 3.3 V, regulator run"),
        ("quiescent_a", regulator["quiescent_a"], "current from VPF beside the pass device at 50 uA, regulator run"),
        ("bleed_a", regulator["bleed_a"], "bleeder current at zero pass current, regulator run"),
        ("bleed_off_a", regulator["bleed_off_a"], "pass current at which the bleeder reaches zero, regulator run"),
        ("dropout_ohm", regulator["dropout_ohm"], "pass device from VPF to VOUT in dropout at 50 uA, regulator run"),
        ("feedthrough_f", OUTPUT_F * feedthrough / (1 - feedthrough),
         "VPF to VOUT coupling that gives the loop run's attenuation at 20 MHz"),
        ("pass_rise_a_per_s", regulator["pass_rise"].rate_a_per_s,
         "pass current's rise after a step from no load to 50 uA, as the ramp that leaves the same charge "
         "undelivered, regulator run"),
        ("pass_fall_a_per_s", regulator["pass_fall"].rate_a_per_s,
         "pass current's fall after the release of 50 uA, as the ramp that delivers the same excess charge, "
         "regulator run"),
    ]
    first = (f"generated by python3 -m pixelboost.model_bench, the model bench of signoff/pixelboost.toml, "
             f"at corner {corner}")
    params.write(folder / "model.params", first, entries)

    lines += [
        f"vo_v = {line.vo_v:.6g}",
        f"rs_ohm = {line.rs_ohm:.6g}",
        f"residual_mv = {line.residual_mv:.4g}",
        f"fit_drift_mv = {drift_mv:.4g}",
        f"flying_pf = {1e12 * flying_f:.5g}",
        f"cs_pf = {1e12 * cs_f:.4g}",
        "cs_note: cs_pf is an effective figure, since the fitted Rs also holds the switches' resistance",
        f"crossover_khz = {1e-3 * loop['crossover_hz']:.4g}",
        f"phase_margin_deg = {180 + loop['crossover_phase']:.4g}",
        f"pass_conductance_ms = {1e3 * loop['conductance_s']:.4g}",
        f"slew_v_per_us = {1e-6 * regulator['slew_v_per_s']:.4g}",
        f"quiescent_ua = {1e6 * regulator['quiescent_a']:.4g}",
        f"bleed_ua = {1e6 * regulator['bleed_a']:.4g}",
        f"bleed_off_ua = {1e6 * regulator['bleed_off_a']:.4g}",
        f"dropout_v = {regulator['dropout_v']:.4g}",
        f"pass_rise_ua_per_us = {regulator['pass_rise'].rate_a_per_s:.4g}",
        f"pass_rise_us = {1e6 * regulator['pass_rise'].reach_s:.4g}",
        f"pass_fall_ua_per_us = {regulator['pass_fall'].rate_a_per_s:.4g}",
        f"pass_fall_us = {1e6 * regulator['pass_fall'].reach_s:.4g}",
    ]
    vpump_model = run_model(folder, folder / "model.params")
    lines.append(f"vpump_v = {vpump_model:.6g}")
    if not reference:
        return lines

    # model against the whole circuit at 50 uA
    logic = ROOT / "build" / "pb_ctrl.vvp"
    if not logic.is_file():
        raise MeasureError(f"{logic} is missing, run make build")
    link = folder / LOGIC_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    simulate(folder, "reference", reference_deck(header, netlist))
    waves = read_wrdata(folder / "reference.dat")
    end = REFERENCE_END_S
    vpump_reference, _ = period_mean(waves, "xtop.vpump", (end - REFERENCE_WINDOW_S, end))
    earlier, _ = period_mean(waves, "xtop.vpump", (end - 2 * REFERENCE_WINDOW_S, end - REFERENCE_WINDOW_S))
    error_pct = 100 * (vpump_model - vpump_reference) / vpump_reference
    circuit = step_dip(waves.time, waves.column("vout"), REFERENCE_STEP_S)
    before = REFERENCE_STEP_S - LEVEL_WINDOW_S
    level_drift = circuit.level_v - window_mean(waves, "vout", (before - LEVEL_WINDOW_S, before))
    model = run_model_step(folder, folder / "model.params")
    step_pct = 100 * (model.depth_v - circuit.depth_v) / circuit.depth_v
    return lines + [
        f"reference_vpump_v = {vpump_reference:.6g}",
        f"reference_drift_mv = {1e3 * abs(vpump_reference - earlier):.4g}",
        f"agree_pct = {abs(error_pct):.4g}",
        f"agree_note: the model reads {error_pct:+.3f}% against the whole circuit's VPUMP at 50 uA",
        f"reference_level_v = {circuit.level_v:.6g}",
        f"reference_level_drift_mv = {1e3 * abs(level_drift):.4g}",
        f"reference_dip_mv = {1e3 * circuit.depth_v:.4g}",
        f"reference_dip_us = {1e6 * circuit.at_s:.4g}",
        f"model_level_v = {model.level_v:.6g}",
        f"model_dip_mv = {1e3 * model.depth_v:.4g}",
        f"model_dip_us = {1e6 * model.at_s:.4g}",
        f"step_pct = {abs(step_pct):.4g}",
        f"step_note: the model's dip after 0 to 50 uA reads {step_pct:+.2f}% against the whole circuit's",
    ]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pixelboost.model_bench",
        description="Fit the pump, measure the regulator, write the model's parameters, "
                    "and compare the model with the whole circuit's step from no load to 50 uA.")
    parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        # make fit and row model_headroom set reference=0, which stops once the model has run
        reference = float(os.environ.get("SIGNOFF_REFERENCE", "1")) != 0
        lines = measure(folder, header, netlist, corner, vdd, reference)
    except (MeasureError, ValueError) as error:
        print(f"pixelboost.model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
