import shutil
from pathlib import Path

import pytest

from isoquart import bandgapcheck, bench, equations
from isoquart.bench import BenchError
from isoquart.cli import main

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/multiplier.limits.toml"
TT = equations.Point("tt", "tt", "typ", 1.8, 27)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# READING FIGURES
def test_read_collects_every_value_by_name():
    text = "title\nvr_v = 0.747\nnoise\nsettle_us = 1.5\nsettle_us = 0\nvor_mv =8.1\n"
    assert bench.read(text, ("vr_v", "settle_us")) == {"vr_v": [0.747], "settle_us": [1.5, 0.0], "vor_mv": [8.1]}


@pytest.mark.parametrize("text", ["vr_v = \n", "vr_v = 0.7x\n", "vr_v = nan\n", "vr_v = inf\n"])
def test_read_refuses_a_garbled_value(text):
    with pytest.raises(BenchError):
        bench.read(text, ("vr_v",))


def test_read_refuses_a_missing_figure():
    with pytest.raises(BenchError, match="settle_us"):
        bench.read("vr_v = 0.7\n", ("vr_v", "settle_us"))


def test_read_log_refuses_a_missing_log(tmp_path):
    with pytest.raises(BenchError):
        bench.read_log(tmp_path, ("vr_v",))


def test_deck_refuses_a_bench_without_its_instance():
    with pytest.raises(BenchError):
        bench.deck("title\nx1 a b other\n.end\n", "net.spice", TT, instance="x2 a b cell")


def test_deck_refuses_a_bench_without_a_body():
    with pytest.raises(BenchError):
        bench.deck("title only", "net.spice", TT)


# THE BANDGAP BENCH'S OWN MEASURES ON A MADE-UP CELL
# vr holds 0.5 V after the ramp, steps to 0.75 V at STEP after it, and hold falls 9 us after the ramp
FAKE = """.subckt bandgap vdd vss vr vxr vor pbias hold
vvr vr vss pwl(0 0 {{ramp}} 0.5 {{ramp + {step}u}} 0.5 {{ramp + {step}u + 0.1u}} 0.75)
vhold hold vss pwl(0 0 {{ramp}} {{vdd}} {{ramp + 9u}} {{vdd}} {{ramp + 9.01u}} 0)
rx vr vxr 100k
ry vxr vss 25k
ro vxr vor 240k
rz vor vss 10k
rp vdd pbias 100k
rl vdd vss 100k
.ends
"""


def _fake_run(tmp_path, step):
    netlist = tmp_path / f"fake_{step}.spice"
    netlist.write_text(FAKE.format(step=step))
    text = bench.deck((ROOT / bandgapcheck.BENCH).read_text(), netlist, TT)
    return bench.run({f"fake_{step}": text}, tmp_path / "runs", bandgapcheck.NAMES)[f"fake_{step}"]


@needs_ngspice
@pytest.mark.parametrize("step", [19.85, 20.0])
def test_settling_against_the_step_time(tmp_path, step):
    # vr last lies 1 % under 0.75 V at 0.097 us into the 0.1 us step, and the run's last point before it
    # lies within one output step (50 ns) of that
    values = _fake_run(tmp_path, step)
    expected = step + 0.097
    for settle in values["settle_us"]:
        assert expected - 0.06 <= settle <= expected
        assert (settle > bandgapcheck.SETTLE_LIMIT_US) == (step >= 20)


DEAD = """.subckt bandgap vdd vss vr vxr vor pbias hold
rv vr vss 1k
rx vxr vss 1k
ro vor vss 1k
rp vdd pbias 100k
vhold hold vss 0
.ends
"""


@needs_ngspice
def test_a_cell_that_never_starts_fails_the_settling(tmp_path):
    netlist = tmp_path / "dead.spice"
    netlist.write_text(DEAD)
    text = bench.deck((ROOT / bandgapcheck.BENCH).read_text(), netlist, TT)
    values = bench.run({"dead": text}, tmp_path / "runs", bandgapcheck.NAMES)["dead"]
    assert min(values["settle_us"]) > bandgapcheck.SETTLE_LIMIT_US


