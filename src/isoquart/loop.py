"""The gain loop: the servo's references from the bandgap, the replica's lock and the headroom clamp."""

import math
from dataclasses import dataclass, field

from . import bandgap, equations, sizes, tables
from .equations import DesignError
from .fits import FitError
from .tables import TableError

REFERENCE_KEYS = ("drive_current", "drive_units", "shift_current", "shift_units", "clamp_current", "clamp_units",
                  "clamp_fingers")


@dataclass(frozen=True)
class References:
    """The servo's references, currents as shares of the bandgap's mirror current I and resistances in units of
    the bandgap's reference string; read from the [references] table of design/multiplier.toml."""
    drive_current: float   # of I, into rp and out of rn
    drive_units: float     # from rp to rn
    shift_current: float   # of I, through refp to refn
    shift_units: float     # from refp to refn
    clamp_current: float   # of I, into vcl
    clamp_units: float     # from vcl to the clamp's diode
    clamp_fingers: int     # output-device fingers of that diode

    def vxr(self, current, unit):
        return self.drive_current * current * self.drive_units * unit

    def vor(self, current, unit):
        return self.shift_current * current * self.shift_units * unit

    def k(self, current, unit):
        """K = vor' / vxr^2 of the mirrors' CURRENT and the string's UNIT in Ohm."""
        return self.vor(current, unit) / self.vxr(current, unit) ** 2


def references(path):
    """The [references] table of PATH, every key present and positive."""
    data = equations._toml(path, "the servo's references")
    table = data.get("references")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [references] table")
    unknown = [key for key in table if key not in REFERENCE_KEYS]
    if unknown:
        raise DesignError(f"{path}: unknown key references.{unknown[0]} (known: {', '.join(REFERENCE_KEYS)})")
    values = {}
    for key in REFERENCE_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"{path}: references.{key} must be a positive number, found {value!r}")
        if key == "clamp_fingers" and not isinstance(value, int):
            raise DesignError(f"{path}: references.clamp_fingers must be a whole number, found {value!r}")
        values[key] = value if key == "clamp_fingers" else float(value)
    return References(**values)


@dataclass(frozen=True)
class Levels:
    """The servo's levels at one point, from the bandgap's mirror current and its string's unit."""
    current: float      # A, the mirrors' current I
    unit: float         # Ohm, one unit of the reference string
    vr: float           # V, the bandgap's output
    vxr: float          # V, rp - rn
    vor: float          # V, refp - refn
    diode: float        # V, Vgs of the clamp's diode
    vcl: float          # V, the clamp level

    @property
    def k(self):
        return self.vor / self.vxr ** 2


def levels(refs, cell, point, fit_folder, output_device, table_folder=tables.FOLDER):
    """The servo's levels at POINT: the bandgap CELL's current and unit, and the clamp's diode of
    refs.clamp_fingers fingers of the sizes' OUTPUT_DEVICE."""
    current, unit, vr = bandgap.reference(cell, point, fit_folder)
    try:
        diode_device = tables.open_tables(table_folder).device(output_device.model, point.process, point.temp,
                                                                output_device.l, output_device.finger_w,
                                                                refs.clamp_fingers)
    except TableError as error:
        raise DesignError(f"{point.name}: {error}") from None
    clamp = refs.clamp_current * current
    diode = equations.diode_voltage(diode_device, clamp, f"{point.name}: the clamp's diode")
    return Levels(current, unit, vr, refs.vxr(current, unit), refs.vor(current, unit), diode,
                  diode + refs.clamp_units * unit * clamp)


@dataclass
class Loop:
    """The core and its replica at one point with the servo's levels."""
    core: equations.Core
    replica: equations.Replica
    levels: Levels
    amplifier: dict = None  # V, sigma of the amplifier's input offset by part
    _lock: tuple = field(default=None, repr=False)

    @property
    def point(self):
        return self.core.point

    @property
    def allowance(self):
        """How far rn1 must clear vcl for the clamp to stay off: its 3 sigma error and the loop ripple."""
        targets = self.core.targets
        return targets.clamp_error + targets.loop_ripple

    def lock(self):
        """The vcm where the replica's K meets vor'/vxr^2 on the rising side, or None where it never does;
        with the replica's peak vcm and K."""
        if self._lock is None:
            try:
                self._lock = self.replica.lock(self.levels.k)
            except DesignError:
                self._lock = (None, *self.replica.peak())
        return self._lock

    def rest(self):
        """Where the loop rests: its lock, or the replica's K peak where it never reaches the target."""
        vcm, vcm_peak, _ = self.lock()
        return vcm_peak if vcm is None else vcm

    def clamp_distance(self, vcm=None):
        """rn1 - vcl at VCM (default: where the loop rests)."""
        vcm = self.rest() if vcm is None else vcm
        return self.replica.nodes(vcm, self.levels.vxr, self.levels.vxr)[0] - self.levels.vcl

    def clamp_on(self, vcm=None):
        """Whether the clamp can trip: rn1 within the clamp's error and the ripple of vcl, or under it."""
        return not self.clamp_distance(vcm) > self.allowance

    def offsets(self):
        """The replica's output error at its drive and the amplifier's input offset where the loop rests."""
        if self.amplifier is None:
            raise DesignError(f"{self.point.name}: the loop was built without the servo's devices")
        vxr = self.levels.vxr
        groups = self.replica.error_groups(self.rest(), vxr, vxr)
        return Offsets({name: math.sqrt(value) for name, value in groups.items()}, dict(self.amplifier),
                       self.levels.vor)


