import math
import shutil

import pytest

from isoquart import kit, spice
from isoquart.fit import mos
from isoquart.fits import FitError
from isoquart.spice import SweepError

from conftest import PDK_ROOT, ngspice_op

KIT = "sky130A"
FINGER = 2.0  # um, the width of the entries held against hand figures
EPSILON_OX = 3.9 * 8.854e-12  # F/m

# nshort_model.28 (L 1 to 2 um, W 1 to 3 um) of nfet_01v8 at tt
TOXE = 4.148e-9
DLC = 9.87908e-9
CGSO = 2.449068e-10  # F/m, cgdo the same
CF = 1.4067e-12
CJ, MJ, PB = 1.35e-3, 0.44, 0.729
CJSW, MJSW, PBSW = 3.67354204e-11, 9e-4, 0.2
CJSWG, MJSWG, PBSWG = 2.38232788e-10, 0.8, 0.95578

# sw_mm_vth0 of nfet_01v8 in models_global.spice, and its geometry factors in models_fet.spice
A_VT_KIT = 3.356e-3


def _kit_sigma_vt(w, l):
    return A_VT_KIT * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999) \
        / math.sqrt(w * l)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The tt, 27 C sweeps of nfet_01v8 (with its mismatch sweep) and pfet_01v8."""
    wanted = mos.sweeps(KIT, "nfet_01v8", ["tt"], [27]) + [
        sweep for sweep in mos.sweeps(KIT, "pfet_01v8", ["tt"], [27])
        if sweep.name == mos.sweep_name("pfet_01v8", "tt", 27)]
    return spice.run(wanted, tmp_path_factory.mktemp("fits"), jobs=3, progress=False)


@pytest.fixture(scope="module")
def nfet(runs):
    folder = runs[mos.sweep_name("nfet_01v8", "tt", 27)]
    return {entry["l"]: entry for entry in mos.fit_sweep(folder, "nfet_01v8", "tt", 27) if entry["w"] == FINGER}


@pytest.fixture(scope="module")
def pfet(runs):
    folder = runs[mos.sweep_name("pfet_01v8", "tt", 27)]
    return {entry["l"]: entry for entry in mos.fit_sweep(folder, "pfet_01v8", "tt", 27) if entry["w"] == FINGER}


def _device(name, drain, gate, source, model, w, l, fingers):
    return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{model} W={w:g} L={l:g} nf={fingers} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n")


# CURRENTS AGAINST NGSPICE
def test_nfet_current_against_ngspice(nfet, tmp_path):
    # the block's input device, two fingers of 2 um, at two drain voltages
    deck = (f"* nfet_01v8 operating point\n{kit.header(KIT, 27)}vg g 0 0.9\nva a 0 0.9\nvb b 0 1.5\n"
            + _device("a", "a", "g", "0", "nfet_01v8", 4, 1, 2) + _device("b", "b", "g", "0", "nfet_01v8", 4, 1, 2)
            + ".control\nop\nprint -i(va)\nprint -i(vb)\n.endc\n.end\n")
    simulated = ngspice_op(tmp_path, deck, ["-i(va)", "-i(vb)"])
    entry = nfet[1.0]
    assert entry["gate_low"] <= 0.9 <= entry["gate_high"]
    assert mos.current(entry, 4, 1, 0.9, 0.9) == pytest.approx(simulated["-i(va)"], rel=0.03)
    assert mos.current(entry, 4, 1, 0.9, 1.5) == pytest.approx(simulated["-i(vb)"], rel=0.03)


def test_pfet_current_against_ngspice(pfet, tmp_path):
    # source and body at 1.8 V, |Vgs| = 1.3 V, |Vds| = 1.0 V
    deck = (f"* pfet_01v8 operating point\n{kit.header(KIT, 27)}vdd s 0 1.8\nvg g 0 0.5\nvd d 0 0.8\n"
            + _device("a", "d", "g", "s", "pfet_01v8", 4, 1, 2)
            + ".control\nop\nprint i(vd)\n.endc\n.end\n")
    simulated = ngspice_op(tmp_path, deck, ["i(vd)"])["i(vd)"]
    entry = pfet[1.0]
    assert simulated > 0 and entry["vt"] > 0
    assert entry["gate_low"] <= 1.3 <= entry["gate_high"]
    assert mos.current(entry, 4, 1, 1.3, 1.0) == pytest.approx(simulated, rel=0.03)


# CAPACITANCES BY HAND
def test_gate_capacitance_by_hand(nfet):
    # saturation: two thirds of the channel under Cox, both overlaps and fringes
    cox = EPSILON_OX / TOXE * 1e-12  # F/um2
    l = 1.0
    hand = 2 / 3 * cox * (l - 2 * DLC * 1e6) + 2 * (CGSO + CF) * 1e-6
    assert nfet[l]["cgate_per_w"] == pytest.approx(hand, rel=0.05)


def test_drain_junction_by_hand(nfet):
    # one finger: ad = 0.29 W, pd = 2 (W + 0.29), the gate edge taken out of the sidewall
    w, v = FINGER, mos.CAP_DRAIN
    area = CJ * 0.29 * w * 1e-12 / (1 + v / PB) ** MJ
    sidewall = CJSW * (2 * (w + 0.29) - w) * 1e-6 / (1 + v / PBSW) ** MJSW
    edge = CJSWG * w * 1e-6 / (1 + v / PBSWG) ** MJSWG
    assert nfet[1.0]["cdrain_per_w"] == pytest.approx((area + sidewall + edge) / w, rel=0.05)


# MISMATCH AGAINST THE KIT'S MATCHING CONSTANT
def test_mismatch_against_kit(runs):
    # 40 samples put one sigma of a sigma near 11 %, so 30 % still catches a factor of 2
    mismatch = mos.fit_mismatch(runs[mos.mismatch_name("nfet_01v8")], "nfet_01v8")
    for area in mismatch["areas"]:
        assert area["sigma_vt"] == pytest.approx(_kit_sigma_vt(area["w"], area["l"]), rel=0.3)
        assert area["sigma_beta"] < 0.01  # the kit draws no mobility mismatch
    kit_areas = [dict(area, sigma_vt=_kit_sigma_vt(area["w"], area["l"])) for area in mismatch["areas"]]
    assert mismatch["a_vt"] == pytest.approx(mos.pelgrom(kit_areas)["a_vt"], rel=0.3)


def test_mismatch_repeats(runs, tmp_path):
    again = spice.run([sweep for sweep in mos.sweeps(KIT, "nfet_01v8", ["tt"], [27])
                       if sweep.name == mos.mismatch_name("nfet_01v8")], tmp_path, jobs=1, progress=False)
    first = mos.fit_mismatch(runs[mos.mismatch_name("nfet_01v8")], "nfet_01v8")
    second = mos.fit_mismatch(again[mos.mismatch_name("nfet_01v8")], "nfet_01v8")
    assert first["a_vt"] == second["a_vt"]


# PELGROM TERMS
def test_pelgrom_order_does_not_matter():
    small = {"w": 1.0, "l": 1.0, "sigma_vt": 4.0e-3, "sigma_beta": 2.0e-3}
    large = {"w": 4.0, "l": 4.0, "sigma_vt": 1.2e-3, "sigma_beta": 0.3e-3}
    first, second = mos.pelgrom([small, large]), mos.pelgrom([large, small])
    assert first == pytest.approx(second, rel=1e-12)
    assert first["a_vt"] == pytest.approx(math.sqrt((4.0e-3 ** 2 + 1.2e-3 ** 2 * 16) / 2), rel=1e-12)


def test_pelgrom_needs_two_areas():
    with pytest.raises(FitError, match="two areas"):
        mos.pelgrom([{"w": 1.0, "l": 1.0, "sigma_vt": 4e-3, "sigma_beta": 1e-3}])


# BAD SWEEPS
def _copy(runs, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(runs[mos.sweep_name("nfet_01v8", "tt", 27)], folder)
    return folder


def _garble(path):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    words = lines[middle].split()
    words[1] = "1.2.3e-05"
    lines[middle] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def _truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])


def _drop_column(path):
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")


@pytest.mark.parametrize("name", ["currents.txt", "capacitances.txt"])
@pytest.mark.parametrize("damage", [_garble, _truncate, _drop_column])
def test_damaged_sweep(runs, tmp_path, name, damage):
    folder = _copy(runs, tmp_path)
    damage(folder / name)
    with pytest.raises(SweepError):
        mos.fit_sweep(folder, "nfet_01v8", "tt", 27)


def test_missing_sweep(tmp_path):
    with pytest.raises(SweepError, match="can't read"):
        mos.fit_sweep(tmp_path, "nfet_01v8", "tt", 27)


# FIT ERROR AT ITS LIMIT
def _synthetic(amplitude):
    """|Id| of one length along the gate grid, the law with the middle drain voltage raised beyond lambda."""
    terms = {"vt": 0.55, "kprime": 1e-4, "theta": 0.1, "lambda": 0.05}
    grid = mos._grid(mos.GATE_STEP)
    return [[mos.current(terms, FINGER, 1.0, gate, drain) * (1 + amplitude * (j == 1)) + 1e-12 for gate in grid]
            for j, drain in enumerate(mos.DRAINS)]


def _error(amplitude):
    grid = mos._grid(mos.GATE_STEP)
    return mos.fit_law(grid, _synthetic(amplitude), mos.DRAINS)[1]


def _write_sweep(folder, curves):
    grid = mos._grid(mos.GATE_STEP)
    folder.mkdir()
    rows = [[gate] + [-curve[i] for _ in mos.SHAPES for curve in curves] + [1e-15] * len(mos.SHAPES)
            for i, gate in enumerate(grid)]
    (folder / "currents.txt").write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    gates = mos._grid(mos.CAP_STEP)
    (folder / "capacitances.txt").write_text(
        "".join(" ".join(f"{v:.9e}" for v in [mos.CAP_FREQUENCY] + [1e-14] * len(mos.SHAPES)) + "\n"
                for _ in gates))


def test_fit_error_just_past_limit(tmp_path):
    # find the raise whose fit error is the limit, then fit sweeps 2 % on either side of it
    low, high = 0.0, 0.5
    assert _error(high) > mos.LIMIT
    for _ in range(30):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if _error(middle) < mos.LIMIT else (low, middle)
    _write_sweep(tmp_path / "inside", _synthetic(0.98 * low))
    _write_sweep(tmp_path / "past", _synthetic(1.02 * high))
    inside = mos.fit_sweep(tmp_path / "inside", "nfet_01v8", "tt", 27)
    assert max(entry["fit_error"] for entry in inside) == pytest.approx(mos.LIMIT, rel=0.05)
    with pytest.raises(FitError, match="past its limit"):
        mos.fit_sweep(tmp_path / "past", "nfet_01v8", "tt", 27)
