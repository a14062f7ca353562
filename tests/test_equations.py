import dataclasses
import math
import shutil

import pytest

from isoquart import bandgap, equations, fits, loop, loop_schematic, margins, predict, sizes
from isoquart.equations import Core, DesignError, Load, Mos, Point
from isoquart.fits import FitError
from isoquart.sizes import SizesError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
TARGETS = ROOT / "design" / "multiplier.toml"
FITS = ROOT / "design" / "fits"
SIZES = ROOT / "design" / "sizes.toml"


def _core(name="tt", **changes):
    point = equations.corner(LIMITS, name)
    return equations.build(sizes.load(SIZES), point, FITS, equations.targets(TARGETS))


class Raised(Mos):
    """A square law whose current falls by 1.3 gm per volt of threshold, as a strongly driven kit device's."""

    def threshold_slope(self, vgs, vds):
        return 1.3 * self.gm(vgs, vds)


def _ideal(r1=7500.0, r5=4000.0, vdd=1.8, margin=0.15, a_vt=3.6e-3, a_beta=1e-3, first_law=Mos, second_law=Mos):
    """A core of ideal square-law devices with no mobility degradation or channel-length modulation."""
    first = first_law(4.0, 1.0, 2, 0.5, 1e-4, 0.0, 0.0, 6e-15, 5e-16, a_vt, a_beta)
    second = second_law(1.0, 2.0, 2, 0.5, 1e-4, 0.0, 0.0, 6e-15, 5e-16, a_vt, a_beta)
    targets = equations.Targets(full_scale=0.2, node_margin=margin, clamp_error=0.0, loop_ripple=0.0,
                                bandwidth_budget=210, wiring_input=5e-15, wiring_output=5e-15, supply_budget=900,
                                bias_current=60, offset_budget=10, offset_fraction_budget=0.1, offset_sigma_scale=1.0,
                                linearity_budget=1.4,
                                inversion_min=1.0, cold=-40, margin=0.1, slope_factor=1.3, vcm_step=0.005)
    return Core(Point("ideal", "tt", "typ", vdd, 27), first, second, Load(1, r1, 0.0, 0.0, 0.0, 0.0, 1),
                Load(1, r5, 0.0, 0.0, 0.0, 0.0, 1), 100e-15, targets, k_target=0.75)


# THE PAPER'S CONSTANT
def test_numeric_k_equals_paper_for_square_law():
    # with ideal devices, all saturated, the four-point K is exactly 8 R5 K5 (R1 K1 Vov1)^2
    core = _ideal()
    vcm = 0.75
    assert core.input_node_limits(vcm)[2] > 0 and core.output_node_limit(vcm)[1] > 0
    assert core.k(vcm) == pytest.approx(core.k_paper(vcm), rel=1e-6)
    assert core.k_odd(vcm) == pytest.approx(core.k_paper(vcm), rel=1e-6)
    # by hand: 8 x 4000 x 5e-5 x (7500 x 4e-4 x 0.25)^2
    assert core.k_paper(vcm) == pytest.approx(8 * 4000 * 5e-5 * (7500 * 4e-4 * 0.25) ** 2, rel=1e-9)


def test_output_polarity():
    core = _ideal()
    assert core.output(0.75, 0.2, 0.2) > 0 > core.output(0.75, 0.2, -0.2)


