import json
import math
import shutil
import statistics

import pytest

from isoquart import fit, fits, spice
from isoquart.fit import mim, pnp, resistor
from isoquart.fits import FitError
from isoquart.spice import SweepError

from conftest import PDK_ROOT, ROOT, ngspice_op

KIT = "sky130A"
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
PNP_DEVICE = "pnp_05v5_W3p40L3p40"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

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
RESISTOR_SAMPLING = 0.11  # relative, about three standard errors of the 400 samples of each resistor size

# cap_mim_m3_1 from parameters_cap_high.spice
MIM_HIGH_CA = 2e-15 + 2.299999999999998e-16
MIM_HIGH_DW = (1.5e-07 + 9.499999999999999e-08) * 1e6

# pnp_05v5_W3p40L3p40 at tt from models_bjt.spice (tref 30, sw_func_rdp = sw_nw_rs_mult = 1)
PNP = {"is": 7.1190e-18 * 1.0046, "bf": 16.603 * 1.1288, "ise": 1.0310e-15 * 0.745, "nf": 1.000 * 1.0009,
       "ne": 1.64, "eg": 1.125, "xti": 5.0, "xtb": 1.692, "var": 4.3, "ikf": 0.00038589,
       "tikf1": -0.002456, "tnf1": 5.972e-6, "tnf2": -3.0e-8, "tnom": 30.0}
PNP_IS_SIGMA = 0.13 * 1.662e-02  # mm_is of models_bjt.spice with sw_mm_..._is of models_global.spice, mult 1
PNP_BF_SIGMA = 0.45 * 5.537e-02  # mm_bf with sw_mm_..._bf, which moves bf by (1 + mm_bf) and ise by (1 - mm_bf)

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
    assert mismatch["body"] == pytest.approx(XHIGH_BODY_MISMATCH, rel=RESISTOR_SAMPLING)
    assert mismatch["head"] == pytest.approx(HEAD_MISMATCH, rel=RESISTOR_SAMPLING)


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
    assert entry["body_mismatch"] == pytest.approx(HIGH_BODY_MISMATCH, rel=RESISTOR_SAMPLING)
    assert entry["head_mismatch"] == pytest.approx(HEAD_MISMATCH, rel=RESISTOR_SAMPLING)


# MIM
def test_mim_at_cap_high_against_model_text(mim_table):
    entry = mim_table.entry(corner="high", temp=27)
    assert entry["ca"] == pytest.approx(MIM_HIGH_CA, rel=TOLERANCE)
    assert entry["dw"] == pytest.approx(MIM_HIGH_DW, rel=TOLERANCE)


def test_mim_mismatch_against_model_text(mim_table):
    assert mim_table.entry(corner="typ", temp=27)["mismatch"] == pytest.approx(MIM_MISMATCH, rel=SAMPLING)


# PNP
def hand_terms(temp):
    """Saturation current, gain, leakage, ideality, knee current and kT/q of the model text at TEMP."""
    kelvin, nominal = temp + 273.15, PNP["tnom"] + 273.15
    vt = BOLTZMANN_OVER_CHARGE * kelvin
    exponent = (kelvin / nominal - 1) * PNP["eg"] / vt + PNP["xti"] * math.log(kelvin / nominal)
    beta_factor = (kelvin / nominal) ** PNP["xtb"]
    return {"is": PNP["is"] * math.exp(exponent), "bf": PNP["bf"] * beta_factor,
            "ise": PNP["ise"] * math.exp(exponent / PNP["ne"]) / beta_factor,
            "nf": PNP["nf"] * tempco_factor(PNP["tnf1"], PNP["tnf2"], temp, PNP["tnom"]),
            "ikf": PNP["ikf"] * tempco_factor(PNP["tikf1"], 0, temp, PNP["tnom"]), "vt": vt}


def hand_currents(veb, temp):
    """Collector current, base current through bf and leakage through ise of the Gummel-Poon equations."""
    terms = hand_terms(temp)
    transport = terms["is"] * math.expm1(veb / (terms["nf"] * terms["vt"]))
    base_charge = (1 + math.sqrt(1 + 4 * transport / terms["ikf"])) / 2 / (1 - veb / PNP["var"])
    return (transport / base_charge, transport / terms["bf"],
            terms["ise"] * math.expm1(veb / (PNP["ne"] * terms["vt"])))


