"""isoquart size: a deterministic search of the core's sizes and of the K target over the whole grid."""

import itertools
import math
import multiprocessing
from dataclasses import dataclass, replace

from . import equations, fits, margins, sizes
from .equations import DesignError
from .fits import FitError
from .sizes import SizesError
from .tables import TableError

STEP_END = 1.03   # the refinement ends once its length step is under 3 %
SWEEPS = 200      # improving moves at one step, far more than a search takes
GRID = 0.01       # um, every drawn length and width
SOFTNESS = 0.02   # of the soft smallest margin
OBJECTIVE = "offset_fraction"  # the margin that the search raises last, once every other one holds


class SearchError(ValueError):
    """A search that can't run, or a budget that no size in the space meets."""


# SPACE
@dataclass(frozen=True)
class Space:
    """What the search may choose, hand-written in the [search] table of design/multiplier.toml."""
    kit: str
    load_cap: sizes.Capacitor
    k_low: float
    k_high: float
    k_step: float
    replica_n: int
    models: tuple
    load_models: tuple
    lengths: tuple          # um, least and greatest of both devices
    finger_widths: tuple    # um
    fingers_max: int
    segment_lengths: tuple  # um
    segments_max: int
    step: float             # first length step of the refinement, as a factor
    start: dict             # levels of the fixed start grid
    rail: object = None     # equations.Rail of the input loads, or None where they return to vdd


def _pair(table, key, where):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, float))
                                                               for v in value) or not 0 < value[0] <= value[1]):
        raise SearchError(f"{where}.{key}: expected [least, greatest] of positive numbers, found {value!r}")
    return float(value[0]), float(value[1])


def _positive(table, key, where, whole=False):
    value = table.get(key)
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not value > 0:
        raise SearchError(f"{where}.{key}: expected a positive {'whole ' if whole else ''}number, found {value!r}")
    return value if whole else float(value)


def _names(table, key, known, where):
    value = table.get(key)
    if not isinstance(value, list) or not value or any(name not in known for name in value):
        raise SearchError(f"{where}.{key}: expected a list of {', '.join(known)}, found {value!r}")
    return tuple(value)


def space(path):
    """The search space of design/multiplier.toml."""
    data = equations._toml(path, "the targets")
    where = f"{path}: search"
    table = data.get("search")
    if not isinstance(table, dict):
        raise SearchError(f"{path}: no [search] table")
    kit = data.get("kit")
    if kit not in sizes.KITS:
        raise SearchError(f"{path}: kit {kit!r} is not on this machine (known: {', '.join(sizes.KITS)})")
    cap = data.get("load_cap")
    if not isinstance(cap, dict):
        raise SearchError(f"{path}: no [load_cap] table")
    try:
        load_cap = sizes._capacitor(cap, "load_cap")
    except SizesError as error:
        raise SearchError(f"{path}: {error}") from None
    start = table.get("start")
    if not isinstance(start, dict):
        raise SearchError(f"{where}: no [search.start] table")
    levels = {}
    for key in ("k", "input_l", "input_w", "output_l", "output_w", "input_r", "output_r"):
        value = start.get(key)
        if not isinstance(value, list) or not value or any(isinstance(v, bool) or not isinstance(v, (int, float))
                                                           or v <= 0 for v in value):
            raise SearchError(f"{where}.start.{key}: expected a list of positive numbers, found {value!r}")
        levels[key] = tuple(float(v) for v in value)
    found = Space(kit, load_cap, _positive(table, "k_low", where), _positive(table, "k_high", where),
                  _positive(table, "k_step", where),
                  _positive(table, "replica_n", where, whole=True),
                  _names(table, "models", ("nfet_01v8", "nfet_01v8_lvt"), where),
                  _names(table, "load_models", tuple(sizes.LOAD_MODELS), where),
                  _pair(table, "lengths", where), _pair(table, "finger_widths", where),
                  _positive(table, "fingers_max", where, whole=True), _pair(table, "segment_lengths", where),
                  _positive(table, "segments_max", where, whole=True), _positive(table, "step", where), levels)
    rail = table.get("rail")
    if rail is not None:
        if not isinstance(rail, dict) or set(rail) != {"v", "dropout", "error"}:
            raise SearchError(f"{where}.rail: expected v, dropout and error in V, found {rail!r}")
        found = replace(found, rail=equations.Rail(_positive(rail, "v", where + ".rail"),
                                                   _positive(rail, "dropout", where + ".rail"),
                                                   _positive(rail, "error", where + ".rail")))
    if not all(found.k_low <= k <= found.k_high for k in levels["k"]):
        raise SearchError(f"{where}.start.k: {list(levels['k'])} is not inside k_low to k_high")
    if found.step <= STEP_END:
        raise SearchError(f"{where}.step: {found.step:g} is not above the last step of {STEP_END:g}")
    if found.fingers_max < found.replica_n:
        raise SearchError(f"{where}: fingers_max {found.fingers_max} is under the replica's n")
    return found


