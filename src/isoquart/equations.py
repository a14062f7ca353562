"""Design equations of the parallel-structure multiplier core, from the fitted device terms."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import fits
from .fits import FitError
from .sizes import SizesError

VDDS = (1.62, 1.8, 1.98)
TEMPS = (-40, 27, 125)
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
BISECTIONS = 60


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
    for point in corners(limits_path):
        if point.name == name:
            return point
    known = ", ".join(point.name for point in corners(limits_path))
    raise DesignError(f"unknown corner {name!r} (known: {known})")


def grid(limits_path):
    """Every process and passive corner of the specification at every supply and temperature."""
    kinds = []
    for point in corners(limits_path):
        if (point.process, point.passives) not in kinds:
            kinds.append((point.process, point.passives))
    suffix = {"typ": "", "low": "_rc_low", "high": "_rc_high"}
    return [Point(f"{process}{suffix[passives]}_{vdd:g}V_{temp:g}C", process, passives, vdd, temp)
            for process, passives in kinds for vdd in VDDS for temp in TEMPS]


# TARGETS
@dataclass(frozen=True)
class Targets:
    k_target: float
    full_scale: float
    node_margin: float
    bandwidth_budget: float
    wiring_input: float
    wiring_output: float
    slope_factor: float
    vcm_step: float


def targets(path):
    data = _toml(path, "the targets")
    values = {}
    for name in Targets.__dataclass_fields__:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: {name} must be a positive number, found {value!r}")
        values[name] = float(value)
    return Targets(**values)


# DEVICES
@dataclass(frozen=True)
class Mos:
    """One device of the fitted square law at a corner: W and L in um, terms in volts and amperes."""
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
    edge: float = 0.0  # 2 n kT/q, where the square law hands over to the weak-inversion exponential

    @property
    def gain_factor(self):
        """K of the paper, u Cox W / 2L."""
        return self.kprime * self.w / self.l

    def saturated(self, vgs):
        """The fitted law above EDGE, and below it an exponential of equal value and slope."""
        vov, edge = vgs - self.vt, self.edge
        if vov >= edge or edge <= 0:
            if vov <= 0:
                return 0.0
            return self.gain_factor * vov * vov / (1 + self.theta * vov)
        knee = self.gain_factor * edge * edge / (1 + self.theta * edge)
        rate = (2 + self.theta * edge) / (edge * (1 + self.theta * edge))  # the law's own slope at the edge
        return knee * math.exp(rate * (vov - edge))

    def current(self, vgs, vds):
        """Saturation law with the square-law triode shape below Vds = Vov."""
        if vds <= 0:
            return 0.0
        current = self.saturated(vgs) * (1 + self.lam * vds)
        knee = max(vgs - self.vt, self.edge)
        if knee > 0 and vds < knee:
            ratio = vds / knee
            current *= ratio * (2 - ratio)
        return current

    def gm(self, vgs, vds, step=1e-4):
        return (self.current(vgs + step, vds) - self.current(vgs - step, vds)) / (2 * step)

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


def mos(folder, device, point, high=False, slope_factor=0.0):
    """Device terms of one sizes.Device at POINT from the fit tables; HIGH takes the high-overdrive law."""
    table = fits.load(folder, device.model)
    entry = table.entry(process=point.process, temp=point.temp, l=device.l, w=device.finger_w)
    law = entry["high"] if high else entry
    mismatch = table["mismatch"]
    return Mos(device.w, device.l, device.fingers, law["vt"], law["kprime"], law["theta"], law["lambda"],
               entry["cgate_per_w"], entry["cdrain_per_w"], mismatch["a_vt"], mismatch["a_beta"],
               2 * slope_factor * BOLTZMANN_OVER_Q * (point.temp + 273.15))


def load(folder, part, point):
    """A sizes.Load at POINT from the poly resistor table."""
    family = part.model.rsplit("_", 1)[0]
    table = fits.load(folder, family)
    entry = table.entry(corner=point.passives, temp=point.temp)
    typical = table.entry(corner="typ", temp=27)
    w, l = part.w, part.segment_l
    body = entry["rsh"] * (l + entry["dl"]) / (w + entry["dw"])
    head = entry["rhead"] / (w + entry["dw_head"])
    cap = entry["cap"] * (w + entry["cap_dw"]) * (l + entry["cap_dl"])
    return Load(part.segments, body, head, cap, typical["body_mismatch"] / math.sqrt(w * l),
                typical["head_mismatch"] / math.sqrt(w), table["heads"])


def capacitor(folder, part, point):
    entry = fits.load(folder, part.model).entry(corner=point.passives, temp=point.temp)
    return entry["ca"] * (part.w + entry["dw"]) * (part.l + entry["dw"])


# CORE
@dataclass
class Core:
    """The six combiners at one point of the grid."""
    point: Point
    input_device: Mos
    output_device: Mos
    input_load: Load
    output_load: Load
    load_cap: float
    targets: Targets
    _cache: dict = field(default_factory=dict, repr=False)

    @property
    def vdd(self):
        return self.point.vdd

    def node(self, device, load, va, vb):
        """Solve out = vdd - R (Ia + Ib) for one combiner by bisection."""
        resistance = load.resistance
        low, high = 0.0, self.vdd
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if self.vdd - resistance * (device.current(va, middle) + device.current(vb, middle)) > middle:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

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
        total = (self.output(vcm, a, a) - self.output(vcm, a, -a)
                 - self.output(vcm, -a, a) + self.output(vcm, -a, -a))
        return total / (4 * a * a)

    def k_paper(self, vcm):
        """8 R5 K5 (R1 K1 Vov1)^2 (Parallel Structure for CMOS Four-Quadrant Analog Multipliers, Section II.B)."""
        vov = vcm - self.input_device.vt
        return (8 * self.output_load.resistance * self.output_device.gain_factor
                * (self.input_load.resistance * self.input_device.gain_factor * vov) ** 2)

    def k_odd(self, vcm, amplitude=None):
        """2 R5 K5 (g(v/2) - g(-v/2))^2 / v^2, g the load drop of one input device with mobility degradation."""
        a = amplitude or self.targets.full_scale

        def drop(v):
            return self.input_load.resistance * self.input_device.saturated(vcm + v)

        odd = drop(a / 2) - drop(-a / 2)
        return 2 * self.output_load.resistance * self.output_device.gain_factor * odd * odd / (a * a)

    def supply_current(self, vcm):
        """Largest core current over the four full-scale input corners."""
        a = self.targets.full_scale
        worst = 0.0
        for vx, vy in ((a, a), (a, -a), (-a, a), (-a, -a)):
            n = self.nodes(vcm, vx, vy)
            current = (sum(self.vdd - v for v in n[:4]) / self.input_load.resistance
                       + sum(self.vdd - v for v in n[4:]) / self.output_load.resistance)
            worst = max(worst, current)
        return worst

    # NODE LIMITS
    def input_node_limits(self, vcm):
        """Margins of the lowest input node, both ports at full scale: above vt5 + margin, inputs saturated."""
        a = self.targets.full_scale
        lowest = min(self.nodes(vcm, a, a)[:4])
        threshold = lowest - (self.output_device.vt + self.targets.node_margin)
        saturation = lowest - (vcm + a / 2 - self.input_device.vt)
        return lowest, threshold, saturation

    def output_node_limit(self, vcm):
        """Margin of the lowest output node to output-device saturation, one port high and the other low."""
        a = self.targets.full_scale
        worst = None
        for vx, vy in ((a, -a), (-a, a)):
            n = self.nodes(vcm, vx, vy)
            for out, gates in ((n[4], (n[2], n[3])), (n[5], (n[0], n[1]))):
                margin = out - (max(gates) - self.output_device.vt)
                if worst is None or margin < worst[1]:
                    worst = (out, margin)
        return worst

    def swing_bound(self):
        """Input range: from the input-device threshold up to the gate level where the inputs leave saturation."""
        low, high = self.input_device.vt, self.vdd
        if self.node(self.input_device, self.input_load, high, high) >= high - self.input_device.vt:
            return self.input_device.vt, high
        bottom = low
        for _ in range(BISECTIONS):
            middle = 0.5 * (bottom + high)
            if self.node(self.input_device, self.input_load, middle, middle) >= middle - self.input_device.vt:
                bottom = middle
            else:
                high = middle
        return self.input_device.vt, bottom

    # BANDWIDTH
    def poles(self):
        """Input and output poles in Hz from Elmore time constants."""
        input_cap = (2 * self.input_device.drain_capacitance + self.output_device.gate_capacitance
                     + self.targets.wiring_input)
        output_cap = 2 * self.output_device.drain_capacitance + self.load_cap + self.targets.wiring_output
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
    def offset_sigma(self, vcm):
        """Sigma of the output at zero input from device and resistor mismatch, small-signal."""
        n = self.nodes(vcm, 0.0, 0.0)
        node, out = n[0], n[4]
        first, second = self.input_device, self.output_device
        gm1, gm5 = first.gm(vcm, node), second.gm(node, out)
        i1, i5 = first.current(vcm, node), second.current(node, out)
        r1, r5 = self.input_load.resistance, self.output_load.resistance
        to_output = r5 * gm5
        variance = 8 * (to_output * r1 * gm1 * first.sigma_vt) ** 2
        variance += 8 * (to_output * r1 * i1 * first.sigma_beta) ** 2
        variance += 4 * (to_output * (self.vdd - node) * self.input_load.sigma) ** 2
        variance += 4 * (r5 * gm5 * second.sigma_vt) ** 2
        variance += 4 * (r5 * i5 * second.sigma_beta) ** 2
        variance += 2 * ((self.vdd - out) * self.output_load.sigma) ** 2
        return math.sqrt(variance)

    def inversion(self, vcm):
        """Inversion coefficient of the input devices at zero input."""
        device = self.input_device
        node = self.nodes(vcm, 0.0, 0.0)[0]
        thermal = BOLTZMANN_OVER_Q * (self.point.temp + 273.15)
        specific = 2 * self.targets.slope_factor * 2 * device.gain_factor * thermal ** 2
        return device.current(vcm, node) / specific

    # GAIN LOOP
    def k_curve(self, start=None, stop=None, step=None):
        vcm, step, curve = start or self.input_device.vt, step or self.targets.vcm_step, []
        stop = min(stop or self.vdd, self.vdd)
        while vcm < stop:
            curve.append((vcm, self.k(vcm)))
            vcm += step
        return curve

    def peak(self):
        """The vcm where K peaks, and the peak K: a coarse scan, then vcm_step around its best point."""
        coarse = 4 * self.targets.vcm_step
        curve = self.k_curve(step=coarse)
        if not curve:
            raise DesignError(f"{self.point.name}: the input threshold lies above the supply")
        best = max(curve, key=lambda item: item[1])[0]
        return max(self.k_curve(best - coarse, best + coarse), key=lambda item: item[1])

    def lock(self, target=None):
        """The vcm on the rising side of K(vcm) where K meets the target, with the peak's margin."""
        target = target or self.targets.k_target
        vcm_peak, k_peak = self.peak()
        if k_peak < target:
            raise DesignError(f"{self.point.name}: K peaks at {k_peak:.3f}/V at vcm {vcm_peak:.3f} V, "
                              f"under the target of {target:g}/V")
        low, high = self.input_device.vt, vcm_peak
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if self.k(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high), vcm_peak, k_peak


def build(sizes, point, fit_folder, design_targets):
    """The core at POINT from the sizes, the fits and the targets."""
    try:
        slope = design_targets.slope_factor
        first = mos(fit_folder, sizes["input_combiner"].device, point, slope_factor=slope)
        second = mos(fit_folder, sizes["output_combiner"].device, point, high=True, slope_factor=slope)
        input_load = load(fit_folder, sizes["input_combiner"].load, point)
        output_load = load(fit_folder, sizes["output_combiner"].load, point)
        load_cap = capacitor(fit_folder, sizes.load_cap, point)
    except FitError as error:
        raise DesignError(f"{point.name}: {error}") from None
    except KeyError as error:
        raise SizesError(f"the sizes have no cell {error}") from None
    return Core(point, first, second, input_load, output_load, load_cap, design_targets)


def weakest(cores):
    """The core with the smallest R1 R5 K1 K5, where holding K makes the input-node drop largest."""
    if not cores:
        raise DesignError("no grid point to pick the weakest from")
    return min(cores, key=lambda core: (core.input_load.resistance * core.output_load.resistance
                                        * core.input_device.gain_factor * core.output_device.gain_factor))
