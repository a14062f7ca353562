import math

import pytest

from isoquart import fits, spice
from isoquart.fit import mim, pnp, resistor
from isoquart.fits import FitError
from isoquart.spice import SweepError

from conftest import PDK_ROOT, ngspice_op

KIT = "sky130A"
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# res_xhigh_po from models_resistors.spice at res typ (sw_polycd = 0, tnom 25)
XHIGH_RSH = 2000.0
XHIGH_DW = -0.056
XHIGH_DL = -0.0592
XHIGH_HEAD = 188.2                   # Ohm um, each of the two heads
XHIGH_HEAD_DW = -0.056 + 1.41
XHIGH_TC1 = -1.47e-3 - 5e-7 * XHIGH_RSH  # finding R3
XHIGH_TC2 = 2.7e-6
XHIGH_HEAD_TC1 = -4.3e-4
XHIGH_HEAD_TC2 = -1.3e-5
XHIGH_TNOM = 25

# res_high_po from models_resistors.spice at res typ (tnom 30, no head tempco)
HIGH_RSH = 325.0
HIGH_DW = -0.001
HIGH_DL = 0.247
HIGH_HEAD = 345.8312
HIGH_HEAD_DW = -0.001 + 0.1558
HIGH_TC1 = 0.514e-3
HIGH_TC2 = 0.122e-5
HIGH_TNOM = 30

POLY_CAP = 1.06e-16  # F/um2, cap_p2ps at sw_fox_poly_cap = 1
POLY_CAP_DL = 2.08

# mismatch terms of models_global.spice
HIGH_BODY_MISMATCH = 2.060e-02
XHIGH_BODY_MISMATCH = 4.640e-02
HEAD_MISMATCH = 6.300e-02
MIM_MISMATCH = 4.700e-03
SAMPLING = 0.25  # relative, about three standard errors of 40 to 80 samples

# cap_mim_m3_1 from parameters_cap_high.spice
MIM_HIGH_CA = 2e-15 + 2.299999999999998e-16
MIM_HIGH_DW = (1.5e-07 + 9.499999999999999e-08) * 1e6

# pnp_05v5_W3p40L3p40 at tt from models_bjt.spice (tref 30, sw_func_rdp = sw_nw_rs_mult = 1)
PNP = {"is": 7.1190e-18 * 1.0046, "bf": 16.603 * 1.1288, "ise": 1.0310e-15 * 0.745, "nf": 1.000 * 1.0009,
       "ne": 1.64, "eg": 1.125, "xti": 5.0, "xtb": 1.692, "var": 4.3, "ikf": 0.00038589,
       "tikf1": -0.002456, "tnf1": 5.972e-6, "tnf2": -3.0e-8, "tnom": 30.0}

OTHER_SIZE = (1.0, 7.3)  # w, l in um, off the sweep grid
TOLERANCE = 0.01

OP_DECK = """* one {device} at {temp} C
.lib {library} tt
.temp {temp}
v1 top 0 0.1
xr top 0 0 sky130_fd_pr__{device} w={w} l={l}
.control
op
print -0.1/i(v1)
.endc
.end
"""


def fitted(module, device, corners, temps, root):
    """Run the module's sweeps in ROOT, fit, write and load the table."""
    folders = spice.run(module.sweeps(KIT, device, corners, temps), root / "runs", jobs=1, progress=False)
    fits.write(root / "fits", module.fit(KIT, device, corners, temps, folders))
    return fits.load(root / "fits", device)


def operating_point(folder, device, temp, w, l):
    deck = OP_DECK.format(device=device, temp=temp, library=LIBRARY, w=w, l=l)
    return ngspice_op(folder, deck, ["-0.1/i(v1)"])["-0.1/i(v1)"]


def tempco_factor(tc1, tc2, temp, tnom):
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


@pytest.fixture(scope="module")
def xhigh_hot(tmp_path_factory):
    return fitted(resistor, "res_xhigh_po", ["typ"], [125], tmp_path_factory.mktemp("xhigh"))


@pytest.fixture(scope="module")
def high_typical(tmp_path_factory):
    return fitted(resistor, "res_high_po", ["typ"], [27], tmp_path_factory.mktemp("high"))


@pytest.fixture(scope="module")
def mim_table(tmp_path_factory):
    return fitted(mim, "cap_mim_m3_1", ["typ", "high"], [27], tmp_path_factory.mktemp("mim"))


