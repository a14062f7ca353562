"""The bandgap cell from the fits: its reference voltages, headrooms and the amplifier's offset."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import bandgap_schematic, equations, fits, sizes, tables
from .equations import BISECTIONS, BOLTZMANN_OVER_Q, DesignError, Mos
from .fit import pnp as pnp_fit
from .fits import FitError
from .margins import saturation_voltage
from .sizes import SizesError

SIZES = "design/bandgap.toml"
VDDS = (1.62, 1.98)
TEMPS = (-40, 27, 125)
KELVIN = 273.15
SLOPE = 1.3             # weak-inversion slope factor, as the multiplier's targets take it
TRIODE_THERMAL = 4       # kT/q across the start-up tail at the trip point
STEP = 1e-4             # V, of the numerical gm
HEADROOMS = ("amp_headroom_v", "amp_drain_headroom_v", "startup_headroom_v", "mirror_headroom_v")
FIGURES = ("vr_v", "vxr_v", "vor_mv", "k_per_v", "bandgap_current_ua", *HEADROOMS, "amp_offset_3sigma_mv",
           "vr_sigma_pct")


# SIZES
@dataclass(frozen=True)
class Design:
    """Sizes of the bandgap cell, hand-written in design/bandgap.toml; resistors in units."""
    kit: str
    resistor: str             # poly resistor family, every unit of it
    width: float              # um
    core_length: float        # um, units of r0 and r1
    reference_length: float   # um, units of the reference string
    pnp: str
    ratio: int
    r0_top: int
    r0_bottom: int
    startup_tap: int
    r1: int
    mirror: sizes.Device
    top: int
    upper: int
    shunt: int
    chain: int
    bottom: int
    tail: sizes.Device
    pair: sizes.Device
    load: sizes.Device
    startup_tail: sizes.Device
    startup_pair: sizes.Device

    @property
    def tap(self):
        """Share of va or vb at the amplifier's taps."""
        return self.r0_bottom / (self.r0_top + self.r0_bottom)

    @property
    def startup_share(self):
        """Share of va at the start-up's tap tc."""
        return self.startup_tap / (self.r0_top + self.r0_bottom)

    @property
    def string(self):
        """The reference string seen from vr, in units."""
        return self.top + self.upper + self.lower

    @property
    def lower(self):
        """The string below vxr: the shunt against the chain and its bottom."""
        return self.shunt * (self.chain + self.bottom) / (self.shunt + self.chain + self.bottom)


def _device(mos):
    """A drawn device of the sizes, each finger W wide, as the tool's Device of total width."""
    return sizes.Device(mos.model, mos.w * mos.fingers, mos.l, mos.fingers)


def design(path=SIZES):
    """The sizes of design/bandgap.toml, read and checked by the schematic writer's reader."""
    if not Path(path).is_file():
        raise DesignError(f"{path}: can't read the bandgap sizes (no such file)")
    found = bandgap_schematic.load(path)
    resistors, core, reference = found["resistors"], found["core"], found["reference"]
    amplifier, startup = found["amplifier"], found["startup"]
    return Design(found["kit"], resistors["model"], resistors["width"], resistors["core_length"],
                  resistors["reference_length"], core["pnp"], core["ratio"], core["r0_top"], core["r0_bottom"],
                  core["startup_tap"], core["r1"], _device(core["mirror"]),
                  *(reference[key] for key in ("top", "upper", "shunt", "chain", "bottom")),
                  _device(amplifier["tail"]), _device(amplifier["pair"]), _device(amplifier["load"]),
                  _device(startup["tail"]), _device(startup["pair"]))


# PNP
def _temperature_weights(temps, temp):
    """Weights of the three fitted temperatures that give VEB at TEMP and a fixed current.

    Diode law with the bandgap extrapolation: is = C T^xti exp(-q VG0 / (n k T)) makes VEB = VG0 + b T + c T ln T.
    """
    if len(temps) != 3:
        raise FitError(f"the PNP fit needs exactly three temperatures, found {len(temps)}")
    kelvin = [t + KELVIN for t in temps]
    basis = numpy.array([[1.0, k, k * math.log(k)] for k in kelvin])
    target = temp + KELVIN
    return numpy.linalg.solve(basis.T, numpy.array([1.0, target, target * math.log(target)]))


