# Ground strip test layout
import os
import pya

OUT = os.environ.get("GROUND_STRIP_GDS", "build/cases/ground_strip.gds")
FIRST = os.environ.get("GROUND_STRIP_FIRST", "left")
U = 1000
PAD = 8.0                      # um square vss pad at each end, Metal5 to TopMetal2
LENGTH = 100.0                 # um of Metal5 strip between the pads
WIDTH = 2.0                    # um: 50 squares, 4.40 ohm at Magic's 88 mohm a square
SIDE = 10.0                    # um MIM hung from the right pad

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("ground_strip")
LAYER = {"M5": 67, "TV1": 125, "TM1": 126, "TV2": 133, "TM2": 134}
# via between a metal and the next: name, size, space, enclosure
VIAS = {"M5": ("TV1", "TM1", 0.42, 0.45, 0.44), "TM1": ("TV2", "TM2", 0.9, 1.1, 0.52)}


def box(layer, x0, y0, x1, y1, datatype=0):
    top.shapes(ly.layer(LAYER[layer], datatype)).insert(
        pya.Box(round(x0 * U), round(y0 * U), round(x1 * U), round(y1 * U)))


def vias(x0, y0, x1, y1, lower):
    name, upper, size, space, enclosure = VIAS[lower]
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)
    count_x = int((x1 - x0 - 2 * enclosure + space) // (size + space))
    count_y = int((y1 - y0 - 2 * enclosure + space) // (size + space))
    ox = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
    oy = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(name, x, y, x + size, y + size)


def pin(layer, x0, y0, x1, y1, text):
    box(layer, x0, y0, x1, y1, datatype=2)
    top.shapes(ly.layer(LAYER[layer], 2)).insert(
        pya.Text(text, pya.Trans(pya.Point(round((x0 + x1) / 2 * U), round((y0 + y1) / 2 * U)))))


# two vss pads, labelled in the order asked for
pads = [(0, 0, PAD, PAD), (PAD + LENGTH, 0, 2 * PAD + LENGTH, PAD)]
if FIRST == "right":
    pads.reverse()
for pad in pads:
    vias(*pad, "M5")
    vias(*pad, "TM1")
    pin("TM2", *pad, "vss")

# the strip between them
mid = PAD / 2
box("M5", PAD, mid - WIDTH / 2, PAD + LENGTH, mid + WIDTH / 2)

# a MIM whose bottom plate hangs from the right pad by a 4 um wide neck
# Magic keeps only the metal between its port and the devices, so a pad that nothing hangs from
# has no node in its network.
x = 1.5 * PAD + LENGTH - SIDE / 2
y = PAD + 4.0
cell = ly.create_cell("cmim", "SG13_dev", {"w": f"{SIDE}u", "l": f"{SIDE}u"})
assert cell is not None, "no cmim PCell (is KLAYOUT_PATH set?)"
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(round(x * U), round(y * U)))))
box("M5", x + SIDE / 2 - 2, PAD, x + SIDE / 2 + 2, y)
box("TM1", x + 0.285, y + 0.285, x + SIDE - 0.285, y + SIDE - 0.285)
pin("TM1", x + 3, y + 3, x + 7, y + 7, "top")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT} (the first vss label on the {FIRST})")
