"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn cell."""

import sys

import klayout.db as db

# layer, datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# metal, width above which a line is wide, parallel run above which it counts, space
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


def tie_distance(layout, cell):
    """Parts of N+ areas outside an NWell that lie beyond TIE_REACH of every substrate tie."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)

    n_active = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    # growing in half-micron octagon steps keeps the reach close to a circle
    reach = ties.dup()
    step = microns(layout, 0.5)
    for _ in range(int(round(TIE_REACH / 0.5))):
        reach = reach.sized(step, step, 2)
    far = n_active - reach
    return [polygon.bbox() for polygon in far.each_merged()]


def wide_spacing(layout, cell):
    """Spaces beside wide lines that are narrower than their rule, as (rule, box) pairs."""
    found = []
    for metal, width, run, space in SPACING:
        region = shapes(layout, cell, METALS[metal])
        half = microns(layout, width / 2)
        wide = region.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = region.separation_check(
            wide, microns(layout, space), False, db.Region.Euclidian, None,
            microns(layout, run) + 1, None)
        rule = f"{metal} {space} um beside lines wider than {width} um over {run} um"
        found += [(rule, pair.bbox()) for pair in pairs.each()]
    return found


def main(arguments):
    if len(arguments) not in (1, 2):
        raise RuleError("usage: rules.py GDS [CELL]")
    layout, cell = load(*arguments)
    far = tie_distance(layout, cell)
    close = wide_spacing(layout, cell)
    for box in far:
        print(f"LU.b: N+ area beyond {TIE_REACH} um of a tie at {box}")
    for rule, box in close:
        print(f"spacing: {rule} at {box}")
    print(f"tie_violations = {len(far)}")
    print(f"spacing_violations = {len(close)}")
    print(f"rule_violations = {len(far) + len(close)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
