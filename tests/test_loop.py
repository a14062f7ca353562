import dataclasses
import json
import math
import shutil
import subprocess
import sys

import pytest

from isoquart import bandgap, equations, loop, loop_schematic, predict, sizes
from isoquart.equations import DesignError, Mos

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
FITS = ROOT / "design" / "fits"
TARGETS = ROOT / "design" / "multiplier.toml"
BANDGAP = ROOT / "design" / "bandgap.toml"
SERVO = ROOT / "design" / "servo.toml"
GOOD = """[references]
drive_current = 0.4583333
drive_units = 4
shift_current = 0.875
shift_units = 0.08333333
clamp_current = 0.125
clamp_units = 10
clamp_fingers = 16
"""


def _loop(name):
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    core = equations.build(design, equations.corner(LIMITS, name), FITS, targets)
    return loop.build(core, design, FITS, loop.references(TARGETS), bandgap.design(BANDGAP),
                      servo=loop_schematic.load(SERVO))


# REFERENCES
def test_references_read(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(GOOD)
    refs = loop.references(path)
    assert refs.drive_units == 4 and refs.clamp_fingers == 16 and isinstance(refs.clamp_fingers, int)


@pytest.mark.parametrize("text, message", [
    ("kit = 'sky130A'\n", "no \\[references\\] table"),
    (GOOD.replace("clamp_units = 10", "clamp_units = 0"), "clamp_units must be a positive number"),
    (GOOD.replace("drive_units = 4", "drive_units = true"), "drive_units must be a positive number"),
    (GOOD.replace("shift_units = 0.08333333\n", ""), "shift_units must be a positive number, found None"),
    (GOOD.replace("clamp_fingers = 16", "clamp_fingers = 16.5"), "clamp_fingers must be a whole number"),
    (GOOD + "clamp_gain = 2\n", "unknown key references.clamp_gain"),
    (GOOD.replace("= 4\n", "= 4\n[\n"), "not valid TOML"),
])
def test_garbled_references_fail(tmp_path, text, message):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        loop.references(path)


def test_servo_k_from_the_ratios_by_hand():
    refs = loop.references(TARGETS)
    current, unit = 4e-6, 27e3
    # by hand: vxr = (11/24) 4 uA x 4 x 27 kOhm = 0.198 V, vor' = (10.5/12) 4 uA x 27 kOhm / 12 = 7.875 mV,
    # K = 7.875 mV / 0.198^2 V^2 = 0.20087 per volt
    assert refs.vxr(current, unit) == pytest.approx(0.198, rel=1e-6)
    assert refs.vor(current, unit) == pytest.approx(7.875e-3, rel=1e-6)
    assert refs.k(current, unit) == pytest.approx(0.20087, rel=1e-4)


def test_servo_levels_are_shares_of_vr():
    # VR is I through 1 + 4 + (2 parallel with 25) = 6.852 units, so vxr = 0.2676 VR and vor' = 0.01064 VR
    levels = _loop("tt").levels
    assert levels.vr == pytest.approx(levels.current * levels.unit * 6.852, rel=1e-4)
    assert levels.vxr / levels.vr == pytest.approx(0.2676, rel=1e-3)
    assert levels.vor / levels.vr == pytest.approx(0.01064, rel=1e-3)
    assert levels.k == pytest.approx(loop.references(TARGETS).k(levels.current, levels.unit), rel=1e-12)


def test_clamp_level_by_hand():
    levels = _loop("tt").levels
    assert levels.vcl == pytest.approx(levels.diode + 2 * levels.unit * levels.current * 16 / 24, rel=1e-6)


def test_diode_of_a_square_law_by_hand():
    # 1 uA into K = 100 uA/V^2 with vt 0.5 V: Vgs = 0.5 + sqrt(1 / 100) = 0.6 V
    device = Mos(1.0, 1.0, 1, 0.5, 1e-4, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert equations.diode_voltage(device, 1e-6) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(DesignError, match="outside the diode's current"):
        equations.diode_voltage(device, 1.0)


# THE REPLICA
def test_replica_nodes_are_the_cores_at_equal_drive():
    found = _loop("ss_hot_low")
    vcm, vxr = found.lock()[0], found.levels.vxr
    assert found.replica.nodes(vcm, vxr, vxr) == pytest.approx(found.core.nodes(vcm, vxr, vxr), abs=1e-9)


def test_replica_holds_the_servo_target_at_its_lock():
    found = _loop("tt")
    vcm, vcm_peak, _ = found.lock()
    vxr = found.levels.vxr
    assert vcm < vcm_peak
    assert found.replica.output(vcm, vxr, vxr) == pytest.approx(found.levels.vor, rel=1e-6)


def test_replica_short_of_the_target_rests_at_its_peak():
    found = _loop("tt")
    short = loop.Loop(found.core, found.replica, dataclasses.replace(found.levels, vor=1.0), found.amplifier)
    figures, misses = predict.loop_figures(short)
    assert short.lock()[0] is None and "vcm_servo" in misses and "vcm_servo" not in figures
    assert short.rest() == figures["replica_vcm_peak"]


# LOOP SLOPE
@pytest.mark.parametrize("name", ["tt", "ss_hot_low", "ff_cold_high"])
def test_loop_slope_against_a_difference_of_k(name):
    found = _loop(name)
    vcm, vxr, step = found.lock()[0], found.levels.vxr, 2e-3
    difference = vxr ** 2 * (found.replica.k(vcm + step) - found.replica.k(vcm - step)) / (2 * step)
    assert found.replica.output_slope(vcm, vxr, vxr) == pytest.approx(difference, rel=2e-3)


# CLAMP STATE
def _clamped(found, distance):
    """FOUND with vcl moved so that rn1 - vcl is DISTANCE at the lock."""
    rn1 = found.clamp_distance() + found.levels.vcl
    return loop.Loop(found.core, found.replica, dataclasses.replace(found.levels, vcl=rn1 - distance), found.amplifier)


@pytest.mark.parametrize("shift, on", [(1e-4, False), (-1e-4, True)])
def test_clamp_just_past_its_allowance(shift, on):
    found = _loop("ss_hot_low")
    moved = _clamped(found, found.allowance + shift)
    assert found.allowance == pytest.approx(0.025)
    assert moved.clamp_distance() == pytest.approx(found.allowance + shift, abs=1e-12)
    assert moved.clamp_on() is on
    figures, misses = predict.loop_figures(moved)
    assert ("clamp_distance" in misses) is on
    text = predict.text(found.point, figures, misses, found.core.k_target, 0.05)
    assert ("clamp = on  MISS" if on else "clamp = off") in text


def test_clamp_on_with_rn1_under_vcl():
    found = _loop("ss_hot_low")
    assert _clamped(found, -0.01).clamp_on() and not found.clamp_on()


def _run(*words):
    return subprocess.run([sys.executable, "-m", "isoquart.cli", *words], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("units, fails", [(2, False), (3, True)])
def test_grid_check_fails_where_the_clamp_is_on(tmp_path, units, fails):
    # one more unit raises vcl by about 70 mV at ss, 1.62 V and 125 C, where rn1 clears it by 39 mV
    path = tmp_path / "multiplier.toml"
    path.write_text(TARGETS.read_text().replace("clamp_units = 2 ", f"clamp_units = {units} "))
    run = _run("predict", "--grid", "--check", "--corner", "ss_hot_low", "--targets", str(path))
    assert run.returncode == (1 if fails else 0), run.stderr
    assert ("miss: ss_1.62V_125C misses a limit (clamp_distance)" in run.stderr) is fails
    row = next(line for line in run.stdout.splitlines() if line.startswith("ss_1.62V_125C"))
    assert ("clamp_distance" in row.split(" | ")[-1]) is fails


# OFFSETS AT THE LOOP'S INPUT
def test_pair_threshold_part_by_hand():
    # nfet_01v8's mismatch fit at its largest area, W 4 um L 4 um, gives sigma_vt 0.9345 mV, so A_vt is
    # 3.738 mV um. One device of W 20 um L 4 um: 3.738 / sqrt(80) = 0.4179 mV; one pair sqrt(2) of that, 0.591 mV;
    # both pairs into one input, 2 x 0.4179 = 0.8359 mV. The current-factor part is under 0.1 % of it.
    area = next(area for area in json.loads((FITS / "nfet_01v8.json").read_text())["mismatch"]["areas"]
                if (area["w"], area["l"]) == (4.0, 4.0))
    assert area["sigma_vt"] == pytest.approx(0.9345e-3, rel=1e-4)
    amplifier = _loop("tt").amplifier
    assert amplifier["pairs"] == pytest.approx(0.8359e-3, rel=1e-3)


def test_pair_gm_against_ngspice():
    # ngspice after a power-up of the multiplier's schematic at tt (exploratory): XNA1 46.76 uS at 2.196 uA and
    # XNA2 40.54 uS at 1.857 uA, 43.65 uS for the pair's difference current; the tables give 41.1 uS at 2 uA
    found = _loop("tt")
    device = loop.servo_devices(loop_schematic.load(SERVO))["XNA1"]
    law = bandgap.law(FITS, device, found.point)
    assert loop.transconductance(device, law, 2e-6, found.point, equations.tables.FOLDER) == \
        pytest.approx(43.65e-6, rel=0.08)


@pytest.mark.parametrize("parts, total", [((3e-4, 4e-4), 5e-4), ((4e-4, 3e-4), 5e-4), ((1e-4, 2e-4, 2e-4), 3e-4),
                                          ((2e-4, 2e-4, 1e-4), 3e-4)])
def test_quadrature_of_unequal_parts_in_both_orders(parts, total):
    assert loop.quadrature(parts) == pytest.approx(total, rel=1e-12)


@pytest.mark.parametrize("replica, amplifier", [({"a": 3e-4, "b": 4e-4}, {"c": 1.2e-3}),
                                                ({"b": 4e-4, "a": 3e-4}, {"c": 1.2e-3})])
def test_k_spread_of_unequal_parts_in_both_orders(replica, amplifier):
    # 0.5 mV and 1.2 mV make 1.3 mV; over vor' of 8 mV, 6.25, 15 and 16.25 %
    found = loop.Offsets(replica, amplifier, 8e-3)
    assert found.replica_sigma == pytest.approx(5e-4) and found.sigma == pytest.approx(1.3e-3)
    assert found.k_spread(found.replica_sigma) == pytest.approx(0.0625)
    assert found.k_spread(found.amplifier_sigma) == pytest.approx(0.15)
    assert found.k_spread(found.sigma) == pytest.approx(0.1625)


@pytest.mark.parametrize("parts", [(), (1e-4, -1e-4), (float("nan"),), (True,), ("1e-4",)])
def test_garbled_sigmas_fail(parts):
    with pytest.raises(DesignError):
        loop.quadrature(parts)


def test_offsets_add_up_to_the_k_spread():
    found = _loop("tt")
    offsets = found.offsets()
    assert offsets.amplifier_sigma == pytest.approx(math.sqrt(sum(v * v for v in found.amplifier.values())))
    assert offsets.k_spread(offsets.sigma) == pytest.approx(offsets.sigma / found.levels.vor)
    assert offsets.sigma > max(offsets.replica_sigma, offsets.amplifier_sigma)


@pytest.mark.parametrize("name", ["tt", "ff_cold_high"])
def test_replica_terms_against_the_cores(name):
    # a replica device is a quarter of the core's at its load's four times the resistance, so its gm times its
    # load is the core's and its threshold sigma twice the core's; a load of four times the segments has half the
    # relative sigma, and its drop is the core's
    found = _loop(name)
    vcm = found.lock()[0]
    core, replica = found.core.offset_groups(vcm), found.replica.offset_groups(vcm)
    for group, ratio in (("input_devices", 2), ("input_loads", 0.5), ("output_devices", 2), ("output_loads", 0.5)):
        assert math.sqrt(replica[group] / core[group]) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("name", ["tt", "ff_cold_high"])
def test_error_groups_at_zero_input_are_the_offset_groups(name):
    found = _loop(name)
    vcm = found.lock()[0]
    for cell in (found.core, found.replica):
        assert cell.error_groups(vcm, 0.0, 0.0) == pytest.approx(cell.offset_groups(vcm), rel=1e-9)


def _fits_without(tmp_path, change):
    """A copy of the fits with CHANGE made to pfet_01v8's table."""
    folder = tmp_path / "fits"
    shutil.copytree(FITS, folder)
    path = folder / "pfet_01v8.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("change", [
    lambda data: data.pop("mismatch"),
    lambda data: data["mismatch"].pop("areas"),
    lambda data: data["mismatch"]["areas"][-1].pop("sigma_vt"),
    lambda data: data["mismatch"]["areas"][-1].pop("sigma_beta"),
])
def test_missing_mismatch_term_fails(tmp_path, change):
    folder = _fits_without(tmp_path, change)
    found = _loop("tt")
    with pytest.raises(DesignError, match="pfet_01v8"):
        loop.amplifier_offsets(loop_schematic.load(SERVO), bandgap.design(BANDGAP), found.point, folder,
                               found.levels.current)


def test_servo_without_a_pair_device_fails():
    parts = [part for part in loop_schematic.load(SERVO) if part.name != "XNB2"]
    with pytest.raises(DesignError, match="no MOS XNB2"):
        loop.servo_devices(parts)


def test_unequal_pair_fails():
    parts = [dataclasses.replace(part, w=21.0) if part.name == "XNA2" else part for part in loop_schematic.load(SERVO)]
    with pytest.raises(DesignError, match="pairs of the servo"):
        loop.servo_devices(parts)


def test_loop_without_the_servo_gives_no_offsets():
    found = _loop("tt")
    with pytest.raises(DesignError, match="without the servo's devices"):
        loop.Loop(found.core, found.replica, found.levels).offsets()


@pytest.mark.parametrize("replica, amplifier, needed", [(5.01, 4.99, True), (4.99, 5.01, True), (4.99, 4.99, False)])
def test_chopping_just_past_the_limit_of_either_part(replica, amplifier, needed):
    text = predict.chopping({"k_spread_replica_pct": replica, "k_spread_amplifier_pct": amplifier}, 0.05)
    assert text.startswith("needed" if needed else "not needed")


def test_k_spread_limit_from_the_specification(tmp_path):
    assert loop.k_spread_limit(LIMITS) == 0.05
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "k_mismatch"', 'name = "k_other"'))
    with pytest.raises(DesignError, match="no row k_mismatch"):
        loop.k_spread_limit(path)
