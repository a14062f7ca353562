"""The multiplier's start-up at every K point, and at the cold corners with the bandgap amplifier's offset."""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import bandgapcheck, bench, equations
from .bench import BenchError
from .spice import SweepError

BENCH = "benches/startup.sp"
NAMES = ("vcm_v", "hold_release_us", "settle_us")
RAMPS_US = (1, 100)
ROW = "startup"
K_ROW = "k_floor"
RISEN_V = 0.3  # V, the final vcm under which the bench reads vcm as never risen

# THE OFFSET SOURCE
BANDGAP = "bandgap"
CORE = "bandgap_core"
AMPLIFIER = "bandgap_amp"
INPUT_PIN = 4  # tb among the pins vdd vss vg ta tb of both the core and the amplifier
OFFSET_NET = "tb_offset"
OFFSET_SOURCE = "VOFFSET"
COPY = "multiplier_offset.spice"


def _row(limits_path, name):
    data = equations._toml(limits_path, "the specification")
    rows = [row for row in data.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise BenchError(f"{limits_path}: {len(rows)} rows {name}, one is needed")
    return rows[0]


def limit_us(limits_path):
    """The startup row's longest settling time."""
    limit = _row(limits_path, ROW).get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0:
        raise BenchError(f"{limits_path}: row {ROW} has no positive number max")
    return float(limit)


def k_points(limits_path):
    """Every corner of the K floor row at every supply and temperature of its at, each point once."""
    row = _row(limits_path, K_ROW)
    names, at = row.get("corners"), row.get("at")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise BenchError(f"{limits_path}: row {K_ROW} names no corners")
    if not isinstance(at, dict) or not all(isinstance(at.get(key), list) and at[key] for key in ("vdd", "temp")):
        raise BenchError(f"{limits_path}: row {K_ROW} has no at with lists of vdd and temp")
    known = {corner.name: corner for corner in equations.corners(limits_path)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"{limits_path}: row {K_ROW} names the unknown corner {unknown[0]!r}")
    return equations.distinct(equations.at(known[name], float(vdd), float(temp))
                              for name, vdd, temp in itertools.product(names, at["vdd"], at["temp"]))


def _logical(lines):
    """The physical lines grouped into SPICE lines, each with its continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _model(words):
    """The subcircuit of an instance line's WORDS: its last word that sets no parameter."""
    return next((word for word in reversed(words[1:]) if "=" not in word), None)


def _nodes(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def offset_netlist(text):
    """The netlist TEXT with a source of {vos} placed between the bandgap core's tb and the amplifier's input.

    Only the amplifier's instance line inside .subckt bandgap changes, and the source's line follows it. The
    source's positive node is the amplifier's input, as in bench.OFFSET_INSTANCE.
    """
    groups = _logical(text.splitlines())
    starts = [i for i, group in enumerate(groups) if group[0].lower().split()[:2] == [".subckt", BANDGAP]]
    if len(starts) != 1:
        raise BenchError(f"the netlist has {len(starts)} .subckt {BANDGAP}, one is needed")
    end = next((i for i in range(starts[0], len(groups)) if groups[i][0].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError(f"the netlist's .subckt {BANDGAP} has no .ends")
    inside = range(starts[0] + 1, end)
    words = {i: " ".join(line.lstrip("+") for line in groups[i]).split() for i in inside}
    instances = {i: found for i, found in words.items() if found and found[0][:1].upper() == "X"}
    amplifiers = [i for i, found in instances.items() if (_model(found) or "").lower() == AMPLIFIER]
    cores = [i for i, found in instances.items() if (_model(found) or "").lower() == CORE]
    if len(amplifiers) != 1:
        raise BenchError(f"the netlist's .subckt {BANDGAP} has {len(amplifiers)} instances of {AMPLIFIER}, "
                         "one is needed")
    if len(cores) != 1:
        raise BenchError(f"the netlist's .subckt {BANDGAP} has {len(cores)} instances of {CORE}, one is needed")
    amplifier = words[amplifiers[0]]
    nodes, core_nodes = _nodes(amplifier), _nodes(words[cores[0]])
    if len(nodes) <= INPUT_PIN or len(core_nodes) <= INPUT_PIN:
        raise BenchError(f"the {AMPLIFIER} or {CORE} instance has too few pins for tb")
    tb = nodes[INPUT_PIN]
    if core_nodes[INPUT_PIN] != tb:
        raise BenchError(f"the {AMPLIFIER} input {tb!r} is not the {CORE}'s tb {core_nodes[INPUT_PIN]!r}")
    taken = {word.lower() for found in words.values() for word in found}
    if OFFSET_NET.lower() in taken or OFFSET_SOURCE.lower() in taken:
        raise BenchError(f"the netlist's .subckt {BANDGAP} already holds {OFFSET_NET} or {OFFSET_SOURCE}")
    pin = 1 + INPUT_PIN
    changed = amplifier[:pin] + [OFFSET_NET] + amplifier[pin + 1:]
    groups[amplifiers[0]] = [" ".join(changed), f"{OFFSET_SOURCE} {OFFSET_NET} {tb} {{vos}}"]
    return "\n".join(line for group in groups for line in group) + "\n"


def write_offset_netlist(netlist, folder):
    """The offset copy of NETLIST, written into FOLDER; the committed cells are never touched."""
    path = Path(folder) / COPY
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(offset_netlist(Path(netlist).read_text()))
    return path


# RUNS
@dataclass(frozen=True)
class Case:
    name: str
    point: equations.Point
    offset_mv: float
    deck: str


@dataclass(frozen=True)
class Run:
    name: str
    point: equations.Point
    offset_mv: float
    vcm: float = float("nan")
    settle_us: tuple = ()         # one per ramp of RAMPS_US
    release_us: tuple = ()        # hold's fall from the ramp's start, one per ramp
    error: str = ""

    def misses(self, limit):
        if self.error:
            return [f"failed ({self.error})"]
        found = [f"settles {settle:.2f} us after the {ramp} us ramp, past {limit:g} us"
                 for ramp, settle in zip(RAMPS_US, self.settle_us) if settle > limit]
        if not self.vcm >= RISEN_V:
            found.append(f"vcm ends at {self.vcm:.4f} V and never rises")
        return found


def cases(netlist, limits_path, root, offset_mv, bench_text=None, kit="sky130A"):
    """Every K point on NETLIST, then the cold corners with OFFSET_MV in both signs on its copy in ROOT."""
    text = bench_text if bench_text is not None else Path(BENCH).read_text()
    found = [Case(f"k_{point.name}", point, 0.0, bench.deck(text, netlist, point, kit))
             for point in k_points(limits_path)]
    copy = write_offset_netlist(netlist, root)
    for point in bandgapcheck.cold_corners(limits_path):
        for sign, value in (("plus", offset_mv), ("minus", -offset_mv)):
            found.append(Case(f"offset_{sign}_{point.name}", point, value,
                              bench.deck(text, copy, point, kit, params={"vos": value * 1e-3})))
    return found


def read(case, values):
    """The run of CASE from the figures of its log, with one settling time and one hold release per ramp."""
    for name, count in (("vcm_v", 1), ("settle_us", len(RAMPS_US)), ("hold_release_us", len(RAMPS_US))):
        if len(values.get(name, ())) != count:
            raise BenchError(f"{case.name}: {len(values.get(name, ()))} figures {name}, {count} expected")
    return Run(case.name, case.point, case.offset_mv, values["vcm_v"][0], tuple(values["settle_us"]),
               tuple(values["hold_release_us"]))


def _one(case, root):
    try:
        values = bench.run({case.name: case.deck}, root, NAMES, progress=False)[case.name]
        return read(case, values)
    except SweepError as error:
        return Run(case.name, case.point, case.offset_mv, error=str(error))


def run(found, root, jobs=1, progress=True):
    """Each case of FOUND, JOBS at a time; a case that fails or can't be read is a run with its error."""
    runs, done = {}, 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_one, case, root): case.name for case in found}
        for future in as_completed(futures):
            runs[futures[future]] = future.result()
            done += 1
            if progress:
                print(f"startup-check: {done}/{len(found)} runs", file=sys.stderr, flush=True)
    return [runs[case.name] for case in found]


def slowest(runs):
    """The run with the longest settling time, of the runs that ran; None when none did."""
    ran = [run for run in runs if not run.error]
    return max(ran, key=lambda run: max(run.settle_us), default=None)


def line(run, limit):
    """One line of a run for the terminal."""
    if run.error:
        return f"{run.name}: failed ({run.error})"
    settle = " and ".join(f"{value:.2f}" for value in run.settle_us)
    release = " and ".join(f"{value:.2f}" for value in run.release_us)
    text = (f"{run.name}: vcm {run.vcm:.4f} V, settle {settle} us, hold falls at {release} us "
            f"(ramps of {' and '.join(str(ramp) for ramp in RAMPS_US)} us)")
    misses = run.misses(limit)
    return text + (f"; miss: {'; '.join(misses)}" if misses else "")


# TABLES
HEADER = ["point", "vcm (V)", "settle, 1 us ramp (us)", "hold falls, 1 us ramp (us)",
          "settle, 100 us ramp (us)", "hold falls, 100 us ramp (us)", "miss"]


def _table(caption, runs, limit, offset=False):
    columns = HEADER[:1] + (["offset (mV)"] if offset else []) + HEADER[1:]
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    lines += [f"   {'*' if i == 0 else ' '} - {column}" for i, column in enumerate(columns)]
    for run in runs:
        cells = [run.point.name] + ([f"{run.offset_mv:+.3f}"] if offset else [])
        if run.error:
            cells += ["failed"] * (len(HEADER) - 2) + [run.error]
        else:
            cells += [f"{run.vcm:.4f}", f"{run.settle_us[0]:.2f}", f"{run.release_us[0]:.2f}",
                      f"{run.settle_us[1]:.2f}", f"{run.release_us[1]:.2f}", "; ".join(run.misses(limit)) or "none"]
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)]
    return lines + [""]