# RAIL OF THE INPUT LOADS
def test_rail_feeds_the_input_loads_only():
    # a rail at 1.5 V gives the input nodes of a core whose vdd is 1.5 V, and leaves the outputs on vdd
    rail = equations.Rail(1.5, 0.15, 0.05)
    railed, low = _ideal(), _ideal(vdd=1.5)
    railed = dataclasses.replace(railed, rail=rail, _cache={}, _solved={}, _curve=[])
    assert railed.nodes(0.75, 0.1, 0.1)[:4] == pytest.approx(low.nodes(0.75, 0.1, 0.1)[:4], abs=1e-9)
    plain = _ideal()
    assert railed.node(railed.output_device, railed.output_load, 1.0, 1.0) == pytest.approx(
        plain.node(plain.output_device, plain.output_load, 1.0, 1.0), abs=1e-12)
    # out of regulation, the rail sits its dropout under vdd, and its error comes off the headroom
    starved = dataclasses.replace(_ideal(vdd=1.6), rail=rail, _cache={}, _solved={}, _curve=[])
    assert starved.input_top == pytest.approx(1.45)
    lowest, threshold, _ = starved.input_node_limits(0.75)
    assert threshold == pytest.approx(lowest - 0.5 - starved.targets.node_budget - 0.05)


# OFFSET OVER FULL SCALE
def test_offset_fraction_by_hand():
    # threshold mismatch alone, against the law of the architecture's Dynamic range section:
    # Vov5 (dVt5 + 2 G dVt1) / (4 G^2 a^2) for each device, in quadrature over 8 input and 4 output devices
    core, vcm, a = _ideal(a_beta=0.0), 0.75, 0.2
    node = core.nodes(vcm, 0.0, 0.0)[0]
    vov1, vov5 = vcm - 0.5, node - 0.5
    gain = 7500 * 4e-4 * vov1
    sigma1, sigma5 = 3.6e-3 / math.sqrt(4.0), 3.6e-3 / math.sqrt(2.0)
    law = math.sqrt(8 * (vov5 * 2 * gain * sigma1) ** 2 + 4 * (vov5 * sigma5) ** 2) / (4 * gain ** 2 * a ** 2)
    assert core.offset_fraction(vcm) == pytest.approx(3 * law, rel=1e-3)
    groups = core.offset_groups(vcm)
    assert groups["input_loads"] == groups["output_loads"] == 0
    assert groups["output_devices"] / groups["input_devices"] == pytest.approx(sigma5 ** 2 / (2 * (2 * gain * sigma1) ** 2),
                                                                             rel=1e-3)


def test_device_terms_take_the_threshold_slope():
    # an input node reaches the output through gm5, so only the device's own group moves
    plain = _ideal().offset_groups(0.75)
    first = _ideal(first_law=Raised).offset_groups(0.75)
    second = _ideal(second_law=Raised).offset_groups(0.75)
    assert first["input_devices"] == pytest.approx(1.69 * plain["input_devices"], rel=1e-9)
    assert second["output_devices"] == pytest.approx(1.69 * plain["output_devices"], rel=1e-9)
    assert first["output_devices"] == pytest.approx(plain["output_devices"], rel=1e-9)
    assert second["input_devices"] == pytest.approx(plain["input_devices"], rel=1e-9)


def test_fitted_beta_is_not_added_to_the_threshold_draw():
    assert _ideal(a_beta=1e-3).offset_groups(0.75) == _ideal(a_beta=0.0).offset_groups(0.75)


@pytest.mark.parametrize("past, missed", [(1.01, True), (0.99, False)])
def test_offset_fraction_just_past_the_limit(past, missed):
    # the fraction is linear in the threshold mismatch, and the lock does not depend on it
    first = _ideal(a_beta=0.0)
    core = _ideal(a_beta=0.0, a_vt=3.6e-3 * past * predict.SPEC_FRACTION / first.offset_fraction(first.lock()[0]))
    vcm = core.lock()[0]
    assert core.offset_fraction(vcm) == pytest.approx(past * predict.SPEC_FRACTION, rel=1e-9)
    assert ("offset_fraction" in predict.figures(core)[1]) == missed
    found = margins.of(core, 2)[0]["offset_fraction"]
    assert (found < 0) == missed and found == pytest.approx(1 - past, rel=1e-6)


