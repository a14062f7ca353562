"""The fit tables of design/fits as reStructuredText, for doc/fits.rst."""

import math

from . import fits
from .fit import pnp as pnp_fit

MOS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
MOS_POINTS = (("tt", 27), ("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125),
              ("ff", -40), ("ff", 125), ("sf", 125), ("fs", -40))
MOS_LENGTH = 1.0
MOS_FINGER = 2.0
OUTPUT_SHAPE = (0.5, 2.0)  # finger width and length of the output devices
RESISTORS = ("res_high_po", "res_xhigh_po")
PASSIVE_POINTS = (("typ", 27), ("typ", -40), ("typ", 125), ("low", 27), ("high", 27))
MIM = "cap_mim_m3_1"
PNP = "pnp_05v5_W3p40L3p40"
PNP_POINTS = (("tt", 27), ("tt", -40), ("tt", 125), ("ss", 27), ("ff", 27), ("ll", 27), ("hh", 27))
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _worst(table, key="fit_error"):
    entry = fits.worst(table["entries"], key)
    where = ", ".join(f"{name} {entry[name]}" for name in table.keys)
    return entry[key], where


def mos(folder):
    parts = []
    for device in MOS:
        table = fits.load(folder, device)
        rows = []
        for process, temp in MOS_POINTS:
            e = table.entry(process=process, temp=temp, l=MOS_LENGTH, w=MOS_FINGER)
            rows.append([process, temp, f"{e['vt']:.3f}", f"{e['vt_tangent']:.3f}", f"{e['kprime'] * 1e6:.1f}",
                         f"{e['theta']:.3f}", f"{e['lambda']:.3f}", f"{e['cgate_per_w'] * 1e15:.2f}",
                         f"{e['cdrain_per_w'] * 1e15:.3f}", f"{e['fit_error'] * 100:.2f}"])
        error, where = _worst(table)
        parts.append(_table(f"{device} at L {MOS_LENGTH:g} um, one {MOS_FINGER:g} um finger",
                            ["process", "temp (C)", "vt (V)", "vt_tangent (V)", "kprime (uA/V2)", "theta (1/V)",
                             "lambda (1/V)", "gate (fF/um)", "drain (fF/um)", "fit error (%)"], rows))
        high = fits.worst([{**entry["high"], **{key: entry[key] for key in table.keys}}
                           for entry in table["entries"]], "fit_error")
        parts.append(f"The worst fit error of {device} over every process, temperature, length and width is "
                     f"{error * 100:.2f} % ({where}), and {high['fit_error'] * 100:.2f} % over the high "
                     f"overdrive range (process {high['process']}, temp {high['temp']}, l {high['l']}, "
                     f"w {high['w']}).\n")
    table = fits.load(folder, MOS[0])
    width, length = OUTPUT_SHAPE
    rows = []
    for process, temp in MOS_POINTS:
        e = table.entry(process=process, temp=temp, l=length, w=width)
        high = e["high"]
        rows.append([process, temp, f"{high['vt']:.3f}", f"{high['kprime'] * 1e6:.1f}", f"{high['theta']:.3f}",
                     f"{high['lambda']:.3f}", f"{high['gate_low']:.2f} to {high['gate_high']:.2f}",
                     f"{high['fit_error'] * 100:.2f}"])
    parts.append(_table(f"{MOS[0]} at L {length:g} um, one {width:g} um finger, high overdrive law",
                        ["process", "temp (C)", "vt (V)", "kprime (uA/V2)", "theta (1/V)", "lambda (1/V)",
                         "gate range (V)", "fit error (%)"], rows))
    rows = []
    for device in MOS:
        m = fits.load(folder, device)["mismatch"]
        small, large = m["areas"][0], m["areas"][-1]
        rows.append([device, f"{m['a_vt'] * 1e3:.2f}", f"{m['a_beta'] * 100:.3f}",
                     f"{small['sigma_vt'] * 1e3:.2f} at {small['w']:g}/{small['l']:g}",
                     f"{large['sigma_vt'] * 1e3:.2f} at {large['w']:g}/{large['l']:g}"])
    parts.append(_table(f"MOS mismatch at tt and 27 C, {m['samples']} samples of each of {len(m['areas'])} sizes, "
                        "the smallest and the largest shown",
                        ["device", "a_vt (mV um)", "a_beta (% um)", "sigma vt (mV) at W/L", "sigma vt (mV) at W/L"],
                        rows))
    return parts


def resistors(folder):
    parts = []
    for device in RESISTORS:
        table = fits.load(folder, device)
        rows = []
        for corner, temp in PASSIVE_POINTS:
            e = table.entry(corner=corner, temp=temp)
            rows.append([corner, temp, f"{e['rsh']:.1f}", f"{e['rhead']:.1f}", f"{e['tc1'] * 1e3:.3f}",
                         f"{e['tc2'] * 1e6:.3f}", f"{e['cap'] * 1e18:.1f}", f"{e['fit_error']:.1e}"])
        typical = table.entry(corner="typ", temp=27)
        error, where = _worst(table)
        parts.append(_table(f"{device}, {table['heads']} head(s)",
                            ["corner", "temp (C)", "rsh (Ohm/sq)", "rhead (Ohm um)", "tc1 (1e-3/K)",
                             "tc2 (1e-6/K2)", "cap (aF/um2)", "fit error"], rows))
        parts.append(f"The worst fit error of {device} is {error:.1e} ({where}). Its body mismatch is "
                     f"{typical['body_mismatch'] * 100:.2f} % um and its head mismatch "
                     f"{typical['head_mismatch'] * 100:.2f} % um^0.5 at typ and 27 C.\n")
    return parts


def mim(folder):
    table = fits.load(folder, MIM)
    rows = []
    for corner, temp in PASSIVE_POINTS:
        e = table.entry(corner=corner, temp=temp)
        rows.append([corner, temp, f"{e['ca'] * 1e15:.3f}", f"{e['dw']:.3f}", f"{e['fit_error']:.1e}"])
    mismatch = table.entry(corner="typ", temp=27)["mismatch"]
    return [_table(MIM, ["corner", "temp (C)", "ca (fF/um2)", "dw (um)", "fit error"], rows),
            f"The mismatch of {MIM} is {mismatch * 100:.3f} % um at typ and 27 C.\n"]


def pnp(folder):
    table = fits.load(folder, PNP)
    rows = []
    for corner, temp in PNP_POINTS:
        e = table.entry(corner=corner, temp=temp)
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15) * math.log(pnp_fit.RATIO)
        rows.append([corner, temp, f"{e['veb']['1e-06'] * 1e3:.1f}", f"{e['veb']['1e-05'] * 1e3:.1f}",
                     f"{e['delta_veb']['1e-06'] * 1e3:.2f}", f"{thermal * 1e3:.2f}", f"{e['ideality']:.4f}",
                     f"{e['fit_error'] * 1e3:.3f}"])
    mismatch = table["mismatch"]
    sigmas = [f"{sigma * 1e6:.1f} uV at {float(current) * 1e6:.3g} uA"
              for current, sigma in mismatch["veb_sigma"].items()]
    sigmas = " and ".join([", ".join(sigmas[:-1]), sigmas[-1]] if len(sigmas) > 1 else sigmas)
    return [_table(f"{PNP}, collector and base on vss",
                   ["corner", "temp (C)", "VEB at 1 uA (mV)", "VEB at 10 uA (mV)",
                    f"delta VEB 1:{pnp_fit.RATIO} at 1 uA (mV)", f"kT/q ln {pnp_fit.RATIO} (mV)", "ideality",
                    "fit error (mV)"], rows),
            f"The VEB mismatch of one {PNP} is {sigmas} (sigma of {mismatch['samples']} samples at "
            f"{mismatch['corner']} and {mismatch['temp']} C). N devices in parallel with m=N mult=N have "
            "1/sqrt(N) of it.\n"]


def report(folder="design/fits"):
    head = [".. Written by `isoquart fit-report` from design/fits. Do not edit by hand.\n"]
    sections = [("MOS devices", mos), ("Poly resistors", resistors), ("MIM capacitor", mim), ("PNP", pnp)]
    body = []
    for title, part in sections:
        body.append(f"{title}\n{'~' * len(title)}\n")
        body += part(folder)
    return "\n".join(head + body)