def _where(run):
    return run.point.name + (f" with {run.offset_mv:+.3f} mV" if run.offset_mv else "")


def rst(command, netlist, runs, offset_mv, limit):
    plain = [run for run in runs if not run.offset_mv]
    offset = [run for run in runs if run.offset_mv]
    lines = [f".. Written by `{command}` from {netlist}. Do not edit by hand.", ""]
    lines += _table(f"Start-up of the multiplier at every K point, {BENCH}, schematic", plain, limit)
    lines += _table(f"Start-up at the cold corners with {offset_mv:.3f} mV of bandgap amplifier offset in both "
                    f"signs, {BENCH}, schematic", offset, limit, offset=True)
    missed = [run for run in runs if run.misses(limit)]
    worst = slowest(runs)
    lines.append(f"The hold columns give the time at which the bandgap's hold falls, counted from the start of "
                 f"the ramp, and the settle columns count from the end of the ramp. Of {len(runs)} runs, "
                 f"{len(missed)} settle later than the {limit:g} us of the {ROW} row, fail or leave vcm under "
                 f"{RISEN_V:g} V." + (f" The longest settling is {max(worst.settle_us):.2f} us, after the "
                                      f"{RAMPS_US[worst.settle_us.index(max(worst.settle_us))]} us ramp at "
                                      f"{_where(worst)}." if worst else ""))
    return "\n".join(lines) + "\n"