# NODE LIMITS JUST PAST EACH ONE
def _load_at_zero(margin_of, vcm=0.75, low=1000.0, high=60000.0):
    """The input load at which MARGIN_OF(core) crosses zero."""
    for _ in range(60):
        middle = 0.5 * (low + high)
        if margin_of(_ideal(r1=middle), vcm) > 0:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("limit, index", [("input_threshold_margin", 1), ("input_saturation_margin", 2)])
def test_input_node_limit_just_past(limit, index):
    r1 = _load_at_zero(lambda core, vcm: core.input_node_limits(vcm)[index])
    inside, past = _ideal(r1=0.999 * r1), _ideal(r1=1.001 * r1)
    assert inside.input_node_limits(0.75)[index] > 0 > past.input_node_limits(0.75)[index]


def test_output_node_limit_just_past():
    def margin(r5):
        return _ideal(r5=r5).output_node_limit(0.75)[1]
    low, high = 1000.0, 60000.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if margin(middle) > 0 else (low, middle)
    assert margin(0.999 * low) > 0 > margin(1.001 * high)


def test_figures_mark_a_missed_node_limit():
    core = _core("ff_cold_high")
    found, misses = predict.figures(core)
    assert ("output_saturation_margin" in misses) == (found["output_saturation_margin"] < 0)
    assert ("input_threshold_margin" in misses) == (found["input_threshold_margin"] < 0)


# PICKS IN BOTH ORDERS
def test_smallest_margin_in_both_orders():
    strong = (Point("strong", "tt", "typ", 1.8, 27), {"lock": 0.5, "supply": 0.3, "inversion": None})
    weak = (Point("weak", "ss", "typ", 1.62, 125), {"lock": 0.12, "supply": 0.4, "inversion": None})
    assert predict.smallest([strong, weak]) == ("weak", "lock", 0.12)
    assert predict.smallest([weak, strong]) == ("weak", "lock", 0.12)
    # a tie keeps the first point
    tied = (Point("tied", "ff", "typ", 1.98, -40), {"lock": 0.3, "supply": 0.12})
    assert predict.smallest([weak, tied])[0] == "weak" and predict.smallest([tied, weak])[0] == "tied"
    with pytest.raises(DesignError):
        predict.smallest([])


def test_grid_marks_the_point_of_the_smallest_margin():
    rows = [(Point(name, "tt", "typ", 1.8, 27), {"vcm": 0.8}, []) for name in ("first", "second")]
    text = predict.table(rows, ("second", "supply", 0.12))
    assert "second (smallest margin, supply) |" in text and "first (" not in text
    assert "``second`` (smallest margin, supply)" in predict.rst_table(rows, ("second", "supply", 0.12))
    heading = predict.margin_table([(rows[0][0], {"lock": 0.05})], 0.1).splitlines()[0]
    assert heading == "margins of the sizing in % of each limit (! marks one under 10 %)"


def test_output_limit_takes_the_lower_output():
    # one port high and the other low, in both orders, must give the same lowest output
    core = _ideal()
    assert core.output_node_limit(0.75)[0] == pytest.approx(
        min(min(core.nodes(0.75, 0.2, -0.2)[4:]), min(core.nodes(0.75, -0.2, 0.2)[4:])))


def test_supply_current_takes_the_largest():
    core = _ideal()
    currents = []
    for vx, vy in ((0.2, 0.2), (0.2, -0.2), (-0.2, 0.2), (-0.2, -0.2)):
        n = core.nodes(0.75, vx, vy)
        currents.append(sum(1.8 - v for v in n[:4]) / 7500 + sum(1.8 - v for v in n[4:]) / 4000)
    assert core.supply_current(0.75) == pytest.approx(max(currents))


def test_lock_on_the_rising_side():
    core = _core()
    vcm, vcm_peak, k_peak = core.lock()
    target = sizes.load(SIZES).k_target
    assert vcm < vcm_peak and core.k(vcm) == pytest.approx(target, rel=1e-3)
    assert core.k(vcm - 0.01) < target < core.k(vcm + 0.01)


