import subprocess
import sys
import tomllib

import pytest

from isoquart import equations, kcheck, loop as loops, predict, sizes, spice
from isoquart.equations import DesignError
from isoquart.cli import main, parser
from isoquart.kit import KitError
from isoquart.spice import SweepError

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
FITS = ROOT / "design" / "fits"
TARGETS = ROOT / "design" / "multiplier.toml"
PEAK = ROOT / "design" / "peak_error.toml"
BETWEEN = (-20, 76)
CORNERS = [point.name for point in equations.corners(LIMITS)]
AIM_PCT = 3.0  # our own aim, under the specification's 10 %


def _report(rows):
    for row in rows:
        print(f"{row.point.name}: tool {row.k_tool:.4f}, ngspice {row.k_sim:.4f}, {row.error_pct:+.2f} %")


@pytest.fixture(scope="module")
def rows(netlists, tmp_path_factory):
    points = equations.corners(LIMITS)
    moved = [equations.at(point, temp=temp) for temp in BETWEEN for point in equations.corners(LIMITS)]
    # corners of one process and supply meet at a temperature; each point runs once
    points += list({point.name: point for point in moved}.values())
    found = kcheck.run(sizes.load(SIZES), points, FITS, equations.targets(TARGETS), netlists / "multiplier_core.spice",
                       tmp_path_factory.mktemp("k"))
    _report(found)
    return {row.point.name: row for row in found}


@pytest.fixture(scope="module")
def moderate(tmp_path_factory):
    found = kcheck.run(sizes.load(CASES / "moderate_inversion.toml"), equations.corners(LIMITS), FITS,
                       equations.targets(TARGETS), CASES / "moderate_inversion_core.spice",
                       tmp_path_factory.mktemp("moderate"))
    _report(found)
    return {row.point.name: row for row in found}


@pytest.fixture(scope="module")
def peaks(netlists, tmp_path_factory):
    return kcheck.run_peak(sizes.load(SIZES), kcheck.peak_points(LIMITS), FITS, equations.targets(TARGETS),
                           netlists / "multiplier_core.spice", tmp_path_factory.mktemp("peak"))


# K AGAINST NGSPICE AT EVERY CORNER, AND BETWEEN THE SWEPT TEMPERATURES
def _name(corner, temp=None):
    point = equations.corner(LIMITS, corner)
    return point.name if temp is None else equations.at(point, temp=temp).name


@pytest.mark.parametrize("temp", [None, *BETWEEN])
@pytest.mark.parametrize("corner", CORNERS)
def test_k_against_ngspice(rows, corner, temp):
    row = rows[_name(corner, temp)]
    assert row.k_tool == pytest.approx(sizes.load(SIZES).k_target, rel=1e-3)
    assert abs(row.error_pct) <= kcheck.LIMIT_PCT, f"tool {row.k_tool:.4f}, ngspice {row.k_sim:.4f}"
    assert abs(row.error_pct) <= AIM_PCT, f"past our aim: tool {row.k_tool:.4f}, ngspice {row.k_sim:.4f}"


@pytest.mark.parametrize("corner", CORNERS)
def test_moderate_inversion_case(moderate, corner):
    row = moderate[corner]
    assert row.k_tool == pytest.approx(sizes.load(CASES / "moderate_inversion.toml").k_target, rel=1e-3)
    assert abs(row.error_pct) <= AIM_PCT, f"tool {row.k_tool:.4f}, ngspice {row.k_sim:.4f}"


def test_moderate_inversion_case_is_near_moderate_inversion():
    # the case is only a case if its input devices sit below strong inversion somewhere
    design, targets = sizes.load(CASES / "moderate_inversion.toml"), equations.targets(TARGETS)
    levels = []
    for point in equations.corners(LIMITS):
        core = equations.build(design, point, FITS, targets)
        levels.append(core.inversion(core.lock()[0]))
    assert min(levels) < 3


# K PEAK AT THE HOT, LOW-SUPPLY POINTS
def test_peaks_against_ngspice(peaks):
    assert len(peaks) == 7
    for row in peaks:
        print(f"{row.point.name}: tool {row.k_tool:.4f} at {row.vcm_tool:.3f} V, ngspice {row.k_sim:.4f} at "
              f"{row.vcm_sim:.3f} V, {row.error_pct:+.2f} %, derated lock margin {row.margin_pct:+.1f} %")
        assert abs(row.error_pct) <= AIM_PCT
        assert abs(row.vcm_tool - row.vcm_sim) < 0.02


