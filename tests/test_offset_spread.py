import math
import shutil

import pytest

from isoquart import bench, equations, offsetcheck, predict, sizes, spice
from isoquart.bench import BenchError
from isoquart.cli import main
from isoquart.offsetcheck import Corner, Sample, Share

from conftest import ROOT, build_netlists

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
TT = equations.Point("tt", "tt", "typ", 1.8, 27)
A = 0.2       # V, full scale
K = 0.2       # 1/V
K_TOLERANCE = 0.01

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

NETLIST = """.subckt multiplier_core xp xn yp yn vcm outp outn vdd vss
x1 xp yp n1 vdd vss input_combiner
x2 xn yn n2 vdd vss input_combiner
x3 xp yn n3 vdd vss input_combiner
x4 xn yp n4 vdd vss input_combiner
x5 n1 n2 outn vdd vss output_combiner
x6 n3 n4 outp vdd vss output_combiner
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
.ends
.subckt input_combiner a b out vdd vss
XM1 out a vss vss sky130_fd_pr__nfet_01v8 L=2.25 W=1.24 nf=1 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=8 m=8
XM2 out b vss vss sky130_fd_pr__nfet_01v8 L=2.25 W=1.24 nf=1 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=8 m=8
XR1 net1 vdd vss sky130_fd_pr__res_high_po_2p85 L=29.65 mult=1 m=1
XR2 out net1 vss sky130_fd_pr__res_high_po_2p85 L=29.65 mult=1 m=1
.ends
.subckt output_combiner a b out vdd vss
XM1 out a vss vss sky130_fd_pr__nfet_01v8_lvt L=3.42 W=0.5 nf=1 sa=0 sb=0 sd=0 mult=2 m=2
XM2 out b vss vss sky130_fd_pr__nfet_01v8_lvt L=3.42 W=0.5 nf=1 sa=0 sb=0 sd=0 mult=2 m=2
XR1 net1 vdd vss sky130_fd_pr__res_high_po_5p73 L=20.34 mult=1 m=1
XR2 out net1 vss sky130_fd_pr__res_high_po_5p73 L=20.34 mult=1 m=1
.ends
"""
# the kit devices of each group in NETLIST, by subcircuit and instance
MEMBERS = {"input_devices": {("input_combiner", "XM1"), ("input_combiner", "XM2")},
           "input_loads": {("input_combiner", "XR1"), ("input_combiner", "XR2")},
           "output_devices": {("output_combiner", "XM1"), ("output_combiner", "XM2")},
           "output_loads": {("output_combiner", "XR1"), ("output_combiner", "XR2")},
           "rest": {("multiplier_core", "XC1"), ("multiplier_core", "XC2")}}


def _fractions(values):
    """Samples of the given fractions at K and A."""
    return tuple(Sample(value * K * A * A, K, A) for value in values)


def _spread(mean, sigma, count=40):
    """Fractions of exactly MEAN and SIGMA (alternating about the mean)."""
    step = sigma * math.sqrt((count - 1) / count)
    return _fractions([mean + step * (1 if k % 2 else -1) for k in range(count)])


def test_groups_are_those_of_the_tool():
    assert tuple(offsetcheck.GROUPS) == predict.GROUPS


# QUIETING ALL BUT ONE GROUP
def _kit_devices(text):
    """Every instance whose model is the kit's own (mismatch on) or a wrapper (off), by subcircuit."""
    drawn, quieted, subcircuit = set(), set(), None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            subcircuit = words[1]
        elif words and words[0][:1] == "X":
            model = next((word for word in words if "sky130_fd_pr__" in word), None)
            if model:
                (quieted if model.startswith("quiet") else drawn).add((subcircuit, words[0]))
    return drawn, quieted


@pytest.mark.parametrize("group", [*offsetcheck.GROUPS, offsetcheck.REST])
def test_quiet_leaves_mismatch_on_exactly_the_group(group):
    text = bench.quiet(NETLIST, group, offsetcheck.GROUPS)
    drawn, quieted = _kit_devices(text)
    assert drawn == MEMBERS[group]
    assert quieted == set().union(*MEMBERS.values()) - MEMBERS[group]
    # one wrapper for each model and set of parameters among the quieted devices
    wrappers = [line for line in text.splitlines() if line.startswith(".subckt quiet")]
    models = {next(word for word in line.split() if word.startswith("quiet")) for line in text.splitlines()
              if line.startswith("X") and "quiet" in line}
    assert len(wrappers) == len(models) and all(line.endswith("mismatch_factor=0") for line in wrappers)