def test_unreachable_target():
    core = _core()
    with pytest.raises(DesignError, match="under the target"):
        core.lock(target=100.0)


# BANDWIDTH BY HAND
def test_two_poles_by_hand():
    core = _ideal()
    p1, p2 = core.poles()
    input_cap = 2 * 5e-16 * 4.0 * 0.5 + 6e-15 * 1.0 + 5e-15
    output_cap = 2 * 5e-16 * 1.0 * 0.5 + 100e-15 + 5e-15
    assert p1 == pytest.approx(1 / (2 * math.pi * 7500 * input_cap))
    assert p2 == pytest.approx(1 / (2 * math.pi * 4000 * output_cap))
    f = core.bandwidth()
    assert (1 + (f / p1) ** 2) * (1 + (f / p2) ** 2) == pytest.approx(2, rel=1e-6)


# BAD INPUTS
def test_unknown_corner():
    with pytest.raises(DesignError, match="unknown corner 'nokit_corner'.*grid point"):
        equations.corner(LIMITS, "nokit_corner")


def test_missing_fit(tmp_path):
    for path in FITS.glob("*.json"):
        if path.name != "res_high_po.json":
            shutil.copy(path, tmp_path)
    point = equations.corner(LIMITS, "tt")
    with pytest.raises(DesignError, match="res_high_po.json: can't read"):
        equations.build(sizes.load(SIZES), point, tmp_path, equations.targets(TARGETS))


# RANGE OF THE TOOL
@pytest.mark.parametrize("vdd, temp", [(1.62, -40), (1.98, 125), (1.7, 85), (1.8, -20)])
def test_answers_inside_the_range(vdd, temp):
    core = equations.build(sizes.load(SIZES), equations.at(equations.corner(LIMITS, "tt"), vdd, temp), FITS,
                           equations.targets(TARGETS))
    assert core.lock()[0] > core.input_device.vt


@pytest.mark.parametrize("vdd, temp, message", [
    (1.619, 27, "supply 1.619"), (1.981, 27, "supply 1.981"), (1.8, -40.1, "temperature -40.1"),
    (1.8, 125.1, "temperature 125.1"), (1.5, 27, "supply 1.5"), (1.8, 130, "temperature 130")])
def test_refused_outside_the_range(vdd, temp, message):
    with pytest.raises(DesignError, match=message):
        equations.at(equations.corner(LIMITS, "tt"), vdd, temp)
    with pytest.raises(DesignError, match=message):
        equations.build(sizes.load(SIZES), Point("odd", "tt", "typ", vdd, temp), FITS, equations.targets(TARGETS))


def test_grid_point_names_pass_back():
    for point in equations.grid(LIMITS)[:5]:
        assert equations.corner(LIMITS, point.name) == point


def test_missing_tables(tmp_path):
    with pytest.raises(DesignError, match="make tables"):
        equations.build(sizes.load(SIZES), equations.corner(LIMITS, "tt"), FITS, equations.targets(TARGETS),
                        table_folder=tmp_path)


# TERMS BETWEEN THE FITTED TEMPERATURES
def test_fitted_terms_between_temperatures():
    table = fits.load(FITS, "nfet_01v8")
    cold, warm = (table.entry(process="ff", temp=t, l=1.0, w=2.0) for t in (-40, 27))
    middle = equations.fitted_terms(table, "ff", -6.5, 1.0, 2.0)
    for name in ("vt", "kprime", "cgate_per_w"):
        assert middle[name] == pytest.approx(0.5 * (cold[name] + warm[name]), rel=1e-9)
    assert equations.fitted_terms(table, "ff", 27, 1.0, 2.0)["vt"] == pytest.approx(warm["vt"], rel=1e-12)
    with pytest.raises(FitError, match="length 8 um is outside the fitted 0.5 to 4$"):
        equations.fitted_terms(table, "ff", 27, 8.0, 2.0)
    with pytest.raises(FitError, match="finger width 0.3 um is outside the fitted 0.5 to 4$"):
        equations.fitted_terms(table, "ff", 27, 2.0, 0.3)


