import pytest

from isoquart import bandgapcheck, bench, equations, startupcheck
from isoquart.bench import BenchError
from isoquart.cli import main

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
NETLIST = ROOT / "build" / "netlist" / "multiplier.spice"
TT = equations.Point("tt", "tt", "typ", 1.8, 27)
LIMIT_US = 20.0

# a bandgap cell as xschem writes it, between two cells that must stay as they are
STANDIN = """.subckt multiplier vdd vss xp xn yp yn outp outn vcm
XBIAS vdd vss vcm bias
.ends
.subckt bandgap vdd vss vr vxr vor pbias hold
*.PININFO vdd:B vss:B vr:O vxr:O vor:O pbias:O hold:O
XCORE vdd vss pbias ta tb tc tr vr vxr vor bandgap_core
XAMP vdd vss pbias ta tb g1 bandgap_amp
XSTART vdd vss pbias tr tc g1 hold bandgap_startup
.ends
.subckt other vdd vss ta tb
XAMP2 vdd vss vg ta tb g1 bandgap_amp
.ends
"""
AMPLIFIER = "XAMP vdd vss pbias ta tb g1 bandgap_amp"


def log(vcm=0.75, settle=(11.0, 9.0), release=(10.0, 95.0)):
    lines = [f"vcm_v = {vcm}"]
    for settle_us, release_us in zip(settle, release):
        lines += [f"hold_release_us = {release_us}", f"settle_us = {settle_us}"]
    return "\n".join(lines) + "\n"


def made(settle=(11.0, 9.0), vcm=0.75, name="k_tt", error=""):
    return startupcheck.Run(name, TT, 0.0, vcm, tuple(settle), (10.0, 95.0), error)


# MISSES
@pytest.mark.parametrize("settle, missed", [
    ((20.01, 9.0), True), ((9.0, 20.01), True), ((19.99, 9.0), False), ((9.0, 19.99), False),
])
def test_a_settle_just_past_the_limit_is_a_miss(settle, missed):
    misses = made(settle).misses(LIMIT_US)
    assert bool(misses) == missed
    if missed:
        assert misses == [f"settles 20.01 us after the {startupcheck.RAMPS_US[settle.index(20.01)]} us ramp, "
                          "past 20 us"]


@pytest.mark.parametrize("vcm, missed", [(0.29, True), (0.31, False)])
def test_a_vcm_that_never_rises_is_a_miss(vcm, missed):
    assert bool(made(vcm=vcm).misses(LIMIT_US)) == missed


def test_a_failed_run_is_a_miss():
    assert made(error="sweep k_tt failed").misses(LIMIT_US) == ["failed (sweep k_tt failed)"]


def test_the_limit_is_the_startup_row(tmp_path):
    assert startupcheck.limit_us(LIMITS) == LIMIT_US
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('figure = "startup.settle_us"\ncell = "multiplier"\nmax = 20',
                                                 'figure = "startup.settle_us"\ncell = "multiplier"'))
    with pytest.raises(BenchError, match="max"):
        startupcheck.limit_us(limits)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_run_in_both_orders(order):
    fast, slow = made((12.0, 19.0), name="fast"), made((19.5, 3.0), name="slow")
    failed = made(error="no log", name="failed")
    assert startupcheck.slowest([fast, slow, failed][::order]) is slow
    assert startupcheck.slowest([failed]) is None


# POINTS
def test_every_k_point_once():
    points = startupcheck.k_points(LIMITS)
    names = [point.name for point in points]
    assert len(points) == len(set(names)) == 28
    assert "ff_rc_low_1.62V_125C" in names
    assert {point.vdd for point in points} == {1.62, 1.98}
    assert {point.temp for point in points} == {-40, 125}
    assert {(point.process, point.passives) for point in points} == {
        ("tt", "typ"), ("ss", "typ"), ("ff", "typ"), ("sf", "typ"), ("fs", "typ"), ("ss", "high"), ("ff", "low")}


def test_a_k_row_without_its_supplies_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    row = text.index('name = "k_floor"')
    limits.write_text(text[:row] + text[row:].replace("at = {vdd = [1.62, 1.98], temp = [-40, 125]}",
                                                      "at = {temp = [-40, 125]}", 1))
    with pytest.raises(BenchError, match="at"):
        startupcheck.k_points(limits)