def _curve(entry, key, where):
    """The currents and values of one tabulated curve of a PNP entry, checked."""
    found = entry.get(key)
    if not isinstance(found, dict) or len(found) < 4:
        raise FitError(f"{where}: no {key} curve of four or more currents")
    try:
        points = sorted((float(label), value) for label, value in found.items())
    except ValueError:
        raise FitError(f"{where}: a current of the {key} curve that is not a number") from None
    for current, value in points:
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value <= 0 or not current > 0):
            raise FitError(f"{where}: {key} at {current:g} A is {value!r}, not a positive number")
    return [math.log(current) for current, _ in points], [value for _, value in points]


@dataclass(frozen=True)
class Pnp:
    """VEB of one device and its difference to the devices in parallel at one corner and temperature."""
    parts: tuple   # (weight, log currents, veb, delta_veb) of each fitted corner and temperature taken
    where: str

    @property
    def currents(self):
        low = max(part[1][0] for part in self.parts)
        high = min(part[1][-1] for part in self.parts)
        return math.exp(low), math.exp(high)

    def _value(self, index, current):
        low, high = self.currents
        if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
            raise FitError(f"{self.where}: {current:.4g} A is outside the fitted {low:g} to {high:g} A")
        total = 0.0
        for weight, logs, *curves in self.parts:
            first, found = tables.weights(logs, math.log(current), f"{current:.4g} A")
            total += weight * sum(w * curves[index][first + i] for i, w in enumerate(found))
        return total

    def veb(self, current):
        """VEB of one device at CURRENT."""
        return self._value(0, current)

    def delta(self, current):
        """VEB of one device at CURRENT minus VEB of the ratio's devices in parallel sharing it."""
        return self._value(1, current)


# the kit's PNP follows the res corner through its saturation current and the MOS corner through its gain
CORNERS = {sections: corner for corner, sections in pnp_fit.SECTIONS.items()}


def pnp(folder, device, point):
    """The PNP at POINT; VEB is cubic in log current at each fitted temperature (tables.weights).

    A process corner with res and cap moved, which the kit and the fit have no section for, takes the
    process corner's curves plus the shift of res and cap alone at tt (ss with res high: ss + hh - tt).
    """
    table = fits.load(folder, device)
    curves = {}
    for entry in table["entries"]:
        where = f"{table.where}: {entry['corner']} {entry['temp']} C"
        logs, veb = _curve(entry, "veb", where)
        delta_logs, delta = _curve(entry, "delta_veb", where)
        if delta_logs != logs:
            raise FitError(f"{where}: veb and delta_veb are tabulated at different currents")
        curves[entry["corner"], float(entry["temp"])] = (logs, veb, delta)
    temps = sorted(float(value) for value in table.values("temp"))
    if not temps[0] - 1e-9 <= point.temp <= temps[-1] + 1e-9:
        raise FitError(f"{table.where}: {point.temp:g} C is outside the fitted {temps[0]:g} to {temps[-1]:g} C")
    if (point.process, point.passives) in CORNERS:
        corners = [(1.0, CORNERS[point.process, point.passives])]
    elif (point.process, "typ") in CORNERS and ("tt", point.passives) in CORNERS:
        corners = [(1.0, CORNERS[point.process, "typ"]), (1.0, CORNERS["tt", point.passives]),
                   (-1.0, CORNERS["tt", "typ"])]
    else:
        raise FitError(f"{table.where}: no PNP corner for process {point.process} with res and cap {point.passives}")
    parts = []
    for sign, corner in corners:
        for weight, temp in zip(_temperature_weights(temps, point.temp), temps):
            table.entry(corner=corner, temp=temp)  # refuses a corner or temperature that was not fitted
            parts.append((sign * float(weight), *curves[corner, temp]))
    return Pnp(tuple(parts), table.where)