def test_resistor_between_temperatures_follows_the_kit_law():
    # value(T) = value(27 C) (1 + tc1 d + tc2 d^2), worked by hand from the typical entry at 27 C
    table = fits.load(FITS, "res_high_po")
    typical = table.entry(corner="typ", temp=27)
    entry = equations.at_temperature(table, {"corner": "typ"}, 76)
    d = 76 - 27
    assert entry["rsh"] == pytest.approx(typical["rsh"] * (1 + typical["tc1"] * d + typical["tc2"] * d * d),
                                         rel=1e-4)
    with pytest.raises(FitError, match="outside the fitted"):
        equations.at_temperature(table, {"corner": "typ"}, 126)


# LOCK MARGIN AND ITS DERATE
def test_lock_margin_is_derated():
    core = _ideal()
    assert core.lock_margin(0.9) == pytest.approx(0.9 / 0.75 - 1)
    core.peak_error = 0.1
    assert core.lock_margin(0.9) == pytest.approx(0.9 * 0.9 / 0.75 - 1)
    # just past the target once derated
    assert core.lock_margin(0.75 / 0.9 * 1.001) > 0 > core.lock_margin(0.75 / 0.9 * 0.999)


def test_committed_derate_reads():
    assert 0 <= equations.peak_error(ROOT / "design" / "peak_error.toml") < 0.1


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("derate = 0.01\n", "not written by"),
    ("# Written by `isoquart k-check --peak`\nderate = 0.6\n", "from 0 to 0.5"),
    ("# Written by `isoquart k-check --peak`\nderate = 'x'\n", "from 0 to 0.5"),
    ("# Written by `isoquart k-check --peak`\n[[[\n", "not valid TOML"),
])
def test_bad_derate(tmp_path, text, message):
    path = tmp_path / "peak_error.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=message):
        equations.peak_error(path)


def test_garbled_sizes(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text()[:200] + "\n[[[")
    with pytest.raises(SizesError, match="not valid TOML"):
        sizes.load(path)