# THE OFFSET SOURCE
def test_the_offset_source_lands_once_between_the_core_tb_and_the_amplifier():
    copy = startupcheck.offset_netlist(STANDIN).splitlines()
    sources = [i for i, line in enumerate(copy) if line.upper().startswith("VOFFSET")]
    assert len(sources) == 1
    assert copy[sources[0]] == "VOFFSET tb_offset tb {vos}"
    assert copy[sources[0] - 1] == "XAMP vdd vss pbias ta tb_offset g1 bandgap_amp"
    assert copy[:sources[0]].count(".subckt bandgap vdd vss vr vxr vor pbias hold") == 1
    assert ".ends" not in copy[copy.index(".subckt bandgap vdd vss vr vxr vor pbias hold"):sources[0]]
    # every other line as it was, the other cell's amplifier too
    original = STANDIN.splitlines()
    assert copy[:sources[0] - 1] + copy[sources[0] + 1:] == [line for line in original if line != AMPLIFIER]


def test_an_amplifier_line_with_a_continuation():
    text = STANDIN.replace(AMPLIFIER, "XAMP vdd vss pbias ta tb\n+ g1 bandgap_amp")
    copy = startupcheck.offset_netlist(text).splitlines()
    assert "XAMP vdd vss pbias ta tb_offset g1 bandgap_amp" in copy
    assert "+ g1 bandgap_amp" not in copy
    assert sum(line.startswith("VOFFSET") for line in copy) == 1


@pytest.mark.parametrize("change, message", [
    ((AMPLIFIER + "\n", ""), "0 instances of bandgap_amp"),
    ((AMPLIFIER, AMPLIFIER + "\nXAMP2 vdd vss pbias ta tb g2 bandgap_amp"), "2 instances of bandgap_amp"),
    ((AMPLIFIER, "XAMP vdd vss pbias ta tx g1 bandgap_amp"), "is not the bandgap_core's tb"),
    (("XCORE vdd vss pbias ta tb tc tr vr vxr vor bandgap_core\n", ""), "0 instances of bandgap_core"),
    ((".subckt bandgap vdd", ".subckt bandgap2 vdd"), "0 .subckt bandgap"),
    ((AMPLIFIER, AMPLIFIER + "\nrkeep tb_offset tb 1k"), "already holds"),
])
def test_a_netlist_without_the_amplifier_line_fails(change, message):
    with pytest.raises(BenchError, match=message):
        startupcheck.offset_netlist(STANDIN.replace(*change))


def test_the_offset_copy_of_the_multiplier(tmp_path):
    assert NETLIST.is_file(), f"no multiplier netlist at {NETLIST} (make {NETLIST.relative_to(ROOT)})"
    original = NETLIST.read_text()
    path = startupcheck.write_offset_netlist(NETLIST, tmp_path)
    copy = path.read_text().splitlines()
    assert NETLIST.read_text() == original
    assert [line for line in copy if line.startswith("VOFFSET")] == ["VOFFSET tb_offset tb {vos}"]
    start = copy.index(".subckt bandgap vdd vss vr vxr vor pbias hold")
    end = copy.index(".ends", start)
    assert "XAMP vdd vss pbias ta tb_offset g1 bandgap_amp" in copy[start:end]
    assert "VOFFSET tb_offset tb {vos}" in copy[start:end]
    assert len(copy) == len(original.splitlines()) + 1


def test_every_case_once_and_the_offset_runs_on_the_copy(tmp_path):
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN)
    found = startupcheck.cases(netlist, LIMITS, tmp_path / "runs", 2.5, bench_text="Title\n.end\n")
    plain, offset = found[:28], found[28:]
    assert len({case.name for case in found}) == len(found) == 36
    assert all(case.offset_mv == 0 and f".include {netlist.resolve()}\n" in case.deck for case in plain)
    cold = [point.name for point in bandgapcheck.cold_corners(LIMITS)]
    assert [(case.point.name, case.offset_mv) for case in offset] == [
        (name, value) for name in cold for value in (2.5, -2.5)]
    copy = (tmp_path / "runs" / startupcheck.COPY).resolve()
    for case in offset:
        assert f".include {copy}\n" in case.deck
        assert f".param vdd={case.point.vdd:g}\n.param vos={case.offset_mv * 1e-3:g}\n" in case.deck


