# HARLEV sequencer layout picture

# Run by `make doc/harlev_seq_layout.png`:
#   klayout -zz -rd gds=build/flow/.../6_final.gds -rd png=doc/harlev_seq_layout.png \
#       -r flow/layout_png.py
# This script made doc/harlev_seq_layout.png from the routed GDS of `make flow`.

import os

import pya


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        raise SystemExit("usage: klayout -zz -rd gds=FILE -rd png=FILE -r flow/layout_png.py")
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: {gds} is missing; run `make flow` first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)
    print(f"layout_png: wrote {png}", flush=True)


main()