def test_sizes_of_unknown_kit(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(SizesError, match="nokit"):
        sizes.load(path)


@pytest.mark.parametrize("text, message", [
    ("k_target = 0.75\n", "full_scale must be a positive number"),
    ("[[[", "not valid TOML"),
])
def test_bad_targets(tmp_path, text, message):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        equations.targets(path)


def test_bad_limits(tmp_path):
    with pytest.raises(DesignError, match="can't read"):
        equations.corners(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\ncap = "low"\n')
    with pytest.raises(DesignError, match="moves res and cap apart"):
        equations.corners(path)


def test_grid_covers_the_hot_low_res_low_point():
    names = [point.name for point in equations.grid(LIMITS)]
    assert "ff_rc_low_1.62V_125C" in names and len(names) == 63


@pytest.mark.parametrize("corner, vdd, temp, name", [
    ("ss_cold_low", None, 85, "ss_1.62V_85C"),
    ("tt_1.62V_27C", 1.7, None, "tt_1.7V_27C"),
    ("ff_cold_high_rc_low", None, 27, "ff_rc_low_1.98V_27C"),
    ("ss_hot_low_rc_high", 1.8, -40, "ss_rc_high_1.8V_-40C"),
    ("ss_cold_low", 1.62, -40, "ss_cold_low"),
])
def test_a_moved_point_is_named_after_its_supply_and_temperature(corner, vdd, temp, name):
    point = equations.at(equations.corner(LIMITS, corner), vdd, temp)
    assert point.name == name
    if point.vdd in equations.VDDS and point.temp in equations.TEMPS:
        assert equations.corner(LIMITS, name) == point


# GENERATED GRID OF THE NOTES
def test_grid_table_in_step():
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    derate = equations.peak_error(ROOT / "design" / "peak_error.toml")
    cores = [equations.build(design, point, FITS, targets, derate=derate) for point in equations.grid(LIMITS)]
    refs, cell = loop.references(TARGETS), bandgap.design(ROOT / "design" / "bandgap.toml")
    servo = loop_schematic.load(ROOT / "design" / "servo.toml")
    rows = [(core.point, *predict.all_figures(core, loop.build(core, design, FITS, refs, cell, servo=servo)))
            for core in cores]
    text = predict.rst_table(rows, predict.smallest(predict.margin_rows(cores, design.replica.n)))
    assert text in (ROOT / "doc" / "predict_grid.rst").read_text()




# MISMATCH BY FINGER SIZE
def test_mismatch_terms_at_and_between_sizes():
    table = fits.load(FITS, "nfet_01v8")
    areas = {(area["w"], area["l"]): area for area in table["mismatch"]["areas"]}
    at = equations.mismatch_terms(table, 1.0, 2.0)
    assert at["a_vt"] == pytest.approx(areas[(2.0, 1.0)]["sigma_vt"] * math.sqrt(2.0))
    # halfway in the logarithms of both, the mean of the four corners' A
    between = equations.mismatch_terms(table, math.sqrt(2.0), math.sqrt(2.0))
    corners = [areas[(w, l)]["sigma_vt"] * math.sqrt(w * l) for w in (1.0, 2.0) for l in (1.0, 2.0)]
    assert between["a_vt"] == pytest.approx(sum(corners) / 4)
    with pytest.raises(FitError, match="finger width 0.42 um"):
        equations.mismatch_terms(table, 1.0, 0.42)


def test_narrow_fingers_match_worse_as_the_kit_scales_them():
    # by hand from the kit's delvto factor (0.035 * 7 / w + 0.965): 1.455 at 0.5 um against 1.026 at 4 um,
    # and (0.001 * 56 / (w l) + 0.999) adds 1.11 against 1.013 at L 1 um; 100 samples leave about 10 %
    table = fits.load(FITS, "nfet_01v8")
    ratio = equations.mismatch_terms(table, 1.0, 0.5)["a_vt"] / equations.mismatch_terms(table, 1.0, 4.0)["a_vt"]
    assert ratio == pytest.approx(1.455 * 1.11 / (1.026 * 1.013), rel=0.2)


def test_mismatch_areas_must_be_a_grid():
    table = fits.load(FITS, "nfet_01v8")
    broken = fits.Table({**table.data, "mismatch": {**table["mismatch"],
                                                    "areas": table["mismatch"]["areas"][:-1]}}, "a test")
    with pytest.raises(FitError, match="not a grid"):
        equations.mismatch_terms(broken, 1.0, 1.0)


def test_four_point_k_by_hand_cancels_offset_and_even_terms():
    k, a, offset, even = 0.2, 0.2, 3e-3, 1e-3   # out = K x y + offset + even (x^2 + y^2)
    out = {(sx, sy): k * sx * sy * a * a + offset + even * 2 * a * a for sx in (1, -1) for sy in (1, -1)}
    found = equations.four_point_k(out[1, 1], out[1, -1], out[-1, 1], out[-1, -1], a)
    assert found == pytest.approx(k, rel=1e-12)
    # pairs swapped in sense read K with the wrong sign, so a swapped edge cannot pass
    assert equations.four_point_k(out[1, -1], out[1, 1], out[-1, -1], out[-1, 1], a) == pytest.approx(-k)


def test_distinct_points_keep_their_first_order():
    tt = equations.Point("tt", "tt", "typ", 1.8, 27.0)
    moved = equations.at(tt, 1.62, 125.0)
    again = equations.Point("tt_again", "tt", "typ", 1.8, 27.0)
    assert equations.distinct([moved, tt, again, moved]) == [moved, tt]
    assert equations.distinct([tt, moved, again]) == [tt, moved]