# CORE
@dataclass(frozen=True)
class Core:
    """The core's solved nodes: PNP currents, va and vb, the mirrors' current and the reference string."""
    i1: float        # A, the single PNP
    i8: float        # A, the PNPs in parallel together
    va: float
    vb: float
    current: float   # A, the mirrors' current before their own errors
    vr: float


@dataclass(frozen=True)
class Parts:
    """The core's resistances: each divider above and below the amplifier's tap, r1 and the string from vr."""
    top: float
    bottom: float
    r1: float
    string: float


@dataclass(frozen=True)
class Draw:
    """One mismatch draw of the core, each term zero in the nominal cell."""
    offset: float = 0.0     # V, ta - tb that the amplifier holds
    top_a: float = 0.0      # relative errors of the va divider above and below its tap
    bottom_a: float = 0.0
    top_b: float = 0.0
    bottom_b: float = 0.0
    r1: float = 0.0
    mirror_a: float = 0.0   # relative errors of the currents of the va, vb and vr legs
    mirror_b: float = 0.0
    mirror_r: float = 0.0
    string: float = 0.0
    veb: float = 0.0        # V, VEB of the single PNP over that of the group, beyond the fitted difference


FIXED_POINT_STEPS = 200
TOLERANCE = 1e-12       # relative, of the PNP currents
LOG_TOLERANCE = 1e-12   # of log i1


def _group(diode, current, r1, r0, start):
    """The current of the PNPs in parallel when their leg carries CURRENT: CURRENT = i8 + (VEB8(i8) + i8 r1) / r0.

    A fixed point from START, which contracts by about (kT/q) / (i8 r0) per step; a step outside the fitted
    currents is held at their edge, and only a settled current outside them is refused.
    """
    low, high = diode.currents
    i8 = min(max(start, low), high)
    for _ in range(FIXED_POINT_STEPS):
        following = (current - (diode.veb(i8) - diode.delta(i8)) / r0) / (1 + r1 / r0)
        if abs(following - i8) <= TOLERANCE * i8:
            if not low <= following <= high:
                raise DesignError(f"the PNPs in parallel would carry {following:.4g} A, outside the fitted {low:g} to "
                                  f"{high:g} A")
            return following
        i8 = min(max(following, low), high)
    raise DesignError(f"the current of the PNPs in parallel did not settle in {FIXED_POINT_STEPS} steps")


def solve_draw(diode, parts, draw=Draw()):
    """The core with its loop holding share_a va - share_b vb = OFFSET, and every error of DRAW.

    Each mirror leg carries I (1 + its error). The va leg holds I_a = i1 + va / r0a with va = VEB1(i1), the vb leg
    I_b = i8 + vb / r0b with vb = VEB8(i8) + i8 r1, and VR = I_r times the string. Bisection in log i1 over the
    fitted currents, with the vb leg solved at each step.
    """
    top_a, bottom_a = parts.top * (1 + draw.top_a), parts.bottom * (1 + draw.bottom_a)
    top_b, bottom_b = parts.top * (1 + draw.top_b), parts.bottom * (1 + draw.bottom_b)
    r0a, r0b = top_a + bottom_a, top_b + bottom_b
    share_a, share_b = bottom_a / r0a, bottom_b / r0b
    r1 = parts.r1 * (1 + draw.r1)

    def legs(i1):
        va = diode.veb(i1) + draw.veb
        current = (i1 + va / r0a) / (1 + draw.mirror_a)
        i8 = _group(diode, current * (1 + draw.mirror_b), r1, r0b, i1)
        return va, current, i8, diode.veb(i8) - diode.delta(i8) + i8 * r1

    def error(i1):
        va, _, _, vb = legs(i1)
        return share_a * va - share_b * vb - draw.offset

    low, high = diode.currents
    low, high = math.log(low * 1.1), math.log(high / 1.1)
    try:
        at_low, at_high = error(math.exp(low)), error(math.exp(high))
    except DesignError as failure:
        raise DesignError(f"no PTAT current in the fitted range ({failure})") from None
    if not at_low > 0 > at_high:
        raise DesignError(f"no PTAT current between {math.exp(low):g} and {math.exp(high):g} A, "
                          "where the PNP is fitted")
    # regula falsi with the Illinois halving, which keeps the bracket of a bisection and converges in ten steps
    side = 0
    for _ in range(BISECTIONS):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        found = error(math.exp(middle))
        if found > 0:
            low, at_low = middle, found
            at_high *= 0.5 if side == 1 else 1.0
            side = 1
        else:
            high, at_high = middle, found
            at_low *= 0.5 if side == -1 else 1.0
            side = -1
        if high - low < LOG_TOLERANCE or found == 0:
            break
    i1 = math.exp(middle)
    va, current, i8, vb = legs(i1)
    vr = current * (1 + draw.mirror_r) * parts.string * (1 + draw.string)
    return Core(i1, i8, va, vb, current, vr)


