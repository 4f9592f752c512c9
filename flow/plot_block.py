# ---------------------------------------------------------------------------
# plot_block.py   PNG of the routed nwr_regs block
# ---------------------------------------------------------------------------
# klayout -zz -r flow/plot_block.py -rd gds=FILE -rd lyp=FILE -rd out=FILE

import klayout.lay as lay

SIZE = 512

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, SIZE, SIZE)
