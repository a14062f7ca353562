import cmath
import math
from pathlib import Path

import pytest

from isoquart import bench, spice

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"
STANDIN = ROOT / "tests" / "cases" / "loop_standin.spice"
FIGURES = ("vcm_v", "loop_gain_db", "crossover_khz", "phase_margin_deg")

# the stand-in's loop, worked by hand
GM, ROUT, CAP, SLOPE, POLE = 50e-6, 1e9, 1e-12, 0.1, 5e6


def _loop(frequency):
    s = 2j * math.pi * frequency
    return GM * SLOPE * ROUT / (1 + s * ROUT * CAP) / (1 + s / (2 * math.pi * POLE))


def _crossover():
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(_loop(middle)) > 1 else (low, middle)
    return low


def _run(tmp_path, netlist, body=None):
    title, rest = bench.split(body or LOOP.read_text())
    deck = f"{title}\n.include {netlist}\n.param vdd=1.8\n{rest}"
    folder = spice.run_one(spice.Sweep("loop", deck), tmp_path)
    return bench.read_log(folder, FIGURES)


def test_loop_gain_of_the_standin_against_the_hand_calculation(tmp_path):
    found = _run(tmp_path, STANDIN)
    crossover = _crossover()
    margin = 180 + math.degrees(cmath.phase(_loop(crossover)))
    assert found["loop_gain_db"][0] == pytest.approx(20 * math.log10(abs(_loop(10))), abs=0.05)
    assert found["crossover_khz"][0] == pytest.approx(crossover / 1e3, rel=0.01)
    assert found["phase_margin_deg"][0] == pytest.approx(margin, abs=0.5)
    assert found["vcm_v"][0] == pytest.approx(0.75, abs=1e-3)


def test_a_loop_that_never_crosses_unity_prints_no_crossover(tmp_path):
    weak = STANDIN.read_text().replace("gamp vo vss routp routn 50u", "gamp vo vss routp routn 5n")
    netlist = tmp_path / "weak.spice"
    netlist.write_text(weak)
    with pytest.raises(spice.SweepError, match="crossover"):
        _run(tmp_path, netlist)


def test_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "no_servo.spice"
    netlist.write_text(STANDIN.read_text().split(".subckt servo")[0])
    with pytest.raises(spice.SweepError):
        _run(tmp_path, netlist)
