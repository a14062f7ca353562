import json
from pathlib import Path

import pytest

from isoquart import fit, fits, kit, spice
from isoquart.fits import FitError
from isoquart.kit import KitError
from isoquart.spice import Sweep, SweepError

TABLE = {
    "device": "nfet_test",
    "kind": "mos",
    "keys": ["process", "temp", "l"],
    "model_file": "sky130A/libs.tech/combined/sky130.lib.spice",
    "entries": [
        {"process": "tt", "temp": 27, "l": 1.0, "vt": 0.6, "fit_error": 0.01},
        {"process": "tt", "temp": 125, "l": 1.0, "vt": 0.52, "fit_error": 0.02},
        {"process": "ss", "temp": 27, "l": 1.0, "vt": 0.66, "fit_error": 0.015},
    ],
}


# KIT
def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.library("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.header("nokit", 27)


def test_sections():
    assert kit.section("ss") == "ss"
    assert kit.section("tt", "high") == "hh"
    assert kit.section("tt", "low", mismatch=True) == "ll_mm"
    with pytest.raises(KitError, match="no section"):
        kit.section("ss", "high")
    with pytest.raises(KitError, match="unknown process"):
        kit.section("xx")
    with pytest.raises(KitError, match="unknown res and cap"):
        kit.section("tt", "nominal")


def test_header_names_library_and_temperature():
    text = kit.header("sky130A", -40, "ff")
    assert text.startswith(".lib ") and " ff\n" in text and ".temp -40" in text


def test_mismatch_header_of_a_process_with_other_res_and_cap():
    plain = kit.corner_header("sky130A", -40, "ff", "low")
    drawn = kit.corner_header("sky130A", -40, "ff", "low", mismatch=True)
    assert plain.count("MC_MM_SWITCH=0") == 1 and "MC_MM_SWITCH=1" not in plain
    assert drawn.count("MC_MM_SWITCH=1") == 1 and "MC_MM_SWITCH=0" not in drawn
    assert drawn.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0") == plain
    assert "parameters_res_low" in drawn and "parameters_fet_ff" in drawn


def test_mismatch_header_of_a_kit_section_is_its_mm_section():
    assert kit.corner_header("sky130A", 27, "tt", "high", mismatch=True).split()[2] == "hh_mm"
    assert kit.corner_header("sky130A", 27, "ss", "typ", mismatch=True).split()[2] == "ss_mm"


# SWEEP OUTPUT
def test_read_table(tmp_path):
    path = tmp_path / "a.data"
    path.write_text(" 0.0  1e-6\n 0.1  2e-6\n")
    assert spice.read_table(path, 2, rows=2) == [[0.0, 1e-6], [0.1, 2e-6]]


@pytest.mark.parametrize("text, message", [
    (" 0.0  1e-6\n 0.1\n", "1 columns"),
    (" 0.0  1e-6\n 0.1  x2\n", "not a number"),
    (" 0.0  1e-6\n", "1 rows, expected 2"),
    ("", "no data"),
    (" 0.0  inf\n 0.1  1\n", "not finite"),
    (" 0.0  nan\n 0.1  1\n", "not finite"),
])
def test_garbled_or_truncated_table(tmp_path, text, message):
    path = tmp_path / "a.data"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        spice.read_table(path, 2, rows=2)


def test_missing_table(tmp_path):
    with pytest.raises(SweepError, match="can't read"):
        spice.read_table(tmp_path / "none.data", 2)


def test_failing_deck(tmp_path):
    deck = "* broken\nr1 a 0 1k\nx1 a b nosuchsubcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SweepError, match="broken_deck failed"):
        spice.run_one(Sweep("broken_deck", deck), tmp_path)


def test_missing_output(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SweepError, match="wrote no out.data"):
        spice.run([Sweep("quiet", deck, ["out.data"])], tmp_path, jobs=1, progress=False)


def test_output_read_back(tmp_path):
    deck = ("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nset wr_singlescale\n"
            "dc v1 0 1 0.5\nwrdata out.data v(b)\n.endc\n.end\n")
    folders = spice.run([Sweep("divider", deck, ["out.data"])], tmp_path, jobs=1, progress=False)
    table = spice.read_table(folders["divider"] / "out.data", 2, rows=3)
    assert [row[1] for row in table] == pytest.approx([0.0, 0.375, 0.75])


def test_sweep_names_unique(tmp_path):
    with pytest.raises(SweepError, match="share a name"):
        spice.run([Sweep("a", "* a\n.end\n"), Sweep("a", "* a\n.end\n")], tmp_path, progress=False)


# PROGRESS
class _Terminal:
    def __init__(self, stream):
        self.stream = stream

    def isatty(self):
        return True

    def __getattr__(self, name):
        return getattr(self.stream, name)


def _progress(monkeypatch, capsys, count):
    monkeypatch.setattr(spice, "run_one", lambda sweep, root: root / sweep.name)
    spice.run([Sweep(f"run{i}", "* a\n.end\n") for i in range(count)], Path("runs"), jobs=2, label="test")
    return capsys.readouterr().err


@pytest.mark.parametrize("count, lines", [(1, 1), (10, 10), (11, 6), (25, 9), (200, 10)])
def test_progress_into_a_log_is_whole_lines(monkeypatch, capsys, count, lines):
    # at most one line in every tenth of the batch, and the last
    err = _progress(monkeypatch, capsys, count)
    assert "\r" not in err and err.endswith(f"test: {count}/{count} runs\n")
    assert len(err.splitlines()) == lines


def test_progress_on_a_terminal_stays_on_one_line(monkeypatch, capsys):
    monkeypatch.setattr(spice.sys, "stderr", _Terminal(spice.sys.stderr))
    err = _progress(monkeypatch, capsys, 25)
    assert err.count("\r") == 25 and err.count("\n") == 1 and err.endswith("test: 25/25 runs\n")


# FIT ERROR LIMIT
def test_error_within_and_just_past_limit():
    assert fits.check_error(0.05, 0.05, "case") == 0.05
    with pytest.raises(FitError, match="past its limit"):
        fits.check_error(0.0501, 0.05, "case")
    with pytest.raises(FitError, match="not a number"):
        fits.check_error(float("nan"), 0.05, "case")


def test_worst_in_both_orders():
    low, high = {"fit_error": 0.01}, {"fit_error": 0.03}
    assert fits.worst([low, high], "fit_error") is high
    assert fits.worst([high, low], "fit_error") is high
    with pytest.raises(FitError):
        fits.worst([], "fit_error")


# TABLES
def test_write_and_read(tmp_path):
    path = fits.write(tmp_path, TABLE)
    first = next(iter(json.loads(path.read_text()).items()))
    assert first == ("written_by", "isoquart fit from sky130A/libs.tech/combined/sky130.lib.spice")
    table = fits.load(tmp_path, "nfet_test")
    assert table.entry(process="tt", temp=125, l=1.0)["vt"] == 0.52


@pytest.mark.parametrize("keys, message", [
    ({"process": "ff", "temp": 27, "l": 1.0}, "no fit at process = ff"),
    ({"process": "ss", "temp": 125, "l": 1.0}, "no fit at temp = 125"),
    ({"process": "tt", "temp": 27, "l": 0.7}, "no fit at l = 0.7"),
    ({"process": "tt", "temp": 27}, "keyed by"),
])
def test_missing_entry_refused(tmp_path, keys, message):
    fits.write(tmp_path, TABLE)
    with pytest.raises(FitError, match=message):
        fits.load(tmp_path, "nfet_test").entry(**keys)


def test_bad_table_files(tmp_path):
    with pytest.raises(FitError, match="can't read"):
        fits.load(tmp_path, "none")
    (tmp_path / "garbled.json").write_text('{"written_by": "isoquart fit", "entries": [')
    with pytest.raises(FitError, match="not valid JSON"):
        fits.load(tmp_path, "garbled")
    (tmp_path / "other.json").write_text(json.dumps({**TABLE, "written_by": "isoquart size"}))
    with pytest.raises(FitError, match="not a table written by"):
        fits.load(tmp_path, "other")
    broken = {**TABLE, "entries": [{"process": "tt", "temp": 27}]}
    (tmp_path / "short.json").write_text(json.dumps({"written_by": "isoquart fit from kit", **broken}))
    with pytest.raises(FitError, match="entry 0 has no l"):
        fits.load(tmp_path, "short")


def test_not_finite_value_refused(tmp_path):
    broken = {**TABLE, "entries": [{"process": "tt", "temp": 27, "l": 1.0, "vt": float("nan")}]}
    with pytest.raises(FitError, match="not finite"):
        fits.write(tmp_path, broken)


# RERUN COMPARISON
def test_compare_finds_a_moved_term(tmp_path):
    fits.write(tmp_path, TABLE)
    committed = fits.load(tmp_path, "nfet_test")
    assert fit.compare(TABLE, committed) == []
    moved = {**TABLE, "entries": [dict(TABLE["entries"][0], vt=0.601)]}
    assert any("vt = 0.601" in line for line in fit.compare(moved, committed))
    drifted = {**TABLE, "mismatch": {"a_vt": 0.0036, "sigma": [0.004, 0.002]}}
    fits.write(tmp_path / "with", drifted)
    with_mismatch = fits.load(tmp_path / "with", "nfet_test")
    assert fit.compare(drifted, with_mismatch) == []
    moved = {**drifted, "mismatch": {"a_vt": 0.0037, "sigma": [0.004, 0.002]}}
    assert any("a_vt = 0.0037" in line for line in fit.compare(moved, with_mismatch))
    moved = {**drifted, "mismatch": {"a_vt": 0.0036, "sigma": [0.004, 0.003]}}
    assert any("sigma: 1 = 0.003" in line for line in fit.compare(moved, with_mismatch))
    assert any("mismatch is not in the committed table" in line for line in fit.compare(drifted, committed))
    missing = {**TABLE, "entries": [dict(TABLE["entries"][0], temp=-40)]}
    with pytest.raises(FitError, match="no fit at temp = -40"):
        fit.compare(missing, committed)


@pytest.mark.parametrize("rerun, committed", [(1302, 1301), (1301, 1302)])
def test_compare_holds_counts_and_seeds_exactly(tmp_path, rerun, committed):
    fits.write(tmp_path, {**TABLE, "mismatch": {"seed": committed, "samples": 100, "a_vt": 0.0036}})
    table = fits.load(tmp_path, "nfet_test")
    same = {**TABLE, "mismatch": {"seed": committed, "samples": 100, "a_vt": 0.0036}}
    assert fit.compare(same, table) == []
    moved = {**TABLE, "mismatch": {"seed": rerun, "samples": 100, "a_vt": 0.0036}}
    assert fit.compare(moved, table) == [f"nfet_test mismatch: seed = {rerun}, committed {committed}"]


def test_unknown_device():
    with pytest.raises(FitError, match="no fitter for nokit_device"):
        fit.plan("sky130A", ["nokit_device"])
    with pytest.raises(KitError, match="nokit"):
        fit.plan("nokit")


def test_seed_fixes_mismatch_draws(tmp_path):
    deck = ("* draws\n.param spread = agauss(0, 1, 1)\nv1 a 0 {spread}\nr1 a 0 1k\n"
            ".control\nop\nprint v(a)\n.endc\n.end\n")
    values = []
    for run, seed in enumerate((11, 11, 12)):
        folder = spice.run_one(Sweep(f"draw{run}", deck, seed=seed), tmp_path)
        log = (folder / "ngspice.log").read_text()
        values.append(next(line for line in log.splitlines() if line.startswith("v(a) = ")))
    assert values[0] == values[1]
    assert values[0] != values[2]


# GENERATED FIT TABLES OF THE DOCUMENTATION
def test_fit_report_in_step_with_tables():
    from pathlib import Path

    from isoquart import fitreport

    root = Path(__file__).resolve().parents[1]
    assert fitreport.report(root / "design" / "fits") == (root / "doc" / "fit_tables.rst").read_text()


def test_printed_values(tmp_path):
    (tmp_path / "ngspice.log").write_text("v(out) = 1.44e+00\nk = nan-ish\nDoing analysis at TEMP = 27\n-1/i(v1) = 7504\n")
    assert spice.printed(tmp_path) == {"v(out)": 1.44, "-1/i(v1)": 7504.0}
    with pytest.raises(SweepError, match="can't read"):
        spice.printed(tmp_path / "none")