@needs_ngspice
def test_hold_release_and_references_against_hand_values(tmp_path):
    values = _fake_run(tmp_path, 19.85)
    assert values["vr_v"] == [pytest.approx(0.75, rel=1e-4)]
    assert values["hold_release_pct"] == [pytest.approx(100 * 0.5 / 0.75, rel=1e-3)]
    # vxr: 25k against 100k with 250k in parallel, vor: 10k of 250k below vxr
    shunt = 25e3 * 250e3 / 275e3
    vxr = 0.75 * shunt / (100e3 + shunt)
    assert values["vxr_v"] == [pytest.approx(vxr, rel=1e-3)]
    assert values["vor_mv"] == [pytest.approx(vxr * 10 / 250 * 1e3, rel=1e-3)]


# POINTS AND MISSES
def test_points_hold_every_corner_and_extreme_once():
    found = bandgapcheck.points(LIMITS)
    keys = [(p.process, p.passives, p.vdd, p.temp) for p in found]
    assert len(keys) == len(set(keys)) == 29
    assert ("tt", "typ", 1.8, 27) in keys and ("ff", "low", 1.62, 125) in keys


def _run(settle, offset_mv=5.0):
    return bandgapcheck.Run(TT, offset_mv, 0.747, settle, 99.0, 16.0, 0.2, 8.0)


@pytest.mark.parametrize("settle", [(20.01, 3.0), (3.0, 20.01)])
def test_an_offset_run_just_past_the_limit_is_a_miss_in_either_ramp(settle):
    assert bandgapcheck.offset_misses([_run(settle)]) == [_run(settle)]


def test_an_offset_run_at_the_limit_and_a_plain_run_are_no_miss():
    assert bandgapcheck.offset_misses([_run((20.0, 19.0)), _run((25.0, 30.0), offset_mv=0.0)]) == []


def _stuck(vr, startup=True):
    return bandgapcheck.Stuck(TT, 5.0, startup, 0.5, 0.5, vr, 1.0)


def test_a_stuck_run_just_past_the_tolerance_is_a_miss():
    ramped = [_run((1, 1)), _run((1, 1), 0.0)]
    assert bandgapcheck.stuck_misses([_stuck(0.747 * 0.989)], ramped) == [_stuck(0.747 * 0.989)]
    assert bandgapcheck.stuck_misses([_stuck(0.747 * 1.011)], ramped) == [_stuck(0.747 * 1.011)]
    assert bandgapcheck.stuck_misses([_stuck(0.747 * 0.991), _stuck(0.0, startup=False)], ramped) == []


def test_a_stuck_run_needs_its_ramped_run():
    with pytest.raises(BenchError):
        bandgapcheck.stuck_misses([_stuck(0.747)], [_run((1, 1), 0.0)])


def test_typical_needs_exactly_one_typical_run():
    with pytest.raises(BenchError):
        bandgapcheck.typical([])
    with pytest.raises(BenchError):
        bandgapcheck.typical([_run((1, 1), 0.0), _run((1, 1), 0.0)])
    assert bandgapcheck.typical([_run((1, 1), 0.0), _run((1, 1))]) == 0.747


def test_spread_against_hand_values():
    mean, sigma, relative = bandgapcheck.spread([0.7, 0.8])
    assert (mean, sigma, relative) == (pytest.approx(0.75), pytest.approx(0.0707107, rel=1e-5),
                                       pytest.approx(0.0942809, rel=1e-5))


def test_spread_needs_two_samples():
    with pytest.raises(BenchError):
        bandgapcheck.spread([0.7])


# THE COMMAND'S VERDICT
@pytest.mark.parametrize("settle, vr, verdict, status", [
    ((3.0, 3.0), 0.747, "4 runs, 0 with a miss", 0),
    ((20.01, 3.0), 0.747, "4 runs, 1 with a miss", 1),
    ((20.01, 3.0), 0.747 * 1.011, "4 runs, 2 with a miss", 1),
])
def test_verdict_is_the_last_line(monkeypatch, capsys, tmp_path, settle, vr, verdict, status):
    runs = [_run((1, 1), 0.0), _run(settle)]
    monkeypatch.setattr(bandgapcheck, "run", lambda *args, **kwargs: runs)
    monkeypatch.setattr(bandgapcheck, "run_stuck", lambda *args, **kwargs: [_stuck(vr), _stuck(0.0, startup=False)])
    netlist = tmp_path / "bandgap.spice"
    netlist.write_text("* made up\n")
    assert main(["bandgap-check", "--netlist", str(netlist), "--offset-mv", "5", "--limits", str(LIMITS),
                 "--runs", str(tmp_path / "runs")]) == status
    assert capsys.readouterr().out.splitlines()[-1] == f"bandgap-check: {verdict}"
