"""The margins that the sizing holds at every grid point, each as a fraction of its own limit."""

import math

from .equations import BOLTZMANN_OVER_Q, DesignError

NAMES = ("lock", "input_node", "input_saturation", "output_saturation", "bandwidth", "supply", "offset",
         "offset_fraction", "linearity", "inversion")
TEXT = {"lock": "K's peak over the target, derated",
        "input_node": "lowest input node over the output threshold and the node budget",
        "input_saturation": "lowest input node over the input devices' saturation voltage",
        "output_saturation": "lowest output node over the output devices' saturation voltage",
        "bandwidth": "bandwidth over the budget",
        "supply": "supply current of core, replica and bias under the budget",
        "offset": "offset at 3 sigma, scaled, under the budget",
        "offset_fraction": "offset at 3 sigma, scaled, over the full-scale output K a^2, under the budget",
        "linearity": "end-point linearity under the budget",
        "inversion": "inversion coefficient of the input devices at the cold corners over the least"}
WEAK_SATURATION = 4  # thermal voltages, the saturation voltage of a device in weak inversion


def saturation_voltage(vgs, vt, temp):
    """The drain voltage that saturates a device: its overdrive, but never under 4 kT/q."""
    return max(vgs - vt, WEAK_SATURATION * BOLTZMANN_OVER_Q * (temp + 273.15))


def of(core, replica_n):
    """Every margin of CORE at its point, and the lock vcm. Where K never reaches the target, the other
    margins are taken at K's peak, where the loop would rest, and the vcm is None.

    A margin is the distance to its limit as a fraction of the limit, so 0.1 holds the limit by 10 %.
    The inversion margin is None away from the cold corners.
    """
    targets = core.targets
    locked = True
    try:
        vcm, _, k_peak = core.lock()
    except DesignError:
        vcm, k_peak = core.peak()
        locked = False
    a = targets.full_scale
    temp = core.point.temp
    found = {"lock": core.lock_margin(k_peak)}

    # lowest input node, both ports at full scale
    lowest = core.input_node_limits(vcm)[0]
    found["input_node"] = (lowest - core.rail_error - core.output_device.vt) / targets.node_budget - 1
    found["input_saturation"] = lowest / saturation_voltage(vcm + a / 2, core.input_device.vt, temp) - 1

    # lowest output node, one port high and the other low
    worst = math.inf
    for vx, vy in ((a, -a), (-a, a)):
        n = core.nodes(vcm, vx, vy)
        for out, gates in ((n[4], (n[2], n[3])), (n[5], (n[0], n[1]))):
            worst = min(worst, out / saturation_voltage(max(gates), core.output_device.vt, temp) - 1)
    found["output_saturation"] = worst

    found["bandwidth"] = core.bandwidth() / 1e6 / targets.bandwidth_budget - 1
    supply = core.supply_current(vcm) * 1e6 * (1 + 1 / replica_n) + targets.bias_current
    found["supply"] = 1 - supply / targets.supply_budget
    offset = 3 * core.offset_sigma(vcm) * 1e3 * targets.offset_sigma_scale
    found["offset"] = 1 - offset / targets.offset_budget
    fraction = core.offset_fraction(vcm) * targets.offset_sigma_scale
    found["offset_fraction"] = 1 - fraction / targets.offset_fraction_budget
    found["linearity"] = 1 - core.linearity(vcm) / targets.linearity_budget
    found["inversion"] = (core.inversion(vcm) / targets.inversion_min - 1
                          if temp <= targets.cold + 1e-9 else None)
    return found, vcm if locked else None


def smallest(found):
    """The smallest margin and its name; names in NAMES order break a tie."""
    present = [(found[name], i, name) for i, name in enumerate(NAMES) if found.get(name) is not None]
    if not present:
        raise DesignError("no margin to take the smallest of")
    value, _, name = min(present)
    return value, name