def hand_veb(current, temp):
    """VEB of the diode-connected PNP from the Gummel-Poon equations with the model text's parameters."""
    low, high = 0.0, 1.2
    for _ in range(60):
        veb = (low + high) / 2
        low, high = (low, veb) if sum(hand_currents(veb, temp)) > current else (veb, high)
    return veb


def hand_veb_sigma(current, temp=27):
    """Sigma of VEB of one device from the kit's is and bf draws, to first order.

    mm_is scales is, and through xti = 5 (1 + mm_is) also moves it by (T / tref)^(5 mm_is), so ln is moves by
    mm_is (1 + 5 ln(300.15 / 303.15)) = 0.950 mm_is at 27 C. mm_bf divides the base current through bf and
    scales the leakage through ise by (1 - mm_bf), so the emitter current moves by its base share (0.066 at
    1 uA, bf 18.4 at 27 C against qb 1.19) times mm_bf. VEB moves by nf kT/q times each. At 1 uA and 27 C the
    is part is 53.2 uV and the bf part 42.4 uV, 68.0 uV together; the leakage's steeper slope (ne 1.64) and qb's
    pull through var are left out (under 1 %).
    """
    terms = hand_terms(temp)
    collector, base, leakage = hand_currents(hand_veb(current, temp), temp)
    share = (base + leakage) / (collector + base + leakage)
    temperature = 1 + PNP["xti"] * math.log((temp + 273.15) / (PNP["tnom"] + 273.15))
    return terms["nf"] * terms["vt"] * math.hypot(temperature * PNP_IS_SIGMA, share * PNP_BF_SIGMA)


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


@needs_ngspice
def test_pnp_veb_mismatch_against_model_text(pnp_table):
    mismatch = pnp_table["mismatch"]
    assert (mismatch["corner"], mismatch["temp"], mismatch["samples"], mismatch["seed"]) == ("tt", 27, 40, pnp.SEED)
    assert list(mismatch["veb_sigma"]) == [pnp.label(i) for i in pnp.MISMATCH_CURRENTS]
    assert hand_veb_sigma(1e-6) == pytest.approx(68.0e-6, rel=0.005)
    for current in pnp.MISMATCH_CURRENTS:
        assert mismatch["veb_sigma"][pnp.label(current)] == pytest.approx(hand_veb_sigma(current), rel=SAMPLING)


PARALLEL_DECK = """* {samples} groups of 8 pnp in parallel
.lib {library} tt_mm
.temp 27
{instances}.control
set wr_singlescale
op
wrdata groups.txt {voltages}
.endc
.end
"""


@needs_ngspice
def test_pnp_parallel_mismatch_follows_mult(tmp_path):
    instances, voltages = [], []
    for k in range(pnp.SAMPLES):
        for name, mult in (("a", 8), ("b", 1)):
            instances.append(f"i{name}{k} 0 {name}{k} 8e-6\n"
                             f"x{name}{k} 0 0 {name}{k} sky130_fd_pr__{PNP_DEVICE} m=8 mult={mult}\n")
            voltages.append(f"v({name}{k})")
    deck = PARALLEL_DECK.format(samples=pnp.SAMPLES, library=LIBRARY, instances="".join(instances),
                                voltages=" ".join(voltages))
    folder = spice.run([spice.Sweep("groups", deck, ["groups.txt"], seed=pnp.SEED)], tmp_path, jobs=1,
                       progress=False)["groups"]
    values = spice.read_table(folder / "groups.txt", 1 + len(voltages), rows=1)[0][1:]
    hand = hand_veb_sigma(1e-6)
    assert statistics.stdev(values[0::2]) == pytest.approx(hand / math.sqrt(8), rel=SAMPLING)
    assert statistics.stdev(values[1::2]) == pytest.approx(hand, rel=SAMPLING)


def test_pnp_fit_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        fit.run(KIT, [PNP_DEVICE], typical_only=True, temps=[27], jobs=1, runs=tmp_path / "runs", progress=False)