def test_committed_derate_in_step(peaks):
    assert equations.peak_error(PEAK) == pytest.approx(kcheck.worst_overstatement(peaks), abs=2e-4)
    committed = tomllib.loads(PEAK.read_text())["point"]
    assert [entry["name"] for entry in committed] == [row.point.name for row in peaks]


def test_worst_overstatement_in_both_orders():
    point = equations.corner(LIMITS, "tt")
    high = kcheck.PeakRow(point, 0.9, 0.80, 0.9, 0.78, 0.0)
    low = kcheck.PeakRow(point, 0.9, 0.79, 0.9, 0.78, 0.0)
    under = kcheck.PeakRow(point, 0.9, 0.70, 0.9, 0.78, 0.0)
    assert kcheck.worst_overstatement([high, low]) == kcheck.worst_overstatement([low, high]) == \
        pytest.approx(0.80 / 0.78 - 1)
    assert kcheck.worst_overstatement([under]) == 0.0
    with pytest.raises(SweepError, match="no peak"):
        kcheck.worst_overstatement([])


def test_peak_of_a_curve():
    curve = [(0.80 + 0.01 * i, 1 - (0.80 + 0.01 * i - 0.853) ** 2) for i in range(11)]
    vcm, k = kcheck.peak_of(curve)
    assert vcm == pytest.approx(0.853, abs=1e-9) and k == pytest.approx(1.0, abs=1e-12)
    assert kcheck.peak_of(list(reversed(curve)))[1] == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(SweepError, match="end of the scan"):
        kcheck.peak_of(curve[:4])
    with pytest.raises(SweepError, match="end of the scan"):
        kcheck.peak_of(list(reversed(curve[:4])))
    with pytest.raises(SweepError, match="fewer than three"):
        kcheck.peak_of(curve[:2])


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


PEAKED_CORE = """.subckt multiplier_core xp xn yp yn vcm outp outn vdd vss
boutp outp vss v = v(vcm) + 0.5 * (0.75 - (v(vcm) - 0.9) * (v(vcm) - 0.9)) * (v(xp) - v(xn)) * (v(yp) - v(yn))
boutn outn vss v = v(vcm) - 0.5 * (0.75 - (v(vcm) - 0.9) * (v(vcm) - 0.9)) * (v(xp) - v(xn)) * (v(yp) - v(yn))
.ends
"""


def test_peak_deck_measures_a_known_peak(tmp_path):
    # K of 0.75 - (vcm - 0.9)^2 peaks at 0.9 V; a swapped sign or a factor of 2 lands far from it
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(PEAKED_CORE)
    point = equations.corner(LIMITS, "tt")
    deck = kcheck.peak_deck("sky130A", point, netlist, 0.78, 1.02, 0.2)
    folder = spice.run_one(spice.Sweep("peak", deck, ["curve.txt"]), tmp_path)
    curve = [tuple(row) for row in spice.read_table(folder / "curve.txt", 2)]
    vcm, k = kcheck.peak_of(curve)
    assert vcm == pytest.approx(0.9, abs=1e-6) and k == pytest.approx(0.75, rel=1e-6)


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