def solve(diode, r0, r1, string, offset=0.0):
    """The core with ideal equal mirrors, the amplifier at va and vb, and its loop holding va - vb = OFFSET."""
    return solve_draw(diode, Parts(0.0, r0, r1, string), Draw(offset=offset))


# MOS
@dataclass(frozen=True)
class Law(Mos):
    """The fitted square law with the tangent threshold, which the saturation voltages take."""
    tangent: float = 0.0


def law(folder, device, point):
    """The fitted square law of DEVICE at POINT, with its Pelgrom terms and tangent threshold.

    A finger width or length outside the fitted grid takes the terms at the nearest edge (W 8, L 8 and L 20
    of the bandgap's long devices, W 0.42 of the start-up tail); W / L and the area stay the device's own.
    """
    table = fits.load(folder, device.model)
    lengths = sorted(float(value) for value in table.values("l"))
    widths = sorted(float(value) for value in table.values("w"))
    l = min(max(device.l, lengths[0]), lengths[-1])
    w = min(max(device.finger_w, widths[0]), widths[-1])
    terms = equations.fitted_terms(table, point.process, point.temp, l, w)
    areas = table["mismatch"].get("areas") or [{"w": w, "l": l}]
    area_l = min(max(l, min(area["l"] for area in areas)), max(area["l"] for area in areas))
    area_w = min(max(w, min(area["w"] for area in areas)), max(area["w"] for area in areas))
    mismatch = equations.mismatch_terms(table, area_l, area_w)
    return Law(device.w, device.l, device.fingers, terms["vt"], terms["kprime"], terms["theta"], terms["lambda"],
               terms["cgate_per_w"], terms["cdrain_per_w"], mismatch["a_vt"], mismatch["a_beta"], terms["vt_tangent"])


def gate_voltage(device, current):
    """|Vgs| at which the saturated law carries CURRENT, channel-length modulation left out."""
    k, theta = device.gain_factor, device.theta
    overdrive = (current * theta + math.sqrt((current * theta) ** 2 + 4 * k * current)) / (2 * k)
    return device.vt + overdrive


def transconductance(device, vgs, current, temp):
    """gm of the fitted law, never above the weak-inversion limit I / (n kT/q).

    The law in series with that limit, the usual gm / I = 1 / (n kT/q + Vov / 2), read gm / I of the mirrors
    (pfet_01v8 W 24 L 12 at 4 uA) 23 % under ngspice's 7.78 per volt, because the fitted law already holds
    the moderate-inversion part that the series form adds again.
    """
    law_gm = (device.saturated(vgs + STEP) - device.saturated(vgs - STEP)) / (2 * STEP)
    weak = current / (SLOPE * BOLTZMANN_OVER_Q * (temp + KELVIN))
    return min(law_gm, weak)


def common_source(tail, vsg, pair, gate, vdd, conducting=2):
    """The common source of a pfet pair fed by TAIL at VSG from vdd, by bisection, with both gates at GATE or,
    for CONDUCTING 1, the whole tail current in the device whose gate is GATE."""
    low, high = gate, vdd
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if tail.current(vsg, vdd - middle) > conducting * pair.saturated(middle - gate):
            low = middle
        else:
            high = middle
    source = 0.5 * (low + high)
    return source, pair.saturated(source - gate)


