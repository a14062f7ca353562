"""Write the dynamic-range study's sizes with one device's width doubled at its length (make levers)."""

import dataclasses
import sys

from isoquart import sizes

VARIANTS = {"input_area_2": ("input_combiner", "the input devices' width doubled at their length (area and W/L "
                                               "both doubled)"),
            "output_area_2": ("output_combiner", "the output devices' width doubled at their length (area and W/L "
                                                 "both doubled, finding U3)")}


def variant(design, cell, what):
    cells = dict(design.cells)
    device = cells[cell].device
    cells[cell] = dataclasses.replace(cells[cell], device=dataclasses.replace(device, w=round(2 * device.w, 6)))
    found = dataclasses.replace(design, cells=cells, replica=sizes.fraction(cells, design.replica.n), margins=None)
    lines = sizes.text(found, "").splitlines()
    lines[0] = (f"# Written by design/levers/widths.py from design/sizes.toml with {what}; a lever of the "
                "dynamic-range study, not searched. Do not edit by hand.")
    return "\n".join(lines) + "\n"


def main(source="design/sizes.toml", folder="design/levers"):
    design = sizes.load(source)
    for name, (cell, what) in VARIANTS.items():
        with open(f"{folder}/{name}.toml", "w") as out:
            out.write(variant(design, cell, what))


if __name__ == "__main__":
    main(*sys.argv[1:])
