import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pixelboost import noise_split
from pixelboost.reading import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.sp"
PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"

# one device or more for each group, in V^2, as ngspice names them in its summary
DEVICES = {
    f"m.xota.xm5.{PMOS}": 3e-10,
    f"m.xota.xm6.{PMOS}": 1e-10,
    f"m.xota.xm7.{NMOS}": 9e-10,
    f"m.xota.xm2.{PMOS}": 1e-12,
    "r.xota.xr1.rbody": 2e-11,
    f"m.xota.xm9.{NMOS}": 5e-10,
    f"m.xota.xm11.{PMOS}": 2e-10,
    f"m.xpass.xm1.{PMOS}": 2e-10,
    f"m.xota.xm55.{PMOS}": 6e-10,
    f"m.xota.xm20.{PMOS}": 1e-13,
    f"m.xota.xm47.{NMOS}": 1e-14,
    "r.xdivider.xrtop[90].rbody": 1.5e-10,
    "r.xdivider.xrtop[90].rhead": 0.5e-10,
    f"m.xdivider.xm1.{NMOS}": 4e-13,
    f"m.xbias.xm1.{NMOS}": 7e-11,
    "r.xpump.xfilter.xr1.rbody": 2e-15,
    f"m.xpump.xcore.x12.{NMOS}": 3e-15,
    "rsupply": 1e-17,
}
EXPECTED = {
    "input pair": 4e-10,
    "first-stage mirror": 9e-10,
    "tail": 1e-12,
    "damping resistor": 2e-11,
    "second stage": 5e-10,
    "PG diode and pass device": 4e-10,
    "bleeder": 6e-10,
    "comparators": 1e-13,
    "hold switches": 1e-14,
    "divider resistors": 2e-10,
    "range switch": 4e-13,
    "bias": 7e-11,
    "filter resistor": 2e-15,
    "pump": 3e-15,
    "rest": 1e-17,
}


def device_lines(element, power):
    # MOS generators follow a dot, resistor generators an underscore
    if element.startswith("m."):
        return [f"onoise_total.{element} = {power:.10e}",
                f"onoise_total.{element}.1overf = {0.25 * power:.10e}",
                f"onoise_total.{element}.id = {0.75 * power:.10e}",
                f"onoise_total.{element}.rg = {0.0:.10e}"]
    return [f"onoise_total_{element} = {power:.10e}",
            f"onoise_total_{element}_1overf = {0.0:.10e}",
            f"onoise_total_{element}_thermal = {power:.10e}"]


def dump(devices=DEVICES, total=None):
    total = sum(devices.values()) if total is None else total
    lines = [f"inoise_total = {1e3 * total:.10e}", f"onoise_total = {total:.10e}"]
    for element, power in devices.items():
        lines += [line.replace("onoise", "inoise") for line in device_lines(element, power)]
        lines += device_lines(element, power)
    return "\n".join(lines) + "\n"


def write_dump(folder, text):
    (folder / noise_split.DUMP).write_text(text)
    return folder


def figures_of(lines):
    found = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if separator:
            found[name] = float(value)
    return found


def read(tmp_path, text):
    return noise_split.read_dump(write_dump(tmp_path, text) / noise_split.DUMP)


def test_groups_add_their_devices(tmp_path):
    powers = noise_split.split(read(tmp_path, dump()))
    assert list(powers) == noise_split.NAMES
    for name, power in EXPECTED.items():
        assert powers[name] == pytest.approx(power, rel=1e-9), name


def test_figures_are_root_of_power_and_share(tmp_path):
    found = figures_of(noise_split.figure_lines(read(tmp_path, dump())))
    total = sum(EXPECTED.values())
    assert found["vn_uv"] == pytest.approx(math.sqrt(total) * 1e6, rel=1e-6)
    # 4e-10 V^2 is 20 uV and 9e-10 V^2 is 30 uV
    assert found["input_pair_uv"] == pytest.approx(20.0, rel=1e-6)
    assert found["first_stage_mirror_uv"] == pytest.approx(30.0, rel=1e-6)
    assert found["input_pair_pct"] == pytest.approx(100 * 4e-10 / total, rel=1e-5)
    assert found["first_stage_mirror_pct"] == pytest.approx(100 * 9e-10 / total, rel=1e-5)
    assert sum(found[f"{noise_split.key(name)}_pct"] for name in noise_split.NAMES) == pytest.approx(100, rel=1e-5)
    assert found["negative_devices"] == 0
    assert found["silent_resistors"] == 0