# PNP MISMATCH READER
def write_sigma_table(folder, sigmas, edit=None):
    """A PNP table holding only the VEB mismatch term SIGMAS, by current label; EDIT changes its data."""
    path = fits.write(folder, {"device": PNP_DEVICE, "kind": "pnp", "keys": ["corner", "temp"],
                               "model_file": "made up", "entries": [{"corner": "tt", "temp": 27}],
                               "mismatch": {"samples": 40, "veb_sigma": sigmas}})
    if edit:
        data = json.loads(path.read_text())
        edit(data)
        path.write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("sigmas", [{"1e-07": 4e-5, "1e-05": 6e-5}, {"1e-05": 6e-5, "1e-07": 4e-5}])
def test_veb_sigma_linear_in_log_current(tmp_path, sigmas):
    folder = write_sigma_table(tmp_path, sigmas)
    assert pnp.veb_sigma(folder, PNP_DEVICE, 1e-7) == pytest.approx(4e-5, rel=1e-12)
    assert pnp.veb_sigma(folder, PNP_DEVICE, 1e-6) == pytest.approx(5e-5, rel=1e-9)
    assert pnp.veb_sigma(folder, PNP_DEVICE, 1e-5) == pytest.approx(6e-5, rel=1e-12)


def test_veb_sigma_of_the_committed_table():
    folder = ROOT / "design" / "fits"
    sigmas = fits.load(folder, PNP_DEVICE)["mismatch"]["veb_sigma"]
    for label, sigma in sigmas.items():
        assert pnp.veb_sigma(folder, PNP_DEVICE, float(label)) == sigma
    assert min(sigmas.values()) <= pnp.veb_sigma(folder, PNP_DEVICE, 2e-6) <= max(sigmas.values())


@pytest.mark.parametrize("current", [1e-7 * (1 - 1e-6), 1e-5 * (1 + 1e-6), 0.0, -1e-6, math.nan])
def test_veb_sigma_outside_the_tabulated_currents_refused(tmp_path, current):
    folder = write_sigma_table(tmp_path, {"1e-07": 4e-5, "1e-05": 6e-5})
    with pytest.raises(FitError, match=f"{PNP_DEVICE}.json: .* outside the VEB mismatch fitted from 1e-07 to 1e-05 A"):
        pnp.veb_sigma(folder, PNP_DEVICE, current)


def test_veb_sigma_just_inside_the_tabulated_currents(tmp_path):
    folder = write_sigma_table(tmp_path, {"1e-07": 4e-5, "1e-05": 6e-5})
    assert pnp.veb_sigma(folder, PNP_DEVICE, 1e-7 * (1 + 1e-6)) == pytest.approx(4e-5, rel=1e-6)
    assert pnp.veb_sigma(folder, PNP_DEVICE, 1e-5 * (1 - 1e-6)) == pytest.approx(6e-5, rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("mismatch"),
    lambda data: data["mismatch"].pop("veb_sigma"),
    lambda data: data["mismatch"].update(veb_sigma={}),
    lambda data: data["mismatch"].update(veb_sigma=6e-5),
    lambda data: data.update(mismatch="6e-5"),
], ids=["no term", "no veb_sigma", "empty", "not by current", "not a dict"])
def test_veb_sigma_without_the_term_refused(tmp_path, edit):
    folder = write_sigma_table(tmp_path, {"1e-06": 6e-5}, edit)
    with pytest.raises(FitError, match=f"{PNP_DEVICE}.json: no VEB mismatch term"):
        pnp.veb_sigma(folder, PNP_DEVICE, 1e-6)


@pytest.mark.parametrize("value", ["6e-5", None, True, 0, -6e-5, math.nan, math.inf])
def test_veb_sigma_garbled_value_refused(tmp_path, value):
    folder = write_sigma_table(tmp_path, {"1e-07": 4e-5, "1e-06": 6e-5},
                               lambda data: data["mismatch"]["veb_sigma"].update({"1e-06": value}))
    with pytest.raises(FitError, match=f"{PNP_DEVICE}.json: VEB mismatch at 1e-06 A is .*, not a positive number"):
        pnp.veb_sigma(folder, PNP_DEVICE, 1e-7)


@pytest.mark.parametrize("key, message", [("1 uA", "not a current"), ("-1e-06", "not a current"),
                                          ("1.0e-06", "tabulated twice")])
def test_veb_sigma_garbled_current_refused(tmp_path, key, message):
    folder = write_sigma_table(tmp_path, {"1e-06": 6e-5},
                               lambda data: data["mismatch"]["veb_sigma"].update({key: 5e-5}))
    with pytest.raises(FitError, match=f"{PNP_DEVICE}.json: .*{message}"):
        pnp.veb_sigma(folder, PNP_DEVICE, 1e-6)


