import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

DEFAULT_GDS = "build/layout/wasrel_core.gds"
KIT_LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Wide-metal classes as the kit deck writes them (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): a line wider
# than width_um, beside which a space with a parallel run above run_um is checked
WIDE_CLASSES = (
    # figure prefix, layer, width_um, run_um
    ("m1_wide", "Metal1.drawing", 0.3, 1.0),
    ("m1_wide10", "Metal1.drawing", 10.0, 10.0),
    ("m2_wide", "Metal2.drawing", 0.39, 1.0),
    ("m2_wide10", "Metal2.drawing", 10.0, 10.0),
    ("m3_wide", "Metal3.drawing", 0.39, 1.0),
    ("m3_wide10", "Metal3.drawing", 10.0, 10.0),
    ("m4_wide", "Metal4.drawing", 0.39, 1.0),
    ("m4_wide10", "Metal4.drawing", 10.0, 10.0),
    ("m5_wide", "Metal5.drawing", 0.39, 1.0),
    ("m5_wide10", "Metal5.drawing", 10.0, 10.0),
    ("tm2_wide", "TopMetal2.drawing", 5.0, 50.0),
)

LU_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing")
INDUCTOR_LAYER = "IND.drawing"

DISC_VERTICES = 128


class LayoutRuleError(Exception):
    """A layout or layer map that can't be read, or a cell that can't be chosen."""


# LAYER MAP AND LAYOUT

def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutRuleError("PDK_ROOT is not set and no --layer-map was given")
    return Path(root) / KIT_LAYER_MAP