def build(core, design, fit_folder, refs, cell, table_folder=tables.FOLDER, *, servo=None):
    """The loop around CORE: its replica from the sizes of DESIGN at the drive that the references set, and the
    amplifier's offset from SERVO, the servo's devices (loop_schematic.load); without SERVO the loop has no
    offsets to give."""
    point = core.point
    found = levels(refs, cell, point, fit_folder, design["output_combiner"].device, table_folder)
    replica = equations.build_replica(design, point, fit_folder, core.targets, found.vxr, table_folder, core.rail)
    amplifier = None if servo is None else amplifier_offsets(servo, cell, point, fit_folder, found.current,
                                                              table_folder)
    return Loop(core, replica, found, amplifier)


# OFFSETS AT THE LOOP'S INPUT
# the servo's devices by role, as design/servo.toml names them
ROLES = {"bias": ("XPB", "XNB"), "tails": ("XNTA", "XNTB"), "pairs": ("XNA1", "XNA2", "XNB1", "XNB2"),
         "fold_sources": ("XPS1", "XPS2"), "mirror": ("XNM1", "XNM2"), "drive_sources": ("XPX", "XPXD"),
         "drive_sinks": ("XNXD", "XNX")}
PARTS = ("pairs", "fold_sources", "mirror", "drive")
REPLICA_GROUPS = ("input_devices", "input_loads", "output_devices", "output_loads")


def quadrature(values):
    """The root sum of squares of sigmas, each a finite number not under zero."""
    values = list(values)
    if not values:
        raise DesignError("no sigma to sum")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DesignError(f"a sigma must be a finite number not under zero, found {value!r}")
    return math.sqrt(sum(value * value for value in values))


@dataclass(frozen=True)
class Offsets:
    """Sigmas in V of the errors that the loop writes into K = (vor' - Vos) / vxr^2: the replica's output error
    at its drive by device group, and the amplifier's input offset by part."""
    replica: dict
    amplifier: dict
    vor: float

    @property
    def replica_sigma(self):
        return quadrature(self.replica.values())

    @property
    def amplifier_sigma(self):
        return quadrature(self.amplifier.values())

    @property
    def sigma(self):
        return quadrature((self.replica_sigma, self.amplifier_sigma))

    def k_spread(self, sigma):
        """K's sigma over its mean from an error of SIGMA at the amplifier's input."""
        return sigma / self.vor


def servo_devices(parts):
    """The amplifier's and the drive's devices of the servo's PARTS (loop_schematic.load) as sizes.Device by
    name; the devices of a role must be equal, because the role's mismatch is taken as that of equal devices."""
    by_name = {part.name: part for part in parts}
    found = {}
    for role, names in ROLES.items():
        for name in names:
            part = by_name.get(name)
            if part is None or part.kind != "mos":
                raise DesignError(f"the servo has no MOS {name} ({role.replace('_', ' ')})")
            found[name] = sizes.Device(part.model, part.w * part.fingers, part.l, part.fingers)
    for role in ("pairs", "fold_sources", "mirror", "drive_sources", "drive_sinks"):
        first, *rest = (found[name] for name in ROLES[role])
        if any(device != first for device in rest):
            raise DesignError(f"the {role.replace('_', ' ')} of the servo ({', '.join(ROLES[role])}) are not equal")
    return found


def share(reference, device):
    """DEVICE's current over that of REFERENCE at one gate voltage: their width ratio at equal model and length."""
    if (device.model, device.l) != (reference.model, reference.l):
        raise DesignError(f"{device.model} of L {device.l:g} um takes no width ratio of {reference.model} of L "
                          f"{reference.l:g} um")
    return device.w / reference.w


