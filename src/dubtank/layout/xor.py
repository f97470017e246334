import argparse
import sys
from collections import Counter

import klayout.db as kdb

from dubtank.layout import gds
from dubtank.layout.layers import LAYERS

NAMES = {layer: name for name, layer in LAYERS.items()}


class XorError(ValueError):
    pass


def _layers(layout):
    return {(info.layer, info.datatype): index for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def _shapes(layout, cell, index):
    if index is None:
        return kdb.Region(), Counter()
    texts = Counter((text.string, text.x, text.y) for text in kdb.Texts(cell.begin_shapes_rec(index)).each())
    return kdb.Region(cell.begin_shapes_rec(index)).merged(), texts


def xor(first, second):
    """Differences between two GDS files of one top cell each, one line per layer that differs; empty when equal.

    Shapes are compared by XOR of the merged polygons of each layer and labels by text and position, both in nm.
    """
    layout_a, cell_a = gds.load(first, XorError)
    layout_b, cell_b = gds.load(second, XorError)
    layers_a, layers_b = _layers(layout_a), _layers(layout_b)
    problems = []
    if cell_a.name != cell_b.name:
        problems.append(f"top cell {cell_a.name} against {cell_b.name}")
    for layer in sorted(set(layers_a) | set(layers_b)):
        name = f"{NAMES.get(layer, 'unnamed')} ({layer[0]}/{layer[1]})"
        region_a, texts_a = _shapes(layout_a, cell_a, layers_a.get(layer))
        region_b, texts_b = _shapes(layout_b, cell_b, layers_b.get(layer))
        difference = region_a ^ region_b
        if not difference.is_empty():
            area = difference.area() * layout_a.dbu ** 2
            problems.append(f"{name}: {difference.count()} shapes differ, {area:.6g} um2")
        if texts_a != texts_b:
            changed = sorted((texts_a - texts_b) + (texts_b - texts_a))
            problems.append(f"{name}: labels differ ({', '.join(text for text, _, _ in changed)})")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubtank.layout.xor",
                                     description="Compare pairs of GDS files layer by layer.")
    parser.add_argument("files", nargs="+", metavar="BEFORE.gds AFTER.gds")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        parser.error("the files come in pairs")
    failed = 0
    pairs = list(zip(args.files[::2], args.files[1::2]))
    for first, second in pairs:
        try:
            problems = xor(first, second)
        except XorError as error:
            problems = [str(error)]
        failed += bool(problems)
        for problem in problems:
            print(f"DIFF {first} {second}: {problem}")
        if not problems:
            print(f"SAME {first} {second}")
    print(f"xor: {len(pairs) - failed} equal, {failed} differ")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
