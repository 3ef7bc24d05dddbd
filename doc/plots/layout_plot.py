# Medium bank layout plot

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/medium_bank.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/medium_bank_layout.png"
if not os.path.isfile(source):
    sys.exit(f"no layout at {source}: run make layout first")

# load with the kit's layer colours
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(colours):
    sys.exit(f"no layer colours at {colours}")
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()

# hide markers, implants, wells and text, which only clutter a picture
hidden = {(63, 0), (51, 0), (40, 0), (189, 4), (5, 2), (14, 0), (31, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == 25:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write a small picture for the documents
view.save_image(target, 900, 900)
print(f"wrote {target}, {os.path.getsize(target) // 1024} kB")