def read_layer_map(path):
    """{name: (layer, datatype)} from a KLayout layer properties file such as sg13g2.lyp."""
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no layer map {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LayoutRuleError(f"{path}: unreadable layer map ({error})") from None
    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    needed = set(LU_LAYERS) | {layer for _, layer, _, _ in WIDE_CLASSES} | {INDUCTOR_LAYER}
    missing = sorted(needed - set(layers))
    if missing:
        raise LayoutRuleError(f"{path}: no entry for {', '.join(missing)}")
    return layers


def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: unreadable layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutRuleError(f"{path}: holds no cell")
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        raise LayoutRuleError(f"{path}: {len(tops)} top cells ({names}); choose one with --cell")
    return layout, tops[0]


def check_netlist(path, cell):
    """Fail unless the netlist that signoff configured defines the measured cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no netlist {path}")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell.name)}(\s|$)", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(path.read_text(errors="replace")):
        raise LayoutRuleError(f"{path} defines no subcircuit {cell.name}, so the layout is not the configured block")


def flat_region(layout, cell, layer_map, name):
    """Merged shapes of one layer over the whole hierarchy; empty when the layout lacks the layer."""
    index = layout.find_layer(*layer_map[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B

def latchup_regions(layout, cell, layer_map):
    """N+ Activ in the substrate and the substrate ties, derived as the kit deck derives them."""
    layer = {name: flat_region(layout, cell, layer_map, name) for name in LU_LAYERS}
    activ, psd = layer["Activ.drawing"], layer["pSD.drawing"]
    digisub = layer["DigiSub.drawing"]

    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - layer["PWell.block"] - layer["NWell.drawing"] - digisub_gap
    nactiv = activ - (psd + layer["nSD.block"])
    ties = (activ & psd) & pwell
    return nactiv & pwell, ties


def disc(radius):
    # An inscribed polygon reaches less far than the circle, so the distance reads high by at most
    # 1/cos(pi/128) - 1 = 0.03%, never low.
    step = 2 * math.pi / DISC_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_VERTICES)])


def farthest_distance(targets, sources):
    """Largest distance in dbu from any point of targets to the nearest source, and where it lies.

    Bisects the radius of a disc grown around the sources until every target is covered, to 1 dbu.
    """
    box = targets.bbox() + sources.bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - sources.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    uncovered = targets - sources.minkowski_sum(disc(low)) if low > 0 else targets
    return high, uncovered.bbox().center()


# WIDE-METAL SPACING

def wide_part(metal, width_dbu, exclude=None):
    """Parts of metal wider than width_dbu, by the kit's opening (shrink and regrow by half the width)."""
    base = metal - exclude if exclude is not None else metal
    half = width_dbu // 2
    return base.sized(-half).sized(half).merged()


def segment_gap(first, second):
    """Smallest distance between two edges that do not cross."""
    first, second = first.to_dtype(1.0), second.to_dtype(1.0)
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


def narrowest_space(metal, wide, run_dbu, reach_dbu):
    """Smallest space in dbu between wide and facing metal over a parallel run above run_dbu, and the
    number of facing edge pairs found at that search distance.

    (None, 0) when no metal faces the wide part over such a run within reach_dbu.
    """
    # Check unshielded. Shielded, as the kit deck runs it, a wide line's own edge hides the space to
    # another wide line, and two 1 um Metal1 lines 0.2 um apart pass M1.e.
    search = 1000
    while True:
        pairs = metal.separation_check(wide, search, min_projection=run_dbu + 1, shielded=False)
        if not pairs.is_empty():
            return min(segment_gap(pair.first, pair.second) for pair in pairs.each()), pairs.count()
        if search > reach_dbu:
            return None, 0
        search *= 2


# FIGURES

def measure(layout, cell, layer_map):
    """[(name, value)] in print order, and notes for stderr."""
    dbu = layout.dbu
    figures = []
    notes = []

    nplus, ties = latchup_regions(layout, cell, layer_map)
    figures.append(("lu_b_nplus_count", nplus.count()))
    figures.append(("lu_b_tie_count", ties.count()))
    if nplus.is_empty():
        notes.append("LU.b: no N+ Activ outside a well, so lu_b_max_um is not printed")
    elif ties.is_empty():
        notes.append("LU.b: no substrate tie at all, so lu_b_max_um is not printed and every N+ area breaks LU.b")
    else:
        # The kit deck flags an N+ area only when all of it lies more than 20 um from every tie. This
        # figure is the farthest point of every area, so a long area that touches a tie can still fail.
        distance, where = farthest_distance(nplus, ties)
        figures.append(("lu_b_max_um", f"{distance * dbu:.3f}"))
        notes.append(f"LU.b: farthest N+ point near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um")

    reach = cell.bbox().width() + cell.bbox().height()
    inductor = flat_region(layout, cell, layer_map, INDUCTOR_LAYER)
    for prefix, layer, width_um, run_um in WIDE_CLASSES:
        metal = flat_region(layout, cell, layer_map, layer)
        exclude = inductor if layer == "TopMetal2.drawing" else None
        wide = wide_part(metal, round(width_um / dbu), exclude)
        figures.append((f"{prefix}_count", wide.count()))
        if wide.is_empty():
            continue
        space, faced = narrowest_space(metal, wide, round(run_um / dbu), reach)
        figures.append((f"{prefix}_faced_count", faced))
        if space is None:
            notes.append(f"{layer}: {wide.count()} wide shapes (over {width_um} um), none faced by metal "
                         f"over a run above {run_um} um, so {prefix}_space_um is not printed")
            continue
        # Round the space down to 0.1 nm so that a diagonal space never rounds up to a pass.
        figures.append((f"{prefix}_space_um", f"{math.floor(space * dbu * 1e4 + 1e-6) / 1e4:.4f}"))
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b distance and wide-metal spacing of a GDS layout.")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS, help=f"layout (default {DEFAULT_GDS})")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--layer-map", help=f"KLayout layer properties (default $PDK_ROOT/{KIT_LAYER_MAP})")
    parser.add_argument("--netlist", help="netlist that must define the measured cell ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        layer_map = read_layer_map(args.layer_map or default_layer_map())
        layout, cell = read_layout(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell)
        figures, notes = measure(layout, cell, layer_map)
    except LayoutRuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
