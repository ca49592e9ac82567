"""Generates doc/plots/flow_routed.png: the routed control logic, drawn with KLayout from the
flow bench's final GDS (6_final.gds) with the asap7 platform's layer colours.

    $PYTHON_EXE flow/plot_layout.py GDS "RUN"     (RUN: the commit, bench and date it came from)

The title line under the picture names the run. Needs the klayout Python module.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots" / "flow_routed.png"
WIDTH, HEIGHT = 900, 900


def main(gds, run):
    lyp = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not lyp.exists():
        raise SystemExit(f"no layer properties {lyp}")
    view.load_layer_props(str(lyp))
    view.max_hier()
    # the routing only: metals M1 to M7 (GDS layers 19, 20, 30 ... 70, datatype 0), each in
    # one plain colour, the upper ones hatched so that the lower show through
    metals = {19: (0x909090, 0), 20: (0x3060ff, 0), 30: (0x20b040, 5), 40: (0xff8000, 5),
              50: (0xe02020, 9), 60: (0xa040ff, 9), 70: (0x00c0c0, 9)}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        style = metals.get(props.source_layer) if props.source_datatype == 0 else None
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = style[1]
        it.next()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    # the title: the run that made the layout, drawn as an annotation at the top
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    lines = [f"mulvane_ctrl routed, {box.width():.1f} x {box.height():.1f} um: {run}",
             "M1 grey, M2 blue, M3 green, M4 orange, M5 red, M6 violet"]
    for i, text in enumerate(lines):
        ant = lay.Annotation()
        ant.p1 = db.DPoint(box.left, box.top + (0.09 - 0.04 * i) * box.height())
        ant.p2 = ant.p1
        ant.fmt = text
        ant.style = lay.Annotation.StyleLine
        ant.outline = lay.Annotation.OutlineDiag
        view.insert_annotation(ant)
    view.zoom_box(db.DBox(box.left - 0.05 * box.width(), box.bottom - 0.05 * box.height(),
                          box.right + 0.05 * box.width(), box.top + 0.14 * box.height()))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUT), WIDTH, HEIGHT)
    print(f"wrote {OUT} ({OUT.stat().st_size} bytes), {layout.dbu} um a unit")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2])
