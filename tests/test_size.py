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
    first = Part("nfet_01v8", 1.0, 2.0, 4, "res_high_po_2p85", 15.19, 4)
    second = Part("nfet_01v8", 2.0, 0.5, 4, "res_high_po_2p85", 16.28, 2)
    return Candidate(k, first, second)


# SCORE: A CANDIDATE JUST PAST EACH MARGIN IS REJECTED
@pytest.mark.parametrize("name", margins.NAMES)
def test_just_past_each_margin(name):
    holding, missing = _candidate(0.50), _candidate(0.60)
    inside = {"a": _margins(0.1001, name)}
    outside = {"a": _margins(0.0999, name)}
    # the higher K loses when it misses the required margin by a hair; a short offset fraction alone ranks
    # above a short margin of any other kind
    assert size.score(holding, inside, 0.1)[0] == 2
    assert size.score(missing, outside, 0.1)[0] == (1 if name == size.OBJECTIVE else 0)
    assert size.score(holding, inside, 0.1) > size.score(missing, outside, 0.1)


def test_no_other_margin_is_given_up_for_the_fraction():
    fraction_short = {"a": _margins(-5.0, size.OBJECTIVE)}
    other_short = {"a": {**_margins(0.5), "supply": 0.09}}
    first, second = _candidate(0.50), _candidate(0.51)
    assert size.score(first, fraction_short, 0.1) > size.score(second, other_short, 0.1)
    search = size.Search.__new__(size.Search)
    search.required = 0.1
    found = {first: fraction_short, second: other_short}
    assert search._best(found) == first and search._best(dict(reversed(list(found.items())))) == first


@pytest.mark.parametrize("less, more", [(-5.0, -4.0), (-0.5, 0.05)])
def test_the_larger_fraction_wins_in_both_orders(less, more):
    search = size.Search.__new__(size.Search)
    search.required = 0.1
    low, high = _candidate(0.50), _candidate(0.49)
    found = {low: {"a": _margins(less, size.OBJECTIVE)}, high: {"a": _margins(more, size.OBJECTIVE)}}
    assert search._best(found) == high and search._best(dict(reversed(list(found.items())))) == high


def test_result_keeps_a_short_fraction_and_names_it():
    space = size.space(TARGETS)
    candidate = _candidate()
    evaluation = {"p1": _margins(0.3), "p2": {**_margins(0.3), size.OBJECTIVE: -2.0}}
    found = size.result(space, candidate, evaluation, 0.1)
    assert size.short(found, 0.1) == [(size.OBJECTIVE, -2.0, "p2")]
    with pytest.raises(SearchError, match=r"\(supply\) at p2"):
        size.result(space, candidate, {**evaluation, "p2": {**evaluation["p2"], "supply": 0.05}}, 0.1)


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
    ("k_low = 0.05", "k_low = -1", "k_low: expected a positive number"),
    ("k = [0.15, 0.3, 0.5]", "k = [0.15, 0.3, 2.0]", r"start.k: \[0.15, 0.3, 2.0\] is not inside"),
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


@pytest.mark.parametrize("rail, message", [
    ("v = 1.45\ndropout = 0.15", "expected v, dropout and error"),
    ("v = 1.45\ndropout = 0.15\nerror = -0.06", "error: expected a positive number"),
])
def test_bad_rail(tmp_path, rail, message):
    path = tmp_path / "multiplier.toml"
    path.write_text(TEXT.replace("[search.start]", f"[search.rail]\n{rail}\n\n[search.start]"))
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
    # matching area by the step at an equal W / L, and W / L by the step at an equal area
    first = _candidate().first
    area = {(c.first.l, c.first.finger_w) for c in found if c.second == _candidate().second}
    assert (size._snap(first.l * 1.5 ** 0.5), size._snap(first.finger_w * 1.5 ** 0.5)) in area
    assert (size._snap(first.l / 1.5 ** 0.5), size._snap(first.finger_w * 1.5 ** 0.5)) in area


def test_design_has_the_exact_replica():
    space = size.space(TARGETS)
    found = size.design(_candidate(), space)
    assert found.replica == sizes.fraction(found.cells, space.replica_n)
    assert found.replica.input_device.fingers == 4 // space.replica_n
    assert found.replica.output_load.segments == 2 * space.replica_n


# SEARCHES
def _design_candidate():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    parts = []
    for name in ("input_combiner", "output_combiner"):
        device, load = design[name].device, design[name].load
        parts.append(Part(device.model, device.l, device.finger_w, device.fingers, load.model, load.segment_l,
                          load.segments))
    return Candidate(design.k_target, *parts)


def _context(targets):
    return dict(space=size.space(TARGETS), targets=targets, fits=FITS, tables=TABLES,
                derate=equations.peak_error(PEAK), points=equations.grid(LIMITS))


