#!/usr/bin/env python3
import argparse
import os
import pathlib
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image, ImageDraw, ImageFont

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
FONT = pathlib.Path(matplotlib.get_data_path()) / "fonts/ttf/DejaVuSans.ttf"
PIN, LABEL = 2, 25     # datatypes of the pins and port labels that layout/kit.py writes

# LABEL STYLE (pixels)
FONT_SIZE = 13
LEADER = 28    # from the picture's edge to the labels
GAP = 6        # between neighbouring labels
PAD = 4
INK, LEAD = (0, 0, 0), (90, 90, 90)

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=str(ROOT / "build/gds/opamp.gds"))
parser.add_argument("--out", default=str(ROOT / "doc/opamp_layout.png"))
parser.add_argument("--size", type=int, default=900)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                    help="part of the cell to show, in um")
parser.add_argument("--colors", type=int, default=64, help="palette of the written PNG")
arguments = parser.parse_args()


def spread(items, low, high):
    """Centres for labels of the given sizes along one edge, each as near its wanted centre as the
    labels' sizes allow, in the same order and inside low..high. items is [(wanted, size)], sorted."""
    clusters = []
    for wanted, size in items:
        clusters.append([[wanted], [size]])
        while len(clusters) > 1:
            (wanted_a, sizes_a), (wanted_b, sizes_b) = clusters[-2], clusters[-1]
            if place(wanted_a, sizes_a, low, high)[-1] + sizes_a[-1] / 2 + GAP \
                    <= place(wanted_b, sizes_b, low, high)[0] - sizes_b[0] / 2:
                break
            clusters[-2:] = [[wanted_a + wanted_b, sizes_a + sizes_b]]
    return [centre for wanted, sizes in clusters for centre in place(wanted, sizes, low, high)]


def place(wanted, sizes, low, high):
    """Centres of one cluster of touching labels, centred on the mean of their wanted centres."""
    length = sum(sizes) + GAP * (len(sizes) - 1)
    start = sum(wanted) / len(wanted) - length / 2
    if length <= high - low:
        start = max(low, min(start, high - length))
    centres = []
    for size in sizes:
        centres.append(start + size / 2)
        start += size + GAP
    return centres


# LAYOUT
view = lay.LayoutView()
view.load_layout(arguments.gds)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# The port names are drawn beside the picture instead, where they do not overlap.
view.set_config("text-visible", "false")

# Fill, markers and device recognition layers only clutter the picture.
hidden = {"TEXT", "HeatTrans", "Substrate", "ThickGateOx", "Vmim"}
for layer in view.each_layer():
    if any(layer.source_name.startswith(name) or layer.name.startswith(name) for name in hidden):
        layer.visible = False

# The picture takes the cell's shape, its longer side at the given size.
cellview = view.active_cellview()
cell_box = cellview.cell.dbbox()
box = db.DBox(*arguments.window) if arguments.window else cell_box.enlarged(2.0, 2.0)
scale = arguments.size / max(box.width(), box.height())
width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))
view.zoom_box(box)
with tempfile.TemporaryDirectory() as folder:
    path = pathlib.Path(folder) / "layout.png"
    view.save_image(str(path), width, height)
    picture = Image.open(path).convert("RGB")

# KLayout fits the box into the picture and centres it.
scale = min(width / box.width(), height / box.height())
offset_x = (width - box.width() * scale) / 2
offset_y = (height - box.height() * scale) / 2


def pixel(x, y):
    return offset_x + (x - box.left) * scale, offset_y + (box.top - y) * scale


# PORTS
# A port leaves through the edge of the cell that its pin touches. A pin in a corner leaves north
# or south if it is taller than it is wide, and a pin away from the edges through the nearest one.
layout = cellview.layout()
pins = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == PIN:
        pins[info.layer] = [shape.dbbox() for shape in cellview.cell.shapes(index).each() if shape.is_box()]
ports = {"north": [], "south": [], "east": [], "west": []}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != LABEL:
        continue
    for shape in cellview.cell.shapes(index).each():
        point = db.DPoint(shape.dtext.x, shape.dtext.y) if shape.is_text() else None
        if point is None or not box.contains(point):
            continue
        pin = next((pin for pin in pins.get(info.layer, []) if pin.contains(point)), db.DBox(point, point))
        distances = {"north": cell_box.top - pin.top, "south": pin.bottom - cell_box.bottom,
                     "east": cell_box.right - pin.right, "west": pin.left - cell_box.left}
        touching = [edge for edge, distance in distances.items() if distance < 0.01]
        if len(touching) > 1:
            upright = pin.height() >= pin.width()
            touching = [edge for edge in touching if (edge in ("north", "south")) == upright] or touching
        edge = touching[0] if touching else min(distances, key=distances.get)
        ports[edge].append((shape.text_string, *pixel(point.x, point.y)))

font = ImageFont.truetype(str(FONT), FONT_SIZE)
sizes = {name: font.getbbox(name)[2] for found in ports.values() for name, _, _ in found}
text_height = FONT_SIZE + 2

# LABELS, in the picture's pixels: a leader from the port out to the edge and on to its label
labels = []
for edge, found in ports.items():
    across = edge in ("north", "south")
    found = sorted(found, key=lambda port: port[1] if across else port[2])
    items = [((x if across else y), (sizes[name] if across else text_height)) for name, x, y in found]
    for (name, x, y), centre in zip(found, spread(items, 0, width if across else height)):
        label = sizes[name]
        if edge == "north":
            bend, end, text, anchor = (x, 0), (centre, 2 - LEADER), (centre, -LEADER), "md"
            corner = (centre - label / 2, -LEADER - text_height)
        elif edge == "south":
            bend, end, text, anchor = (x, height), (centre, height + LEADER - 2), (centre, height + LEADER), "ma"
            corner = (centre - label / 2, height + LEADER)
        elif edge == "west":
            bend, end, text, anchor = (0, y), (2 - LEADER, centre), (-LEADER, centre), "rm"
            corner = (-LEADER - label, centre - text_height / 2)
        else:
            bend, end, text, anchor = (width, y), (width + LEADER - 2, centre), (width + LEADER, centre), "lm"
            corner = (width + LEADER, centre - text_height / 2)
        labels.append((name, [(x, y), bend, end], text, anchor, corner))

# CANVAS, grown to take every label
left = min([0] + [corner[0] - PAD for *_, corner in labels])
top = min([0] + [corner[1] - PAD for *_, corner in labels])
right = max([width] + [corner[0] + sizes[name] + PAD for name, *_, corner in labels])
bottom = max([height] + [corner[1] + text_height + PAD for *_, corner in labels])
shift_x, shift_y = -round(left), -round(top)
canvas = Image.new("RGB", (round(right) + shift_x, round(bottom) + shift_y), (255, 255, 255))
canvas.paste(picture, (shift_x, shift_y))
draw = ImageDraw.Draw(canvas)
for name, line, text, anchor, _ in labels:
    line = [(x + shift_x, y + shift_y) for x, y in line]
    (x, y), text = line[0], (text[0] + shift_x, text[1] + shift_y)
    draw.line(line, fill=LEAD, width=1)
    draw.ellipse([x - 2, y - 2, x + 2, y + 2], fill=LEAD)
    draw.text(text, name, font=font, fill=INK, anchor=anchor)

# A palette keeps the picture small; the layer colours need far fewer than 256 entries.
canvas.quantize(colors=arguments.colors, method=Image.Quantize.MEDIANCUT).save(arguments.out, optimize=True)
