"""The figures of the dc bench (benches/dc.sp) from the table of samples and the traces of vcm and of the
headroom clamp that it writes in its run folder."""

import os
import sys
from pathlib import Path

from . import equations, spice

TABLE = "dc_samples.txt"
COLUMNS = ("sample", "sweep", "vx", "vy", "out", "vcm", "idd")
TRACE = "dc_vcm.txt"
TRACE_COLUMNS = ("time", "v(vcm)", "v(xdut.xbias.xservo.c1)")
POINTS = 21                # steps of each sweep
FULL_SCALE = 0.2           # V, amplitude a of each port
LEVEL_TOLERANCE = 1e-6     # V, of a sampled input against its step
VCM_SHIFT_LIMIT = 1.0      # %, of the settled vcm, beyond which the K point fails
RAMP_US = 1.0              # us, the deck's ramp of vdd from zero
POWER_UP_US = 30.0         # us, the deck's power-up, at whose end the settled vcm is sampled
SETTLE_BAND = 1.0          # %, of the settled vcm, within which vcm must stay once settled

# x swept with y held at +a and at -a, then y swept with x held at +a and at -a
SWEEPS = {1: ("vx", "vy", 1), 2: ("vx", "vy", -1), 3: ("vy", "vx", 1), 4: ("vy", "vx", -1)}
ROWS = 1 + len(SWEEPS) * POINTS


class SampleError(ValueError):
    """A table of samples that is missing, garbled or short, or that gives no figure."""


def read(path):
    """The rows of the table at PATH as dictionaries by column, checked against the bench's sweeps.

    The first row is the zero input and the rest are the sweeps in order, POINTS rows each.
    """
    path = Path(path)
    try:
        table = spice.read_table(path, len(COLUMNS), header=COLUMNS)
    except spice.SweepError as error:
        raise SampleError(str(error)) from None
    rows = [dict(zip(COLUMNS, values)) for values in table]
    if len(rows) != ROWS:
        raise SampleError(f"{path}: {len(rows)} rows, expected {ROWS}")
    for index, row in enumerate(rows):
        where = f"{path}: sample {index}"
        if row["sample"] != index:
            raise SampleError(f"{where} is numbered {row['sample']:g}")
        if row["sweep"] != _sweep(index):
            raise SampleError(f"{where} belongs to sweep {_sweep(index)}, not {row['sweep']:g}")
        for port, level in _levels(index).items():
            if abs(row[port] - level) > LEVEL_TOLERANCE:
                raise SampleError(f"{where} has {port} at {row[port]:.6g} V, expected {level:.6g} V")
    return rows


def read_trace(path):
    """The traces at PATH as their times in s, vcm and the clamp's gate in V, from zero through the power-up."""
    path = Path(path)
    try:
        table = spice.read_table(path, len(TRACE_COLUMNS), header=TRACE_COLUMNS)
    except spice.SweepError as error:
        raise SampleError(str(error)) from None
    times = [row[0] for row in table]
    if times[0] != 0:
        raise SampleError(f"{path}: the trace starts at {times[0]:g} s, not at zero")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SampleError(f"{path}: the trace's times do not rise")
    if times[-1] < _power_up():
        raise SampleError(f"{path}: the trace ends at {times[-1] * 1e6:g} us, before the power-up's "
                          f"{POWER_UP_US:g} us")
    return times, [row[1] for row in table], [row[2] for row in table]


def settling_us(times, values, settled):
    """The time after the ramp from which vcm stays within SETTLE_BAND of SETTLED to the end of the trace.

    The last point outside the band counts, so a vcm that is outside at the end settles at the end of the trace.
    """
    band = SETTLE_BAND / 100 * settled
    last = max((time for time, value in zip(times, values) if abs(value - settled) > band), default=0.0)
    return max(last * 1e6 - RAMP_US, 0.0)


def clamp_gate(times, gates):
    """The highest gate of the clamp's output device from the end of the power-up to the end of the trace."""
    return max(gate for time, gate in zip(times, gates) if time >= _power_up())


def _power_up():
    """The end of the power-up in s, a little early so that the deck's own point at it counts."""
    return POWER_UP_US * 1e-6 * (1 - 1e-9)


def _sweep(index):
    return (index + POINTS - 1) // POINTS


def _levels(index):
    """The input levels of sample INDEX by port."""
    if index == 0:
        return {"vx": 0.0, "vy": 0.0}
    swept, held, sign = SWEEPS[_sweep(index)]
    step = (index - 1) % POINTS
    return {swept: FULL_SCALE * (2 * step / (POINTS - 1) - 1), held: sign * FULL_SCALE}


def measure(rows, trace):
    """The figures of ROWS (see read) and TRACE (see read_trace) by name, and the plain lines that say why a
    figure is withheld.

    Each full-scale sign pair is sampled twice, at the end of an x sweep and of a y sweep, and K takes the
    mean of both. K is withheld where vcm moves more than VCM_SHIFT_LIMIT from its settled value. The
    settling of vcm is taken against the same settled value, through the power-up and the sweeps, and the
    clamp's gate over the sweeps tells whether the headroom clamp acts (it sinks under 1 nA below about 0.2 V).
    """
    zero = rows[0]
    sweeps = {number: rows[1 + (number - 1) * POINTS:1 + number * POINTS] for number in SWEEPS}
    linearity = max(equations.endpoint_linearity([row[SWEEPS[number][0]] for row in sweep],
                                                 [row["out"] for row in sweep], f"sweep {number}")
                    for number, sweep in sweeps.items())

    # the sign pairs from the ends of every sweep
    pairs = {}
    for number, sweep in sweeps.items():
        swept, _, sign = SWEEPS[number]
        for row, level in ((sweep[0], -1), (sweep[-1], 1)):
            pair = (level, sign) if swept == "vx" else (sign, level)
            pairs.setdefault(pair, []).append(row["out"])
    outputs = [sum(pairs[pair]) / len(pairs[pair]) for pair in ((1, 1), (1, -1), (-1, 1), (-1, -1))]
    k = equations.four_point_k(*outputs, FULL_SCALE)
    if k == 0:
        raise SampleError("K is zero, so the offset has no full scale to be held against")

    vcm = zero["vcm"]
    if vcm <= 0:
        raise SampleError(f"the settled vcm is {vcm:g} V")
    shift = max(abs(row["vcm"] - vcm) for sweep in sweeps.values() for row in sweep) / vcm * 100
    figures = {"idd_ua": max(row["idd"] for sweep in sweeps.values() for row in sweep) * 1e6,
               "linearity_pct": linearity, "k_per_v": k, "offset_mv": zero["out"] * 1e3,
               "offset_fraction": zero["out"] / (k * FULL_SCALE ** 2), "vcm_v": vcm, "vcm_shift_pct": shift,
               "vcm_settle_us": settling_us(*trace[:2], vcm), "clamp_gate_v": clamp_gate(trace[0], trace[2])}
    notes = []
    if shift > VCM_SHIFT_LIMIT:
        del figures["k_per_v"]
        notes.append(f"k_per_v withheld: vcm moved {shift:.3g} % from its settled {vcm:.4g} V during the sweeps, "
                     f"more than the {VCM_SHIFT_LIMIT:g} % that a K point allows")
    return figures, notes


def main(argv=None):
    """Print the figures of the run folder given, or else of SIGNOFF_DIR; print none where the table fails."""
    argv = sys.argv[1:] if argv is None else list(argv)
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dcbench: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(read(Path(folder) / TABLE), read_trace(Path(folder) / TRACE))
    except (SampleError, equations.DesignError) as error:
        print(f"dcbench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
