"""Write a GDS from a text list of rectangles, for test layouts."""

import sys
from fractions import Fraction

import klayout.db as db

DBU = Fraction(1, 1000)


class RectsError(Exception):
    pass


def to_dbu(text, where):
    try:
        value = Fraction(text) / DBU
    except (ValueError, ZeroDivisionError):
        raise RectsError(f"{where}: not a number: {text}")
    if value.denominator != 1:
        raise RectsError(f"{where}: {text} is off the {float(DBU)} um grid")
    return int(value)


def to_int(text, where):
    try:
        return int(text)
    except ValueError:
        raise RectsError(f"{where}: not an integer: {text}")


def build(lines, source):
    layout = db.Layout()
    layout.dbu = float(DBU)
    cells = {}
    current = None

    def cell(name):
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue

        if words[0] == "cell" and len(words) == 2:
            current = cell(words[1])
        elif words[0] == "place" and len(words) == 4:
            parent = current or cell("TOP")
            child = cell(words[1])
            offset = db.Vector(to_dbu(words[2], where), to_dbu(words[3], where))
            parent.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))
            current = parent
        elif len(words) == 6:
            current = current or cell("TOP")
            layer = layout.layer(to_int(words[0], where), to_int(words[1], where))
            x1, y1, x2, y2 = (to_dbu(word, where) for word in words[2:])
            if x1 == x2 or y1 == y2:
                raise RectsError(f"{where}: rectangle has no area")
            current.shapes(layer).insert(db.Box(x1, y1, x2, y2))
        else:
            raise RectsError(f"{where}: expected 'LAYER DATATYPE X1 Y1 X2 Y2', 'cell NAME' or 'place NAME X Y'")
    return layout


def main():
    if len(sys.argv) != 3:
        print("usage: rects2gds.py CASE.rects OUT.gds", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    try:
        with open(source) as rects:
            layout = build(rects, source)
    except (OSError, RectsError) as error:
        print(f"rects2gds: {error}", file=sys.stderr)
        return 1
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
