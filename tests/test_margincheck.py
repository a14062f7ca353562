import math

import pytest

from isoquart import equations, margincheck, sizes
from isoquart.spice import SweepError

from conftest import ROOT, netlists

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
TARGETS = ROOT / "design" / "multiplier.toml"
FITS = ROOT / "design" / "fits"
SIZES = ROOT / "design" / "sizes.toml"
PEAK = ROOT / "design" / "peak_error.toml"


# BANDWIDTH OF A GAIN CURVE
def _pole(f3, points=200):
    """A one-pole gain curve from 1 MHz to 10 GHz with its -3 dB point at F3."""
    curve = []
    for i in range(points + 1):
        f = 1e6 * 10 ** (4 * i / points)
        curve.append((f, 2.0 / math.sqrt(1 + (f / f3) ** 2)))
    return curve


def test_bandwidth_of_one_pole():
    # by hand: one pole at 300 MHz is 3 dB down at 300 MHz
    assert margincheck.bandwidth(_pole(300e6)) == pytest.approx(300e6, rel=2e-3)


def test_bandwidth_just_past_the_end():
    curve = _pole(5e9)
    assert margincheck.bandwidth(curve) == pytest.approx(5e9, rel=2e-3)
    with pytest.raises(SweepError, match="never falls 3 dB"):
        margincheck.bandwidth([point for point in curve if point[0] < 4.9e9])


def test_bandwidth_refuses_garbled_curves():
    with pytest.raises(SweepError, match="fewer than two"):
        margincheck.bandwidth([(1e6, 1.0)])
    with pytest.raises(SweepError, match="not positive"):
        margincheck.bandwidth([(1e6, 1.0), (2e6, 0.0)])


def test_measured_refuses_a_missing_line(tmp_path):
    (tmp_path / "ngspice.log").write_text("idd1 = 1e-4\n")
    with pytest.raises(SweepError, match="no "):
        margincheck.measured(tmp_path, 0.2)


def test_measured_refuses_a_truncated_sweep(tmp_path):
    names = [f"{node}_{i} = 1.0" for i in range(1, 5) for node in ("n1", "n2", "n3", "n4", "outp", "outn")]
    (tmp_path / "ngspice.log").write_text("\n".join(names + [f"idd{i} = 1e-4" for i in range(1, 5)]) + "\n")
    (tmp_path / "gain.txt").write_text("".join(f"{f:g} {g:g}\n" for f, g in _pole(300e6)))
    (tmp_path / "linearity.txt").write_text("-0.2 -1 -1 -1 -1\n0 0 0 0 0\n")
    with pytest.raises(SweepError, match="rows, expected"):
        margincheck.measured(tmp_path, 0.2)


def test_weakest_points_are_distinct():
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    derate = equations.peak_error(PEAK)
    cores = [equations.build(design, point, FITS, targets, derate=derate) for point in equations.grid(LIMITS)]
    chosen = margincheck.weakest(cores, design.replica.n)
    names = [core.point.name for *_, core in chosen]
    assert len(names) == 3 and len(set(names)) == 3
    assert [value for value, *_ in chosen] == sorted(value for value, *_ in chosen)


# THE SIZING'S FIGURES AGAINST NGSPICE AT THE THREE WEAKEST POINTS
@pytest.fixture(scope="module")
def rows(netlists, tmp_path_factory):
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    derate = equations.peak_error(PEAK)
    cores = [equations.build(design, point, FITS, targets, derate=derate) for point in equations.grid(LIMITS)]
    points = [core.point for *_, core in margincheck.weakest(cores, design.replica.n)]
    return margincheck.run(design, points, FITS, targets, netlists / "multiplier_core.spice",
                           tmp_path_factory.mktemp("margins"), jobs=2, derate=derate)


@pytest.mark.parametrize("figure, tolerance", [("lowest_input_node", 2.0), ("lowest_output_node", 1.0),
                                               ("idd_ua", 1.0), ("k_peak", 2.0)])
def test_against_ngspice(rows, figure, tolerance):
    found = [row for row in rows if row.figure == figure]
    assert len(found) == 3
    assert max(abs(row.error_pct) for row in found) < tolerance, [(r.point.name, r.error_pct) for r in found]


def test_linearity_against_ngspice(rows):
    # within a tenth of a percentage point of the output span, or 10 % of the figure
    for row in (row for row in rows if row.figure == "linearity_pct"):
        assert abs(row.tool - row.sim) < max(0.1, 0.1 * row.sim), row


@pytest.mark.xfail(reason="listed miss: the tool's two-pole bandwidth has no path for the input devices' "
                          "gate-to-drain transcapacitance, which feeds the gate forward to the input nodes; at the "
                          "searched sizes it reads 21 to 31 % under ngspice")
def test_bandwidth_against_ngspice(rows):
    for row in (row for row in rows if row.figure == "bw_mhz"):
        assert abs(row.error_pct) < 10, row


def test_bandwidth_is_conservative(rows):
    assert all(row.tool < row.sim for row in rows if row.figure == "bw_mhz")
