# Generates doc/rx_la_stage_layout.png from build/layout/rx_la_stage.gds.
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

SOURCE = "build/layout/rx_la_stage.gds"
TARGET = sys.argv[1] if len(sys.argv) > 1 else "doc/rx_la_stage_layout.png"

# layer, name, colour, opacity, drawn from the bottom up
LAYERS = [
    ((31, 0), "NWell", "#c8b400", 0.18),
    ((1, 0), "Activ", "#2e9e3e", 0.55),
    ((5, 0), "GatPoly", "#c0392b", 0.65),
    ((128, 0), "rppd body", "#e67e22", 0.65),
    ((8, 0), "Metal1", "#2b6cb0", 0.40),
    ((10, 0), "Metal2", "#8e44ad", 0.35),
    ((30, 0), "Metal3", "#d35400", 0.35),
    ((50, 0), "Metal4", "#16a085", 0.35),
    ((67, 0), "Metal5", "#7f8c8d", 0.35),
    ((126, 0), "TopMetal1", "#34495e", 0.30),
]

layout = db.Layout()
layout.read(SOURCE)
cell = layout.top_cell()
box = cell.dbbox()

figure, axes = plt.subplots(figsize=(5.2, 5.2 * box.height() / box.width() + 0.6), dpi=110)
for (number, datatype), name, colour, alpha in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
        axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor=colour, linewidth=0.2, alpha=alpha))

for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 25:
        continue
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            axes.text(text.x, text.y, text.string, fontsize=6, ha="center", va="center", weight="bold")

axes.set_xlim(box.left - 0.5, box.right + 0.5)
axes.set_ylim(box.bottom - 0.5, box.top + 0.5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"rx_la_stage, {box.width():.1f} um x {box.height():.1f} um", fontsize=9)
axes.legend(handles=[Patch(facecolor=c, alpha=min(1, a + 0.3), label=n) for _, n, c, a in LAYERS],
            loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(TARGET, bbox_inches="tight")