# CELL
@dataclass(frozen=True)
class Bandgap:
    point: equations.Point
    core: Core
    vxr: float
    vor: float
    tr: float
    ta: float
    tc: float
    vg: float
    cs: float
    pair_current: float
    vgs_load: float
    cst: float
    startup_current: float
    amp_headroom: float
    amp_drain_headroom: float
    startup_headroom: float
    mirror_headroom: float
    offset_sigma: float      # V, input-referred, of the amplifier
    split: dict              # VR's relative sigma by device group

    @property
    def vr_sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.split.values()))

    def figures(self):
        vr = self.core.vr
        return {"vr_v": vr, "vxr_v": self.vxr, "vor_mv": self.vor * 1e3, "k_per_v": self.vor / (self.vxr * self.vxr),
                "bandgap_current_ua": self.core.current * 1e6, "amp_headroom_v": self.amp_headroom,
                "amp_drain_headroom_v": self.amp_drain_headroom, "startup_headroom_v": self.startup_headroom,
                "mirror_headroom_v": self.mirror_headroom, "amp_offset_3sigma_mv": 3 * self.offset_sigma * 1e3,
                "vr_sigma_pct": self.vr_sigma * 100,
                **{f"vr_sigma_{SLUGS[group]}_pct": value * 100 for group, value in self.split.items()}}


def offset_parts(pair, load, vsg_pair, vgs_load, current, temp):
    """Input-referred sigmas of the amplifier from the Pelgrom terms of its pair and of its mirror load.

    Threshold and current-factor mismatch of both devices of each pair, the load's taken to the input by
    gm_load / gm_pair. Left out: the tail, the second stage and the systematic offset of unequal drain
    voltages.
    """
    gm_pair = transconductance(pair, vsg_pair, current, temp)
    gm_load = transconductance(load, vgs_load, current, temp)
    own = 2 * pair.sigma_vt ** 2 + 2 * (current / gm_pair * pair.sigma_beta) ** 2
    loads = 2 * (gm_load / gm_pair * load.sigma_vt) ** 2 + 2 * (current / gm_pair * load.sigma_beta) ** 2
    return math.sqrt(own), math.sqrt(loads)


def mirror_sigma(mirror, vsg, current, temp):
    """Relative sigma of one mirror leg's current from its threshold and current-factor mismatch."""
    return math.hypot(transconductance(mirror, vsg, current, temp) / current * mirror.sigma_vt, mirror.sigma_beta)


def string_sigma(cell, unit_sigma):
    """Relative sigma of the string seen from vr, each unit drawing UNIT_SIGMA on its own."""
    shunt, chain = cell.shunt, cell.chain + cell.bottom
    weight = (cell.top + cell.upper + shunt * (chain / (shunt + chain)) ** 4
              + chain * (shunt / (shunt + chain)) ** 4)
    return unit_sigma * math.sqrt(weight) / cell.string


GROUPS = ("amplifier pair", "amplifier load", "mirrors", "core resistors", "reference string", "PNPs")
SLUGS = {"amplifier pair": "pair", "amplifier load": "load", "mirrors": "mirrors", "core resistors": "core",
         "reference string": "string", "PNPs": "pnp"}


def pnp_sigma(folder, cell, single, group):
    """Sigma of VEB of the single PNP at SINGLE against the RATIO in parallel sharing GROUP.

    The kit draws the group's deviation once, scaled by 1 / sqrt(RATIO). Each of its devices carries GROUP / RATIO,
    under the currents that the mismatch term is fitted at, so the group's term is read at the lowest of them:
    the saturation-current part of VEB's deviation does not depend on the current.
    """
    low = min(pnp_fit.MISMATCH_CURRENTS)
    one = pnp_fit.veb_sigma(folder, cell.pnp, single)
    each = pnp_fit.veb_sigma(folder, cell.pnp, max(group / cell.ratio, low)) / math.sqrt(cell.ratio)
    return math.hypot(one, each)


