#!/usr/bin/env python3
import collections
import decimal
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"gds_xor: {message}", file=sys.stderr)
    sys.exit(1)


def top_cell(path):
    try:
        with open(path, "rb") as file:
            start = file.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    # KLayout also reads OASIS, CIF and DXF, so check for a GDS header first
    if start != GDS_HEADER:
        fail(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def labels(layout, cell):
    found = collections.Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = (shapes.trans() * shape.text_trans).disp
                found[(shape.text_string, f"{info.layer}/{info.datatype}", point.x, point.y)] += 1
            shapes.next()
    return found


def region(layout, cell, info):
    index = layout.find_layer(info.layer, info.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def square_microns(area, dbu):
    value = decimal.Decimal(area) * decimal.Decimal(str(dbu)) ** 2
    return format(value.normalize(), "f")


def main():
    if len(sys.argv) != 3:
        fail("usage: gds_xor.py A.gds B.gds")
    first, second = (top_cell(path) for path in sys.argv[1:])
    dbu = first[0].dbu
    if abs(second[0].dbu - dbu) > 1e-12:
        fail(f"database units differ, {dbu} and {second[0].dbu} um")

    # SHAPES
    layers = {(info.layer, info.datatype)
              for layout, _ in (first, second)
              for info in (layout.get_info(index) for index in layout.layer_indexes())}
    total = 0
    for layer, datatype in sorted(layers):
        info = db.LayerInfo(layer, datatype)
        area = (region(*first, info) ^ region(*second, info)).area()
        if area:
            print(f"{layer}/{datatype}: {square_microns(area, dbu)} um2")
        total += area

    # LABELS
    first_labels = labels(*first)
    second_labels = labels(*second)
    differences = 0
    for name, only in (("A", first_labels - second_labels), ("B", second_labels - first_labels)):
        for (text, layer, x, y), count in sorted(only.items()):
            print(f"label only in {name}: {text} {layer} at {x * dbu:.3f} {y * dbu:.3f} um")
            differences += count

    print(f"xor area: {square_microns(total, dbu)} um2, label differences: {differences}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
