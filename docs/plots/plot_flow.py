"""Draws the routed logic (lomvar_core through ORFS on ASAP7) as a small PNG.

    $PYTHON_EXE docs/plots/plot_flow.py RUN_FOLDER "RUN NAME" [docs/plots/logic_routed.png]

RUN_FOLDER is the flow bench's run folder (benches/flow.sh --out, or signoff's
build/signoff/lomvar-w1.sim.flow/); the layout is its results/asap7/lomvar_core/base/6_final.gds,
drawn with the kit's KLayout layer properties (the platform's asap7.lyp) through the klayout
module. The metals and vias are shown, the cells' front-end layers hidden; the title (a ruler
annotation above the layout) names the run.
The PNG is committed, the GDS never. Exits non-zero when the layout or the layer file is missing.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800   # px; the image is square like the core


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_flow.py RUN_FOLDER 'RUN NAME' [OUT.png]")
    run, name = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) > 3 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "logic_routed.png")
    gds = os.path.join(run, "results/asap7/lomvar_core/base/6_final.gds")
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                       "platforms/asap7/KLayout/asap7.lyp")
    for f in (gds, lyp):
        if not os.path.isfile(f):
            sys.exit(f"plot_flow.py: missing {f}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # Keep the routing readable: hide the front-end layers of the cells (fins, gates, active,
    # implants) and the pins' text; the metals and vias stay.
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        src = p.source.lower()
        keep = any(k in p.name.lower() or k in src for k in ("m1", "m2", "m3", "m4", "m5", "m6",
                                                          "m7", "v1", "v2", "v3", "v4", "v5",
                                                          "v6", "boundary", "outline"))
        if not keep:
            p.visible = False
            view.set_layer_properties(it, p)
        it.next()
    # Title: a ruler annotation drawn as a plain line above the layout, its text the run's name.
    box = view.active_cellview().cell.dbbox()
    y = box.top + box.height() * 0.03
    title = lay.Annotation()
    title.p1, title.p2 = db.DPoint(box.left, y), db.DPoint(box.right, y)
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    title.main_position = lay.Annotation.PositionCenter
    title.main_xalign = lay.Annotation.AlignCenter
    title.fmt = (f"lomvar_core routed on ASAP7, {box.width():.1f} x {box.height():.1f} um, "
                 f"{name}")
    view.insert_annotation(title)
    view.set_config("ruler-color", "#000000")
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + box.height() * 0.07))
    view.save_image_with_options(out, WIDTH, WIDTH, 0, 0, 0, db.DBox(), False)
    size = os.path.getsize(out)
    print(f"wrote {out}, {size // 1024} kB")


if __name__ == "__main__":
    main()