# CANDIDATES
@dataclass(frozen=True, order=True)
class Part:
    """One combiner: its device and its load string."""
    model: str
    l: float
    finger_w: float
    fingers: int
    load_model: str
    segment_l: float
    segments: int


@dataclass(frozen=True, order=True)
class Candidate:
    k: float
    first: Part   # input combiners
    second: Part  # output combiners


def _snap(value):
    return round(round(value / GRID) * GRID, 6)


class Loads:
    """Load strings of a given resistance at tt and 27 C, from the poly resistor fit."""

    def __init__(self, fit_folder):
        table = fits.load(fit_folder, "res_high_po")
        self.entry = table.entry(corner="typ", temp=27)
        self.heads = table["heads"]

    def segment(self, model, segment_l):
        w, e = sizes.LOAD_MODELS[model], self.entry
        return e["rsh"] * (segment_l + e["dl"]) / (w + e["dw"]) + self.heads * e["rhead"] / (w + e["dw_head"])

    def resistance(self, part):
        return part.segments * self.segment(part.load_model, part.segment_l)

    def length(self, model, segments, resistance):
        """The segment length that gives RESISTANCE in SEGMENTS segments, on the drawing grid."""
        w, e = sizes.LOAD_MODELS[model], self.entry
        body = resistance / segments - self.heads * e["rhead"] / (w + e["dw_head"])
        return _snap(body * (w + e["dw"]) / e["rsh"] - e["dl"])


def valid(part, space):
    low, high = space.lengths
    narrow, wide = space.finger_widths
    short, long = space.segment_lengths
    return (part.model in space.models and low - 1e-9 <= part.l <= high + 1e-9
            and narrow - 1e-9 <= part.finger_w <= wide + 1e-9
            and space.replica_n <= part.fingers <= space.fingers_max and part.fingers % space.replica_n == 0
            and part.load_model in space.load_models and short - 1e-9 <= part.segment_l <= long + 1e-9
            and 1 <= part.segments <= space.segments_max)


def part(model, l, w, resistance, space, loads, load_model):
    """A part of total width W and load RESISTANCE: the fewest fingers and segments that fit the space."""
    fingers = space.replica_n
    while _snap(w / fingers) > space.finger_widths[1] and fingers + space.replica_n <= space.fingers_max:
        fingers += space.replica_n
    segments = 1
    while (loads.length(load_model, segments, resistance) > space.segment_lengths[1]
           and segments < space.segments_max):
        segments += 1
    return Part(model, _snap(l), _snap(w / fingers), fingers, load_model,
                loads.length(load_model, segments, resistance), segments)


def design(candidate, space):
    """The sizes of CANDIDATE, with its replica."""
    cells = {}
    for name, chosen in (("input_combiner", candidate.first), ("output_combiner", candidate.second)):
        device = sizes.Device(chosen.model, round(chosen.finger_w * chosen.fingers, 6), chosen.l, chosen.fingers)
        load = sizes.Load(chosen.load_model, sizes.LOAD_MODELS[chosen.load_model], chosen.segment_l, chosen.segments)
        cells[name] = sizes.Combiner(name, device, load)
    return sizes.Sizes(space.kit, candidate.k, cells, space.load_cap, sizes.fraction(cells, space.replica_n))


def candidate(design, space):
    """The candidate of written sizes, or a SearchError where they lie outside SPACE."""
    parts = []
    for name in sizes.CELLS:
        device, load = design[name].device, design[name].load
        parts.append(Part(device.model, device.l, _snap(device.finger_w), device.fingers, load.model,
                          load.segment_l, load.segments))
    found = Candidate(round(design.k_target, 6), *parts)
    for side, chosen in (("input", found.first), ("output", found.second)):
        if not valid(chosen, space):
            raise SearchError(f"the {side} combiner of the start sizes lies outside the search space")
    if not space.k_low - 1e-9 <= found.k <= space.k_high + 1e-9:
        raise SearchError(f"the start sizes' K of {found.k:g}/V lies outside the search space")
    return found