def test_veb_sigma_missing_table_refused(tmp_path):
    with pytest.raises(FitError, match=f"{PNP_DEVICE}.json: can't read"):
        pnp.veb_sigma(tmp_path, PNP_DEVICE, 1e-6)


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


def write_pnp_mismatch(folder, sigmas, currents=pnp.MISMATCH_CURRENTS):
    """mismatch.txt as the mismatch deck writes it: each row the current twice, then VEB of every sample,
    alternating about 0.65 V with the sample sigma of SIGMAS."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for current, sigma in zip(currents, sigmas):
        step = sigma * math.sqrt((pnp.SAMPLES - 1) / pnp.SAMPLES)
        values = [current, current] + [0.65 + step * (-1) ** k for k in range(pnp.SAMPLES)]
        rows.append(" " + " ".join(f"{x:.9e}" for x in values) + "\n")
    (folder / "mismatch.txt").write_text("".join(rows))
    return folder


PNP_SIGMAS = (6.0e-5, 6.2e-5, 6.4e-5)


def fit_pnp_folder(folder, mismatch=None):
    mismatch = mismatch or write_pnp_mismatch(folder.parent / f"{folder.name}_mismatch", PNP_SIGMAS)
    return pnp.fit(KIT, PNP_DEVICE, ["tt"], [27], {pnp.sweep_name(PNP_DEVICE, "tt", 27): folder,
                                                  pnp.mismatch_name(PNP_DEVICE): mismatch})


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


@pytest.mark.parametrize("damage", [garble, truncate])
def test_damaged_pnp_mismatch_sweep_raises(tmp_path, damage):
    mismatch = write_pnp_mismatch(tmp_path / "mismatch", PNP_SIGMAS)
    damage(mismatch / "mismatch.txt")
    with pytest.raises(SweepError):
        fit_pnp_folder(write_pnp_sweep(tmp_path / "veb", *pnp_voltages()), mismatch)


def test_pnp_mismatch_sweep_at_another_current_raises(tmp_path):
    currents = list(pnp.MISMATCH_CURRENTS)
    currents[-1] *= 1.001
    mismatch = write_pnp_mismatch(tmp_path / "mismatch", PNP_SIGMAS, currents)
    with pytest.raises(SweepError, match="in place of 3.162e-06 A"):
        fit_pnp_folder(write_pnp_sweep(tmp_path / "veb", *pnp_voltages()), mismatch)


def test_pnp_mismatch_sweep_with_an_emitter_below_its_base_raises(tmp_path):
    mismatch = write_pnp_mismatch(tmp_path / "mismatch", (6e-5, 6e-5, 0.7))
    with pytest.raises(SweepError, match="below its base at 3.162e-06 A"):
        fit_pnp_folder(write_pnp_sweep(tmp_path / "veb", *pnp_voltages()), mismatch)


def test_pnp_mismatch_from_a_synthetic_sweep(tmp_path):
    table = fit_pnp(tmp_path, *pnp_voltages())
    for current, sigma in zip(pnp.MISMATCH_CURRENTS, PNP_SIGMAS):
        assert table["mismatch"]["veb_sigma"][pnp.label(current)] == pytest.approx(sigma, rel=1e-6)


def test_pnp_compare_holds_the_mismatch_term(tmp_path):
    table = fit_pnp(tmp_path / "sweep", *pnp_voltages())
    committed = fits.load(fits.write(tmp_path / "committed", table).parent, PNP_DEVICE)
    assert fit.compare(table, committed) == []
    moved = {**table, "mismatch": {**table["mismatch"],
                                   "veb_sigma": {**table["mismatch"]["veb_sigma"], "1e-06": 6.3e-5}}}
    assert any("mismatch veb_sigma: 1e-06 = 6.3e-05" in line for line in fit.compare(moved, committed))
    reseeded = {**table, "mismatch": {**table["mismatch"], "seed": pnp.SEED + 1}}
    assert any("mismatch: seed" in line for line in fit.compare(reseeded, committed))
    older = fits.load(fits.write(tmp_path / "older", {key: value for key, value in table.items()
                                                      if key != "mismatch"}).parent, PNP_DEVICE)
    assert any("mismatch is not in the committed table" in line for line in fit.compare(table, older))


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