@pytest.fixture(scope="module")
def pnp_table(tmp_path_factory):
    return fitted(pnp, "pnp_05v5_W3p40L3p40", ["tt"], [27, 125], tmp_path_factory.mktemp("pnp"))


# RES_XHIGH_PO AT 125 C
@pytest.mark.xfail(strict=False, reason="ngspice turns the body into a behavioural source and drops the model's "
                                        "body tc1 and tc2 (the kit's upstream issue 'ngspice does not apply tc1, "
                                        "tc2 to resistors with equation for r'): the fitted body "
                                        "stays at 2000 Ohm/sq instead of 1560")
def test_xhigh_po_body_at_125_against_model_text(xhigh_hot):
    entry = xhigh_hot.entry(corner="typ", temp=125)
    hand = XHIGH_RSH * tempco_factor(XHIGH_TC1, XHIGH_TC2, 125, XHIGH_TNOM)
    assert entry["rsh"] == pytest.approx(hand, rel=TOLERANCE)


def test_xhigh_po_heads_and_biases_at_125_against_model_text(xhigh_hot):
    entry = xhigh_hot.entry(corner="typ", temp=125)
    head = XHIGH_HEAD * tempco_factor(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, 125, XHIGH_TNOM)
    assert xhigh_hot["heads"] == 2
    assert entry["rhead"] == pytest.approx(head, rel=TOLERANCE)
    assert entry["dw_head"] == pytest.approx(XHIGH_HEAD_DW, rel=TOLERANCE)
    assert entry["dw"] == pytest.approx(XHIGH_DW, abs=0.002)
    assert entry["dl"] == pytest.approx(XHIGH_DL, abs=0.002)


def test_xhigh_po_at_125_against_operating_point(xhigh_hot, tmp_path):
    entry = xhigh_hot.entry(corner="typ", temp=125)
    simulated = operating_point(tmp_path, "res_xhigh_po", 125, *OTHER_SIZE)
    assert resistor.resistance(entry, 2, *OTHER_SIZE) == pytest.approx(simulated, rel=TOLERANCE)


def test_poly_capacitance_against_model_text(xhigh_hot):
    entry = xhigh_hot.entry(corner="typ", temp=125)
    assert entry["cap"] == pytest.approx(POLY_CAP, rel=TOLERANCE)
    assert entry["cap_dw"] == pytest.approx(XHIGH_DW, abs=0.002)
    assert entry["cap_dl"] == pytest.approx(POLY_CAP_DL, rel=TOLERANCE)


def test_xhigh_po_mismatch_against_model_text(tmp_path):
    sweep = spice.Sweep("mismatch", resistor.mismatch_deck(KIT, "res_xhigh_po"), ["mismatch.txt"],
                        seed=resistor.SEED)
    folder = spice.run([sweep], tmp_path, jobs=1, progress=False)["mismatch"]
    mismatch = resistor.fit_mismatch(folder, "res_xhigh_po")
    assert mismatch["body"] == pytest.approx(XHIGH_BODY_MISMATCH, rel=SAMPLING)
    assert mismatch["head"] == pytest.approx(HEAD_MISMATCH, rel=SAMPLING)


# RES_HIGH_PO AT 27 C
def test_high_po_against_model_text(high_typical):
    entry = high_typical.entry(corner="typ", temp=27)
    assert entry["rsh"] == pytest.approx(HIGH_RSH * tempco_factor(HIGH_TC1, HIGH_TC2, 27, HIGH_TNOM), rel=1e-3)
    assert entry["rhead"] == pytest.approx(HIGH_HEAD, rel=TOLERANCE)
    assert entry["dw_head"] == pytest.approx(HIGH_HEAD_DW, abs=0.002)
    assert entry["dw"] == pytest.approx(HIGH_DW, abs=0.002)
    assert entry["dl"] == pytest.approx(HIGH_DL, abs=0.002)


def test_high_po_against_operating_point(high_typical, tmp_path):
    entry = high_typical.entry(corner="typ", temp=27)
    simulated = operating_point(tmp_path, "res_high_po", 27, *OTHER_SIZE)
    assert resistor.resistance(entry, 1, *OTHER_SIZE) == pytest.approx(simulated, rel=TOLERANCE)


def test_high_po_mismatch_against_model_text(high_typical):
    entry = high_typical.entry(corner="typ", temp=27)
    assert entry["body_mismatch"] == pytest.approx(HIGH_BODY_MISMATCH, rel=SAMPLING)
    assert entry["head_mismatch"] == pytest.approx(HEAD_MISMATCH, rel=SAMPLING)


