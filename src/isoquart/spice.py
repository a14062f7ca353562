"""Running ngspice decks, one process and one thread each, in their own run folders."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PROGRESS_LINES = 10  # whole lines of progress per batch into a log, besides the last


class SweepError(RuntimeError):
    """A sweep that did not run or whose output can't be read."""


@dataclass
class Sweep:
    name: str                     # also the run folder's name
    deck: str                     # whole deck, title line first
    outputs: list = field(default_factory=list)  # files the deck writes
    seed: int | None = None       # fixed seed of a mismatch sweep


def run_one(sweep, root):
    """Run one sweep in ROOT/NAME and return that folder."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    folder = Path(root) / sweep.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = sweep.deck
    if sweep.seed is not None:
        # ngspice 45 ignores rndseed for the kit's AGAUSS mismatch draws; the seed option fixes them
        title, _, rest = deck.partition("\n")
        deck = f"{title}\n.option seed={sweep.seed}\n{rest}"
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    if result.returncode != 0 or "Error" in log.replace("Error=", ""):
        lines = [line for line in log.splitlines() if "rror" in line][:5]
        raise SweepError(f"sweep {sweep.name} failed (exit {result.returncode}): "
                         + ("; ".join(lines) or result.stderr.strip()[-300:]))
    for output in sweep.outputs:
        if not (folder / output).is_file():
            raise SweepError(f"sweep {sweep.name} wrote no {output}")
    return folder


def run(sweeps, root, jobs=None, progress=True, label="ngspice", whole=False):
    """Run SWEEPS in parallel, JOBS at a time, and return their folders by name; with WHOLE, progress comes in
    whole lines on a terminal as well."""
    jobs = jobs or os.cpu_count() or 1
    names = [sweep.name for sweep in sweeps]
    if len(set(names)) != len(names):
        raise SweepError("two sweeps share a name")
    folders, done = {}, 0
    # a log gets whole lines now and then, since carriage returns run together in it
    terminal = sys.stderr.isatty() and not whole
    every = math.ceil(len(sweeps) / PROGRESS_LINES) or 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, sweep, root): sweep.name for sweep in sweeps}
        for future in as_completed(futures):
            folders[futures[future]] = future.result()
            done += 1
            if progress and terminal:
                print(f"\r{label}: {done}/{len(sweeps)} runs", end="", file=sys.stderr, flush=True)
            elif progress and (done % every == 0 or done == len(sweeps)):
                print(f"{label}: {done}/{len(sweeps)} runs", file=sys.stderr, flush=True)
    if progress and terminal and sweeps:
        print(file=sys.stderr)
    return folders


def read_table(path, columns, rows=None, header=None):
    """The numbers of a wrdata file: every line exactly COLUMNS finite numbers, and ROWS lines if given.

    With HEADER, the first line that is not blank must hold exactly those names, and it is not a row.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: can't read the sweep ({getattr(error, 'strerror', None) or error})") from None
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if header is not None:
            if tuple(line.split()) != tuple(header):
                raise SweepError(f"{path}:{number}: columns {line.split()}, expected {list(header)}")
            header = None
            continue
        words = line.split()
        if len(words) != columns:
            raise SweepError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a value that is not finite")
        table.append(values)
    if header is not None:
        raise SweepError(f"{path}: empty")
    if not table:
        raise SweepError(f"{path}: no data")
    if rows is not None and len(table) != rows:
        raise SweepError(f"{path}: {len(table)} rows, expected {rows} (truncated?)")
    return table


def printed(folder):
    """The `name = value` lines of a run's log, by name; a value that is not a number is left out."""
    path = Path(folder) / "ngspice.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"{path}: can't read the run ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        if equals and len(name.split()) == 1 and rest.split():
            try:
                values[name.strip()] = float(rest.split()[0])
            except ValueError:
                continue
    return values
