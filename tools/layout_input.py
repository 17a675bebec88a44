#!/usr/bin/env python3
# ===========================================================================
# layout_input.py  GDS reading for the rule scripts
# ===========================================================================

from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))
