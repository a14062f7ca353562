"""Design equations of the parallel-structure multiplier core, from the fitted device terms."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import fits, tables
from .fits import FitError
from .sizes import SizesError
from .tables import TableError

VDDS = (1.62, 1.8, 1.98)
TEMPS = (-40, 27, 125)
VDD_RANGE = (1.62, 1.98)   # V, where the tool is trusted
TEMP_RANGE = (-40.0, 125.0)  # C
PASSIVE_SUFFIX = {"typ": "", "low": "_rc_low", "high": "_rc_high"}  # res and cap corner in a point's name
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
BISECTIONS = 60
ROOT_STEPS = 100           # Illinois steps of one node, far more than it takes
ROOT_TOLERANCE = 1e-10     # V
LINEARITY_STEPS = 21       # points of each linearity sweep


class DesignError(ValueError):
    """A target, limit or corner that can't be used."""


def _toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"{path}: can't read {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


# GRID
@dataclass(frozen=True)
class Point:
    name: str
    process: str
    passives: str  # res and cap together: typ, low or high
    vdd: float
    temp: float


def check_range(vdd, temp):
    """A supply and a temperature inside the range where the tool is trusted, or a DesignError."""
    if not isinstance(vdd, (int, float)) or not VDD_RANGE[0] - 1e-9 <= vdd <= VDD_RANGE[1] + 1e-9:
        raise DesignError(f"supply {vdd} V is outside the tool's range of {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if not isinstance(temp, (int, float)) or not TEMP_RANGE[0] - 1e-9 <= temp <= TEMP_RANGE[1] + 1e-9:
        raise DesignError(f"temperature {temp} C is outside the tool's range of {TEMP_RANGE[0]:g} to "
                          f"{TEMP_RANGE[1]:g} C")


def point_name(process, passives, vdd, temp):
    """A point's name as the grid prints it."""
    return f"{process}{PASSIVE_SUFFIX[passives]}_{vdd:g}V_{temp:g}C"


def at(point, vdd=None, temp=None):
    """POINT moved to another supply or temperature; a moved point is named as the grid names it, after its
    own supply and temperature, because a corner's name such as ss_cold_low no longer holds there."""
    vdd = point.vdd if vdd is None else vdd
    temp = point.temp if temp is None else temp
    check_range(vdd, temp)
    if (vdd, temp) == (point.vdd, point.temp):
        return point
    return Point(point_name(point.process, point.passives, vdd, temp), point.process, point.passives, vdd, temp)


def distinct(points):
    """POINTS in their order, each process, passives, supply and temperature once."""
    found, seen = [], set()
    for point in points:
        key = (point.process, point.passives, point.vdd, point.temp)
        if key not in seen:
            seen.add(key)
            found.append(point)
    return found


def corners(limits_path):
    """The corners of the locked specification."""
    data = _toml(limits_path, "the specification")
    found = []
    for corner in data.get("corner", []):
        res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
        if res != cap:
            raise DesignError(f"{limits_path}: corner {corner.get('name')} moves res and cap apart")
        found.append(Point(corner["name"], corner["process"], res, float(corner["vdd"]), float(corner["temp"])))
    if not found:
        raise DesignError(f"{limits_path}: no corner")
    return found


def corner(limits_path, name):
    """A corner of the specification, or a point of the grid by the name that the grid prints."""
    for point in corners(limits_path) + grid(limits_path):
        if point.name == name:
            return point
    known = ", ".join(point.name for point in corners(limits_path))
    raise DesignError(f"unknown corner {name!r} (known: {known}, or a grid point such as "
                      f"{grid(limits_path)[0].name})")


def grid(limits_path):
    """Every process and passive corner of the specification at every supply and temperature."""
    kinds = []
    for point in corners(limits_path):
        if (point.process, point.passives) not in kinds:
            kinds.append((point.process, point.passives))
    return [Point(point_name(process, passives, vdd, temp), process, passives, vdd, temp)
            for process, passives in kinds for vdd in VDDS for temp in TEMPS]


# TARGETS
@dataclass(frozen=True)
class Targets:
    """Targets and budgets of the sizing, hand-written in design/multiplier.toml."""
    full_scale: float          # V, differential amplitude of each port
    node_margin: float         # V, clamp level of the lowest replica input node over the output threshold
    clamp_error: float         # V, 3 sigma of the clamp comparator and its threshold reference
    loop_ripple: float         # V, of the input nodes
    bandwidth_budget: float    # MHz
    wiring_input: float        # F
    wiring_output: float       # F
    supply_budget: float       # uA, core, replica, bias and chop clock
    bias_current: float        # uA, bias and chop clock
    offset_budget: float       # mV, 3 sigma
    offset_sigma_scale: float  # the tool's offset sigma against mismatch samples
    offset_fraction_budget: float  # 3 sigma offset over the full-scale output K a^2
    linearity_budget: float    # %, end-point linearity at every grid point
    inversion_min: float       # of the input devices at the cold corners
    cold: float                # C, the cold corners' temperature
    margin: float              # every margin at every grid point, as a fraction
    slope_factor: float
    vcm_step: float            # V, scan of K against vcm

    @property
    def node_budget(self):
        """The lowest input node's headroom over the output threshold: clamp level, clamp error, ripple."""
        return self.node_margin + self.clamp_error + self.loop_ripple


def targets(path):
    data = _toml(path, "the targets")
    values = {}
    for name in Targets.__dataclass_fields__:
        value = data.get(name)
        if name == "cold" and isinstance(value, (int, float)) and not isinstance(value, bool):
            values[name] = float(value)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: {name} must be a positive number, found {value!r}")
        values[name] = float(value)
    return Targets(**values)


def four_point_k(pp, pm, mp, mm, amplitude):
    """K from the outputs at the four full-scale sign pairs (x, y) = (+, +), (+, -), (-, +), (-, -) of AMPLITUDE:
    the offset and the even terms cancel."""
    return (pp - pm - mp + mm) / (4 * amplitude * amplitude)


def largest(groups):
    """The name of the largest value of GROUPS; the first name keeps a tie."""
    if not groups:
        raise DesignError("no group to name the largest of")
    return max(groups, key=lambda name: (groups[name], -list(groups).index(name)))


# DEVICES
@dataclass(frozen=True)
class Mos:
    """The fitted square law of one device at a point: the paper's forms and the designer's first view.

    W and L in um, terms in volts and amperes. The node solver takes its currents from the drain-current
    tables instead; a Mos stands in for a table device only in the ideal cores of the tests.
    """
    w: float
    l: float
    fingers: int
    vt: float
    kprime: float
    theta: float
    lam: float
    cgate_per_w: float
    cdrain_per_w: float
    a_vt: float
    a_beta: float

    @property
    def gain_factor(self):
        """K of the paper, u Cox W / 2L."""
        return self.kprime * self.w / self.l

    def saturated(self, vgs):
        vov = vgs - self.vt
        if vov <= 0:
            return 0.0
        return self.gain_factor * vov * vov / (1 + self.theta * vov)

    def current(self, vgs, vds):
        """Saturation law with the square-law triode shape below Vds = Vov."""
        if vds <= 0:
            return 0.0
        current = self.saturated(vgs) * (1 + self.lam * vds)
        overdrive = vgs - self.vt
        if overdrive > 0 and vds < overdrive:
            ratio = vds / overdrive
            current *= ratio * (2 - ratio)
        return current

    def gm(self, vgs, vds, step=1e-4):
        return (self.current(vgs + step, vds) - self.current(vgs - step, vds)) / (2 * step)

    def threshold_slope(self, vgs, vds):
        """-dId/dVt, which is gm in a law of the overdrive alone."""
        return self.gm(vgs, vds)

    @property
    def gate_capacitance(self):
        return self.cgate_per_w * self.w

    @property
    def drain_capacitance(self):
        """Fitted per width for one finger with its own drain; fingers in pairs share a drain."""
        shared = ((self.fingers + 1) // 2) / self.fingers
        return self.cdrain_per_w * self.w * shared

    @property
    def sigma_vt(self):
        return self.a_vt / math.sqrt(self.w * self.l)

    @property
    def sigma_beta(self):
        return self.a_beta / math.sqrt(self.w * self.l)


def pair_current(device, va, vb):
    """The current of two devices on one drain as a function of the drain voltage."""
    if hasattr(device, "log_row"):
        row_a, row_b = device.log_row(va), device.log_row(vb)
        return lambda vds: device.row_current(row_a, vds) + device.row_current(row_b, vds)
    return lambda vds: device.current(va, vds) + device.current(vb, vds)


def conductance(device, vgs, vds, step=1e-3):
    """dId/dVds of one device, a central difference."""
    return (device.current(vgs, vds + step) - device.current(vgs, vds - step)) / (2 * step)


def diode_voltage(device, current, where="diode"):
    """Vgs of DEVICE with its drain on its gate at CURRENT, by bisection from 0.05 V to 2 V."""
    low, high = 0.05, 2.0
    if not device.current(low, low) < current < device.current(high, high):
        raise DesignError(f"{where}: {current:.4g} A is outside the diode's current from {low:g} to {high:g} V")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if device.current(middle, middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


MOS_TERMS = ("vt", "kprime", "theta", "lambda", "cgate_per_w", "cdrain_per_w", "vt_tangent")


def _bracket(values, x, what, logarithmic=False):
    """The two fitted values around X and the weight of the upper one; X outside them is refused. With
    LOGARITHMIC, the values are logarithms, and the refusal names the fitted range itself."""
    if not values[0] - 1e-9 <= x <= values[-1] + 1e-9:
        low, high = (math.exp(values[0]), math.exp(values[-1])) if logarithmic else (values[0], values[-1])
        raise FitError(f"{what} is outside the fitted {low:.4g} to {high:.4g}")
    upper = next((i for i, value in enumerate(values) if value >= x - 1e-9), len(values) - 1)
    if upper == 0 or abs(values[upper] - x) <= 1e-9:
        return upper, upper, 0.0
    lower = upper - 1
    return lower, upper, (x - values[lower]) / (values[upper] - values[lower])


def _corners(axes):
    """Each corner of the cell that AXES bracket, as its weight and the index on every axis; corners of no
    weight are left out."""
    for corner in range(2 ** len(axes)):
        weight, keys = 1.0, []
        for axis, (lower, upper, share) in enumerate(axes):
            high = corner >> axis & 1
            weight *= share if high else 1 - share
            keys.append(upper if high else lower)
        if weight:
            yield weight, keys


def fitted_terms(table, process, temp, l, w):
    """The fitted terms at any temperature, length and finger width inside the fits, linear in temperature
    and in the logarithms of length and width."""
    temps = sorted(float(value) for value in table.values("temp"))
    lengths = sorted(float(value) for value in table.values("l"))
    widths = sorted(float(value) for value in table.values("w"))
    found = dict.fromkeys(MOS_TERMS, 0.0)
    axes = [_bracket(temps, temp, f"{temp:g} C"),
            _bracket([math.log(v) for v in lengths], math.log(l), f"length {l:g} um", True),
            _bracket([math.log(v) for v in widths], math.log(w), f"finger width {w:g} um", True)]
    for weight, keys in _corners(axes):
        entry = table.entry(process=process, temp=temps[keys[0]], l=lengths[keys[1]], w=widths[keys[2]])
        for name in MOS_TERMS:
            found[name] += weight * entry[name]
    return found


def mismatch_terms(table, l, w):
    """A_vt and A_beta at a finger width W and length L, bilinear in their logarithms between the fitted
    sizes; the kit scales the mismatch of a narrow or short finger beyond 1/sqrt(W L)."""
    areas = table["mismatch"].get("areas", [])
    widths = sorted({float(area["w"]) for area in areas})
    lengths = sorted({float(area["l"]) for area in areas})
    grid = {(float(area["w"]), float(area["l"])): area for area in areas}
    if len(widths) < 2 or len(lengths) < 2 or len(grid) != len(widths) * len(lengths):
        raise FitError(f"{table.where}: the mismatch areas are not a grid of widths and lengths")
    axes = [_bracket([math.log(v) for v in widths], math.log(w), f"finger width {w:g} um of the mismatch fit", True),
            _bracket([math.log(v) for v in lengths], math.log(l), f"length {l:g} um of the mismatch fit", True)]
    found = {"a_vt": 0.0, "a_beta": 0.0}
    for weight, keys in _corners(axes):
        size = (widths[keys[0]], lengths[keys[1]])
        area = grid[size]
        found["a_vt"] += weight * area["sigma_vt"] * math.sqrt(size[0] * size[1])
        found["a_beta"] += weight * area["sigma_beta"] * math.sqrt(size[0] * size[1])
    return found


def mos(folder, device, point):
    """The fitted square law of one sizes.Device at POINT."""
    table = fits.load(folder, device.model)
    terms = fitted_terms(table, point.process, point.temp, device.l, device.finger_w)
    mismatch = mismatch_terms(table, device.l, device.finger_w)
    return Mos(device.w, device.l, device.fingers, terms["vt"], terms["kprime"], terms["theta"], terms["lambda"],
               terms["cgate_per_w"], terms["cdrain_per_w"], mismatch["a_vt"], mismatch["a_beta"])


def channel(table_folder, device, point):
    """The drain-current table of one sizes.Device at POINT."""
    return tables.open_tables(table_folder).device(device.model, point.process, point.temp, device.l,
                                                   device.finger_w, device.fingers)


def at_temperature(table, keys, temp):
    """A passive fit entry at any temperature: each value through the three fitted temperatures by a
    quadratic, which is the kit's own law, value (1 + tc1 d + tc2 d^2)."""
    temps = sorted(float(value) for value in table.values("temp"))
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise FitError(f"{table.device}: {temp:g} C is outside the fitted {temps[0]:g} to {temps[-1]:g} C")
    entries = [table.entry(**keys, temp=value) for value in temps]
    exact = [entry for value, entry in zip(temps, entries) if abs(value - temp) <= 1e-9]
    if exact:
        return exact[0]
    first, found_weights = tables.weights(temps, temp, f"{temp:g} C", order=len(temps))
    found = {}
    for name, value in entries[0].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            found[name] = value
            continue
        found[name] = sum(w * entries[first + i][name] for i, w in enumerate(found_weights))
    found["temp"] = temp
    return found


@dataclass(frozen=True)
class Rail:
    """A regulated rail for the input loads: its target, its dropout below vdd and its 3 sigma error in V."""
    v: float
    dropout: float
    error: float


@dataclass(frozen=True)
class Load:
    """A string of equal poly segments: resistance, Elmore time constant of its own capacitance, mismatch."""
    segments: int
    segment_body: float
    segment_head: float
    segment_cap: float
    sigma_body: float  # relative, one segment
    sigma_head: float  # relative, one head
    heads: int

    @property
    def segment(self):
        return self.segment_body + self.heads * self.segment_head

    @property
    def resistance(self):
        return self.segments * self.segment

    def self_delay(self):
        """Sum of the kit's end capacitances of each segment times their resistance from vdd."""
        delay = 0.0
        for k in range(1, self.segments + 1):
            share = 0.5 if k == self.segments else 1.0
            delay += share * self.segment_cap * k * self.segment
        return delay

    @property
    def sigma(self):
        """Relative sigma of the whole string."""
        variance = self.segments * ((self.segment_body * self.sigma_body) ** 2
                                    + self.heads * (self.segment_head * self.sigma_head) ** 2)
        return math.sqrt(variance) / self.resistance


def load(folder, part, point):
    """A sizes.Load at POINT from the poly resistor table."""
    family = part.model.rsplit("_", 1)[0]
    table = fits.load(folder, family)
    entry = at_temperature(table, {"corner": point.passives}, point.temp)
    typical = table.entry(corner="typ", temp=27)
    w, l = part.w, part.segment_l
    body = entry["rsh"] * (l + entry["dl"]) / (w + entry["dw"])
    head = entry["rhead"] / (w + entry["dw_head"])
    cap = entry["cap"] * (w + entry["cap_dw"]) * (l + entry["cap_dl"])
    return Load(part.segments, body, head, cap, typical["body_mismatch"] / math.sqrt(w * l),
                typical["head_mismatch"] / math.sqrt(w), table["heads"])


def capacitor(folder, part, point):
    entry = at_temperature(fits.load(folder, part.model), {"corner": point.passives}, point.temp)
    return entry["ca"] * (part.w + entry["dw"]) * (part.l + entry["dw"])


def endpoint_linearity(inputs, outputs, where="sweep"):
    """Largest distance of OUTPUTS from the line through their end points, in % of the output span."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise DesignError(f"{where}: a linearity sweep needs three or more points and one output per input")
    span = outputs[-1] - outputs[0]
    run = inputs[-1] - inputs[0]
    if span == 0 or run == 0:
        raise DesignError(f"{where}: the output does not move over the sweep")
    return max(abs(y - outputs[0] - span * (x - inputs[0]) / run) for x, y in zip(inputs, outputs)) / abs(span) * 100


# CORE
@dataclass
class Core:
    """The six combiners at one point of the grid.

    The devices give the currents of the node solver (drain-current tables); the laws are the fitted
    square laws of the same devices, for the paper's forms, the capacitances and the mismatch terms.
    """
    point: Point
    input_device: object
    output_device: object
    input_load: Load
    output_load: Load
    load_cap: float
    targets: Targets
    input_law: Mos = None
    output_law: Mos = None
    peak_error: float = 0.0  # measured overstatement of K's peak at the hot, low-supply points
    k_target: float = 0.0    # 1/V, held by the gain loop
    rail: object = None      # Rail of the input loads, or None where they return to vdd
    _cache: dict = field(default_factory=dict, repr=False)
    _solved: dict = field(default_factory=dict, repr=False)
    _curve: list = field(default_factory=list, repr=False)

    def __post_init__(self):
        self.input_law = self.input_law or self.input_device
        self.output_law = self.output_law or self.output_device

    @property
    def vdd(self):
        return self.point.vdd

    @property
    def input_top(self):
        """Where the input loads return: vdd, or the rail, which falls out of regulation by its dropout."""
        return self.vdd if self.rail is None else min(self.rail.v, self.vdd - self.rail.dropout)

    @property
    def rail_error(self):
        """The rail's 3 sigma error, which comes off the input nodes' headroom."""
        return 0.0 if self.rail is None else self.rail.error

    def _top(self, load):
        return self.input_top if load is self.input_load else self.vdd

    def node(self, device, load, va, vb):
        """Solve out = top - R (Ia + Ib) for one combiner, its top vdd or the input loads' rail, by regula falsi
        with the Illinois step.

        The pair current is symmetric in its gates, so one solve serves both orders; the four full-scale
        input corners then take three input and two output solves.
        """
        key = (id(device), id(load), min(va, vb), max(va, vb))
        if key not in self._solved:
            self._solved[key] = self._node(device, load, *key[2:])
        return self._solved[key]

    def _node(self, device, load, va, vb):
        resistance, vdd = load.resistance, self._top(load)
        current = pair_current(device, va, vb)
        low, high = 0.0, vdd
        f_low, f_high = vdd, -resistance * current(vdd)
        if f_high >= 0:
            return vdd
        side = 0
        for _ in range(ROOT_STEPS):
            middle = (low * f_high - high * f_low) / (f_high - f_low)
            f_middle = vdd - resistance * current(middle) - middle
            if f_middle > 0:
                low, f_low = middle, f_middle
                if side == 1:
                    f_high /= 2
                side = 1
            else:
                high, f_high = middle, f_middle
                if side == -1:
                    f_low /= 2
                side = -1
            if high - low < ROOT_TOLERANCE or f_middle == 0:
                return middle
        raise DesignError(f"{self.point.name}: a combiner node did not converge in {ROOT_STEPS} steps")

    def nodes(self, vcm, vx, vy):
        """n1 to n4, outp and outn with xp, xn = vcm +- vx/2 and yp, yn = vcm +- vy/2."""
        key = (vcm, vx, vy)
        if key not in self._cache:
            xp, xn, yp, yn = vcm + vx / 2, vcm - vx / 2, vcm + vy / 2, vcm - vy / 2
            inputs = [self.node(self.input_device, self.input_load, a, b)
                      for a, b in ((xp, yp), (xn, yn), (xp, yn), (xn, yp))]
            outn = self.node(self.output_device, self.output_load, inputs[0], inputs[1])
            outp = self.node(self.output_device, self.output_load, inputs[2], inputs[3])
            self._cache[key] = (*inputs, outp, outn)
        return self._cache[key]

    def output(self, vcm, vx, vy):
        n = self.nodes(vcm, vx, vy)
        return n[4] - n[5]

    def k(self, vcm, amplitude=None):
        """Four-point multiplication constant at full scale, offsets and even terms cancelled."""
        a = amplitude or self.targets.full_scale
        return four_point_k(self.output(vcm, a, a), self.output(vcm, a, -a), self.output(vcm, -a, a),
                            self.output(vcm, -a, -a), a)

    def k_paper(self, vcm):
        """8 R5 K5 (R1 K1 Vov1)^2 (Parallel Structure for CMOS Four-Quadrant Analog Multipliers, Section II.B)."""
        vov = vcm - self.input_law.vt
        return (8 * self.output_load.resistance * self.output_law.gain_factor
                * (self.input_load.resistance * self.input_law.gain_factor * vov) ** 2)

    def k_odd(self, vcm, amplitude=None):
        """2 R5 K5 (g(v/2) - g(-v/2))^2 / v^2, g the load drop of one input device with mobility degradation."""
        a = amplitude or self.targets.full_scale

        def drop(v):
            return self.input_load.resistance * self.input_law.saturated(vcm + v)

        odd = drop(a / 2) - drop(-a / 2)
        return 2 * self.output_load.resistance * self.output_law.gain_factor * odd * odd / (a * a)

    def linearity(self, vcm, steps=LINEARITY_STEPS):
        """End-point linearity in % of the output span, the worst of four sweeps: each port over full
        scale with the other at plus and minus full scale (Parallel Structure for CMOS Four-Quadrant
        Analog Multipliers, Section II.D)."""
        a = self.targets.full_scale
        ramp = [-a + 2 * a * i / (steps - 1) for i in range(steps)]
        sweeps = []
        for other in (a, -a):
            sweeps.append([self.output(vcm, v, other) for v in ramp])
            sweeps.append([self.output(vcm, other, v) for v in ramp])
        return max(endpoint_linearity(ramp, found, f"{self.point.name} at vcm {vcm:.3f} V") for found in sweeps)

    def supply_current(self, vcm):
        """Largest core current over the four full-scale input corners."""
        a = self.targets.full_scale
        currents = []
        for vx, vy in ((a, a), (a, -a), (-a, a), (-a, -a)):
            n = self.nodes(vcm, vx, vy)
            currents.append(sum(self.input_top - v for v in n[:4]) / self.input_load.resistance
                            + sum(self.vdd - v for v in n[4:]) / self.output_load.resistance)
        return max(currents)

    # NODE LIMITS
    def input_node_limits(self, vcm):
        """Margins of the lowest input node, both ports at full scale: above vt5 and the node budget, inputs
        saturated."""
        a = self.targets.full_scale
        lowest = min(self.nodes(vcm, a, a)[:4])
        threshold = lowest - (self.output_device.vt + self.targets.node_budget + self.rail_error)
        saturation = lowest - (vcm + a / 2 - self.input_device.vt)
        return lowest, threshold, saturation

    def output_node_limit(self, vcm):
        """Margin of the lowest output node to output-device saturation, one port high and the other low."""
        a = self.targets.full_scale
        found = []
        for vx, vy in ((a, -a), (-a, a)):
            n = self.nodes(vcm, vx, vy)
            for out, gates in ((n[4], (n[2], n[3])), (n[5], (n[0], n[1]))):
                found.append((out - (max(gates) - self.output_device.vt), out))
        margin, out = min(found)
        return out, margin

    def swing_bound(self):
        """Input range: from the input-device threshold up to the gate level where the inputs leave saturation."""
        vt = self.input_device.vt
        low, high = vt, self.vdd
        if self.node(self.input_device, self.input_load, high, high) >= high - vt:
            return vt, high
        bottom = low
        for _ in range(BISECTIONS):
            middle = 0.5 * (bottom + high)
            if self.node(self.input_device, self.input_load, middle, middle) >= middle - vt:
                bottom = middle
            else:
                high = middle
        return vt, bottom

    # BANDWIDTH
    def poles(self):
        """Input and output poles in Hz from Elmore time constants."""
        input_cap = (2 * self.input_law.drain_capacitance + self.output_law.gate_capacitance
                     + self.targets.wiring_input)
        output_cap = 2 * self.output_law.drain_capacitance + self.load_cap + self.targets.wiring_output
        input_delay = self.input_load.resistance * input_cap + self.input_load.self_delay()
        output_delay = self.output_load.resistance * output_cap + self.output_load.self_delay()
        return 1 / (2 * math.pi * input_delay), 1 / (2 * math.pi * output_delay)

    def bandwidth(self):
        """-3 dB frequency of the two real poles together."""
        p1, p2 = self.poles()
        low, high = 0.0, min(p1, p2)
        for _ in range(BISECTIONS):
            f = 0.5 * (low + high)
            if (1 + (f / p1) ** 2) * (1 + (f / p2) ** 2) < 2:
                low = f
            else:
                high = f
        return 0.5 * (low + high)

    # MISMATCH
    def offset_groups(self, vcm):
        """Variance of the output at zero input from each device group's mismatch, small-signal, in V^2.

        A device's threshold error moves its current by its threshold slope, an input device's through the
        load to its node, and a load's relative error moves its node by the node's drop; an input node passes
        the output device's gm times the output load. The kit draws the threshold alone in these devices,
        and the fitted beta sigma is that same draw seen through a law whose theta is held, so it is not
        added again.
        """
        n = self.nodes(vcm, 0.0, 0.0)
        node, out = n[0], n[4]
        first, second = self.input_device, self.output_device
        slope1, slope5 = first.threshold_slope(vcm, node), second.threshold_slope(node, out)
        r1, r5 = self.input_load.resistance, self.output_load.resistance
        to_output = r5 * second.gm(node, out)
        return {"input_devices": 8 * (to_output * r1 * slope1 * self.input_law.sigma_vt) ** 2,
                "input_loads": 4 * (to_output * (self.input_top - node) * self.input_load.sigma) ** 2,
                "output_devices": 4 * (r5 * slope5 * self.output_law.sigma_vt) ** 2,
                "output_loads": 2 * ((self.vdd - out) * self.output_load.sigma) ** 2}

    def error_groups(self, vcm, vx, vy):
        """Variance of the output at the inputs VX and VY from each device group's mismatch, in V^2.

        The terms of offset_groups taken device by device at the nodes of that input, so that at zero input they
        are offset_groups' own. Driven, the two devices of a combiner carry unequal currents, and the change of
        the output holds the change of the gain as well as the offset.
        """
        xp, xn, yp, yn = vcm + vx / 2, vcm - vx / 2, vcm + vy / 2, vcm - vy / 2
        n = self.nodes(vcm, vx, vy)
        first, second = self.input_device, self.output_device
        r1, r5 = self.input_load.resistance, self.output_load.resistance
        found = dict.fromkeys(("input_devices", "input_loads", "output_devices", "output_loads"), 0.0)
        for node, gates, out in zip(n[:4], ((xp, yp), (xn, yn), (xp, yn), (xn, yp)), (n[5], n[5], n[4], n[4])):
            to_output = r5 * second.gm(node, out)
            for gate in gates:
                found["input_devices"] += (to_output * r1 * first.threshold_slope(gate, node)
                                           * self.input_law.sigma_vt) ** 2
            found["input_loads"] += (to_output * (self.input_top - node) * self.input_load.sigma) ** 2
            found["output_devices"] += (r5 * second.threshold_slope(node, out) * self.output_law.sigma_vt) ** 2
        for out in n[4:]:
            found["output_loads"] += ((self.vdd - out) * self.output_load.sigma) ** 2
        return found

    def offset_sigma(self, vcm):
        """Sigma of the output at zero input from device and resistor mismatch, small-signal."""
        return math.sqrt(sum(self.offset_groups(vcm).values()))

    def full_scale_output(self, vcm):
        """K a^2 at VCM, the differential output with both ports at full scale."""
        return self.k(vcm) * self.targets.full_scale ** 2

    def largest_offset_group(self, vcm):
        """The device group of the largest offset variance."""
        return largest(self.offset_groups(vcm))

    def offset_fraction(self, vcm):
        """The 3 sigma output offset over the full-scale output, each group's share summed in quadrature."""
        return 3 * self.offset_sigma(vcm) / self.full_scale_output(vcm)

    def inversion(self, vcm):
        """Inversion coefficient of the input devices at zero input."""
        node = self.nodes(vcm, 0.0, 0.0)[0]
        thermal = BOLTZMANN_OVER_Q * (self.point.temp + 273.15)
        specific = 2 * self.targets.slope_factor * 2 * self.input_law.gain_factor * thermal ** 2
        return self.input_device.current(vcm, node) / specific

    # GAIN LOOP
    def vcm_top(self):
        """The highest vcm whose full-scale inputs stay within the supply."""
        return self.vdd - self.targets.full_scale / 2

    def k_curve(self, start=None, stop=None, step=None, fall=None):
        """K against vcm; with FALL, the scan ends once K has dropped below FALL times its highest value."""
        vcm, step, curve = start or self.input_device.vt, step or self.targets.vcm_step, []
        stop = min(stop or self.vcm_top(), self.vcm_top())
        highest = -math.inf
        while vcm <= stop + 1e-12:
            curve.append((vcm, self.k(vcm)))
            highest = max(highest, curve[-1][1])
            if fall and 0 < highest and curve[-1][1] < fall * highest:
                break
            vcm += step
        return curve

    def peak(self):
        """The vcm where K peaks, and the peak K: a coarse scan, then vcm_step around its best point.

        The coarse scan stops once K has fallen to half its highest value, because past the peak the
        input nodes run out of headroom and K only falls.
        """
        if not self._curve:
            coarse = 4 * self.targets.vcm_step
            curve = self.k_curve(step=coarse, fall=0.5)
            if not curve:
                raise DesignError(f"{self.point.name}: the input threshold lies above the supply")
            best = max(curve, key=lambda item: item[1])[0]
            fine = self.k_curve(max(best - coarse, self.input_device.vt), best + coarse)
            self._curve[:] = sorted(set(curve + fine))
        return max(self._curve, key=lambda item: item[1])

    def lock_margin(self, k_peak, target=None):
        """K's peak over the target, derated by the tool's measured peak error, as a fraction."""
        target = target or self.k_target
        return k_peak * (1 - self.peak_error) / target - 1

    def lock(self, target=None):
        """The vcm on the rising side of K(vcm) where K meets the target, with the peak.

        The crossing is bracketed on the scanned curve below the peak, then found by regula falsi.
        """
        target = target or self.k_target
        vcm_peak, k_peak = self.peak()
        if k_peak < target:
            raise DesignError(f"{self.point.name}: K peaks at {k_peak:.3f}/V at vcm {vcm_peak:.3f} V, "
                              f"under the target of {target:g}/V")
        rising = [item for item in self._curve if item[0] <= vcm_peak]
        below = [item for item in rising if item[1] < target]
        low, f_low = below[-1] if below else (self.input_device.vt, self.k(self.input_device.vt))
        high, f_high = next(item for item in rising if item[0] > low and item[1] >= target)
        f_low, f_high, side = f_low - target, f_high - target, 0
        for _ in range(ROOT_STEPS):
            if f_high == 0 or high - low < 1e-7:
                break
            middle = (low * f_high - high * f_low) / (f_high - f_low)
            f_middle = self.k(middle) - target
            if f_middle < 0:
                low, f_low = middle, f_middle
                if side == 1:
                    f_high /= 2
                side = 1
            else:
                high, f_high = middle, f_middle
                if side == -1:
                    f_low /= 2
                side = -1
            if abs(f_middle) < 1e-9:
                return middle, vcm_peak, k_peak
        return high if f_high == 0 else 0.5 * (low + high), vcm_peak, k_peak

    def output_slope(self, vcm, vx, vy):
        """d(outp - outn)/d(vcm) with the differential inputs held, by the small-signal chain.

        An input node moves by -R1 (gm_a + gm_b) / (1 + R1 (gds_a + gds_b)) per volt of vcm, and an output
        node by -R5 (gm_a dn_a + gm_b dn_b) / (1 + R5 (gds_a + gds_b)) of its two gates' moves.
        """
        xp, xn, yp, yn = vcm + vx / 2, vcm - vx / 2, vcm + vy / 2, vcm - vy / 2
        n = self.nodes(vcm, vx, vy)
        first, second = self.input_device, self.output_device
        r1, r5 = self.input_load.resistance, self.output_load.resistance
        moves = []
        for node, gates in zip(n[:4], ((xp, yp), (xn, yn), (xp, yn), (xn, yp))):
            gm = sum(first.gm(gate, node) for gate in gates)
            gds = sum(conductance(first, gate, node) for gate in gates)
            moves.append(-r1 * gm / (1 + r1 * gds))
        outputs = []
        for out, pair in ((n[4], (2, 3)), (n[5], (0, 1))):
            drive = sum(second.gm(n[i], out) * moves[i] for i in pair)
            gds = sum(conductance(second, n[i], out) for i in pair)
            outputs.append(-r5 * drive / (1 + r5 * gds))
        return outputs[0] - outputs[1]


@dataclass
class Replica(Core):
    """The replica at 1/n of the core, as the gain loop drives it: xp and yp at vcm + drive/2, xn and yn at
    vcm - drive/2. Its K is its output over drive^2, and its lock is where that meets the servo's target."""
    drive: float = 0.0  # V, vxr

    def k(self, vcm, amplitude=None):
        a = amplitude or self.drive
        return self.output(vcm, a, a) / (a * a)


PEAK_FILE = "design/peak_error.toml"
PEAK_WRITER = "isoquart k-check --peak"


def peak_error(path=PEAK_FILE):
    """The derate of the lock margin: the tool's largest overstatement of K's peak, measured by k-check."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: can't read the peak error ({error.strerror}); "
                          f"`{PEAK_WRITER} --write {path}` measures it") from None
    if not text.startswith(f"# Written by `{PEAK_WRITER}"):
        raise DesignError(f"{path}: not written by {PEAK_WRITER}")
    data = _toml(path, "the peak error")
    value = data.get("derate")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 0.5:
        raise DesignError(f"{path}: derate must be a number from 0 to 0.5, found {value!r}")
    return float(value)


def build(sizes, point, fit_folder, design_targets, table_folder=tables.FOLDER, derate=0.0, rail=None):
    """The core at POINT from the sizes, the fits, the drain-current tables and the targets; RAIL feeds the
    input loads in place of vdd."""
    check_range(point.vdd, point.temp)
    try:
        first, second = sizes["input_combiner"].device, sizes["output_combiner"].device
        input_law, output_law = mos(fit_folder, first, point), mos(fit_folder, second, point)
        input_device, output_device = channel(table_folder, first, point), channel(table_folder, second, point)
        input_load = load(fit_folder, sizes["input_combiner"].load, point)
        output_load = load(fit_folder, sizes["output_combiner"].load, point)
        load_cap = capacitor(fit_folder, sizes.load_cap, point)
    except (FitError, TableError) as error:
        raise DesignError(f"{point.name}: {error}") from None
    except KeyError as error:
        raise SizesError(f"the sizes have no cell {error}") from None
    return Core(point, input_device, output_device, input_load, output_load, load_cap, design_targets,
                input_law, output_law, derate, sizes.k_target, rail)


def build_replica(sizes, point, fit_folder, design_targets, drive, table_folder=tables.FOLDER, rail=None):
    """The replica of the sizes at POINT, driven at DRIVE on both ports; RAIL feeds its input loads as the
    core's."""
    check_range(point.vdd, point.temp)
    replica = sizes.replica
    if replica is None:
        raise SizesError("the sizes have no [replica]")
    if not drive > 0:
        raise DesignError(f"{point.name}: the replica's drive must be positive, found {drive!r}")
    try:
        input_law = mos(fit_folder, replica.input_device, point)
        output_law = mos(fit_folder, replica.output_device, point)
        input_device = channel(table_folder, replica.input_device, point)
        output_device = channel(table_folder, replica.output_device, point)
        input_load = load(fit_folder, replica.input_load, point)
        output_load = load(fit_folder, replica.output_load, point)
    except (FitError, TableError) as error:
        raise DesignError(f"{point.name}: {error}") from None
    return Replica(point, input_device, output_device, input_load, output_load, 0.0, design_targets, input_law,
                   output_law, 0.0, sizes.k_target, rail, drive=drive)
