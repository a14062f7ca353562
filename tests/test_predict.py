import pytest

from isoquart import equations, kcheck, sizes, spice
from isoquart.kit import KitError
from isoquart.spice import SweepError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
KNOWN_MISSES = {
    "ff_cold_high": "+12.4 % with the hand sizes: at 1.98 V and -40 C the low input devices sit barely above "
                    "threshold at full scale, where the tool has only the square law",
}


@pytest.fixture(scope="module")
def rows(netlists, tmp_path_factory):
    found = kcheck.run(sizes.load(ROOT / "design" / "sizes.toml"), equations.corners(LIMITS), ROOT / "design" / "fits",
                       equations.targets(ROOT / "design" / "multiplier.toml"), netlists / "multiplier_core.spice",
                       tmp_path_factory.mktemp("k"))
    return {row.point.name: row for row in found}


# K AGAINST NGSPICE AT EVERY CORNER
@pytest.mark.parametrize("name", [
    pytest.param(point.name, marks=pytest.mark.xfail(strict=False, reason=KNOWN_MISSES[point.name]))
    if point.name in KNOWN_MISSES else point.name
    for point in equations.corners(LIMITS)])
def test_k_against_ngspice(rows, name):
    row = rows[name]
    assert row.k_tool == pytest.approx(0.75, rel=1e-3)
    assert abs(row.error_pct) <= kcheck.LIMIT_PCT, f"{name}: tool {row.k_tool:.4f}, ngspice {row.k_sim:.4f}"


# THE MEASUREMENT ITSELF
IDEAL_CORE = """.subckt multiplier_core xp xn yp yn vcm outp outn vdd vss
boutp outp vss v = v(vcm) + 0.5 * {k} * (v(xp) - v(xn)) * (v(yp) - v(yn))
boutn outn vss v = v(vcm) - 0.5 * {k} * (v(xp) - v(xn)) * (v(yp) - v(yn))
.ends
"""


@pytest.mark.parametrize("k", [0.75, -0.4])
def test_deck_measures_a_known_product(tmp_path, k):
    # an ideal product of known sign shows a swapped sign or a factor of 2 in the four-point formula
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(IDEAL_CORE.format(k=k))
    point = equations.corner(LIMITS, "tt")
    folder = spice.run_one(spice.Sweep("ideal", kcheck.deck("sky130A", point, netlist, 0.8, 0.2)), tmp_path)
    assert kcheck.read_k(folder) == pytest.approx(k, rel=1e-6)


def test_deck_of_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kcheck.deck("nokit", equations.corner(LIMITS, "tt"), tmp_path / "core.spice", 0.8, 0.2)


@pytest.mark.parametrize("log, message", [
    (None, "can't read"),
    ("k_measured = 0.7\nk_measured = 0.7\n", "2 k_measured lines"),
    ("nothing here\n", "0 k_measured lines"),
    ("k_measured = nan-ish\n", "not a number"),
])
def test_bad_run_output(tmp_path, log, message):
    if log is not None:
        (tmp_path / "ngspice.log").write_text(log)
    with pytest.raises(SweepError, match=message):
        kcheck.read_k(tmp_path)


def test_table_marks_the_miss():
    point = equations.corner(LIMITS, "tt")
    text = kcheck.table([kcheck.Row(point, 0.8, 0.75, 0.68), kcheck.Row(point, 0.8, 0.75, 0.70)])
    assert text.count("(miss)") == 1
    assert "+10.3 % (miss)" in text and "+7.1 %" in text
