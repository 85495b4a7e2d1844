"""Pictures of the drawn cells for doc/plots, rendered by KLayout from build/layout.

Run as: klayout -b -r tools/layout_plot.py -rd cells="imacyc_stage imacyc_ota" (make layout-plots).
"""

import pya

for cell in cells.split():  # noqa: F821, set by -rd
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/plots/{cell}_layout.png", 1200, 1000)
