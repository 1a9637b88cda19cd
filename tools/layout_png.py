#!/usr/bin/env python3
"""Draw a drawn block's PNG from its GDS: KLayout renders the layers, matplotlib adds a scale bar and its matching groups.

Usage: python3 tools/layout_png.py CELL build/layout/CELL.gds docs/CELL-layout.png

Run by `make layout-png` (one PNG per drawn block); the PNG is a generated file (commit it with this script, never the
GDS). It shows the layers from active to TopMetal1 with fixed colours, the port labels, a scale bar, and each matching
group of the block (GROUPS below) as outlines of its devices in one colour with the group's name in the legend, and a
title naming this generator. The groups are found by the device instances' names, which Magic writes into the GDS
(property 61, the instance name: XM1_u0, XcM8_u3, ...): a group whose pattern matches no instance is an error, so a
renamed device cannot silently drop out of the picture. The image is at least 1600 px wide.
"""
import os
import re
import struct
import sys
import tempfile
import zlib

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# The layers drawn, bottom to top, with their colours: Activ, GatPoly, PolyRes, Metal1 to Metal5, Via1 to Via4,
# MIM, TopMetal1, NWell (frame only).
LAYERS = [
    ((31, 0), 0x606060, False), ((1, 0), 0x00cc66, True), ((5, 0), 0xd03030, True), ((128, 0), 0xff9900, True),
    ((8, 0), 0x3070ff, True), ((10, 0), 0xc0c0c0, True), ((30, 0), 0x20c0c0, True), ((50, 0), 0xd040d0, True),
    ((67, 0), 0xe0e040, True), ((19, 0), 0xffffff, True), ((29, 0), 0xffffff, True), ((49, 0), 0xffffff, True),
    ((66, 0), 0xffffff, True), ((36, 0), 0x8080ff, False), ((126, 0), 0xb0b0b0, False), ((30, 25), 0xffffff, False),
]

# Matching groups of each drawn block: (name, regular expression on the instance name). An instance joins the first
# group that it matches; instances in no group (dummies, ties) are drawn without an outline.
GROUPS = {
    "core": [
        ("input pair M1/M2", r"^XM[12]_u\d+$"),
        ("tails M9, M10/M11 (split), CMFB's M8", r"^X(M9|M10|M11|cM8)_u\d+$"),
        ("NMOS cascodes M3/M4, CMFB's MC8B", r"^X(M3|M4|cMC8B\w*)$"),
        ("PMOS cascodes M5/M6", r"^XM[56]$"),
        ("loads M7/M8", r"^XM[78]$"),
        ("gain-boost amplifiers M12-M23", r"^XM(1[2-9]|2[0-3])$"),
        ("CMFB: pairs, half-tails, diodes, R1/R2, replica, level shifter", r"^Xc\w+$|^XR\w*$"),
        ("CC (CMFB compensation)", r"^XCC$"),
    ],
    "sampler": [
        ("Cs units, side p (xp)", r"^XCS_?P\w*$"),
        ("Cs units, side n (xn)", r"^XCS_?N\w*$"),
        ("TGs s_in", r"^XM[NP]_IN\w*$"),
        ("TGs s_bp", r"^XM[NP]_BP\w*$"),
        ("TGs s_fl", r"^XM[NP]_FL\w*$"),
        ("TG s_rst", r"^XM[NP]_RST\w*$"),
    ],
}
COLOURS = ["#ff4040", "#40ff40", "#4090ff", "#ffff40", "#ff40ff", "#40ffff", "#ff9933", "#ffffff"]
WIDTH_PX = 1800


class LayoutError(Exception):
    pass


def tag_png(png, text):
    """Insert a tEXt chunk (keyword Software) after IHDR, so that the file itself names its generator."""
    data = open(png, "rb").read()
    body = b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    ihdr_end = 8 + 4 + 4 + 13 + 4
    open(png, "wb").write(data[:ihdr_end] + chunk + data[ihdr_end:])


def instances(layout, top):
    """[(instance name, DBox)] of the top cell's instances, named by Magic's property 61."""
    out = []
    for inst in top.each_inst():
        name = dict(layout.properties(inst.prop_id)).get(61) if inst.prop_id else None
        if name:
            out.append((str(name), inst.dbbox()))
    return out