def test_committed_sizes_evaluate_to_their_margins():
    size._start_worker(_context(equations.targets(TARGETS)))
    candidate, evaluation = size.evaluate(_design_candidate())
    found = size.result(size.space(TARGETS), candidate, evaluation, 0.1)
    assert found.margins == sizes.load(ROOT / "design" / "sizes.toml").margins


def test_budget_that_no_size_meets(tmp_path):
    path = tmp_path / "multiplier.toml"
    path.write_text(TEXT.replace("supply_budget = 900", "supply_budget = 100"))
    size._start_worker(_context(equations.targets(path)))
    candidate, evaluation = size.evaluate(_design_candidate())
    with pytest.raises(SearchError, match=r"no size in the search space holds every margin by 10 %: the best "
                                          r"reaches -[0-9.]+ % \(supply\) at ff"):
        size.result(size.space(TARGETS), candidate, evaluation, 0.1)


def _synthetic(candidate, points=None):
    """Margins of a made-up smooth law with its best point inside the space, for the search's logic."""
    import math

    found = {}
    for index, point in enumerate(equations.grid(LIMITS)):
        if points is not None and point.name not in points:
            continue
        shape = (math.log(candidate.first.l / 1.5) ** 2 + math.log(candidate.second.l / 2.2) ** 2
                 + math.log(candidate.first.finger_w / 1.3) ** 2)
        found[point.name] = {"lock": 0.8 - candidate.k - shape - 0.001 * index,
                             "supply": 0.6 - 0.2 * candidate.k - shape, "offset": 0.4 - shape}
    return candidate, found


def _search(monkeypatch, jobs, progress=None):
    monkeypatch.setattr(size, "evaluate", _synthetic)
    space = dataclasses.replace(size.space(TARGETS), models=("nfet_01v8",), step=1.2)
    targets = equations.targets(TARGETS)
    with size.Search(space, targets, FITS, TABLES, 0.0, LIMITS, jobs=jobs, progress=progress) as search:
        return search.run(), space


def test_search_finds_the_largest_k(monkeypatch):
    (best, evaluation), space = _search(monkeypatch, 1)
    # by hand: the lock margin at the last of the 63 points, 0.8 - K - 0.062, holds 10 % up to K of 0.638
    assert best.k == pytest.approx(0.63) and size.worst(evaluation)[0] >= 0.1
    assert best.first.l == pytest.approx(1.5, rel=0.05) and best.second.l == pytest.approx(2.2, rel=0.05)


def test_search_reports_each_refinement(monkeypatch):
    lines = []
    _search(monkeypatch, 1, lines.append)
    # one model pair from each of the three start K values of design/multiplier.toml
    assert lines[0].endswith("points, then 3 refinements with a line each")
    assert [line.split(":")[0] for line in lines[1:]] == ["1/3", "2/3", "3/3"]


def test_same_inputs_same_sizes(monkeypatch):
    (first, evaluation), space = _search(monkeypatch, 1)
    (second, _), _ = _search(monkeypatch, 2)
    assert first == second
    texts = [sizes.text(size.result(space, best, evaluation, 0.1), "a test") for best in (first, second)]
    assert texts[0] == texts[1]
    assert sizes.parse(texts[0]).replica.n == space.replica_n


def test_given_sizes_are_refined_as_one_more_start(monkeypatch):
    lines = []
    monkeypatch.setattr(size, "evaluate", _synthetic)
    space = dataclasses.replace(size.space(TARGETS), models=("nfet_01v8",), step=1.2)
    given = _candidate(0.3)
    with size.Search(space, equations.targets(TARGETS), FITS, TABLES, 0.0, LIMITS, progress=lines.append) as search:
        best, _ = search.run(given)
    assert lines[0].endswith("points, then 4 refinements with a line each")
    assert lines[-1].startswith("4/4: from the given sizes at K 0.3: K ")
    assert best.k == pytest.approx(0.63)


def test_candidate_of_written_sizes_gives_them_back():
    space = size.space(TARGETS)
    written = sizes.load(ROOT / "design" / "sizes.toml")
    again = size.design(size.candidate(written, space), space)
    assert sizes.text(again, "a test") == sizes.text(dataclasses.replace(written, margins=None), "a test")


def test_candidate_outside_the_space_fails():
    written = sizes.load(ROOT / "design" / "sizes.toml")
    space = size.space(TARGETS)
    with pytest.raises(SearchError, match="outside the search space"):
        size.candidate(written, dataclasses.replace(space, replica_n=8))
    with pytest.raises(SearchError, match="K of .* outside the search space"):
        size.candidate(dataclasses.replace(written, k_target=space.k_high + 0.01), space)


def test_no_start_candidate(monkeypatch):
    monkeypatch.setattr(size, "evaluate", _synthetic)
    space = size.space(TARGETS)
    space = dataclasses.replace(space, start=dict(space.start, input_l=(5.0,)))
    with pytest.raises(SearchError, match="no start candidate lies inside the search space"):
        with size.Search(space, equations.targets(TARGETS), FITS, TABLES, 0.0, LIMITS) as search:
            search.run()
