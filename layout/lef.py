#!/usr/bin/env python3
"""LEF abstract of a drawn cell"""
import argparse
import sys
from pathlib import Path

import gdstk

METALS = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
          (126, 0): "TopMetal1", (134, 0): "TopMetal2"}
TEXT = 25
SUPPLIES = {"vdd": "POWER", "vddio": "POWER", "vss": "GROUND"}
OUTPUTS = {"bor_n"}


class LefError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise LefError(f"{path} is missing")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:  # gdstk raises plain errors on a broken stream
        raise LefError(f"{path} is not a readable GDS file ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LefError(f"{path} holds {len(tops)} top cells, expected one")
    return tops[0]


def pins(cell):
    """Each labelled port with the top-level shapes under its label: name -> (layer name, boxes)."""
    found = {}
    for text in cell.labels:
        metal = METALS.get((text.layer, 0))
        if text.texttype != TEXT or metal is None:
            continue
        boxes = []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (text.layer, 0) and polygon.contain(text.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                boxes.append((x0, y0, x1, y1))
        if not boxes:
            raise LefError(f"the {text.text} label at {tuple(text.origin)} lies on no {metal} shape of the top cell")
        found.setdefault(text.text, (metal, []))[1].extend(boxes)
    if not found:
        raise LefError("the top cell has no port labels")
    return found


def used_metals(cell):
    return [name for key, name in METALS.items() if cell.get_polygons(depth=None, layer=key[0], datatype=key[1])]


def abstract(cell, ports):
    """LEF text: outline, each pin on its own metal, and an obstruction over the outline on every metal used."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    found = pins(cell)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"no label for port {', '.join(missing)}")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  ORIGIN {-x0:.3f} {-y0:.3f} ;",
             f"  FOREIGN {cell.name} {x0:.3f} {y0:.3f} ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;"]
    for port in ports:
        metal, boxes = found[port]
        direction = "INOUT" if port in SUPPLIES else "OUTPUT" if port in OUTPUTS else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {metal} ;"]
        lines += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in used_metals(cell):
        lines += [f"    LAYER {metal} ;", f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--ports", required=True, help="port names in the schematic's order, with spaces between")
    args = parser.parse_args(argv)
    try:
        cell = load(args.gds)
        text = abstract(cell, args.ports.split())
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"lef: wrote {out} for {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