# MIM
def test_mim_at_cap_high_against_model_text(mim_table):
    entry = mim_table.entry(corner="high", temp=27)
    assert entry["ca"] == pytest.approx(MIM_HIGH_CA, rel=TOLERANCE)
    assert entry["dw"] == pytest.approx(MIM_HIGH_DW, rel=TOLERANCE)


def test_mim_mismatch_against_model_text(mim_table):
    assert mim_table.entry(corner="typ", temp=27)["mismatch"] == pytest.approx(MIM_MISMATCH, rel=SAMPLING)


# PNP
def hand_veb(current, temp):
    """VEB of the diode-connected PNP from the Gummel-Poon equations with the model text's parameters."""
    kelvin, nominal = temp + 273.15, PNP["tnom"] + 273.15
    vt = BOLTZMANN_OVER_CHARGE * kelvin
    exponent = (kelvin / nominal - 1) * PNP["eg"] / vt + PNP["xti"] * math.log(kelvin / nominal)
    saturation = PNP["is"] * math.exp(exponent)
    beta_factor = (kelvin / nominal) ** PNP["xtb"]
    leakage = PNP["ise"] * math.exp(exponent / PNP["ne"]) / beta_factor
    nf = PNP["nf"] * tempco_factor(PNP["tnf1"], PNP["tnf2"], temp, PNP["tnom"])
    knee = PNP["ikf"] * tempco_factor(PNP["tikf1"], 0, temp, PNP["tnom"])
    low, high = 0.0, 1.2
    for _ in range(60):
        veb = (low + high) / 2
        transport = saturation * math.expm1(veb / (nf * vt))
        base_charge = (1 + math.sqrt(1 + 4 * transport / knee)) / 2 / (1 - veb / PNP["var"])
        emitter = (transport / base_charge + transport / (PNP["bf"] * beta_factor)
                   + leakage * math.expm1(veb / (PNP["ne"] * vt)))
        low, high = (low, veb) if emitter > current else (veb, high)
    return veb


@pytest.mark.parametrize("temp", [27, 125])
def test_pnp_delta_veb_against_thermal_voltage(pnp_table, temp):
    entry = pnp_table.entry(corner="tt", temp=temp)
    hand = BOLTZMANN_OVER_CHARGE * (temp + 273.15) * math.log(pnp.RATIO)
    for current in pnp.CURRENTS:
        if current <= pnp.FIT_RANGE[1]:
            assert entry["delta_veb"][pnp.label(current)] == pytest.approx(hand, rel=0.03), current


@pytest.mark.parametrize("temp", [27, 125])
def test_pnp_veb_against_model_text(pnp_table, temp):
    entry = pnp_table.entry(corner="tt", temp=temp)
    assert entry["veb"]["1e-06"] == pytest.approx(hand_veb(1e-6, temp), abs=1e-3)
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    diode = entry["ideality"] * thermal * math.log(1e-6 / entry["saturation_current"])
    assert diode == pytest.approx(entry["veb"]["1e-06"], abs=pnp.LIMIT)


# SYNTHETIC SWEEPS
def high_po_resistance(w, l, temp=27):
    rsh = HIGH_RSH * tempco_factor(HIGH_TC1, HIGH_TC2, temp, HIGH_TNOM)
    return rsh * (l + HIGH_DL) / (w + HIGH_DW) + HIGH_HEAD / (w + HIGH_HEAD_DW)


def write_resistor_sweep(folder, resistance):
    """op.txt and ac.txt as the nominal deck writes them, from RESISTANCE(w, l)."""
    folder.mkdir(parents=True, exist_ok=True)
    omega = 2 * math.pi * resistor.FREQUENCY
    sizes = [(w, l) for w in resistor.WIDTHS for l in resistor.LENGTHS]
    currents = [-resistor.BIAS / resistance(w, l) for w, l in sizes]
    (folder / "op.txt").write_text(" 0.0 " + " ".join(f"{i:.9e}" for i in currents) + "\n")
    ac = []
    for w, l in sizes:
        half = omega * POLY_CAP * (w + HIGH_DW) * (l + POLY_CAP_DL) / 2
        ac += [0.0, half, 0.0, half]
    (folder / "ac.txt").write_text(f" {resistor.FREQUENCY:.8e} " + " ".join(f"{x:.9e}" for x in ac) + "\n")
    return folder


def write_mim_sweep(folder, capacitances):
    folder.mkdir(parents=True, exist_ok=True)
    omega = 2 * math.pi * mim.FREQUENCY
    values = [x for c in capacitances for x in (0.0, -omega * c)]
    (folder / "ac.txt").write_text(f" {mim.FREQUENCY:.8e} " + " ".join(f"{x:.9e}" for x in values) + "\n")
    return folder


