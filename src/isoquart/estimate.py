"""Hand square-law estimate of a combiner's output node from its netlist."""

from dataclasses import dataclass

from .netlist import NetlistError

PORTS = ("a", "b", "out", "vdd", "vss")

# res_high_po at tt, from the kit's model formula (rsh, rhead_ps, leff = l + 0.247)
RES_HIGH_PO_RSH = 325.0
RES_HIGH_PO_RHEAD = 345.8312
RES_HIGH_PO_DL = 0.247
RES_HIGH_PO_DW = -0.001
RES_HIGH_PO_WIDTHS = {"res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
                      "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}


@dataclass(frozen=True)
class Terms:
    """Square-law terms of one device at one length: threshold (V) and u Cox (A/V2)."""
    vt: float
    ucox: float


def segment_resistance(model, l):
    w = RES_HIGH_PO_WIDTHS[model] + RES_HIGH_PO_DW
    return RES_HIGH_PO_RHEAD / (w + 0.1558) + RES_HIGH_PO_RSH * (l + RES_HIGH_PO_DL) / w


def square_law(terms, w, l, vgs, vds):
    vov = vgs - terms.vt
    if vov <= 0:
        return 0.0
    beta = terms.ucox * w / l
    if vds >= vov:
        return 0.5 * beta * vov * vov
    return beta * (vov - 0.5 * vds) * vds


def _kind(instance):
    return instance.model.removeprefix("sky130_fd_pr__")


def combiner(circuit):
    """The two devices and the load resistance of a combiner, checked against its wiring."""
    if circuit.ports != list(PORTS):
        raise NetlistError(f"{circuit.name}: ports are {' '.join(circuit.ports)}, expected {' '.join(PORTS)}")
    devices, segments = [], []
    for instance in circuit.instances:
        kind = _kind(instance)
        if kind == "nfet_01v8":
            devices.append(instance)
        elif kind in RES_HIGH_PO_WIDTHS:
            segments.append(instance)
        else:
            raise NetlistError(f"{circuit.name}: {instance.name} is a {instance.model}, not a combiner part")
    if len(devices) != 2:
        raise NetlistError(f"{circuit.name}: expected 2 nfet_01v8 devices, found {len(devices)}")
    gates = sorted(device.nodes[1] for device in devices if len(device.nodes) == 4)
    for device in devices:
        if len(device.nodes) != 4 or device.nodes[0] != "out" or device.nodes[2:] != ["vss", "vss"]:
            raise NetlistError(f"{circuit.name}: {device.name} is wired {' '.join(device.nodes)}, "
                               "expected drain out, source and body vss")
        for key in ("w", "l"):
            if not device.params.get(key):
                raise NetlistError(f"{circuit.name}: {device.name} has no numeric {key.upper()}")
    if gates != ["a", "b"]:
        raise NetlistError(f"{circuit.name}: gates on {' '.join(gates)}, expected a and b")
    resistance = _chain(circuit, segments)
    return devices, resistance


def _chain(circuit, segments):
    """Series resistance of the load string from vdd to out."""
    if not segments:
        raise NetlistError(f"{circuit.name}: no load resistor")
    left, node, total = list(segments), "vdd", 0.0
    while node != "out":
        step = [s for s in left if len(s.nodes) == 3 and node in s.nodes[:2]]
        if len(step) != 1:
            raise NetlistError(f"{circuit.name}: the load is not one series string from vdd to out "
                               f"(at node {node})")
        segment = step[0]
        if segment.nodes[2] != "vss":
            raise NetlistError(f"{circuit.name}: {segment.name} body on {segment.nodes[2]}, expected vss")
        if not segment.params.get("l"):
            raise NetlistError(f"{circuit.name}: {segment.name} has no numeric L")
        left.remove(segment)
        total += segment_resistance(_kind(segment), segment.params["l"])
        a, b = segment.nodes[:2]
        node = b if a == node else a
    if left:
        raise NetlistError(f"{circuit.name}: {', '.join(s.name for s in left)} not in the load string")
    return total


def output_voltage(circuit, terms, vdd, va, vb):
    """The output node by bisection of vdd - R (Ia + Ib) = out; TERMS maps L (um) to Terms."""
    devices, resistance = combiner(circuit)
    gate = {"a": va, "b": vb}
    for device in devices:
        if device.params["l"] not in terms:
            raise NetlistError(f"{circuit.name}: no hand terms for L = {device.params['l']} um")

    def current(out):
        return sum(d.params.get("m", 1.0) * square_law(terms[d.params["l"]], d.params["w"], d.params["l"],
                                                        gate[d.nodes[1]], out)
                   for d in devices)

    low, high = 0.0, vdd
    for _ in range(60):
        middle = 0.5 * (low + high)
        if vdd - resistance * current(middle) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
