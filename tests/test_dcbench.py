import math
import tomllib
from pathlib import Path

import pytest

from isoquart import bench, dcbench, equations, sizes, spice

from conftest import row_max

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests/cases/dcbench.toml").read_text())
NETLIST = ROOT / "build/netlist/multiplier.spice"
NAMES = ("idd_ua", "linearity_pct", "k_per_v", "offset_mv", "offset_fraction", "vcm_v", "vcm_shift_pct",
         "vcm_settle_us", "clamp_gate_v")
A = 0.2       # V, full scale of each port
POINTS = 21
STEP_US = 0.02  # the deck's time step
END_US = 47.0   # the deck's power-up of 30 us and four sweeps of 21 steps of 0.2 us

# the held port and its sign, by sweep
HELD = (("vy", 1), ("vy", -1), ("vx", 1), ("vx", -1))


def table(folder, case):
    """The samples of CASE written in FOLDER as the bench writes them.

    Sweep s gives offset + k x y + cubic[s] u^3, with u its swept port, and moves vcm by vcm_shift[s] of itself
    and the supply current by idd_rise[s] at its middle point.
    """
    terms = {**CASES["base"], **CASES[case]}
    rows = [(0, 0.0, 0.0, terms["offset"], terms["vcm"], terms["idd"])]
    for s, (held, sign) in enumerate(HELD):
        for step in range(POINTS):
            u = A * (2 * step / (POINTS - 1) - 1)
            x, y = (u, sign * A) if held == "vy" else (sign * A, u)
            middle = step == POINTS // 2
            out = terms["offset"] + terms["k"] * x * y + terms["cubic"][s] * u ** 3
            vcm = terms["vcm"] * (1 + terms["vcm_shift"][s] * middle)
            rows.append((s + 1, x, y, out, vcm, terms["idd"] + terms["idd_rise"][s] * middle))
    lines = ["sample sweep vx vy out vcm idd"]
    lines += [" ".join(f"{value:.12e}" for value in (index, *row)) for index, row in enumerate(rows)]
    path = Path(folder) / "dc_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    trace(folder, lambda t: terms["vcm"] * min(t, 1.0))
    return path


def trace(folder, vcm, end_us=END_US, gate=lambda t: 0.02):
    """The traces written in FOLDER as the bench writes them, VCM and the clamp's GATE functions of the time in us."""
    times = [index * STEP_US for index in range(round(end_us / STEP_US) + 1)]
    lines = ["time v(vcm) v(xdut.xbias.xservo.c1)"]
    lines += [f"{t * 1e-6:.10e} {vcm(t):.10e} {gate(t):.10e}" for t in times]
    path = Path(folder) / "dc_vcm.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, capsys):
    status = dcbench.main([str(folder)])
    text = capsys.readouterr().out
    figures = {name: values[0] for name, values in bench.read(text, ()).items()}
    return status, figures, text


def case(tmp_path, capsys, name):
    table(tmp_path, name)
    status, figures, text = run(tmp_path, capsys)
    assert status == 0, text
    return figures, text