def pnp_voltages(temp=27):
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    single = [1.01 * thermal * math.log(i / 5e-18) for i in pnp.CURRENTS]
    parallel = [1.01 * thermal * math.log(i / pnp.RATIO / 5e-18) for i in pnp.CURRENTS]
    return single, parallel


def write_pnp_sweep(folder, single, parallel):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "veb.txt").write_text(" 0.0 " + " ".join(f"{v:.9e}" for v in single + parallel) + "\n")
    return folder


def fit_resistor(root, resistance, temps=(27,)):
    folders = {resistor.sweep_name("res_high_po", "high", temp):
               write_resistor_sweep(root / str(temp), lambda w, l, temp=temp: resistance(w, l, temp))
               for temp in temps}
    return resistor.fit(KIT, "res_high_po", ["high"], list(temps), folders)


def fit_mim(root, capacitances):
    folders = {mim.sweep_name("cap_mim_m3_1", "high", 27): write_mim_sweep(root, capacitances)}
    return mim.fit(KIT, "cap_mim_m3_1", ["high"], [27], folders)


def fit_pnp_folder(folder):
    return pnp.fit(KIT, "pnp_05v5_W3p40L3p40", ["tt"], [27], {pnp.sweep_name("pnp_05v5_W3p40L3p40", "tt", 27): folder})


def fit_pnp(root, single, parallel):
    return fit_pnp_folder(write_pnp_sweep(root, single, parallel))


def mim_capacitances(ca=2e-15, dw=0.15):
    return [ca * (side + dw) ** 2 for side in mim.SIDES]


# TEMPCO
def test_tempco_of_high_po_from_three_temperatures(tmp_path):
    table = fit_resistor(tmp_path, high_po_resistance, temps=(-40, 27, 125))
    reference = tempco_factor(HIGH_TC1, HIGH_TC2, 27, HIGH_TNOM)
    for entry in table["entries"]:
        assert entry["tc1"] == pytest.approx((HIGH_TC1 + 2 * HIGH_TC2 * (27 - HIGH_TNOM)) / reference, rel=1e-4)
        assert entry["tc2"] == pytest.approx(HIGH_TC2 / reference, rel=1e-4)
        assert entry["head_tc1"] == pytest.approx(0, abs=1e-9)


def test_tempco_shows_finding_r3_when_the_body_follows_the_model_text():
    values = {temp: XHIGH_RSH * tempco_factor(XHIGH_TC1, XHIGH_TC2, temp, XHIGH_TNOM) for temp in resistor.TEMPS}
    tc1, tc2 = resistor.tempco(values)
    reference = tempco_factor(XHIGH_TC1, XHIGH_TC2, 27, XHIGH_TNOM)
    assert tc1 == pytest.approx((XHIGH_TC1 + 2 * XHIGH_TC2 * (27 - XHIGH_TNOM)) / reference, rel=1e-6)
    assert tc1 == pytest.approx(-2.47e-3, rel=0.01)
    assert tc2 == pytest.approx(XHIGH_TC2 / reference, rel=1e-6)


# HEAD WIDTH BIAS SEARCH
@pytest.mark.parametrize("head_bias", [0.1548, 1.354])
def test_head_search_finds_head_bias_on_either_side(head_bias):
    resistances = {(w, l): HIGH_RSH * (l + HIGH_DL) / (w + HIGH_DW) + HIGH_HEAD / (w + head_bias)
                   for w in resistor.WIDTHS for l in resistor.LENGTHS}
    terms = resistor.fit_resistance(resistances, 1)
    assert terms["dw_head"] == pytest.approx(head_bias, abs=1e-4)
    assert terms["rhead"] == pytest.approx(HIGH_HEAD, rel=1e-4)


def test_head_bias_outside_the_search_range_is_refused():
    resistances = {(w, l): HIGH_RSH * l / w + HIGH_HEAD / (w + 5.0)
                   for w in resistor.WIDTHS for l in resistor.LENGTHS}
    with pytest.raises(FitError, match="search range"):
        resistor.fit_resistance(resistances, 1)


# BAD SWEEPS
def garble(path):
    words = path.read_text().split()
    words[2] = "1.2.3e-05"
    path.write_text(" ".join(words) + "\n")


def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


