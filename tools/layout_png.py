# ------------------------------------------------------------------
# layout_png.py  A small picture of a drawn layout
# ------------------------------------------------------------------
"""`$PYTHON_EXE tools/layout_png.py LAYOUT.gds OUT.png [--cell NAME] [--width 1000]`

Draws the top cell (or the named cell), every level of its hierarchy, with KLayout's Python module
and no window: klayout.db reads the layout and klayout.lay renders it. Only the layers of LAYERS
are drawn, each in one flat colour: wells, diffusion, poly, local interconnect, the five metals,
the MIM top plates, their contacts and vias, and the metal labels. Implants and markers are left
out, so the picture shows what is drawn and how it is wired. The file is a plain PNG of about
1000 px across. Any failure (no file, no such cell, nothing on these layers, no PNG written)
exits non-zero.
"""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): (name, colour, KLayout dither pattern). Listed from the bottom of the
# stack up: KLayout paints its layer list in order, so the last entry lies on top.
# Dither patterns: 0 solid, 1 hollow, 2 dotted, 5 and 9 hatched, 13 and 17 sparse hatched.
LAYERS = {
    (64, 20): ("nwell", "#8fbc8f", 1),
    (65, 20): ("diff", "#2ca02c", 2),
    (65, 44): ("tap", "#1a6b1a", 2),
    (66, 20): ("poly", "#d62728", 2),
    (66, 44): ("licon", "#202020", 0),
    (67, 20): ("li1", "#9467bd", 5),
    (67, 44): ("mcon", "#1f3f9f", 0),
    (68, 20): ("met1", "#1f77b4", 9),
    (68, 44): ("via", "#9f1f7f", 0),
    (69, 20): ("met2", "#e377c2", 17),
    (69, 44): ("via2", "#b35900", 0),
    (70, 20): ("met3", "#ff7f0e", 13),
    (70, 44): ("via3", "#5f3f2f", 0),
    (89, 44): ("capm", "#c8c800", 5),
    (71, 20): ("met4", "#8c564b", 17),
    (71, 44): ("via4", "#404040", 0),
    (72, 20): ("met5", "#909090", 13),
    (72, 5): ("met5.label", "#404040", 1),
    (71, 5): ("met4.label", "#5f3f2f", 1),
    (70, 5): ("met3.label", "#b35900", 1),
    (69, 5): ("met2.label", "#9f1f7f", 1),
    (68, 5): ("met1.label", "#1f3f9f", 1),
    (67, 5): ("li1.label", "#5f3f8f", 1),
}


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"layout_png: no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {len(tops)} top cells ({', '.join(c.name for c in tops)}); name one with --cell")
    return tops[0]


def drawn_layers(layout, cell):
    """The entries of LAYERS that hold at least one shape under the cell."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key in LAYERS and not cell.begin_shapes_rec(index).at_end():
            found.append(key)
    return found


def render(source, target, cell_name=None, width=1000):
    source, target = pathlib.Path(source), pathlib.Path(target)
    if not source.is_file():
        raise SystemExit(f"layout_png: {source} is missing")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise SystemExit(f"layout_png: can't read {source}: {error}") from None
    cell = top_cell(layout, cell_name)
    if not drawn_layers(layout, cell):
        raise SystemExit(f"layout_png: {cell.name} holds nothing on the drawn layers")
    box = cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("default-text-size", "0.4"), ("text-color", "#000000"), ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    view.load_layout(str(source), True)
    view.active_cellview().cell = view.active_cellview().layout().cell(cell.name)
    view.clear_layers()
    for (number, datatype), (name, colour, dither) in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    view.save_image_with_options(str(target), width, height, 1, 1, 0, box, False)
    if not target.is_file() or target.stat().st_size == 0:
        raise SystemExit(f"layout_png: KLayout wrote no {target}")
    print(f"layout_png: {target}, {width} x {height} px, {cell.name} of {box.width():.1f} x {box.height():.1f} um, "
          f"{target.stat().st_size} bytes")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a layout's cell into a small PNG.")
    parser.add_argument("layout")
    parser.add_argument("png")
    parser.add_argument("--cell", help="the cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1000, help="width in pixels (default 1000)")
    args = parser.parse_args(argv[1:])
    if args.width < 100:
        raise SystemExit("layout_png: --width is at least 100 px")
    render(args.layout, args.png, args.cell, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