# THE COMMAND
def _run(*words):
    return subprocess.run([sys.executable, "-m", "isoquart.cli", *words], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("words, message", [
    (("predict", "--corner", "tt", "--vdd", "1.5"), "supply 1.5 V is outside"),
    (("predict", "--corner", "tt", "--temp", "130"), "temperature 130.0 C is outside"),
    (("predict", "--corner", "tt", "--temp", "-40.5"), "temperature -40.5 C is outside"),
    (("predict", "--grid", "--vdd", "1.8"), "leave out --vdd"),
    (("predict",), "needs --corner"),
    (("k-check", "--netlist", "build/none.spice"), "make netlists"),
    (("k-check", "--write", "x.toml"), "goes with --peak"),
    (("predict", "--corner", "tt", "--tables", "build/none"), "make tables"),
    (("predict", "--grid", "--rst", "build/none/grid.rst"), "--rst build/none/grid.rst: no folder build/none "),
    (("predict", "--corner", "tt", "--rst", "none/x.rst"), "--rst none/x.rst: no folder none "),
    (("size", "--out", "build/none/sizes.toml"), "--out build/none/sizes.toml: no folder build/none "),
    (("size", "--check", "--rst", "build/none/s.rst"), "--rst build/none/s.rst: no folder build/none "),
    (("k-check", "--rst", "build/none/k.rst"), "--rst build/none/k.rst: no folder build/none "),
    (("k-check", "--peak", "--write", "build/none/p.toml"), "--write build/none/p.toml: no folder build/none "),
    (("bandgap-check", "--rst", "build/none/b.rst"), "--rst build/none/b.rst: no folder build/none "),
    (("fit-report", "--out", "build/none/f.rst"), "--out build/none/f.rst: no folder build/none "),
    (("fit", "--out", "build/none/fits"), "--out build/none/fits: no folder build/none "),
])
def test_command_refuses(words, message):
    run = _run(*words)
    assert run.returncode == 2 and message in run.stderr and "Traceback" not in run.stderr, run.stderr
    # from the project's root, no word of where to run it
    assert "project's root" not in run.stderr and len(run.stderr.splitlines()) == 1, run.stderr


def test_missing_folder_refused_before_the_run():
    run = _run("predict", "--grid", "--rst", "build/none/grid.rst")
    assert run.returncode == 2 and run.stdout == "", run.stdout


@pytest.mark.parametrize("words, path", [
    (("predict", "--corner", "tt"), "design/multiplier.toml"),
    (("schematic",), "design/sizes.toml"),
    (("size",), "design/sizes.toml"),
    (("k-check",), "build/netlist/multiplier_core.spice"),
])
def test_outside_the_root_names_the_root(tmp_path, words, path):
    run = subprocess.run([sys.executable, "-m", "isoquart.cli", *words], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 2 and "Traceback" not in run.stderr, run.stderr
    assert (f"the command runs from the project's root, to which its default paths such as {path} are relative"
            in run.stderr), run.stderr


def test_outside_the_root_with_every_path_given_no_hint(tmp_path):
    run = subprocess.run([sys.executable, "-m", "isoquart.cli", "predict", "--corner", "tt", "--sizes",
                          str(tmp_path / "none.toml"), "--targets", str(TARGETS), "--fits", str(FITS),
                          "--tables", str(ROOT / "build" / "tables"), "--derate", str(PEAK), "--limits", str(LIMITS),
                          "--bandgap-sizes", str(ROOT / "design" / "bandgap.toml"),
                          "--servo-sizes", str(ROOT / "design" / "servo.toml"),
                          "--pending", str(ROOT / "signoff" / "pending")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2 and "none.toml: can't read the sizes" in run.stderr, run.stderr
    assert "project's root" not in run.stderr


def test_command_answers_between_temperatures(tmp_path):
    run = _run("predict", "--corner", "tt", "--vdd", "1.7", "--temp", "85", "--rst", str(tmp_path / "one.rst"))
    assert run.returncode == 0, run.stderr
    target = sizes.load(SIZES).k_target
    assert "point = tt_1.7V_85C" in run.stdout and f"k_target = {target:g} 1/V (held" in run.stdout
    assert "\nk = " not in run.stdout
    assert "``tt_1.7V_85C``" in (tmp_path / "one.rst").read_text()


@pytest.mark.parametrize("words, name", [
    (("--corner", "tt_1.62V_27C", "--vdd", "1.7"), "tt_1.7V_27C"),
    (("--corner", "ss_cold_low", "--temp", "85"), "ss_1.62V_85C"),
    (("--corner", "ff_cold_high_rc_low", "--vdd", "1.8", "--temp", "27"), "ff_rc_low_1.8V_27C"),
])
def test_moved_point_named_after_its_supply_and_temperature(words, name):
    run = _run("predict", *words)
    assert run.returncode == 0 and f"point = {name} (" in run.stdout, run.stderr


def test_point_explains_its_figures():
    run = _run("predict", "--corner", "tt")
    assert run.returncode == 0, run.stderr
    notes = dict(line.split(": ", 1) for line in run.stdout.split("\n\n")[1].splitlines())
    groups = {f"offset_{name}_mv" for name in predict.GROUPS}
    loop = {"vr", "vxr", "vor_mv", "k_servo", "vcm_servo", "replica_n1", "replica_output_mv", "k_replica", "k_held",
            "vcl", "clamp_over_threshold", "clamp_distance", "loop_slope"}
    offsets = {*(f"loop_sigma_replica_{name}_mv" for name in loops.REPLICA_GROUPS),
               *(f"loop_sigma_{name}_mv" for name in loops.PARTS), "loop_sigma_replica_mv", "loop_sigma_amplifier_mv",
               "loop_sigma_mv", "k_spread_replica_pct", "k_spread_amplifier_pct", "k_spread_pct"}
    assert notes.keys() == {"k_paper", "k_odd", "inversion", "full_scale_mv", "offset_fraction", *groups, *loop,
                            *offsets}
    assert all("in mV" in notes[name] for name in offsets if name.endswith("_mv"))
    assert all("in %" in notes[name] for name in offsets if name.endswith("_pct"))
    assert "in 1/V" in notes["k_paper"] and "in 1/V" in notes["k_odd"] and "without unit" in notes["inversion"]
    assert "without unit" in notes["offset_fraction"] and all("in mV" in notes[name] for name in groups)


def test_point_names_the_largest_offset_group():
    run = _run("predict", "--corner", "ff_cold_high")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ", 1) for line in run.stdout.split("\n\n")[0].splitlines() if " = " in line)
    shares = {name: float(figures[f"offset_{name}_mv"].split()[0]) for name in predict.GROUPS}
    assert figures["offset_largest_group"] == max(shares, key=shares.get)
    total = sum(value ** 2 for value in shares.values()) ** 0.5
    assert float(figures["offset_3sigma_mv"].split()[0]) == pytest.approx(total, rel=2e-3)


@pytest.mark.parametrize("groups, name", [
    ({"input_devices": 1.0, "output_devices": 2.0}, "output_devices"),
    ({"input_devices": 2.0, "output_devices": 1.0}, "input_devices"),
    ({"input_loads": 1.0, "output_loads": 1.0}, "input_loads"),
])
def test_largest_group_in_both_orders(groups, name):
    assert equations.largest(groups) == name


def test_largest_group_of_nothing_fails():
    with pytest.raises(DesignError):
        equations.largest({})


def test_k_check_runs_each_moved_point_once(monkeypatch, capsys, netlists):
    found = []
    monkeypatch.setattr(kcheck, "run", lambda sizes, points, *args, **kwargs: found.extend(points) or [])
    monkeypatch.chdir(ROOT)
    assert main(["k-check", "--temp", "-20", "--temp", "76", "--netlist",
                 str(netlists / "multiplier_core.spice")]) == 0
    names = [point.name for point in found]
    # nine corners fall on seven processes, res and cap corners and supplies at each temperature
    assert len(names) == len(set(names)) == 14 and "ss_1.62V_-20C" in names and "ff_1.98V_76C" in names


def test_grid_of_one_corner_and_a_point_passed_back():
    run = _run("predict", "--grid", "--corner", "ff_cold_high")
    assert run.returncode == 0, run.stderr
    figures = run.stdout.split("\npoint | lock")[0]
    names = [line.split(" | ")[0] for line in figures.splitlines()[1:] if " | " in line]
    assert len(names) == 9 and all(name.startswith("ff_1") for name in names)
    again = _run("predict", "--corner", names[0].split()[0])
    assert again.returncode == 0 and f"point = {names[0].split()[0]}" in again.stdout


def test_grid_into_a_closed_pipe():
    run = subprocess.run(f"{sys.executable} -m isoquart.cli predict --grid | head -1", shell=True, cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0 and "Traceback" not in run.stderr, run.stderr


def test_every_option_has_help():
    top = parser()
    commands = next(action for action in top._actions if action.dest == "command").choices
    for name, command in commands.items():
        for action in command._actions:
            assert action.help, f"{name} {action.option_strings} has no help"
    assert "(default: build/tables)" in " ".join(_run("predict", "--help").stdout.split())


def test_table_marks_the_miss():
    point = equations.corner(LIMITS, "tt")
    text = kcheck.table([kcheck.Row(point, 0.8, 0.75, 0.68), kcheck.Row(point, 0.8, 0.75, 0.70)])
    assert text.count("(miss)") == 1
    assert "+10.3 % (miss)" in text and "+7.1 %" in text


# LISTED MISSES
def _pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def test_pending_row_lists_the_fraction(tmp_path):
    path = _pending(tmp_path, [("multiplier:spec:offset_fraction", "3 sigma over full scale 0.2"),
                               ("multiplier:spec:thd", "not built")])
    assert predict.listed(path) == {"offset_fraction"}
    assert predict.listed(_pending(tmp_path, [("multiplier:spec:thd", "not built")])) == set()


@pytest.mark.parametrize("text", ["multiplier:spec:offset_fraction\n", "multiplier:spec:offset_fraction   \n"])
def test_garbled_pending_row_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(DesignError, match="key and a reason"):
        predict.listed(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(DesignError, match="can't read the pending list"):
        predict.listed(tmp_path / "none")


def test_grid_check_fails_on_a_fraction_short_and_unlisted(tmp_path):
    listed = _run("predict", "--grid", "--check", "--pending",
                  str(_pending(tmp_path, [("multiplier:spec:offset_fraction", "short")])))
    unlisted = _run("predict", "--grid", "--check", "--pending", str(_pending(tmp_path, [("x:y", "other")])))
    shortfall = "offset_fraction margin" in listed.stderr
    assert unlisted.returncode == (1 if shortfall else 0), unlisted.stderr
    assert listed.returncode == 0, listed.stderr
    assert ("listed miss: offset_fraction" in listed.stderr) == shortfall


# THE LEVEL SERVO OF THE DYNAMIC-RANGE STUDY
def _servo(monkeypatch, node, saturation):
    """A stand-in core: each margin of the lowest input node is a function of the rail."""
    monkeypatch.setattr(predict.margins, "of", lambda v, n: ({"input_node": node(v),
                                                              "input_saturation": saturation(v)}, None))
    return lambda v: v


def test_servo_rail_just_holds_the_margin(monkeypatch):
    make = _servo(monkeypatch, lambda v: v - 1.2, lambda v: 5.0)
    rail, core = predict.servo_rail(make, 4, top=1.83, required=0.1)
    assert rail == pytest.approx(1.3, abs=1e-3) and rail >= 1.3 and core == rail


@pytest.mark.parametrize("node, saturation", [(lambda v: v - 1.2, lambda v: v - 1.25),
                                              (lambda v: v - 1.25, lambda v: v - 1.2)])
def test_servo_rail_takes_the_lesser_margin_in_either_order(monkeypatch, node, saturation):
    rail, _ = predict.servo_rail(_servo(monkeypatch, node, saturation), 4, top=1.83, required=0.1)
    assert rail == pytest.approx(1.35, abs=1e-3)


def test_servo_rail_just_short_at_its_top_stays_there(monkeypatch):
    make = _servo(monkeypatch, lambda v: v - 1.2, lambda v: 5.0)
    assert predict.servo_rail(make, 4, top=1.2999, required=0.1)[0] == 1.2999
    assert predict.servo_rail(make, 4, top=1.3001, required=0.1)[0] < 1.3001


def test_servo_rail_held_at_the_floor_fails(monkeypatch):
    make = _servo(monkeypatch, lambda v: v, lambda v: 5.0)
    with pytest.raises(DesignError, match="lowest tried"):
        predict.servo_rail(make, 4, top=1.83, required=0.1)


def test_servo_rail_without_an_operating_point_fails():
    def make(v):
        raise DesignError("no lock")
    with pytest.raises(DesignError, match="no operating point"):
        predict.servo_rail(make, 4, top=1.83, required=0.1)


def test_servo_needs_the_grid_and_no_rail():
    assert _run("predict", "--corner", "tt", "--servo").returncode == 2
    refused = _run("predict", "--grid", "--servo", "--rail", "1.4")
    assert refused.returncode != 0 and "give no --rail" in refused.stderr


def test_servo_rail_at_tt_puts_the_lowest_input_node_at_the_margin():
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    point = equations.corner(LIMITS, "tt")

    def make(v):
        return equations.build(design, point, FITS, targets, rail=equations.Rail(v, 0.15, 0.05))
    rail, core = predict.servo_rail(make, design.replica.n, point.vdd - 0.15, targets.margin)
    found = predict.margins.of(core, design.replica.n)[0]
    assert rail < point.vdd - 0.15
    assert min(found["input_node"], found["input_saturation"]) == pytest.approx(targets.margin, abs=0.002)
    lowest = core.input_node_limits(core.lock()[0])[0]
    assert lowest == pytest.approx(core.output_device.vt + 0.05 + (1 + targets.margin) * targets.node_budget,
                                   abs=1e-3) or found["input_saturation"] < found["input_node"]