def _law(device, point, fit_folder):
    try:
        return bandgap.law(fit_folder, device, point)
    except FitError as error:
        raise DesignError(f"{point.name}: {device.model}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DesignError(f"{point.name}: {device.model}: the fit table lacks or garbles {error}") from None


def transconductance(device, law, current, point, table_folder):
    """gm of DEVICE at CURRENT in saturation: from the drain-current tables where they hold its model and length,
    a finger wider than theirs taken as fingers of their widest width, or else from the fitted LAW under its
    weak-inversion limit, as the bandgap's amplifier takes it.

    For the amplifier's pair at tt, the law under its limit reads gm 36 % over ngspice's after power-up (the mean of
    the pair's two devices), because the pair sits in moderate inversion, and the tables read it 6 % under.
    """
    try:
        index = tables.open_tables(table_folder)
    except TableError as error:
        raise DesignError(f"{point.name}: {error}") from None
    if device.model in index.index["files"] and index.lengths[0] <= device.l <= index.lengths[-1]:
        widest = index.widths[-1]
        fingers = device.fingers if device.finger_w <= widest else math.ceil(device.w / widest)
        try:
            channel = index.device(device.model, point.process, point.temp, device.l, device.w / fingers, fingers)
            low, high = 0.0, channel.gate[0] + channel.gate[1] * (channel.gate[2] - 1)
            if not channel.current(high, tables.THRESHOLD_DRAIN) > current:
                raise DesignError(f"{point.name}: {device.model} carries under {current:.3g} A at its highest gate")
            for _ in range(equations.BISECTIONS):
                middle = 0.5 * (low + high)
                if channel.current(middle, tables.THRESHOLD_DRAIN) < current:
                    low = middle
                else:
                    high = middle
            return channel.gm(0.5 * (low + high), tables.THRESHOLD_DRAIN)
        except TableError as error:
            raise DesignError(f"{point.name}: {error}") from None
    return bandgap.transconductance(law, bandgap.gate_voltage(law, current), current, point.temp)


def amplifier_offsets(parts, cell, point, fit_folder, current, table_folder=tables.FOLDER):
    """Sigma in V of the servo amplifier's input offset by part at POINT, the bandgap CELL's mirrors carrying
    CURRENT.

    Each leg carries its width ratio of the mirrors' current. The pairs add the threshold and current-factor
    mismatch of their four devices. The fold sources, the cascode mirror and the drive add their current
    mismatch over the gm of one pair device, since the amplifier's output must carry it: a fold source's or a
    mirror device's own, and the drive's source less its sink, the sink mirrored from a copy of the source.
    Left out: the tails, whose currents split evenly into both folded branches, and the cascodes.
    """
    devices = servo_devices(parts)
    laws = {name: _law(device, point, fit_folder) for name, device in devices.items()}
    bias_current = current * share(cell.mirror, devices["XPB"])
    tail = bias_current * share(devices["XNB"], devices["XNTA"])
    other_tail = bias_current * share(devices["XNB"], devices["XNTB"])
    fold = current * share(cell.mirror, devices["XPS1"])
    branch = fold - (tail + other_tail) / 2
    drive = current * share(cell.mirror, devices["XPX"])
    if branch <= 0:
        raise DesignError(f"{point.name}: the fold sources carry {fold:.3g} A, no more than the pairs' "
                          f"{(tail + other_tail) / 2:.3g} A")

    def leg(name, leg_current):
        """Sigma of one device's current in A."""
        law = laws[name]
        gm = transconductance(devices[name], law, leg_current, point, table_folder)
        return leg_current * math.hypot(gm / leg_current * law.sigma_vt, law.sigma_beta)

    pair = laws["XNA1"]
    gm = transconductance(devices["XNA1"], pair, tail / 2, point, table_folder)
    return {"pairs": math.sqrt(4 * pair.sigma_vt ** 2 + 4 * (tail / 2 / gm * pair.sigma_beta) ** 2),
            "fold_sources": math.sqrt(2) * leg("XPS1", fold) / gm,
            "mirror": math.sqrt(2) * leg("XNM1", branch) / gm,
            "drive": quadrature((leg("XPX", drive), leg("XPXD", drive), leg("XNX", drive), leg("XNXD", drive))) / gm}


def k_spread_limit(limits_path, row="k_mismatch"):
    """The largest sigma over mean of K that the specification's ROW allows."""
    data = equations._toml(limits_path, "the specification")
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            value = spec.get("max")
            if spec.get("statistic") != "sigma/mean" or isinstance(value, bool) or \
                    not isinstance(value, (int, float)) or not value > 0:
                raise DesignError(f"{limits_path}: the row {row} is no positive largest sigma over mean")
            return float(value)
    raise DesignError(f"{limits_path}: no row {row}")
