"""The gain loop: the servo's references from the bandgap, the replica's lock and the headroom clamp."""

import math
from dataclasses import dataclass, field

from . import bandgap, equations, tables
from .equations import DesignError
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


def build(core, design, fit_folder, refs, cell, table_folder=tables.FOLDER):
    """The loop around CORE: its replica from the sizes of DESIGN at the drive that the references set."""
    point = core.point
    found = levels(refs, cell, point, fit_folder, design["output_combiner"].device, table_folder)
    replica = equations.build_replica(design, point, fit_folder, core.targets, found.vxr, table_folder, core.rail)
    return Loop(core, replica, found)