# HAND CALCULATIONS
def test_plain_product_by_hand(tmp_path, capsys):
    figures, _ = case(tmp_path, capsys, "base")
    assert figures["k_per_v"] == pytest.approx(0.2, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-5)
    # 0.5 mV over K a^2 = 0.2 x 0.04 = 8 mV
    assert figures["offset_fraction"] == pytest.approx(0.0625, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(500, rel=1e-5)
    assert figures["vcm_v"] == pytest.approx(0.8, rel=1e-5)
    assert figures["vcm_shift_pct"] == 0
    assert figures["linearity_pct"] < 1e-6
    # vcm rises with vdd over the 1 us ramp and last lies 1 % under 0.8 V at 0.98 us, inside the ramp
    assert figures["vcm_settle_us"] == 0
    assert figures["clamp_gate_v"] == pytest.approx(0.02, rel=1e-9)


def test_linearity_of_a_known_cubic_by_hand(tmp_path, capsys):
    # out = k u h + c u^3 over u = a t, t = -1 to 1 in steps of 0.1. The line through the end points is
    # (k h + c a^2) u, so the error is c u (u^2 - a^2), largest at t = 0.6 of the grid: 0.6 x 0.64 = 0.384,
    # and 0.05 x 0.384 x 0.008 = 1.536e-4 V. The span is 2 a^2 |k h / a + c a|: 0.0168 V with h = +a and
    # 0.0152 V with h = -a, so the worst sweep reads 1.536e-4 / 0.0152 = 1.0105263 %.
    figures, _ = case(tmp_path, capsys, "cubic")
    assert figures["linearity_pct"] == pytest.approx(1.0105263, rel=1e-5)


@pytest.mark.parametrize("name, expected, past", [("linearity_past", 2.000322, True),
                                                  ("linearity_under", 1.998781, False)])
def test_linearity_near_two_percent(tmp_path, capsys, name, expected, past):
    # 19.2 |c| / (1 + |c|) % with k h = a^2, as in the hand calculation above
    figures, _ = case(tmp_path, capsys, name)
    assert figures["linearity_pct"] == pytest.approx(expected, rel=1e-5)
    assert (figures["linearity_pct"] > 2.0) == past


# WORST AND LARGEST
@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_worst_linearity_and_largest_supply_in_either_order(tmp_path, capsys, name):
    figures, _ = case(tmp_path, capsys, name)
    # 19.2 x 0.08 / 1.08 against 19.2 x 0.02 / 1.02
    assert figures["linearity_pct"] == pytest.approx(1.4222222, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(540, rel=1e-6)


# VCM OF A K POINT
@pytest.mark.parametrize("name", ["vcm_past", "vcm_past_low"])
def test_vcm_shift_past_one_percent_withholds_k(tmp_path, capsys, name):
    figures, text = case(tmp_path, capsys, name)
    assert "k_per_v" not in figures
    assert figures["vcm_shift_pct"] == pytest.approx(1.01, rel=1e-6)
    assert set(figures) == set(NAMES) - {"k_per_v"}
    reasons = [line for line in text.splitlines() if "k_per_v" in line]
    assert len(reasons) == 1 and not bench.FIGURE.match(reasons[0])


@pytest.mark.parametrize("name", ["vcm_under", "vcm_under_low"])
def test_vcm_shift_under_one_percent_keeps_k(tmp_path, capsys, name):
    figures, text = case(tmp_path, capsys, name)
    assert figures["k_per_v"] == pytest.approx(0.2, rel=1e-9)
    assert figures["vcm_shift_pct"] == pytest.approx(0.99, rel=1e-6)
    assert "withheld" not in text


# SETTLING OF VCM
def settle(tmp_path, capsys, vcm, end_us=END_US):
    table(tmp_path, "base")
    trace(tmp_path, vcm, end_us)
    status, figures, text = run(tmp_path, capsys)
    assert status == 0, text
    return figures["vcm_settle_us"]


def limit_us():
    return row_max("signoff/multiplier.toml", "gain_loop_settling")


@pytest.mark.parametrize("step_us", [20.9, 21.1])
def test_settling_against_a_step_just_either_side_of_the_row(tmp_path, capsys, step_us):
    # vcm sits at 0.7 V until STEP_US after the start, then at the settled 0.8 V: the last point outside the
    # band is the step's last one under it, one time step before
    figures = settle(tmp_path, capsys, lambda t: 0.7 if t < step_us - 1e-9 else 0.8)
    assert figures == pytest.approx(step_us - STEP_US - 1, abs=1e-6)
    assert (figures > limit_us()) == (step_us > 21)


@pytest.mark.parametrize("ratio, outside", [(0.98995, True), (0.99005, False)])
def test_a_late_excursion_just_past_one_percent_moves_the_settling_to_it(tmp_path, capsys, ratio, outside):
    # settled at 5 us, then one point at 40 us at RATIO of the settled 0.8 V
    figures = settle(tmp_path, capsys, lambda t: 0.8 * (ratio if abs(t - 40) < 1e-6 else min(t / 5, 1)))
    expected = 39.0 if outside else 5 * 0.99 - STEP_US / 2 - 1
    assert figures == pytest.approx(expected, abs=STEP_US)


def test_a_hunting_vcm_settles_at_the_end_of_the_trace(tmp_path, capsys):
    # 200 mV peak to peak with a period of 3 us around the settled 0.8 V, as the loop hunted through the clamp
    figures = settle(tmp_path, capsys, lambda t: 0.8 + 0.1 * math.sin(2 * math.pi * t / 3) * (t > 2))
    assert figures > END_US - 1 - 1.5
    assert figures > limit_us()


# STATE OF THE CLAMP
def gate(tmp_path, capsys, function):
    table(tmp_path, "base")
    trace(tmp_path, lambda t: 0.8 * min(t, 1.0), gate=function)
    status, figures, text = run(tmp_path, capsys)
    assert status == 0, text
    return figures["clamp_gate_v"]


@pytest.mark.parametrize("first, last", [(0.45, 0.05), (0.05, 0.45)])
def test_the_highest_gate_after_the_power_up_in_either_order(tmp_path, capsys, first, last):
    # FIRST through the first sweep (30 to 34.2 us), LAST through the rest
    assert gate(tmp_path, capsys, lambda t: 0.0 if t < 30 else first if t < 34.2 else last) == max(first, last)


@pytest.mark.parametrize("end_us, counted", [(29.98, False), (30.0, True)])
def test_a_gate_high_during_the_power_up_is_left_out(tmp_path, capsys, end_us, counted):
    # the gate sits at 0.6 V up to END_US and at 0.01 V after it; the power-up ends at 30 us
    assert gate(tmp_path, capsys, lambda t: 0.6 if t <= end_us + 1e-9 else 0.01) == (0.6 if counted else 0.01)


@pytest.mark.parametrize("how", ["missing", "header", "late start", "times fall", "short", "not a number",
                                 "missing column"])
def test_a_missing_or_garbled_trace_fails(tmp_path, capsys, how):
    table(tmp_path, "base")
    path = tmp_path / "dc_vcm.txt"
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "header":
        lines[0] = "time vcm"
    elif how == "late start":
        del lines[1]
    elif how == "times fall":
        lines[3], lines[4] = lines[4], lines[3]
    elif how == "short":
        trace(tmp_path, lambda t: 0.8, end_us=29.9)
    elif how == "not a number":
        lines[7] = lines[7].replace("e", "x", 1)
    elif how == "missing column":
        lines[9] = " ".join(lines[9].split()[:2])
    if how not in ("missing", "short"):
        path.write_text("\n".join(lines) + "\n")
    _no_figures(*run(tmp_path, capsys)[::2])


def test_the_deck_ramps_and_powers_up_as_the_script_takes_it():
    deck = (ROOT / "benches/dc.sp").read_text()
    assert f"vdd vdd 0 pwl(0 0 {dcbench.RAMP_US:g}u {{vdd}})" in deck
    assert f"let t0 = {dcbench.POWER_UP_US:g}u" in deck
    assert f"wrdata dc_vcm.txt {' '.join(dcbench.TRACE_COLUMNS[1:])}" in deck


# TABLES THAT FAIL
def _no_figures(status, text):
    assert status != 0
    assert not any(bench.FIGURE.match(line.strip()) for line in text.splitlines()), text


def _garble(lines, how):
    words = lines[5].split()
    if how == "not a number":
        lines[5] = " ".join(words[:4] + [words[4] + "x"] + words[5:])
    elif how == "nan":
        lines[5] = " ".join(words[:4] + ["nan"] + words[5:])
    elif how == "short":
        del lines[-1]
    elif how == "missing column":
        lines[5] = " ".join(words[:-1])
    elif how == "header":
        lines[0] = "sample sweep vx vy out vcm"
    elif how == "rows swapped":
        lines[3], lines[4] = lines[4], lines[3]
    elif how == "input off its step":
        lines[5] = " ".join(words[:2] + [f"{float(words[2]) + 1e-3:.12e}"] + words[3:])
    return lines


@pytest.mark.parametrize("how", ["not a number", "nan", "short", "missing column", "header", "rows swapped",
                                 "input off its step"])
def test_garbled_table_fails(tmp_path, capsys, how):
    path = table(tmp_path, "base")
    path.write_text("\n".join(_garble(path.read_text().splitlines(), how)) + "\n")
    _no_figures(*run(tmp_path, capsys)[::2])


def test_missing_table_fails(tmp_path, capsys):
    _no_figures(*run(tmp_path, capsys)[::2])


def test_empty_table_fails(tmp_path, capsys):
    (tmp_path / "dc_samples.txt").write_text("")
    _no_figures(*run(tmp_path, capsys)[::2])


def test_flat_output_fails(tmp_path, capsys):
    path = table(tmp_path, "base")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:4] + ["1e-3"] + line.split()[5:])
                                            for line in lines[1:]]) + "\n")
    _no_figures(*run(tmp_path, capsys)[::2])


