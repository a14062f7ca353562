"""Run by a Python with the klayout module: the merged polygons of the given layers and the labels of a GDS
layout's top cell, as JSON on stdout."""

import json
import sys

import klayout.db as db


def dump(path, layers, label_datatypes):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    shapes = {}
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        shapes[f"{number}/{datatype}"] = [
            [[point.x * layout.dbu, point.y * layout.dbu] for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype not in label_datatypes:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append([shape.text_string, shape.text.x * layout.dbu, shape.text.y * layout.dbu])
    return {"cell": top.name, "shapes": shapes, "labels": labels}


if __name__ == "__main__":
    json.dump(dump(sys.argv[1], json.loads(sys.argv[2]), json.loads(sys.argv[3])), sys.stdout)
