import pytest

from isoquart import bandgap, equations, loop, margincheck, replicacheck, sizes
from isoquart.kit import KitError
from isoquart.replicacheck import Pair, Row
from isoquart.spice import SweepError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
TARGETS = ROOT / "design" / "multiplier.toml"
FITS = ROOT / "design" / "fits"
SIZES = ROOT / "design" / "sizes.toml"
PEAK = ROOT / "design" / "peak_error.toml"
BANDGAP = ROOT / "design" / "bandgap.toml"
POINT = equations.Point("tt", "tt", "typ", 1.8, 27)


# LIMITS
@pytest.mark.parametrize("figure", replicacheck.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_row_just_past_its_limit(figure, sign):
    limit = replicacheck.LIMITS_PCT[figure]
    inside = Row(POINT, 0.8, figure, 1 + sign * (limit - 0.01) / 100, 1.0)
    past = Row(POINT, 0.8, figure, 1 + sign * (limit + 0.01) / 100, 1.0)
    assert not inside.missed and past.missed


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_just_past_its_limits(sign):
    node, k = replicacheck.NODE_LIMIT, replicacheck.K_LIMIT_PCT / 100
    assert not Pair(POINT, 0.0, sign * (node - 1e-5), 0.0, sign * (k - 1e-5)).missed
    assert Pair(POINT, 0.0, sign * (node + 1e-5), 0.0, 0.0).missed
    assert Pair(POINT, 0.0, 0.0, 0.0, sign * (k + 1e-5)).missed


def test_pairs_of_rows_by_hand():
    # rn1 1.0 V over a core node 0.99 V, replica K 0.202 over a core K 0.200 (+1 %)
    values = {"replica_n1": (1.0, 1.0), "core_lowest_node": (0.99, 0.995), "k_replica": (0.202, 0.2),
              "k_core": (0.2, 0.2), "loop_slope": (0.1, 0.1), "vcl": (0.7, 0.7)}
    rows = [Row(POINT, 0.8, name, *pair) for name, pair in values.items()]
    (pair,) = replicacheck.pairs(rows)
    assert pair.node_tool == pytest.approx(0.01) and pair.node_sim == pytest.approx(0.005)
    assert pair.k_tool == pytest.approx(0.01) and pair.k_sim == pytest.approx(0.0)
    assert pair.missed


# READING A RUN
def _log(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


LOG = {"replica_output": 0.008, "replica_rise": 0.0012, "rn1": 0.70, "vcl": 0.64, "n1_1": 0.69, "n2_1": 1.3,
       "n3_1": 0.98, "n4_1": 0.98, "core_output1": 0.0081, "core_output2": -0.0079, "core_output3": -0.0079,
       "core_output4": 0.0081}


def test_measured_by_hand(tmp_path):
    (tmp_path / "ngspice.log").write_text(_log(LOG))
    found = replicacheck.measured(tmp_path, 0.2, 0.2, step=0.005)
    # K = (8.1 + 7.9 + 7.9 + 8.1) mV / (4 x 0.04) = 0.2; the slope 1.2 mV over 10 mV
    assert found["k_core"] == pytest.approx(0.2) and found["k_replica"] == pytest.approx(0.2)
    assert found["loop_slope"] == pytest.approx(0.12) and found["core_lowest_node"] == 0.69
    assert found["replica_n1"] == 0.70 and found["vcl"] == 0.64


def test_measured_refuses_a_missing_log(tmp_path):
    with pytest.raises(SweepError, match="can't read"):
        replicacheck.measured(tmp_path, 0.2, 0.2)


@pytest.mark.parametrize("name", ["rn1", "core_output3", "replica_rise"])
def test_measured_refuses_a_missing_line(tmp_path, name):
    (tmp_path / "ngspice.log").write_text(_log({key: value for key, value in LOG.items() if key != name}))
    with pytest.raises(SweepError, match=f"no {name}"):
        replicacheck.measured(tmp_path, 0.2, 0.2)


def test_measured_refuses_a_garbled_line(tmp_path):
    (tmp_path / "ngspice.log").write_text(_log({**LOG, "vcl": "0.64x"}))
    with pytest.raises(SweepError, match="no vcl"):
        replicacheck.measured(tmp_path, 0.2, 0.2)


def test_deck_draws_the_clamp_leg(tmp_path):
    device = sizes.load(SIZES)["output_combiner"].device
    clamp = replicacheck.Clamp(5e-7, "res_high_po_0p69", 57.0, 10, device, 16)
    deck = replicacheck.deck("sky130A", POINT, tmp_path / "core.spice", tmp_path / "replica.spice", 0.75, 0.2, 0.2,
                             clamp)
    assert deck.startswith("* replica against core at tt\n")
    assert deck.count("sky130_fd_pr__res_high_po_0p69 L=57 ") == 10
    assert "xdiode d d 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=3.67 " in deck and "mult=16 m=16" in deck
    assert deck.count(" replica\n") == 3 and deck.count(" multiplier_core\n") == 4


def test_deck_of_unknown_kit(tmp_path):
    device = sizes.load(SIZES)["output_combiner"].device
    with pytest.raises(KitError, match="nokit"):
        replicacheck.deck("nokit", POINT, tmp_path / "core.spice", tmp_path / "replica.spice", 0.75, 0.2, 0.2,
                          replicacheck.Clamp(5e-7, "res_high_po_0p69", 57.0, 10, device, 16))


# THE REPLICA AGAINST THE CORE AT THE THREE WEAKEST POINTS
@pytest.fixture(scope="module")
def rows(netlists, tmp_path_factory):
    design, targets = sizes.load(SIZES), equations.targets(TARGETS)
    derate = equations.peak_error(PEAK)
    cores = [equations.build(design, point, FITS, targets, derate=derate) for point in equations.grid(LIMITS)]
    points = [core.point for *_, core in margincheck.weakest(cores, design.replica.n)]
    found = replicacheck.run(design, points, FITS, targets, netlists / "multiplier_core.spice",
                             netlists / "replica.spice", loop.references(TARGETS), bandgap.design(BANDGAP),
                             tmp_path_factory.mktemp("replica"), jobs=2, derate=derate)
    for row in found:
        print(f"{row.point.name} {row.figure}: tool {row.tool:.5g}, ngspice {row.sim:.5g}, {row.error_pct:+.2f} %")
    return found


@pytest.mark.parametrize("figure", replicacheck.FIGURES)
def test_against_ngspice(rows, figure):
    found = [row for row in rows if row.figure == figure]
    assert len(found) == 3
    assert not any(row.missed for row in found), [(row.point.name, round(row.error_pct, 2)) for row in found]


def test_replica_stands_for_the_core(rows):
    found = replicacheck.pairs(rows)
    assert len(found) == 3
    assert not any(pair.missed for pair in found), found