def test_folder_from_the_signoff_environment(tmp_path, capsys, monkeypatch):
    table(tmp_path, "base")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcbench.main([]) == 0
    assert "k_per_v = 0.2" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    _no_figures(dcbench.main([]), capsys.readouterr().out)


# THE DECK IN NGSPICE
def test_deck_at_tt_prints_sane_figures(tmp_path, capsys):
    target = NETLIST.relative_to(ROOT)
    assert NETLIST.is_file(), f"no {target}: the Makefile's target {target} (made by make test) builds it"
    point = equations.corner(ROOT / "signoff/multiplier.limits.toml", "tt")
    text = bench.deck((ROOT / "benches/dc.sp").read_text(), NETLIST, point)
    folder = spice.run_one(spice.Sweep("dc_tt", text, [dcbench.TABLE]), tmp_path)
    status, figures, output = run(folder, capsys)
    assert status == 0, output
    assert set(figures) == set(NAMES), output
    assert all(math.isfinite(value) for value in figures.values())
    target = sizes.load(ROOT / "design/sizes.toml").k_target
    assert 0.7 * target < figures["k_per_v"] < 1.3 * target
    assert 100 < figures["idd_ua"] < 1000
    assert 0 < figures["linearity_pct"] < 2
    assert 0.5 < figures["vcm_v"] < point.vdd
    assert figures["vcm_shift_pct"] < 1
    # no mismatch, so the offset is only what the solver leaves
    assert abs(figures["offset_mv"]) < 0.01
    # the headroom clamp is off at tt: its output device's gate stays far under the 0.36 V or more at which it
    # sinks 13 nA (the clamp's transfer in the bias note)
    assert figures["clamp_gate_v"] < 0.2

    # a second simulation of the settling: the startup bench's 1 us ramp on the same netlist, whose final vcm is
    # taken 41 us after the start where the dc bench takes its own at 30 us; both step by 20 ns
    startup = bench.deck((ROOT / "benches/startup.sp").read_text(), NETLIST, point)
    values = bench.run({"startup_tt": startup}, tmp_path / "startup", ("settle_us",), progress=False)["startup_tt"]
    assert figures["vcm_settle_us"] == pytest.approx(values["settle_us"][0], abs=0.1)