def start_grid(space, loads):
    """The fixed start grid: every model pair at every level of [search.start]."""
    levels = space.start
    middle = space.load_models[len(space.load_models) // 2]
    found = []
    for first_model, second_model in itertools.product(space.models, repeat=2):
        for k, l1, w1, l5, w5, r1, r5 in itertools.product(levels["k"], levels["input_l"], levels["input_w"],
                                                            levels["output_l"], levels["output_w"], levels["input_r"],
                                                            levels["output_r"]):
            candidate = Candidate(k, part(first_model, l1, w1, r1, space, loads, middle),
                                  part(second_model, l5, w5, r5, space, loads, middle))
            if valid(candidate.first, space) and valid(candidate.second, space):
                found.append(candidate)
    if not found:
        raise SearchError("no start candidate lies inside the search space")
    return sorted(set(found))


def moves(candidate, step, space, loads):
    """Every neighbour of CANDIDATE at the length step STEP, in a fixed order, inside the space."""
    found = []
    for k in (candidate.k + space.k_step, candidate.k - space.k_step):
        k = round(k, 6)
        if space.k_low - 1e-9 <= k <= space.k_high + 1e-9:
            found.append(replace(candidate, k=k))
    for side in ("first", "second"):
        chosen = getattr(candidate, side)
        resistance = loads.resistance(chosen)
        width = chosen.finger_w * chosen.fingers
        neighbours = [replace(chosen, l=_snap(chosen.l * step)), replace(chosen, l=_snap(chosen.l / step)),
                      replace(chosen, finger_w=_snap(chosen.finger_w * step)),
                      replace(chosen, finger_w=_snap(chosen.finger_w / step))]
        # matching area at an equal gain factor, and the gain factor at an equal area
        for area, ratio in ((step, 1.0), (1 / step, 1.0), (1.0, step), (1.0, 1 / step)):
            scale = math.sqrt(area)
            neighbours.append(replace(chosen, l=_snap(chosen.l * scale / math.sqrt(ratio)),
                                      finger_w=_snap(chosen.finger_w * scale * math.sqrt(ratio))))
        for fingers in (chosen.fingers + space.replica_n, chosen.fingers - space.replica_n):
            if fingers > 0:
                neighbours.append(replace(chosen, fingers=fingers, finger_w=_snap(width / fingers)))
        neighbours += [replace(chosen, model=model) for model in space.models if model != chosen.model]
        for factor in (step, 1 / step):
            neighbours.append(replace(chosen, segment_l=loads.length(chosen.load_model, chosen.segments,
                                                                     resistance * factor)))
        for segments in (chosen.segments + 1, chosen.segments - 1):
            if segments > 0:
                neighbours.append(replace(chosen, segments=segments,
                                          segment_l=loads.length(chosen.load_model, segments, resistance)))
        for model in space.load_models:
            if model != chosen.load_model:
                neighbours.append(replace(chosen, load_model=model,
                                          segment_l=loads.length(model, chosen.segments, resistance)))
        for neighbour in neighbours:
            if neighbour != chosen and valid(neighbour, space):
                found.append(replace(candidate, **{side: neighbour}))
    unique = []
    for item in found:
        if item not in unique:
            unique.append(item)
    return unique


# EVALUATION
_context = {}


def _start_worker(context):
    _context.update(context)


def evaluate(candidate, points=None):
    """Every margin of CANDIDATE at each grid point (all of them, or those named in POINTS)."""
    space, design_targets = _context["space"], _context["targets"]
    chosen = design(candidate, space)
    found = {}
    for point in _context["points"]:
        if points is not None and point.name not in points:
            continue
        try:
            core = equations.build(chosen, point, _context["fits"], design_targets, _context["tables"],
                                   _context["derate"], space.rail)
            found[point.name] = margins.of(core, space.replica_n)[0]
        except (DesignError, FitError, TableError, SizesError) as error:
            raise SearchError(f"{candidate}: {error}") from None
    return candidate, found


def _evaluate_pair(job):
    return evaluate(*job)


def worst(evaluation):
    """The smallest margin over the points, its name and point; a tie keeps the first point and name."""
    found = None
    for point, values in evaluation.items():
        value, name = margins.smallest(values)
        if found is None or value < found[0]:
            found = (value, name, point)
    if found is None:
        raise SearchError("no point to take the worst margin from")
    return found


def soft_smallest(evaluation, names=None):
    """A smooth lower bound of the smallest margin of NAMES (every margin when None),
    -SOFTNESS ln(sum exp(-margin / SOFTNESS)).

    Where two margins are equal, a move that gains on one and loses less on the other still raises it,
    so the refinement can travel along the ridge where the exact smallest margin has no slope.
    """
    values = [value for point in evaluation.values() for name, value in point.items()
              if value is not None and (names is None or name in names)]
    if not values:
        raise SearchError("no margin to score")
    least = min(values)
    return least - SOFTNESS * math.log(sum(math.exp(-(value - least) / SOFTNESS) for value in values))


def _without_objective(evaluation):
    """EVALUATION with every margin but the offset fraction."""
    return {point: {name: value for name, value in values.items() if name != OBJECTIVE}
            for point, values in evaluation.items()}


def _least(evaluation, names):
    values = [value for point in evaluation.values() for name, value in point.items()
              if value is not None and name in names]
    return min(values) if values else math.inf


def score(candidate, evaluation, required):
    """Larger is better. A candidate that holds every margin by REQUIRED beats every other, then the larger
    K wins, then the larger soft smallest margin. Next come those that hold every margin but the offset
    fraction, by their fraction, so that no other limit is given up for it; below them, the larger soft
    smallest margin of the others."""
    others = tuple(name for name in margins.NAMES if name != OBJECTIVE)
    if worst(evaluation)[0] >= required:
        return (2, candidate.k, soft_smallest(evaluation))
    if _least(evaluation, others) >= required:
        return (1, soft_smallest(evaluation, (OBJECTIVE,)), candidate.k)
    return (0, soft_smallest(evaluation, others), candidate.k)


def smallest_by_kind(evaluation):
    """Each margin's smallest value over the points, with its point; ties keep the first point."""
    found = {}
    for point, values in evaluation.items():
        for name in margins.NAMES:
            value = values.get(name)
            if value is not None and (name not in found or value < found[name][0]):
                found[name] = (value, point)
    return {name: found[name] for name in margins.NAMES if name in found}


class Search:
    """The start grid, then the refinement, on an active set of grid points checked against the whole grid."""

    def __init__(self, space, design_targets, fit_folder, table_folder, derate, limits, jobs=1, progress=None):
        self.space = space
        self.points = equations.grid(limits)
        self.context = dict(space=space, targets=design_targets, fits=fit_folder, tables=table_folder,
                            derate=derate, points=self.points)
        self.required = design_targets.margin
        self.loads = Loads(fit_folder)
        self.jobs = max(1, jobs or 1)
        self.progress = progress or (lambda text: None)
        self.evaluations = 0
        self._pool = None
        self._cache = {}

    def __enter__(self):
        _start_worker(self.context)
        if self.jobs > 1:
            method = "fork" if "fork" in multiprocessing.get_all_start_methods() else "spawn"
            self._pool = multiprocessing.get_context(method).Pool(self.jobs, _start_worker, (self.context,))
        return self

    def __exit__(self, *exc):
        if self._pool:
            self._pool.terminate()
            self._pool.join()

    def _map(self, candidates, points):
        """The margins of each candidate at POINTS (all when None), in grid order; none is worked out twice."""
        names = [point.name for point in self.points if points is None or point.name in points]
        jobs = []
        for candidate in candidates:
            known = self._cache.setdefault(candidate, {})
            missing = [name for name in names if name not in known]
            if missing:
                jobs.append((candidate, missing))
        self.evaluations += len(jobs)
        if self._pool and len(jobs) > 1:
            found = self._pool.map(_evaluate_pair, jobs, chunksize=max(1, len(jobs) // (4 * self.jobs)))
        else:
            found = [_evaluate_pair(job) for job in jobs]
        for candidate, values in found:
            self._cache[candidate].update(values)
        return {candidate: {name: self._cache[candidate][name] for name in names} for candidate in candidates}

    def _active(self, evaluation):
        """The worst point of every margin kind, and the worst point overall."""
        chosen = {point for _, point in smallest_by_kind(evaluation).values()}
        chosen.add(worst(evaluation)[2])
        return chosen

    def _best(self, evaluated):
        return max(evaluated, key=lambda candidate: (score(candidate, evaluated[candidate], self.required),
                                                     candidate))

    def run(self, given=None):
        """The best of the refinements that start from the best start candidate of each model pair at each
        K of the start grid, and from the candidate GIVEN (written sizes) where there is one."""
        start = start_grid(self.space, self.loads)
        active = {point.name for point in self.points
                  if (point.vdd, point.temp) in ((equations.VDDS[0], equations.TEMPS[-1]),
                                                 (equations.VDDS[-1], equations.TEMPS[0]))}
        starts = [(pair, k) for pair in itertools.product(self.space.models, repeat=2) for k in self.space.start["k"]]
        count = len(starts) + (given is not None)
        self.progress(f"start grid: {len(start)} candidates on {len(active)} points, then {count} "
                      f"refinements with a line each")
        evaluated = self._map(start, active)
        found = {}
        for done, (pair, k) in enumerate(starts, 1):
            own = {c: v for c, v in evaluated.items() if (c.first.model, c.second.model, c.k) == (*pair, k)}
            best, full = self.refine(self._best(own), set(active))
            self._report(f"{done}/{count}: {' and '.join(pair)} from K {k:g}", best, full)
            found[best] = full
        if given is not None:
            best, full = self.refine(given, set(active))
            self._report(f"{count}/{count}: from the given sizes at K {given.k:g}", best, full)
            found[best] = full
        best = self._best(found)
        return best, found[best]

    def _report(self, where, best, full):
        others = _without_objective(full)
        self.progress(f"{where}: K {best.k:g}, smallest margin {worst(full)[0]:+.3f} ({worst(full)[1]}), "
                      f"smallest but {OBJECTIVE} {worst(others)[0]:+.3f} ({worst(others)[1]})")

    def refine(self, best, active):
        """The local refinement from BEST: the best move at each length step until none improves, with
        the active set of points grown until it holds the worst point of every margin on the whole grid."""
        active |= self._active(self._map([best], None)[best])
        step = self.space.step
        while True:
            for _ in range(SWEEPS):
                neighbours = self._map([best] + moves(best, step, self.space, self.loads), active)
                chosen = self._best(neighbours)
                if chosen == best:
                    break
                best = chosen
            else:
                raise SearchError(f"the refinement did not settle in {SWEEPS} sweeps at step {step:.3f}")
            full = self._map([best], None)[best]
            missing = self._active(full) - active
            if missing:
                active |= missing
                continue
            if step <= STEP_END:
                return best, full
            step = max(math.sqrt(step), STEP_END)


def result(space, candidate, evaluation, required):
    """The sizes of the chosen candidate, with each margin's smallest value and point, or a SearchError
    where no candidate holds every margin but the offset fraction by REQUIRED. The offset fraction may stay
    short: the sizes then hold the search's best fraction, which the caller reports as a miss."""
    value, name, point = worst(_without_objective(evaluation))
    if value < required:
        raise SearchError(f"no size in the search space holds every margin by {100 * required:g} %: the best "
                          f"reaches {100 * value:+.1f} % ({name}) at {point} with K of {candidate.k:g}/V")
    found = design(candidate, space)
    return replace(found, margins={kind: (round(float(v), 4), p)
                                   for kind, (v, p) in smallest_by_kind(evaluation).items()})


def short(design, required):
    """The margins of DESIGN held by less than REQUIRED, as (name, value, point)."""
    return [(name, value, point) for name, (value, point) in design.margins.items() if value < required]


def rst(design, targets_path, evaluations):
    """The chosen K and each margin's smallest value over the grid, as a reStructuredText list-table."""
    lines = [f".. Written by `isoquart size --rst` from {targets_path}. Do not edit by hand.", "",
             f"The search chose K of {design.k_target:g} per volt after {evaluations} evaluations of a "
             f"candidate at a set of grid points.", "", ".. list-table:: Smallest margin of each kind over the grid",
             "   :header-rows: 1", "", "   * - margin", "     - smallest (%)", "     - at", "     - what it holds"]
    for name, (value, point) in design.margins.items():
        lines += [f"   * - {name}", f"     - {100 * value:+.1f}", f"     - ``{point}``", f"     - {margins.TEXT[name]}"]
    return "\n".join(lines) + "\n"
