import dataclasses
import subprocess
import sys

import pytest

from isoquart import equations, margins, size, sizes
from isoquart.size import Candidate, Part, SearchError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
TARGETS = ROOT / "design" / "multiplier.toml"
FITS = ROOT / "design" / "fits"
TABLES = ROOT / "build" / "tables"
PEAK = ROOT / "design" / "peak_error.toml"
TEXT = TARGETS.read_text()


def _margins(value, name=None):
    """Every margin at VALUE, or only NAME at VALUE with the others well clear."""
    return {kind: (value if name in (None, kind) else 1.0) for kind in margins.NAMES}


def _candidate(k=0.5):
    first = Part("nfet_01v8", 1.0, 2.0, 2, "res_high_po_2p85", 15.19, 4)
    second = Part("nfet_01v8", 2.0, 0.5, 2, "res_high_po_2p85", 16.28, 2)
    return Candidate(k, first, second)


# SCORE: A CANDIDATE JUST PAST EACH MARGIN IS REJECTED
@pytest.mark.parametrize("name", margins.NAMES)
def test_just_past_each_margin(name):
    holding, missing = _candidate(0.50), _candidate(0.60)
    inside = {"a": _margins(0.1001, name)}
    outside = {"a": _margins(0.0999, name)}
    # the higher K loses when it misses the required margin by a hair
    assert size.score(holding, inside, 0.1)[0] == 1 and size.score(missing, outside, 0.1)[0] == 0
    assert size.score(holding, inside, 0.1) > size.score(missing, outside, 0.1)


def test_larger_k_wins_among_holding_candidates():
    low, high = _candidate(0.50), _candidate(0.51)
    evaluation = {"a": _margins(0.2)}
    assert size.score(high, evaluation, 0.1) > size.score(low, {"a": _margins(0.5)}, 0.1)


# WORST POINT AND BEST CANDIDATE IN BOTH ORDERS
def test_worst_point_in_both_orders():
    first = {"p1": _margins(0.3, "offset"), "p2": _margins(0.2, "supply")}
    second = {"p2": _margins(0.2, "supply"), "p1": _margins(0.3, "offset")}
    assert size.worst(first)[1:] == ("supply", "p2") and size.worst(second)[1:] == ("supply", "p2")
    kinds = size.smallest_by_kind(second)
    assert kinds["offset"] == (0.3, "p1") and kinds["supply"] == (0.2, "p2")


def test_best_candidate_in_both_orders():
    search = size.Search.__new__(size.Search)
    search.required = 0.1
    better, worse = _candidate(0.52), _candidate(0.55)
    found = {better: {"a": _margins(0.15)}, worse: {"a": _margins(0.05)}}
    assert search._best(found) == better
    assert search._best(dict(reversed(list(found.items())))) == better


def test_soft_smallest_is_under_the_smallest():
    evaluation = {"a": _margins(0.12, "offset"), "b": _margins(0.3)}
    assert size.soft_smallest(evaluation) < 0.12
    assert size.soft_smallest(evaluation) > 0.12 - 0.02 * 3


# SPACE
@pytest.mark.parametrize("old, new, message", [
    ("k_low = 0.30", "k_low = -1", "k_low: expected a positive number"),
    ("k_start = 0.50", "k_start = 2.0", "k_start 2 is outside"),
    ('models = ["nfet_01v8", "nfet_01v8_lvt"]', 'models = ["nfet_nokit"]', "expected a list of"),
    ("lengths = [0.5, 4.0]", "lengths = [4.0, 0.5]", "least, greatest"),
    ('kit = "sky130A"', 'kit = "nokit"', "nokit"),
    ("step = 1.5 ", "step = 1.01 ", "not above the last step"),
])
def test_bad_space(tmp_path, old, new, message):
    assert old in TEXT
    path = tmp_path / "multiplier.toml"
    path.write_text(TEXT.replace(old, new, 1))
    with pytest.raises(SearchError, match=message):
        size.space(path)


def test_no_search_table(tmp_path):
    path = tmp_path / "multiplier.toml"
    path.write_text(TEXT.split("# SEARCH")[0])
    with pytest.raises(SearchError, match=r"no \[search\] table"):
        size.space(path)


def test_garbled_targets(tmp_path):
    path = tmp_path / "multiplier.toml"
    path.write_text(TEXT[: len(TEXT) // 2] + "\n[[[")
    with pytest.raises(equations.DesignError, match="not valid TOML"):
        size.space(path)
    assert subprocess.run([sys.executable, "-m", "isoquart.cli", "size", "--targets", str(path)],
                          capture_output=True, text=True).returncode == 2


# PARTS AND MOVES
def test_load_length_gives_the_resistance():
    loads = size.Loads(FITS)
    length = loads.length("res_high_po_2p85", 4, 7500.0)
    found = size.Part("nfet_01v8", 1, 1, 2, "res_high_po_2p85", length, 4)
    assert loads.resistance(found) == pytest.approx(7500.0, rel=2e-3)


def test_moves_stay_in_the_space():
    space = size.space(TARGETS)
    loads = size.Loads(FITS)
    found = size.moves(_candidate(), 1.5, space, loads)
    assert found and all(size.valid(c.first, space) and size.valid(c.second, space) for c in found)
    assert all(c.first.fingers % space.replica_n == 0 and c.second.fingers % space.replica_n == 0 for c in found)
    assert {c.k for c in found} == {0.49, 0.5, 0.51}


def test_design_has_the_exact_replica():
    space = size.space(TARGETS)
    found = size.design(_candidate(), space)
    assert found.replica == sizes.fraction(found.cells, space.replica_n)
    assert found.replica.input_device.fingers == 1 and found.replica.output_load.segments == 4


# A SMALL SEARCH
def _small(tmp_path, **changes):
    """A search space of one model, fixed lengths and K, so that a search takes seconds."""
    text = TEXT.replace('models = ["nfet_01v8", "nfet_01v8_lvt"]', 'models = ["nfet_01v8"]')
    text = text.replace("k_low = 0.30", "k_low = 0.50").replace("k_high = 1.20", "k_high = 0.50")
    text = text.replace("step = 1.5 ", "step = 1.04 ")
    for key, value in changes.items():
        text = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line for line in text.splitlines())
    path = tmp_path / "multiplier.toml"
    path.write_text(text + "\n")
    space = size.space(path)
    start = {key: levels[:1] for key, levels in space.start.items()}
    return dataclasses.replace(space, start=start), equations.targets(path)


def _search(space, targets, jobs=1):
    with size.Search(space, targets, FITS, TABLES, equations.peak_error(PEAK), LIMITS, jobs=jobs) as search:
        best, evaluation = search.run()
    return best, evaluation


def test_budget_that_no_size_meets(tmp_path):
    space, targets = _small(tmp_path, supply_budget=100)
    best, evaluation = _search(space, targets)
    with pytest.raises(SearchError, match=r"no size in the search space holds every margin by 10 %.*supply"):
        size.result(space, best, evaluation, targets.margin)


def test_same_inputs_same_sizes(tmp_path):
    space, targets = _small(tmp_path, margin=0.01, offset_budget=100, linearity_budget=100)
    first = _search(space, targets, jobs=1)
    second = _search(space, targets, jobs=2)
    assert first[0] == second[0]
    texts = [sizes.text(size.result(space, best, evaluation, targets.margin), "a test") for best, evaluation in
             (first, second)]
    assert texts[0] == texts[1]
    assert sizes.parse(texts[0]).replica.n == space.replica_n
