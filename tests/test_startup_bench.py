import pytest

from isoquart import bench, equations
from isoquart.bench import BenchError
from isoquart.spice import SweepError

from conftest import CASES, ROOT, row_max

BENCH = ROOT / "benches" / "startup.sp"
STANDIN = CASES / "startup_standin.spice"
NETLIST = ROOT / "build" / "netlist" / "multiplier.spice"
NAMES = ("vcm_v", "hold_release_us", "settle_us")
RAMPS_US = (1, 100)
TT = equations.Point("tt", "tt", "typ", 1.8, 27)
STEP_US = 0.06  # a little over the longer ramp's output step


def limit_us():
    return row_max("signoff/multiplier.limits.toml", "startup")


def run(tmp_path, netlist=STANDIN, **params):
    """The bench on NETLIST at 1.8 V, with the stand-in's waveform from PARAMS (in seconds and volts).

    The stand-in holds no kit device, so the deck loads no models, which would take most of each run.
    """
    waveform = dict(vdd=TT.vdd, rise=2e-6, level=0.7, step=10e-6, final=0.8, release=9e-6)
    waveform.update(params)
    title, body = bench.split(BENCH.read_text())
    lines = [title, f".include {netlist}"] + [f".param {name}={value:g}" for name, value in waveform.items()]
    text = "\n".join(lines) + "\n" + body
    values = bench.run({"startup": text}, tmp_path / "runs", NAMES, progress=False)["startup"]
    assert len(values["settle_us"]) == len(values["hold_release_us"]) == len(RAMPS_US)
    return values


# SETTLING OF A KNOWN WAVEFORM
@pytest.mark.parametrize("step_us", [19.85, 20.0])
def test_settling_against_the_step_time(tmp_path, step_us):
    # vcm steps from 0.7 to 0.8 V in 0.1 us and last lies 1 % under 0.8 V at 0.092 us into the step
    values = run(tmp_path, step=step_us * 1e-6)
    expected = step_us + 0.092
    for settle in values["settle_us"]:
        assert expected - STEP_US <= settle <= expected
        assert (settle > limit_us()) == (step_us >= 20)


def test_final_vcm_and_hold_release_against_hand_values(tmp_path):
    values = run(tmp_path, release=9e-6)
    assert values["vcm_v"] == [pytest.approx(0.8, rel=1e-6)]
    for ramp, release in zip(RAMPS_US, values["hold_release_us"]):
        # hold crosses vdd/2 halfway down its 10 ns fall, and the figure is the first point below
        assert ramp + 9.005 <= release <= ramp + 9.005 + STEP_US


@pytest.mark.parametrize("ratio, settled", [(0.9895, False), (0.9905, True)])
def test_a_late_step_just_past_one_percent_moves_the_settling_to_the_step(tmp_path, ratio, settled):
    # vcm reaches 0.8 V x RATIO 5 us after the ramp and steps to 0.8 V 38 us after it, 2 us before the window ends
    values = run(tmp_path, rise=5e-6, level=0.8 * ratio, step=38e-6)
    for settle in values["settle_us"]:
        if settled:
            assert 5 * 0.99 / ratio - STEP_US <= settle <= 5 * 0.99 / ratio
        else:
            assert 38 - STEP_US <= settle <= 38 + 0.1 * (0.99 - ratio) / (1 - ratio)
        assert (settle > limit_us()) == (not settled)


@pytest.mark.parametrize("final, rises", [(0.0, False), (0.29, False), (0.31, True)])
def test_a_vcm_that_never_rises_fails_the_row(tmp_path, final, rises):
    values = run(tmp_path, level=final, final=final)
    for settle in values["settle_us"]:
        assert (settle > limit_us()) == (not rises)


@pytest.mark.parametrize("release_us, falls", [(39.9, True), (40.1, False)])
def test_a_hold_still_high_at_the_end_of_the_window_fails_the_row(tmp_path, release_us, falls):
    # each window ends 40 us after its ramp
    values = run(tmp_path, release=release_us * 1e-6)
    for ramp, settle, release in zip(RAMPS_US, values["settle_us"], values["hold_release_us"]):
        assert (settle > limit_us()) == (not falls)
        assert release == pytest.approx(ramp + min(release_us + 0.005, 40), abs=STEP_US)


# MISSING AND GARBLED OUTPUT
def test_a_netlist_without_the_hold_probe_fails_the_run(tmp_path):
    netlist = tmp_path / "no_hold.spice"
    netlist.write_text(STANDIN.read_text().replace("vhold hold ", "vhold other "))
    with pytest.raises(SweepError, match="hold"):
        run(tmp_path, netlist)


def test_a_netlist_without_the_multiplier_fails_the_run(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell\n")
    with pytest.raises(SweepError):
        run(tmp_path, netlist)


@pytest.mark.parametrize("log", [
    None,
    "vcm_v = 0.75\nhold_release_us = 11.8\nhold_release_us = 87.2\n",
    "vcm_v = 0.75\nhold_release_us = 11.8\nsettle_us = \nhold_release_us = 87.2\nsettle_us = \n",
    "vcm_v = 0.75\nhold_release_us = 11.8\nsettle_us = 11.1\nhold_release_us = 87.2\nsettle_us = nan\n",
])
def test_a_missing_or_garbled_log_fails(tmp_path, log):
    if log is not None:
        (tmp_path / "ngspice.log").write_text(log)
    with pytest.raises(BenchError):
        bench.read_log(tmp_path, NAMES)


# THE MULTIPLIER AT TT
def test_the_multiplier_starts_at_tt(tmp_path):
    assert NETLIST.is_file(), f"no multiplier netlist at {NETLIST} (make {NETLIST.relative_to(ROOT)})"
    text = bench.deck(BENCH.read_text(), NETLIST, TT)
    values = bench.run({"tt": text}, tmp_path / "runs", NAMES, progress=False)["tt"]
    assert len(values["settle_us"]) == len(RAMPS_US)
    assert max(values["settle_us"]) <= limit_us()
    assert 0.3 < values["vcm_v"][0] < TT.vdd / 2