def spread(diode, parts, terms, vr):
    """VR's relative sigma of each group from TERMS, (group, Draw of one sigma) pairs, by central differences."""
    variances = dict.fromkeys(GROUPS, 0.0)
    for group, draw in terms:
        plus = solve_draw(diode, parts, draw).vr
        minus = solve_draw(diode, parts, Draw(**{name: -value for name, value in vars(draw).items()})).vr
        variances[group] += (0.5 * (plus - minus) / vr) ** 2
    return {group: math.sqrt(value) for group, value in variances.items()}


def _solved(cell, point, folder):
    """The PNP, one unit of the core and of the reference string, the core's resistances and its solved nodes."""
    equations.check_range(point.vdd, point.temp)
    try:
        if cell.ratio != pnp_fit.RATIO:
            raise FitError(f"the PNP fit holds the 1 to {pnp_fit.RATIO} difference, the cell has 1 to {cell.ratio}")
        diode = pnp(folder, cell.pnp, point)
        unit_model = f"{cell.resistor}_{cell.width:.2f}".replace(".", "p")
        core_unit = equations.load(folder, sizes.Load(unit_model, cell.width, cell.core_length, 1), point)
        reference_unit = equations.load(folder, sizes.Load(unit_model, cell.width, cell.reference_length, 1), point)
    except FitError as error:
        raise DesignError(f"{point.name}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DesignError(f"{point.name}: a fit table that lacks or garbles {error}") from None
    parts = Parts(cell.r0_top * core_unit.resistance, cell.r0_bottom * core_unit.resistance,
                  cell.r1 * core_unit.resistance, cell.string * reference_unit.resistance)
    try:
        core = solve_draw(diode, parts)
    except (FitError, DesignError) as error:
        raise DesignError(f"{point.name}: {error}") from None
    return diode, core_unit, reference_unit, parts, core


def reference(cell, point, folder):
    """The mirrors' current I, one unit of the reference string in Ohm and VR at POINT, without the amplifier
    and the spread: what the gain loop's references are taken from."""
    _, _, unit, _, core = _solved(cell, point, folder)
    return core.current, unit.resistance, core.vr


def build(cell, point, folder):
    """The bandgap cell at POINT from its sizes and the fits.

    Every |Vgs| is the fitted law's at the device's current with source and bulk together, because the fits
    hold no body effect, and both pairs have their n-well on their sources. A saturation voltage is |Vgs| over
    the tangent threshold, never under 4 kT/q, because the fitted vt of pfet_01v8_lvt is no physical threshold.
    The start-up's tail has its gate on vss and works in triode, so its headroom is what lies across it at the
    comparator's trip point (both gates at tc) over 4 kT/q. Its cst is taken decided, the whole tail current
    in the device whose gate is the lower of tr and tc. VR's sigma is split by device group, each term moved by
    its own sigma through the core's solver; the tail, the second stage and the start-up are left out.
    """
    vdd, temp = point.vdd, point.temp
    diode, core_unit, reference_unit, parts, core = _solved(cell, point, folder)
    try:
        mirror, tail, pair, load = (law(folder, device, point)
                                    for device in (cell.mirror, cell.tail, cell.pair, cell.load))
        startup_tail, startup_pair = law(folder, cell.startup_tail, point), law(folder, cell.startup_pair, point)
    except FitError as error:
        raise DesignError(f"{point.name}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DesignError(f"{point.name}: a fit table that lacks or garbles {error}") from None
    vr = core.vr
    vxr = vr * cell.lower / cell.string
    vor = vxr * cell.bottom / (cell.chain + cell.bottom)
    tr = vr * (cell.upper + cell.lower) / cell.string
    ta = cell.tap * core.va

    # amplifier
    vsg_mirror = gate_voltage(mirror, core.current)
    cs, pair_current = common_source(tail, vsg_mirror, pair, ta, vdd)
    vgs_load = gate_voltage(load, pair_current)
    amp_headroom = vdd - cs - saturation_voltage(vsg_mirror, tail.tangent, temp)
    amp_drain_headroom = cs - saturation_voltage(cs - ta, pair.tangent, temp) - vgs_load

    # start-up comparator: decided, and at its trip point with both gates at tc
    tc = cell.startup_share * core.va
    cst, startup_current = common_source(startup_tail, vdd, startup_pair, min(tr, tc), vdd, conducting=1)
    cst_trip, _ = common_source(startup_tail, vdd, startup_pair, tc, vdd)
    startup_headroom = vdd - cst_trip - TRIODE_THERMAL * BOLTZMANN_OVER_Q * (temp + KELVIN)

    mirror_headroom = vdd - vr - saturation_voltage(vsg_mirror, mirror.tangent, temp)

    # VR's spread by group
    pair_sigma, load_sigma = offset_parts(pair, load, cs - ta, vgs_load, pair_current, temp)
    leg = mirror_sigma(mirror, vsg_mirror, core.current, temp)
    unit = core_unit.sigma
    terms = [("amplifier pair", Draw(offset=pair_sigma)), ("amplifier load", Draw(offset=load_sigma)),
             ("mirrors", Draw(mirror_a=leg)), ("mirrors", Draw(mirror_b=leg)), ("mirrors", Draw(mirror_r=leg)),
             ("core resistors", Draw(top_a=unit / math.sqrt(cell.r0_top))),
             ("core resistors", Draw(bottom_a=unit / math.sqrt(cell.r0_bottom))),
             ("core resistors", Draw(top_b=unit / math.sqrt(cell.r0_top))),
             ("core resistors", Draw(bottom_b=unit / math.sqrt(cell.r0_bottom))),
             ("core resistors", Draw(r1=unit / math.sqrt(cell.r1))),
             ("reference string", Draw(string=string_sigma(cell, reference_unit.sigma)))]
    try:
        terms.append(("PNPs", Draw(veb=pnp_sigma(folder, cell, core.i1, core.i8))))
        split = spread(diode, parts, terms, vr)
    except (FitError, DesignError) as error:
        raise DesignError(f"{point.name}: VR's spread: {error}") from None
    return Bandgap(point, core, vxr, vor, tr, ta, tc, vdd - vsg_mirror, cs, pair_current, vgs_load, cst,
                   startup_current, amp_headroom, amp_drain_headroom, startup_headroom, mirror_headroom,
                   math.hypot(pair_sigma, load_sigma), split)


# GRID
def grid(limits_path):
    """The process and res and cap corners of the specification at 1.62 and 1.98 V and -40, 27 and 125 C."""
    return [point for point in equations.grid(limits_path)
            if any(abs(point.vdd - vdd) < 1e-9 for vdd in VDDS) and point.temp in TEMPS]


def worst(rows):
    """The (point name, headroom name, value) of the least headroom over ROWS of (point, figures)."""
    found = [(figures[name], point.name, name) for point, figures in rows for name in HEADROOMS]
    if not found:
        raise DesignError("no grid point to pick the worst headroom from")
    value, point, name = min(found, key=lambda item: item[0])
    return point, name, value


def text(point, figures):
    lines = [f"point = {point.name} ({point.process}, res and cap {point.passives}, {point.vdd:g} V, "
             f"{point.temp:g} C)"]
    for name, value in figures.items():
        mark = "  MISS" if name in HEADROOMS and value < 0 else ""
        lines.append(f"{name} = {value:.4g}{mark}")
    return "\n".join(lines)


def table(rows, worst_found):
    """The grid as a plain table; a negative headroom is marked with ! and the least headroom with (worst)."""
    point_name, headroom_name, _ = worst_found
    lines = [" | ".join(["point", *FIGURES])]
    for point, figures in rows:
        cells = [point.name]
        for name in FIGURES:
            cell = f"{figures[name]:.4g}"
            if name in HEADROOMS and figures[name] < 0:
                cell += "!"
            if point.name == point_name and name == headroom_name:
                cell += " (worst)"
            cells.append(cell)
        lines.append(" | ".join(cells))
    return "\n".join(lines)


def misses(rows):
    """Every (point name, headroom name, value) under zero, in grid order."""
    return [(point.name, name, figures[name]) for point, figures in rows for name in HEADROOMS if figures[name] < 0]
