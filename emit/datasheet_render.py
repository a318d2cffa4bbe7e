"""KLayout batch script (run by emit/datasheet.py): render cell GDS files to PNG for the datasheets.

usage: klayout -zz -r emit/datasheet_render.py -rd lyp=<sky130A.lyp> -rd out=<dir> \
           -rd gds=<a.gds,b.gds,...> [-rd ppu=<pixels per um>] [-rd margin=<um>]

Colours and stipples come from the kit's layer properties file, read at run time. Every cell is
drawn fully flattened (all hierarchy levels) over its bounding box plus `margin` um on each side;
the image is `ppu` pixels per um, so the datasheet can place it on an um scale. For each
<cell>.gds, writes <out>/<cell>.png and <out>/<cell>.box (the drawn box "x0 y0 x1 y1" in um).
"""
import os

import pya

lyp = globals().get("lyp")
out = globals().get("out")
gds_list = [g for g in globals().get("gds", "").split(",") if g]
ppu = float(globals().get("ppu", "120"))
margin = float(globals().get("margin", "0.3"))
if not lyp or not os.path.isfile(lyp):
    raise RuntimeError(f"layer properties not found: {lyp!r}")
if not out or not gds_list:
    raise RuntimeError("need -rd out=<dir> and -rd gds=<file,...>")
os.makedirs(out, exist_ok=True)

for path in gds_list:
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.12")
    view.set_config("text-font", "1")
    idx = view.load_layout(path, True)
    view.load_layer_props(lyp)
    view.max_hier()
    cv = view.cellview(idx)
    top = cv.layout().top_cell()
    cv.cell = top
    bbox = top.dbbox()
    box = pya.DBox(bbox.left - margin, bbox.bottom - margin, bbox.right + margin, bbox.top + margin)
    width = max(1, int(round(box.width() * ppu)))
    height = max(1, int(round(box.height() * ppu)))
    view.zoom_box(box)
    name = os.path.splitext(os.path.basename(path))[0]
    png = os.path.join(out, name + ".png")
    # save_image_with_options(file, w, h, linewidth, oversampling, resolution, target box, monochrome)
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    with open(os.path.join(out, name + ".box"), "w") as fh:
        fh.write(f"{box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}\n")
    # (LayoutView.close() needs a main window; in -zz the standalone view is just dropped)
    del view
    print(f"rendered {png} ({width}x{height})")
