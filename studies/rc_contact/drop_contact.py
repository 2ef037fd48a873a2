import random
import sys

import klayout.db as db

LICON = (66, 44)
LI = (67, 20)


def contacts_in_rows(layout, top):
    # a contact whose li shape holds another contact: removing it thins the connection but never opens it
    licon = db.Region(top.begin_shapes_rec(layout.layer(*LICON)))
    li = db.Region(top.begin_shapes_rec(layout.layer(*LI)))
    rows = []
    for piece in li.each():
        inside = licon.interacting(db.Region(piece))
        if inside.count() >= 2:
            rows.extend(inside.each())
    return sorted({(box.bbox().left, box.bbox().bottom, box.bbox().right, box.bbox().top) for box in rows})


def main(source, target, seed):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    candidates = contacts_in_rows(layout, top)
    left, bottom, right, top_edge = random.Random(seed).choice(candidates)
    layer = layout.layer(*LICON)
    dropped = [shape for shape in top.shapes(layer).each()
               if (shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top) == (left, bottom, right, top_edge)]
    if len(dropped) != 1:
        raise SystemExit(f"drop_contact: {len(dropped)} licon shapes at the chosen place, expected 1")
    top.shapes(layer).erase(dropped[0])
    layout.write(target)
    print(f"dropped_licon_um = {left / 1000:.3f} {bottom / 1000:.3f} of {len(candidates)} contacts in rows")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