def test_largest_devices_come_first(tmp_path):
    lines = [line for line in noise_split.figure_lines(read(tmp_path, dump())) if line.startswith("largest:")]
    total = sum(EXPECTED.values())
    assert lines[:3] == [f"largest: xota.xm7 30 uV, {100 * 9e-10 / total:.3g}%",
                         f"largest: xota.xm55 24.49 uV, {100 * 6e-10 / total:.3g}%",
                         f"largest: xota.xm9 22.36 uV, {100 * 5e-10 / total:.3g}%"]
    assert len(lines) == noise_split.LARGEST


def test_negative_device_keeps_its_sign(tmp_path):
    devices = dict(DEVICES)
    devices[f"m.xdivider.xm1.{NMOS}"] = -4e-12
    lines = noise_split.figure_lines(read(tmp_path, dump(devices)))
    found = figures_of(lines)
    assert found["range_switch_uv"] == pytest.approx(-2.0, rel=1e-6)
    assert found["range_switch_pct"] < 0
    assert found["negative_devices"] == 1
    assert "negative: xdivider.xm1 -4e-12 V^2" in lines


def test_silent_resistor_is_listed(tmp_path):
    devices = dict(DEVICES)
    devices["r.xdivider.xrtop[90].rhead"] = 0.0
    lines = noise_split.figure_lines(read(tmp_path, dump(devices)))
    assert figures_of(lines)["silent_resistors"] == 1
    assert "silent: xdivider.xrtop[90]" in lines


@pytest.mark.parametrize("element, path", [
    (f"m.xota.xm5.{PMOS}", "xota.xm5"),
    ("r.xdivider.xrtop[90].rbody", "xdivider.xrtop[90]"),
    (f"m.xpump.xcore.x12.{NMOS}", "xpump.xcore.x12"),
    ("rsupply", "rsupply"),
])
def test_instance_paths(element, path):
    assert noise_split.instance(element) == path


def test_bleeder_device_is_not_taken_for_the_input_pair():
    assert noise_split.group_of("xota.xm55") == "bleeder"
    assert noise_split.group_of("xota.xm5") == "input pair"
    assert noise_split.group_of("xota.xm1") == "bias"
    assert noise_split.group_of("rsupply") == noise_split.REST


@pytest.mark.parametrize("text, message", [
    (dump().replace(f"onoise_total.m.xota.xm7.{NMOS} = ", f"onoise_total.m.xota.xm7.{NMOS} = nan #"), "cannot read"),
    (dump().replace(f"onoise_total.m.xota.xm7.{NMOS} = 9.0000000000e-10", f"onoise_total.m.xota.xm7.{NMOS} = nan"), "nan"),
    (dump().replace("onoise_total_rsupply_thermal = ", "onoise_total_rsupply_thermal "), "cannot read"),
    ("\n".join(line for line in dump().splitlines() if not line.startswith("onoise_total =")), "no onoise_total"),
    (dump(total=2 * sum(DEVICES.values())), "add up"),
    ("onoise_total = 1e-9\nonoise_total_rsupply = 1e-9\n", "no device"),
])
def test_bad_dump_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        noise_split.split(read(tmp_path, text))


def test_missing_dump_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise_split.read_dump(tmp_path / noise_split.DUMP)


def test_device_without_generators_breaks_the_sum(tmp_path):
    text = dump() + f"onoise_total.m.xota.xm8.{NMOS} = 1e-9\n"
    with pytest.raises(MeasureError, match="add up"):
        noise_split.split(read(tmp_path, text.replace(f"onoise_total = {sum(DEVICES.values()):.10e}",
                                                      f"onoise_total = {sum(DEVICES.values()) + 1e-9:.10e}")))


def test_group_without_device_fails(tmp_path):
    devices = {element: power for element, power in DEVICES.items() if not element.startswith("m.xpump")}
    with pytest.raises(MeasureError, match="no device found for pump"):
        noise_split.split(read(tmp_path, dump(devices)))


DECK = """\
bench title
v1 a 0 1
.control
op
noise v(out) vin dec 20 10 1meg
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
.end
"""


def test_variant_sums_each_device():
    lines = noise_split.variant(DECK).splitlines()
    assert lines[0] == "bench title"
    assert lines[2:5] == ["v1 a 0 1", ".control", "op"]
    assert lines.index("set sqrnoise") < lines.index("noise v(out) vin dec 20 10 1meg 1")
    assert f"print all > {noise_split.DUMP}" in lines
    assert not any("vn_uv" in line for line in lines)
    assert lines[-2:] == [".endc", ".end"]


