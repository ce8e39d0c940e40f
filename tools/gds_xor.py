"""Layer-by-layer XOR of two GDS files of one cell"""
import argparse
import sys

from gds_flat import CheckError, flat, load_top


def layers(layout):
    return {(info.layer, info.datatype) for info in layout.layer_infos()}


def texts(layout, top):
    # every label of the flattened cell, with its layer and position in database units
    found = set()
    for layer in layers(layout):
        index = layout.find_layer(*layer)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.add((layer, text.string, text.x, text.y))
            shapes.next()
    return found


def compare(first, second, top_name):
    layout_a, top_a = load_top(first, top_name)
    layout_b, top_b = load_top(second, top_name)
    if layout_a.dbu != layout_b.dbu:
        raise CheckError(f"database units differ: {layout_a.dbu} and {layout_b.dbu}")

    # XOR each layer that either file draws
    differences = []
    all_layers = sorted(layers(layout_a) | layers(layout_b))
    for layer in all_layers:
        xor = flat(layout_a, top_a, layer) ^ flat(layout_b, top_b, layer)
        if not xor.is_empty():
            differences.append(f"layer {layer[0]}/{layer[1]}: {xor.count()} polygons, "
                               f"{xor.area() * layout_a.dbu ** 2:.4f} um2")

    # compare the labels
    labels_a = texts(layout_a, top_a)
    labels_b = texts(layout_b, top_b)
    for label in sorted(labels_a ^ labels_b):
        side = "first" if label in labels_a else "second"
        differences.append(f"label {label[1]} on {label[0][0]}/{label[0][1]} at "
                           f"({label[2]}, {label[3]}) only in the {side} file")
    return all_layers, len(labels_a), differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    print(f"gds_xor: {args.first} against {args.second}")
    try:
        all_layers, labels, differences = compare(args.first, args.second, args.top)
    except CheckError as error:
        print(f"gds_xor: FAILED, check did not run: {error}")
        return 2
    for line in differences:
        print(f"gds_xor: {line}")
    verdict = "differ" if differences else "are identical"
    print(f"gds_xor: {len(all_layers)} layers and {labels} labels compared, the files {verdict}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
