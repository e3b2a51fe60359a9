# Picture of a layout's top cell for the design notes.

import os
import struct
import sys
import zlib

try:
    import pya as kl
except ImportError:
    import klayout.lay as kl

GENERATOR = "layout/picture.py"
WIDTH = 1600
MARGIN = 0.04

# colours where the kit has no layer properties file
FALLBACK_LAYERS = [
    ("nwell", 64, 20, 0x4d4d4d, 5),
    ("diff", 65, 20, 0x00cc66, 9),
    ("tap", 65, 44, 0x66ffcc, 9),
    ("poly", 66, 20, 0xff3333, 5),
    ("licon1", 66, 44, 0x202020, 1),
    ("li1", 67, 20, 0xffd633, 7),
    ("mcon", 67, 44, 0x202020, 1),
    ("met1", 68, 20, 0x3380ff, 8),
    ("via", 68, 44, 0x202020, 1),
    ("met2", 69, 20, 0xff66ff, 10),
    ("via2", 69, 44, 0x202020, 1),
    ("met3", 70, 20, 0x00e6e6, 11),
    ("via3", 70, 44, 0x202020, 1),
    ("met4", 71, 20, 0xb366ff, 12),
    ("capm", 89, 44, 0xff9933, 6),
]


def fail(message):
    sys.stderr.write("picture.py: " + message + "\n")
    sys.exit(1)


def arguments():
    # KLayout's -rd defines globals; a plain Python takes two arguments.
    names = globals()
    if "gds" in names and "png" in names:
        return names["gds"], names["png"]
    if len(sys.argv) == 3:
        return sys.argv[1], sys.argv[2]
    fail("give the GDS and the PNG, as -rd gds=FILE -rd png=FILE or as two arguments")


def kit_properties():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if root and os.path.isfile(path):
        return path
    return None


def fallback_properties(view):
    # the view starts with a default entry per layer, which would hide ours
    view.clear_layers()
    for name, layer, datatype, colour, pattern in FALLBACK_LAYERS:
        properties = kl.LayerPropertiesNode()
        properties.source = "%d/%d@1" % (layer, datatype)
        properties.name = "%s %d/%d" % (name, layer, datatype)
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)


def add_text_chunk(path, keyword, text):
    # KLayout writes no text chunks, so ours goes in right after IHDR.
    with open(path, "rb") as stream:
        data = stream.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        fail("%s is not a PNG after saving" % path)
    header_end = 8 + 4 + 4 + struct.unpack(">I", data[8:12])[0] + 4
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def main():
    gds, png = arguments()
    if not os.path.isfile(gds):
        fail("the GDS %s does not exist; build it first" % gds)

    # layout and top cell
    view = kl.LayoutView()
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, expected one" % (gds, len(tops)))
    top = tops[0]
    view.cellview(index).cell = top
    box = top.dbbox()
    if box.empty():
        fail("the top cell %s of %s is empty" % (top.name, gds))

    # layer colours
    properties = kit_properties()
    if properties:
        view.load_layer_props(properties, True)
    else:
        print("picture.py: the kit has no sky130A.lyp under $PDK_ROOT; using own colours")
        fallback_properties(view)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # frame of the picture
    pad = MARGIN * max(box.width(), box.height())
    target = box.enlarged(pad, pad)
    height = max(1, int(round(WIDTH * target.height() / target.width())))

    directory = os.path.dirname(png)
    if directory:
        os.makedirs(directory, exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, target, False)
    if not os.path.isfile(png):
        fail("KLayout wrote no picture to %s" % png)
    add_text_chunk(png, "Software", "%s from %s, cell %s" % (GENERATOR, gds, top.name))
    print("picture.py: wrote %s (%d x %d px) of cell %s" % (png, WIDTH, height, top.name))


main()
