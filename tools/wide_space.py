#!/usr/bin/env python3
"""Wide-metal spacing of a drawn cell: rules M1.e, M1.f, Mn.e and Mn.f

The kit's rule table (IHP SG13G2 layout rules, sections 5.16 and 5.17)
asks for a wider space beside a wide line over a long parallel run:
M1.e 0.22 um beside Metal1 wider than 0.3 um over more than 1 um, Mn.e
0.24 um beside Metal2 to Metal5 wider than 0.39 um over more than 1 um,
and M1.f and Mn.f 0.6 um beside any of them wider than 10 um over more
than 10 um. The kit's KLayout deck, which signoff's drc runs, checks these
as a separation between the layer and its own wide part with shielding
on, and the wide part's own edges then shield every pair, so a space
between two wide lines is never reported there. This check runs the same
separation with shielding off. The values are read from the kit's rule
values (sg13g2_tech_default.json).

Exit status: 0 with no violation, 1 with violations, 2 when the check
cannot run (a missing or unreadable GDS or rule file, an unknown top cell).
"""

import argparse
import json
import os
import sys
from pathlib import Path

TOOL = "wide_space"
RULES_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# GDS layer numbers of the kit's metals (datatype 0, drawing)
METALS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}


class CheckError(Exception):
    """The check could not run."""


def rule_table(values):
    """(name, GDS layer, space, width, run) in um for every rule, from the kit's values."""
    try:
        table = [("M1.e", METALS["M1"], values["M1_e"], values["M1_e_w"], values["M1_e_cr"]),
                 ("M1.f", METALS["M1"], values["M1_f"], values["M1_f_w"], values["M1_f_cr"])]
        for metal in ("M2", "M3", "M4", "M5"):
            for rule in ("e", "f"):
                table.append((f"{metal}.{rule}", METALS[metal], values[f"Mn_{rule}"],
                              values[f"Mn_{rule}_w"], values[f"Mn_{rule}_cr"]))
    except KeyError as missing:
        raise CheckError(f"the kit's rule values lack {missing}") from None
    return [(name, layer, float(space), float(width), float(run)) for name, layer, space, width, run in table]


def load_rules(pdk_root):
    path = Path(pdk_root) / RULES_JSON
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read the kit's rule values {path}: {error}") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise CheckError(f"no drc_rules table in {path}")
    return rule_table(values)


def violations(gds, rules, top=None):
    """{rule name: sorted list of (x, y) um, one for each place} for a GDS file."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise CheckError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CheckError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{gds} has no cell {top}")
    dbu = layout.dbu
    found = {}
    for name, layer, space, width, run in rules:
        index = layout.find_layer(layer, 0)
        metal = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # As the kit's deck: projection over more than the run, Euclidian space,
        # but with shielding off
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        # A pair of two wide lines comes once from each side; count the place once
        places = {(box.left, box.bottom, box.right, box.top) for box in (pair.bbox() for pair in pairs.each())}
        found[name] = sorted(((left + right) / 2 * dbu, (bottom + top_) / 2 * dbu)
                             for left, bottom, right, top_ in places)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the file's only top cell)")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    try:
        found = violations(args.gds, load_rules(args.pdk_root), args.top)
    except CheckError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 2
    total = 0
    for name, places in found.items():
        total += len(places)
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        print(f"{TOOL}: {name}: {len(places)}" + (f" at {shown}{more}" if places else ""))
    print(f"{TOOL}: {args.gds}: {total} violations of {len(found)} rules")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