@pytest.mark.parametrize("damage", [garble, truncate])
def test_damaged_resistor_sweep_raises(tmp_path, damage):
    folder = write_resistor_sweep(tmp_path / "27", high_po_resistance)
    damage(folder / "op.txt")
    with pytest.raises(SweepError):
        resistor.fit(KIT, "res_high_po", ["high"], [27], {resistor.sweep_name("res_high_po", "high", 27): folder})


@pytest.mark.parametrize("damage", [garble, truncate])
def test_damaged_mim_sweep_raises(tmp_path, damage):
    folder = write_mim_sweep(tmp_path, mim_capacitances())
    damage(folder / "ac.txt")
    with pytest.raises(SweepError):
        mim.fit(KIT, "cap_mim_m3_1", ["high"], [27], {mim.sweep_name("cap_mim_m3_1", "high", 27): folder})


@pytest.mark.parametrize("damage", [garble, truncate])
def test_damaged_pnp_sweep_raises(tmp_path, damage):
    folder = write_pnp_sweep(tmp_path, *pnp_voltages())
    damage(folder / "veb.txt")
    with pytest.raises(SweepError):
        fit_pnp_folder(folder)


@pytest.mark.parametrize("bad", [0, 2])
def test_mim_refuses_a_capacitor_without_capacitance_in_any_place(tmp_path, bad):
    capacitances = mim_capacitances()
    capacitances[bad] = -capacitances[bad]
    with pytest.raises(SweepError, match="no capacitance"):
        fit_mim(tmp_path, capacitances)


@pytest.mark.parametrize("bad", [0, len(pnp.CURRENTS) - 1])
def test_pnp_refuses_an_emitter_below_its_base_in_any_place(tmp_path, bad):
    single, parallel = pnp_voltages()
    parallel[bad] = -0.1
    with pytest.raises(SweepError, match="below its base"):
        fit_pnp(tmp_path, single, parallel)


# FIT ERROR AT THE LIMIT
def checkerboard(delta):
    def resistance(w, l, temp):
        sign = (-1) ** (resistor.WIDTHS.index(w) + resistor.LENGTHS.index(l))
        return high_po_resistance(w, l, temp) * (1 + sign * delta)
    return resistance


def scaled_to_limit(error_of, limit, factor):
    """The perturbation whose fit error is FACTOR times LIMIT, for an error nearly linear in it."""
    delta = limit
    for _ in range(3):
        delta *= factor * limit / error_of(delta)
    return delta


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_resistor_fit_error_at_its_limit(tmp_path, factor):
    def error_of(delta):
        resistances = {(w, l): checkerboard(delta)(w, l, 27) for w in resistor.WIDTHS for l in resistor.LENGTHS}
        return resistor.fit_resistance(resistances, 1)["fit_error"]
    delta = scaled_to_limit(error_of, resistor.LIMIT, factor)
    assert error_of(delta) == pytest.approx(factor * resistor.LIMIT, rel=1e-3)
    if factor > 1:
        with pytest.raises(FitError, match="past its limit"):
            fit_resistor(tmp_path, checkerboard(delta))
    else:
        assert fit_resistor(tmp_path, checkerboard(delta))["entries"][0]["fit_error"] < resistor.LIMIT


def mim_perturbed(delta):
    return [c * (1 + delta * sign) for c, sign in zip(mim_capacitances(), (1, -1, 1))]


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_mim_fit_error_at_its_limit(tmp_path, factor):
    delta = scaled_to_limit(lambda d: mim.fit_capacitance(mim_perturbed(d))["fit_error"], mim.LIMIT, factor)
    if factor > 1:
        with pytest.raises(FitError, match="past its limit"):
            fit_mim(tmp_path, mim_perturbed(delta))
    else:
        assert fit_mim(tmp_path, mim_perturbed(delta))["entries"][0]["fit_error"] < mim.LIMIT


def pnp_perturbed(delta):
    single, parallel = pnp_voltages()
    return [v + delta * (-1) ** k for k, v in enumerate(single)], parallel


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_pnp_fit_error_at_its_limit(tmp_path, factor):
    def error_of(delta):
        return pnp.fit_diode(pnp.CURRENTS, pnp_perturbed(delta)[0], 27)["fit_error"]
    delta = scaled_to_limit(error_of, pnp.LIMIT, factor)
    if factor > 1:
        with pytest.raises(FitError, match="past its limit"):
            fit_pnp(tmp_path, *pnp_perturbed(delta))
    else:
        assert fit_pnp(tmp_path, *pnp_perturbed(delta))["entries"][0]["fit_error"] < pnp.LIMIT