def test_variant_of_the_noise_bench():
    lines = noise_split.variant(BENCH.read_text()).splitlines()
    assert "noise v(vout) vreference dec 20 10 1meg 1" in lines
    assert "xdivider vout fb rsel 0 pb_divider" in lines


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("noise v(out) vin dec 20 10 1meg", "noise v(out) vin dec 20 10 1meg 1"), "cannot add"),
    (DECK.replace("op\n", "op\nnoise v(out) vin dec 10 10 1k\n"), "2 noise analyses"),
    (DECK.replace("noise v(out)", "ac v(out)"), "0 noise analyses"),
    (DECK.replace(".control\n", ""), "0 .control"),
])
def test_bad_deck_fails(deck, message):
    with pytest.raises(MeasureError, match=message):
        noise_split.variant(deck)


def run_post(folder, **conditions):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    environment.update({f"SIGNOFF_{name.upper()}": value for name, value in conditions.items()})
    return subprocess.run([sys.executable, "-m", "pixelboost.noise_split", "post"],
                          capture_output=True, text=True, env=environment)


def test_post_prints_and_writes_its_split(tmp_path):
    result = run_post(write_dump(tmp_path, dump()), corner="ff_hot", vsel="1.0", iload="5e-05")
    assert result.returncode == 0, result.stderr
    assert "input_pair_uv = 20" in result.stdout
    with open(tmp_path / noise_split.TABLE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert {row["group"]: float(row["power_v2"]) for row in rows}["bleeder"] == pytest.approx(6e-10)
    assert {(row["corner"], row["vsel"], row["iload"]) for row in rows} == {("ff_hot", "1.0", "5e-05")}


def test_post_without_condition_fails(tmp_path):
    result = run_post(write_dump(tmp_path, dump()), corner="ff_hot", vsel="1.0")
    assert result.returncode == 1
    assert "SIGNOFF_ILOAD" in result.stderr


def test_post_without_dump_fails(tmp_path):
    result = run_post(tmp_path, corner="tt", vsel="1.0", iload="0.0")
    assert result.returncode == 1
    assert "missing" in result.stderr


def write_split(folder, corner, load, scale):
    folder.mkdir(parents=True)
    powers = {name: scale * power for name, power in EXPECTED.items()}
    with open(folder / noise_split.TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vsel", "iload", "group", "power_v2"])
        for name, power in [*powers.items(), ("total", sum(powers.values()))]:
            writer.writerow([corner, "1.0", load, name, f"{power:.6e}"])
    return folder


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_table_puts_the_worst_condition_first(tmp_path, first, second):
    write_split(tmp_path / "a" / "ff_hot_iload_0.0", "ff_hot", "0.0", first)
    write_split(tmp_path / "b" / "tt_iload_0.0", "tt", "0.0", second)
    lines = noise_split.table(noise_split.read_tables([tmp_path / "a", tmp_path / "b"])).splitlines()
    worst, best = ("tt", "ff_hot") if second > first else ("ff_hot", "tt")
    assert lines[0] == f"| Source | {worst}, 3.8 V, 0 uA | {best}, 3.8 V, 0 uA |"
    total = math.sqrt(sum(EXPECTED.values())) * 1e6
    assert lines[-1] == f"| total | {2 * total:.1f} | {total:.1f} |"
    assert lines[2].startswith("| input pair | 40.0 (")


def test_table_without_a_group_fails(tmp_path):
    folder = write_split(tmp_path / "run", "tt", "0.0", 1.0)
    rows = (folder / noise_split.TABLE).read_text().splitlines()
    (folder / noise_split.TABLE).write_text("\n".join(row for row in rows if ",bleeder," not in row) + "\n")
    with pytest.raises(MeasureError, match="lacks bleeder"):
        noise_split.read_tables([tmp_path])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("corner,vsel,iload,group,power_v2\ntt,1.0,0.0,total,lots\n", "cannot read"),
])
def test_table_with_bad_file_fails(tmp_path, text, message):
    (tmp_path / noise_split.TABLE).write_text(text)
    with pytest.raises(MeasureError, match=message):
        noise_split.read_tables([tmp_path])


def test_table_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no noise_split.csv"):
        noise_split.read_tables([tmp_path])


def test_table_with_a_repeated_condition_fails(tmp_path):
    write_split(tmp_path / "a", "tt", "0.0", 1.0)
    write_split(tmp_path / "b", "tt", "0", 2.0)
    with pytest.raises(MeasureError, match="repeats"):
        noise_split.read_tables([tmp_path])