# THE COMMAND ON STAND-IN LOGS
def command(tmp_path, monkeypatch, logs):
    """The command on the stand-in netlist, each run's log from LOGS by run name (a default log for the rest,
    None for no log); nothing is simulated."""
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN)

    def run(decks, root, names, **options):
        found = {}
        for name in decks:
            folder = root / name
            folder.mkdir(parents=True, exist_ok=True)
            if logs.get(name, log()) is not None:
                (folder / "ngspice.log").write_text(logs.get(name, log()))
            found[name] = bench.read_log(folder, names)
        return found

    monkeypatch.setattr(bench, "run", run)
    table = tmp_path / "startup_check.rst"
    status = main(["startup-check", "--netlist", str(netlist), "--offset-mv", "2.5", "--runs", str(tmp_path / "runs"),
                   "--rst", str(table), "--jobs", "2"])
    return status, table.read_text()


def test_the_command_without_a_miss(tmp_path, monkeypatch, capsys):
    status, table = command(tmp_path, monkeypatch, {})
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert len(lines) == 37
    assert lines[-1] == "startup-check: 36 runs, 0 with a miss"
    assert lines[0] == ("k_tt_1.62V_-40C: vcm 0.7500 V, settle 11.00 and 9.00 us, hold falls at 10.00 and 95.00 us "
                        "(ramps of 1 and 100 us)")
    netlist = tmp_path / "standin.spice"
    assert table.splitlines()[0] == (f".. Written by `isoquart startup-check --netlist {netlist} --offset-mv 2.5 --runs "
                                     f"{tmp_path / 'runs'} --rst {tmp_path / 'startup_check.rst'} --jobs 2` from "
                                     f"{netlist}. Do not edit by hand.")
    assert table.count("\n   * - ") == 2 + 36
    assert table.endswith("The longest settling is 11.00 us, after the 1 us ramp at tt_1.62V_-40C.\n")


@pytest.mark.parametrize("logs, missed", [
    ({"k_ss_1.98V_125C": log(settle=(20.01, 9.0))}, "settles 20.01 us after the 1 us ramp"),
    ({"offset_minus_fs_cold_high": log(settle=(9.0, 20.01))}, "settles 20.01 us after the 100 us ramp"),
    ({"k_ss_1.98V_125C": log(vcm=0.29)}, "never rises"),
    ({"k_ss_1.98V_125C": None}, "failed"),
    ({"k_ss_1.98V_125C": log().replace("settle_us = 9.0", "settle_us = nan")}, "failed"),
    ({"k_ss_1.98V_125C": log() + "settle_us = 9.0\n"}, "failed (k_ss_1.98V_125C: 3 figures settle_us"),
    ({"k_ss_1.98V_125C": "vcm_v = 0.75\n"}, "failed"),
])
def test_the_command_with_a_miss(tmp_path, monkeypatch, capsys, logs, missed):
    status, table = command(tmp_path, monkeypatch, logs)
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[-1] == "startup-check: 36 runs, 1 with a miss"
    name = next(iter(logs))
    assert [line for line in lines if missed in line] == [line for line in lines if line.startswith(name + ":")]
    assert "1 settle later than the 20 us" in table


# THE OFFSET AT TT
def test_the_offset_source_in_a_start_up_at_tt(tmp_path):
    # the bench as it is, with the source's voltage read at the end of the first window as well
    assert NETLIST.is_file(), f"no multiplier netlist at {NETLIST} (make {NETLIST.relative_to(ROOT)})"
    offset_mv = -bandgapcheck.tool_offset_mv(LIMITS)
    text = (ROOT / startupcheck.BENCH).read_text()
    probe = ("let offset_source = v(xdut.xbias.xbandgap.tb_offset)[last] - v(xdut.xbias.xbandgap.tb)[last]\n"
             'echo "offset_source_v = $&offset_source"\nlet vcm_final = final\n')
    assert text.count("let vcm_final = final\n") == 1
    copy = startupcheck.write_offset_netlist(NETLIST, tmp_path)
    deck = bench.deck(text.replace("let vcm_final = final\n", probe), copy, TT, params={"vos": offset_mv * 1e-3})
    case = startupcheck.Case("offset_tt", TT, offset_mv, deck)
    [run] = startupcheck.run([case], tmp_path / "runs", progress=False)
    assert not run.error
    assert not run.misses(startupcheck.limit_us(LIMITS))
    assert 0.3 < run.vcm < TT.vdd / 2
    found = bench.read_log(tmp_path / "runs" / "offset_tt", ("offset_source_v",))["offset_source_v"]
    assert found == [pytest.approx(offset_mv * 1e-3, rel=1e-5)]  # the deck gives six digits