def test_group_without_a_device_fails(tmp_path):
    lacking = NETLIST.replace("XR1 net1 vdd vss sky130_fd_pr__res_high_po_5p73", "R1 net1 vdd")
    lacking = lacking.replace("XR2 out net1 vss sky130_fd_pr__res_high_po_5p73", "R2 out net1")
    with pytest.raises(BenchError, match="no device of the group 'output_loads'"):
        bench.quiet(lacking, "output_loads", offsetcheck.GROUPS)
    netlist = tmp_path / "core.spice"
    netlist.write_text(lacking)
    with pytest.raises(BenchError, match="no device of the group 'output_loads'"):
        offsetcheck.group_netlists(netlist, ["output_loads"], tmp_path / "runs")


def test_every_takes_the_netlist_as_it_is(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    assert offsetcheck.group_netlists(netlist, [offsetcheck.EVERY], tmp_path / "runs") == {"every": netlist}


# THE DECK AND ITS LOG
def test_deck_moves_the_shared_inputs_to_each_sign_pair():
    text = offsetcheck.deck("core.spice", TT, 0.75, A, 2, mismatch=False)
    assert text.count("multiplier_core\n") == 2 and "tt_mm" not in text
    control = text.split(".control")[1]
    assert control.count("\nop") == 6
    # (+a, -a): xp and xn apart by +a, yp and yn by -a
    block = control.split('echo "pp_2')[1].split("\nop")[0]
    assert "alter vxp dc = 0.850000" in block and "alter vxn dc = 0.650000" in block
    assert "alter vyp dc = 0.650000" in block and "alter vyn dc = 0.850000" in block


def test_deck_draws_mismatch_at_a_mixed_corner():
    point = equations.corner(LIMITS, "ff_cold_high_rc_low")
    text = offsetcheck.deck("core.spice", point, 0.72, A, 2)
    assert "MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text and "parameters_res_low" in text


def _log(count, skip=None, again=None, garble=None, twice=None):
    """A log of COUNT instances with K of 0.2 and offsets of k mV, changed as asked."""
    lines = []
    for figure in offsetcheck.FIGURES:
        for k in range(1, count + 1):
            offset = k * 1e-3
            value = {"offset": offset, "again": offset, "pp": offset + 2e-3, "pm": offset - 2e-3,
                     "mp": offset - 2e-3, "mm": offset + 2e-3}[figure]
            name = f"{figure}_{k}"
            if name == again:
                value += 1e-4
            if name == skip:
                continue
            lines.append(f"{name} = {'1.2e-3x' if name == garble else f'{value:.9g}'}")
            if name == twice:
                lines.append(lines[-1])
    return "Circuit: Multiplier core\n" + "\n".join(lines) + "\n"


def test_log_gives_offset_k_and_fraction_by_hand(tmp_path):
    (tmp_path / "ngspice.log").write_text(_log(3))
    found = offsetcheck.read_samples(tmp_path, 3, A)
    # K = (o(++) - o(+-) - o(-+) + o(--)) / (4 a^2) = 8 mV / 0.16 V^2, fraction = offset / (K a^2)
    assert [sample.k for sample in found] == pytest.approx([0.05] * 3)
    assert [sample.fraction for sample in found] == pytest.approx([0.5, 1.0, 1.5])


@pytest.mark.parametrize("change, message", [
    ({"skip": "mm_2"}, "no mm_2"),
    ({"garble": "pm_3"}, "not a number"),
    ({"twice": "offset_1"}, "offset_1 printed 2 times"),
    ({"again": "again_2"}, "instance 2 .* drawn again"),
])
def test_garbled_log_fails(tmp_path, change, message):
    (tmp_path / "ngspice.log").write_text(_log(3, **change))
    with pytest.raises(BenchError, match=message):
        offsetcheck.read_samples(tmp_path, 3, A)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice.log"):
        offsetcheck.read_samples(tmp_path / "nothing", 3, A)


def test_log_of_a_negative_k_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text(_log(1).replace("pm_1 = -0.001", "pm_1 = 0.02"))
    with pytest.raises(BenchError, match="positive K"):
        offsetcheck.read_samples(tmp_path, 1, A)


# THE TOOL AGAINST THE SAMPLES
def test_tool_fraction_is_its_offset_over_the_target_full_scale():
    variances = {"input_devices": 3e-7, "output_devices": 4e-7}
    found = offsetcheck.shares(variances, K * A * A, {"every": _spread(0, 0.1), "rest": _spread(0, 0.01),
                                                       "output_devices": _spread(0, 0.08)})
    by_group = {share.group: share for share in found}
    assert by_group["every"].tool == pytest.approx(math.sqrt(7e-7) / (K * A * A))
    assert by_group["output_devices"].tool == pytest.approx(math.sqrt(4e-7) / (K * A * A))
    assert by_group["rest"].tool == 0.0
    assert by_group["output_devices"].measured_offset == pytest.approx(0.08 * K * A * A)


def test_shares_refuse_a_group_without_a_tool_figure():
    with pytest.raises(BenchError, match="no offset for the group 'input_loads'"):
        offsetcheck.shares({"input_devices": 1e-7}, K * A * A, {"input_loads": _spread(0, 0.01)})


@pytest.mark.parametrize("ratio, missed", [(1.2 * 1.001, True), (1.2 * 0.999, False),
                                           (0.8 * 0.999, True), (0.8 * 1.001, False)])
def test_tool_just_past_its_agreement_fails(ratio, missed):
    samples = _spread(0.01, 0.1)
    measured = Share("output_devices", 0.0, K * A * A, samples).measured
    share = Share("output_devices", measured * ratio * K * A * A, K * A * A, samples)
    assert (offsetcheck.share_misses([share]) == [share]) is missed


def test_rest_is_not_judged_and_a_group_of_no_spread_is():
    rest = Share("rest", 0.0, K * A * A, _fractions([0.0] * 40))
    flat = Share("input_loads", 1e-4, K * A * A, _fractions([0.0] * 40))
    assert offsetcheck.share_misses([rest, flat]) == [flat]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_group_is_named_in_either_order(order):
    found = [Share("input_devices", 2e-4, K * A * A, _spread(0, 0.05)),
             Share("output_devices", 1e-4, K * A * A, _spread(0, 0.14)),
             Share("every", 5e-4, K * A * A, _spread(0, 0.2))][::order]
    assert offsetcheck.largest_group(found) == "output_devices"
    assert offsetcheck.largest_group(found, tool=True) == "input_devices"


# CORNERS AGAINST THE ROW
def test_table_of_every_alone_names_no_largest_group():
    point = equations.corner(ROOT / "signoff" / "multiplier.limits.toml", "ff_cold_high")
    found = [Share("every", 5e-4, K * A * A, _spread(0, 0.2))]
    text = offsetcheck.groups_rst("isoquart offset-spread --group every", "core.spice", point, 0.72, found)
    assert "* - every" in text and "largest group" not in text
    with_group = offsetcheck.groups_rst("c", "core.spice", point, 0.72,
                                        [Share("output_devices", 1e-4, K * A * A, _spread(0, 0.14))] + found)
    assert "The largest group is output_devices by the samples" in with_group


def test_row_is_the_locked_row():
    row = offsetcheck.fraction_row(LIMITS)
    assert row.corners == tuple(point.name for point in equations.corners(LIMITS))
    assert row.low == -row.high and row.high > 0


@pytest.mark.parametrize("text, message", [
    ("", "0 rows offset_fraction"),
    ('[[spec]]\nname = "offset_fraction"\nmin = -0.1\ncorners = ["tt"]\n', "no number max"),
    ('[[spec]]\nname = "offset_fraction"\nmin = -0.1\nmax = "0.1"\ncorners = ["tt"]\n', "no number max"),
    ('[[spec]]\nname = "offset_fraction"\nmin = 0.1\nmax = -0.1\ncorners = ["tt"]\n', "min 0.1 over max"),
    ('[[spec]]\nname = "offset_fraction"\nmin = -0.1\nmax = 0.1\n', "names no corners"),
])
def test_missing_or_garbled_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        offsetcheck.fraction_row(path)


def _corner(name, mean, sigma):
    return Corner(equations.Point(name, "tt", "typ", 1.8, 27), 0.75, 0.0, _spread(mean, sigma))


@pytest.mark.parametrize("mean, scale, missed", [(0.0, 1.001, True), (0.0, 0.999, False),
                                                 (0.02, 1.001, True), (0.02, 0.999, False),
                                                 (-0.02, 1.001, True), (-0.02, 0.999, False)])
def test_fraction_just_past_the_row_fails(mean, scale, missed):
    row = offsetcheck.fraction_row(LIMITS)
    # three sigma that takes the far side of the mean to SCALE times the row's limit
    sigma = (row.high * scale - abs(mean)) / 3
    corner = _corner("tt", mean, sigma)
    assert (corner.high if mean >= 0 else -corner.low) == pytest.approx(row.high * scale)
    assert (offsetcheck.corner_misses([corner], row) == [corner]) is missed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_named_in_either_order(order):
    found = [_corner("tt", 0.0, 0.02), _corner("ff_cold_high", -0.03, 0.02), _corner("ss_hot_low", 0.01, 0.025)]
    found = found[::order]
    worst = offsetcheck.worst_corner(found)
    assert worst.point.name == "ff_cold_high" and worst.worst == pytest.approx(0.09)
    assert "The worst corner is ff_cold_high" in offsetcheck.corners_rst("isoquart offset-spread --corners",
                                                                         "core.spice", found,
                                                                         offsetcheck.fraction_row(LIMITS))


def test_corner_table_names_its_command_first():
    text = offsetcheck.corners_rst("isoquart offset-spread --corners --samples 40", "core.spice",
                                   [_corner("tt", 0.0, 0.05)], offsetcheck.fraction_row(LIMITS))
    assert text.splitlines()[0].startswith(".. Written by `isoquart offset-spread --corners --samples 40`")


# THE COMMAND
@pytest.mark.parametrize("argv, message", [
    ([], "either --corner NAME or --corners"),
    (["--corner", "tt", "--corners"], "either --corner NAME or --corners"),
    (["--corners", "--group", "every"], "leave out --group"),
    (["--corner", "tt", "--group", "tails"], "no group 'tails'"),
    (["--corner", "tt", "--samples", "1"], "a spread needs two or more"),
])
def test_command_refuses(capsys, argv, message):
    assert main(["offset-spread", *argv, "--limits", str(LIMITS)]) == 2
    assert message in capsys.readouterr().err


# SIMULATION
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return build_netlists(tmp_path_factory.mktemp("build")) / "multiplier_core.spice"


@pytest.fixture(scope="module")
def locked():
    targets = equations.targets(ROOT / "design" / "multiplier.toml")
    core = equations.build(sizes.load(ROOT / "design" / "sizes.toml"), equations.corner(LIMITS, "tt"),
                           ROOT / "design" / "fits", targets)
    return core, core.lock()[0]


@needs_ngspice
def test_alter_keeps_each_instance_draw(netlist, locked, tmp_path):
    core, vcm = locked
    text = offsetcheck.deck(netlist, core.point, vcm, core.targets.full_scale, 3)
    folder = spice.run_one(spice.Sweep("drawn", text, seed=offsetcheck.SEED), tmp_path)
    values = bench.read_log(folder, offsetcheck.names(3))
    before = [values[f"offset_{k}"][0] for k in range(1, 4)]
    after = [values[f"again_{k}"][0] for k in range(1, 4)]
    assert len(set(before)) == 3 and min(abs(value) for value in before) > 1e-5
    assert after == before


@needs_ngspice
def test_k_without_mismatch_is_the_tool(netlist, locked, tmp_path):
    # the plain netlist and one group's quiet netlist, which must hand the kit every parameter
    core, vcm = locked
    paths = offsetcheck.group_netlists(netlist, ["every", "output_devices"], tmp_path)
    found = offsetcheck.run({group: (path, core.point, vcm) for group, path in paths.items()}, tmp_path / "runs", 1,
                            core.targets.full_scale, mismatch=False, progress=False)
    for group, (sample,) in found.items():
        assert sample.k == pytest.approx(core.k(vcm), rel=K_TOLERANCE), group
        assert abs(sample.offset) < 1e-9, group
    assert found["every"][0].k == found["output_devices"][0].k