def groups(cell, insts):
    """[(group name, colour, [DBox])] in GROUPS order; each group must match at least one instance."""
    if cell not in GROUPS:
        raise LayoutError(f"no matching groups are listed for cell {cell!r} (tools/layout_png.py, GROUPS)")
    found = [(name, COLOURS[k % len(COLOURS)], []) for k, (name, _) in enumerate(GROUPS[cell])]
    for inst, box in insts:
        for k, (_, pattern) in enumerate(GROUPS[cell]):
            if re.match(pattern, inst):
                found[k][2].append(box)
                break
    empty = [name for name, _, boxes in found if not boxes]
    if empty:
        raise LayoutError(f"{cell}: no instance matches the group(s) {', '.join(empty)}")
    return found


def render(gds, png, box, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.visible = True
        node.dither_pattern = 0 if filled else 1  # KLayout's patterns: 0 solid, 1 hollow
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def scale_length(span):
    """A round scale-bar length (um) near a fifth of the span."""
    for step in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if step >= span / 8:
            return step
    return 1000


def main(cell, gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bbox = top.dbbox()
    if bbox.empty():
        raise LayoutError(f"{gds}: the top cell is empty")
    found = groups(cell, instances(layout, top))
    margin = 0.04 * max(bbox.width(), bbox.height())
    box = db.DBox(bbox.left - margin, bbox.bottom - margin, bbox.right + margin, bbox.top + margin)
    width = WIDTH_PX
    height = max(200, int(width * box.height() / box.width()))
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "raw.png")
        render(gds, raw, box, width, height)
        image = plt.imread(raw)
    legend_rows = (len(found) + 1) // 2
    top_in, legend_in = 0.45, 0.3 + 0.24 * legend_rows
    fig_w, fig_h = width / 100, height / 100 + top_in + legend_in
    fig = plt.figure(figsize=(fig_w, fig_h), dpi=100, facecolor="black")
    ax = fig.add_axes([0, legend_in / fig_h, 1, (height / 100) / fig_h])
    # the layers dimmed, so that the groups' outlines stand out
    ax.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest", alpha=0.6)
    ax.set_xlim(box.left, box.right)
    ax.set_ylim(box.bottom, box.top)
    ax.axis("off")
    handles = []
    for k, (name, colour, boxes) in enumerate(found, 1):
        for b in boxes:
            ax.add_patch(patches.Rectangle((b.left, b.bottom), b.width(), b.height(), fill=False, edgecolor=colour,
                                           linewidth=2.2, linestyle="--"))
        # the group's number at its leftmost instance, in its colour
        first = min(boxes, key=lambda b: (b.left, b.bottom))
        ax.text(first.left, first.top, f"{k}", color=colour, fontsize=13, fontweight="bold", ha="right",
                va="bottom", bbox=dict(facecolor="black", edgecolor=colour, pad=1.5, alpha=0.85))
        handles.append(patches.Patch(facecolor="none", edgecolor=colour, linewidth=2, linestyle="--",
                                     label=f"{k}: {name} ({len(boxes)} instance{'s' if len(boxes) > 1 else ''})"))
    # scale bar, bottom left inside the margin
    bar = scale_length(box.width())
    x0, y0 = bbox.left, bbox.bottom - 0.55 * margin
    ax.plot([x0, x0 + bar], [y0, y0], color="white", linewidth=3)
    ax.text(x0 + bar / 2, y0 + 0.1 * margin, f"{bar} um", color="white", ha="center", va="bottom", fontsize=11)
    fig.legend(handles=handles, loc="lower left", ncol=2, fontsize=10, facecolor="black", edgecolor="gray",
               labelcolor="white", frameon=True, bbox_to_anchor=(0.005, 0.02))
    fig.suptitle(f"{cell}: {os.path.basename(gds)}, {bbox.width():.1f} x {bbox.height():.1f} um; matching groups "
                 f"outlined (generated by tools/layout_png.py, make layout-png)", color="white", fontsize=12, y=1 - 0.1 / fig_h, va="top")
    fig.savefig(png, dpi=100, facecolor="black")
    plt.close(fig)
    tag_png(png, f"generated by tools/layout_png.py from {os.path.basename(gds)} (make layout-png); do not edit")
    print(f"layout_png: {png} from {gds} ({bbox.width():.1f} x {bbox.height():.1f} um, {width} px wide, "
          f"{sum(len(b) for _, _, b in found)} instances in {len(found)} groups); generated by tools/layout_png.py")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (LayoutError, OSError, RuntimeError) as why:
        sys.exit(f"layout_png: {why}")
