# Medium bank layout

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
            "topmetal1": (126, 25)}
PIN_SHAPE = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2),
             "topmetal1": (126, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# unit geometry, left column, x from the cell's left edge
SPINE_EDGE = 3.0       # inner edge of the outer tank_n spine
SPINE_WIDTH = 1.8      # near the topmetal1 minimum, so the two tank_n spines and their bar load tank_n less
AXIS = 32.7            # mirror line of the two columns, centre of the tank_p spine
ROW_PITCH = 7.4        # 5.3 um of MIM bottom plate, then a grounded metal5 shield with 0.8 um either side
CAP_N_X = 4.0          # MIM origin of the tank_n plate
CAP_P_X = 26.5         # MIM origin of the tank_p plate
CAP_Y = 0.6
SHUNT_N_X = 10.2
SERIES_X = 11.6
SHUNT_P_X = 13.4
SERIES_Y = 1.0         # 3 um fingers from here
SHUNT_Y = 2.5
STRIP_X = 15.9         # first control line of the column
STRIP_PITCH = 0.6
STRIP_WIDTH = 0.3
STACK_N_X = 9.35
STACK_P_X = 14.6

# control lines crossing each unit on metal2, by net
ROW_LINES = {"vss": 0.6, "off": 1.6, "plate_p": 2.75, "vdd": 3.45, "on": 4.4}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, half):
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def via(self, cell, x, y, bottom, top):
        # cut 0.19 um, landing pads 0.39 um square to clear every enclosure and area rule
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last):
            self.square(cell, VIAS[level], x, y, 0.095)
        for level in range(first, last + 1):
            self.square(cell, METALS[level], x, y, 0.195)

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, parent, child, x, y, mirror=False):
        # a mirror about the y axis is a flip about x turned by 180 degrees
        trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)
        parent.insert(db.DCellInstArray(child.cell_index(), trans))

    def label(self, cell, layer, text, x0, y0, x1, y1):
        cell.shapes(self.layout.layer(*PIN_SHAPE[layer])).insert(db.DBox(x0, y0, x1, y1))
        cell.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))
        self.box(cell, layer, x0, y0, x1, y1)


def draw_unit(draw):
    unit = draw.layout.create_cell("medium_unit")
    cap = draw.pcell("cmim", {"w": "4.1u", "l": "4.1u"})  # the schematic's plate, about 10 MHz a unit
    series = draw.pcell("nmos", {"w": "6u", "l": "0.13u", "ng": 2})  # two 3 um fingers share the plate_p diffusion
    shunt = draw.pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1})  # the schematic's shunt
    tap = draw.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})  # smallest tap, one a unit beside its switches

    # plates, top plate strapped to its spine on topmetal1
    draw.place(unit, cap, CAP_N_X, CAP_Y)
    draw.place(unit, cap, CAP_P_X, CAP_Y)
    draw.box(unit, "topmetal1", SPINE_EDGE - 1.0, CAP_Y + 0.16, CAP_N_X + 0.5, CAP_Y + 3.94)
    draw.box(unit, "topmetal1", CAP_P_X + 3.5, CAP_Y + 0.16, AXIS, CAP_Y + 3.94)

    # bottom plates down to the switches
    # plate_p crosses the control lines on metal5, where it couples far less to them than on metal2
    draw.box(unit, "metal5", CAP_N_X + 4.0, 1.5, STACK_N_X + 0.35, 4.0)
    for y in (2.0, 2.75, 3.5):
        draw.via(unit, STACK_N_X, y, "metal1", "metal5")
    draw.box(unit, "metal1", STACK_N_X - 0.35, 0.45, STACK_N_X + 0.35, 3.7)
    y = ROW_LINES["plate_p"]
    for x in (STACK_P_X, STACK_P_X + 0.5):
        draw.via(unit, x, y, "metal2", "metal5")
    for layer in ("metal3", "metal4"):
        draw.box(unit, layer, STACK_P_X - 0.195, y - 0.195, STACK_P_X + 0.695, y + 0.195)
    draw.box(unit, "metal5", STACK_P_X - 0.2, y - 0.3, CAP_P_X - 0.3, y + 0.3)

    # switches
    draw.place(unit, shunt, SHUNT_N_X, SHUNT_Y)
    draw.place(unit, series, SERIES_X, SERIES_Y)
    draw.place(unit, shunt, SHUNT_P_X, SHUNT_Y)
    draw.place(unit, tap, SHUNT_P_X - 0.1, 0.2)

    # join the two series gates above the fingers
    gate_y = SERIES_Y + 3.33
    draw.box(unit, "gatpoly", SERIES_X + 0.34, SERIES_Y + 3.1, SERIES_X + 0.98, gate_y + 0.17)
    draw.square(unit, "cont", SERIES_X + 0.66, gate_y, 0.08)
    draw.box(unit, "metal1", SERIES_X + 0.46, gate_y - 0.14, SERIES_X + 0.86, gate_y + 0.2)

    # shunt gates, one contact above each finger
    shunt_gate_y = SHUNT_Y + 0.5 + 0.45
    for x in (SHUNT_N_X, SHUNT_P_X):
        draw.box(unit, "gatpoly", x + 0.34, SHUNT_Y + 0.5, x + 0.47, shunt_gate_y)
        draw.box(unit, "gatpoly", x + 0.255, shunt_gate_y - 0.15, x + 0.555, shunt_gate_y + 0.15)
        draw.square(unit, "cont", x + 0.405, shunt_gate_y, 0.08)
        draw.box(unit, "metal1", x + 0.23, shunt_gate_y - 0.15, x + 0.58, shunt_gate_y + 0.2)

    # plate_n: stack, shunt drain and the two outer series strips
    draw.box(unit, "metal1", STACK_N_X - 0.35, 0.45, SERIES_X + 1.25, 0.7)
    draw.box(unit, "metal1", SHUNT_N_X + 0.07, 0.45, SHUNT_N_X + 0.23, SHUNT_Y + 0.5)
    draw.box(unit, "metal1", SERIES_X + 0.07, 0.45, SERIES_X + 0.23, SERIES_Y)
    draw.box(unit, "metal1", SERIES_X + 1.09, 0.45, SERIES_X + 1.25, SERIES_Y)

    # plate_p: middle series strip and shunt drain on metal2 to the stack
    y = ROW_LINES["plate_p"]
    draw.via(unit, SERIES_X + 0.66, y, "metal1", "metal2")
    draw.via(unit, SHUNT_P_X + 0.66, y, "metal1", "metal2")
    draw.box(unit, "metal2", SERIES_X + 0.5, y - 0.2, STACK_P_X + 0.5, y + 0.2)

    # off: both shunt sources, strips run down to the metal2 line
    y = ROW_LINES["off"]
    for x in (SHUNT_N_X + 0.66, SHUNT_P_X + 0.15):
        draw.box(unit, "metal1", x - 0.08, y, x + 0.08, SHUNT_Y + 0.5)
        draw.via(unit, x, y, "metal1", "metal2")

    # vdd to both shunt gates, on to the series gate, vss from the tap
    draw.via(unit, SHUNT_N_X + 0.405, ROW_LINES["vdd"], "metal1", "metal2")
    draw.via(unit, SHUNT_P_X + 0.405, ROW_LINES["vdd"], "metal1", "metal2")
    draw.via(unit, SERIES_X + 0.66, ROW_LINES["on"], "metal1", "metal2")
    draw.via(unit, SHUNT_P_X + 0.29, ROW_LINES["vss"], "metal1", "metal2")

    # control lines run across the whole strip so every unit sees every line
    strip_end = STRIP_X + 15 * STRIP_PITCH + 0.2
    starts = {"vss": SHUNT_P_X + 0.1, "off": SHUNT_N_X + 0.46, "vdd": SHUNT_N_X + 0.2, "on": SERIES_X + 0.46}
    for net, x in starts.items():
        y = ROW_LINES[net]
        draw.box(unit, "metal2", x, y - 0.15, strip_end, y + 0.15)
    return unit


def stub(draw, cell, x, y, track_y):
    # metal2 from a via1 at (x, y) straight up to a metal3 track
    draw.square(cell, "via1", x, y, 0.095)
    draw.square(cell, "via2", x, track_y, 0.095)
    draw.box(cell, "metal2", x - 0.105, y - 0.145, x + 0.105, track_y + 0.145)


def jog(draw, cell, x, y, to_x, track_y):
    # metal2 across to to_x first, where a straight stub would hit another pin
    draw.square(cell, "via1", x, y, 0.095)
    draw.square(cell, "via2", to_x, track_y, 0.095)
    draw.box(cell, "metal2", min(x, to_x) - 0.145, y - 0.105, max(x, to_x) + 0.145, y + 0.105)
    draw.box(cell, "metal2", to_x - 0.105, y - 0.105, to_x + 0.105, track_y + 0.145)


def track(draw, cell, x0, x1, y):
    # at least 0.79 um long, so a track that only joins a stub to its bus line meets the metal3 area rule
    if abs(x1 - x0) < 0.5:
        x1 = x0 + 0.5
    draw.box(cell, "metal3", min(x0, x1) - 0.145, y - 0.105, max(x0, x1) + 0.145, y + 0.105)


# pin access in each kit cell: (x, y) on its pin, and the stub's x where it must step aside
PINS = {
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.6)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.41, 1.685, 1.85), "Y": (1.41, 2.7)},
    "sg13g2_nand2_1": {"B": (0.475, 1.685), "A": (1.435, 1.685), "Y": (0.96, 2.6)},
    "sg13g2_or2_1": {"A": (0.96, 1.695, 1.45), "B": (0.96, 2.39), "X": (1.975, 2.8)},
    "sg13g2_or3_1": {"C": (0.565, 1.7), "B": (1.325, 1.7), "A": (1.905, 1.7), "X": (2.875, 2.7)},
    "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)},
    "sg13g2_and3_1": {"A": (1.405, 0.78, 0.7), "B": (1.325, 1.69), "C": (1.91, 1.675), "X": (2.92, 2.7)},
    "sg13g2_a21o_1": {"X": (0.42, 2.6), "B1": (1.9, 1.76), "A1": (2.4, 1.76), "A2": (2.935, 0.685)},
}
WIDTHS = {"sg13g2_inv_1": 1.44, "sg13g2_nor2_1": 1.92, "sg13g2_nand2_1": 1.92, "sg13g2_or2_1": 2.4,
          "sg13g2_or3_1": 3.36, "sg13g2_and2_1": 2.4, "sg13g2_and3_1": 3.36, "sg13g2_a21o_1": 3.36,
          "sg13g2_fill_2": 0.96}


def decoder_cells():
    # thresholds: atK is high when code[2:0] >= K
    thresholds = [
        ("sg13g2_or3_1", {"X": "at1", "A": "code0", "B": "code1", "C": "code2"}),
        ("sg13g2_or2_1", {"X": "at2", "A": "code1", "B": "code2"}),
        ("sg13g2_a21o_1", {"X": "at3", "A1": "code0", "A2": "code1", "B1": "code2"}),
        ("sg13g2_or2_1", {"X": "at5low", "A": "code0", "B": "code1"}),
        ("sg13g2_and2_1", {"X": "at5", "A": "at5low", "B": "code2"}),
        ("sg13g2_and2_1", {"X": "at6", "A": "code1", "B": "code2"}),
        ("sg13g2_and3_1", {"X": "at7", "A": "code0", "B": "code1", "C": "code2"}),
    ]
    low = {1: "at1", 2: "at2", 3: "at3", 4: "code2", 5: "at5", 6: "at6", 7: "at7"}
    cells = []
    for k in range(1, 8):
        cells.append(("sg13g2_nor2_1", {"Y": f"off{k}", "A": "code3", "B": low[k]}))
        cells.append(("sg13g2_inv_1", {"Y": f"on{k}", "A": f"off{k}"}))
    cells += thresholds
    cells.append(("sg13g2_inv_1", {"Y": "off8", "A": "code3"}))
    cells.append(("sg13g2_inv_1", {"Y": "on8", "A": "off8"}))
    for k in range(9, 15):
        cells.append(("sg13g2_nand2_1", {"Y": f"off{k}", "A": "code3", "B": low[k - 8]}))
        cells.append(("sg13g2_inv_1", {"Y": f"on{k}", "A": f"off{k}"}))
    return cells


def strip_x(column, index):
    x = STRIP_X + index * STRIP_PITCH
    return x if column == 0 else 2 * AXIS - x


def main(path):
    draw = Drawing()
    layout = draw.layout
    unit = draw_unit(draw)
    top = layout.create_cell("medium_bank")
    kit = db.Layout()
    kit.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    library = {}
    for name in WIDTHS:
        library[name] = layout.create_cell(name)
        library[name].copy_tree(kit.cell(name))

    # Drop the filler's dummy poly, which floats, and keep its rails, taps and well.
    # A floating net takes only a 1e15 ohm tie in the extracted netlist, and the loop's
    # operating point at the slow corner then stopped on a singular matrix.
    filler = library.pop("sg13g2_fill_2")
    filler.name = "medium_bank_filler"
    filler.shapes(draw.index["gatpoly"]).clear()
    library["filler"] = filler

    # bus lines: vss, vdd, then on and off of each unit in the column
    bus = {}
    for column in (0, 1):
        bus[("vss", column)] = strip_x(column, 0)
        bus[("vdd", column)] = strip_x(column, 1)
        for row in range(7):
            k = row + 1 + 7 * column
            bus[(f"on{k}", column)] = strip_x(column, 2 + 2 * row)
            bus[(f"off{k}", column)] = strip_x(column, 3 + 2 * row)

    # decoder row, fill kept under the supply taps so no stub crosses them
    keep_clear = [bus[("vdd", 0)], bus[("vdd", 1)]]
    stubs = {}
    cursor = 0.0
    for name, nets in decoder_cells():
        width = WIDTHS[name]
        while any(cursor - 0.5 < x < cursor + width + 0.5 for x in keep_clear):
            draw.place(top, library["filler"], cursor, 0.0)
            cursor += 0.96
        draw.place(top, library[name], cursor, 0.0)
        for pin, net in nets.items():
            access = PINS[name][pin]
            stubs.setdefault(net, []).append((cursor + access[0], access[1],
                                              cursor + access[-1] if len(access) == 3 else None))
        cursor += width
    row_end = cursor

    # one metal3 track a net above the row
    nets = [f"code{b}" for b in range(4)] + ["at1", "at2", "at3", "at5low", "at5", "at6", "at7"]
    nets += [f"off{k}" for k in range(1, 15)] + [f"on{k}" for k in range(1, 15)]
    track_y = {net: 4.8 + 0.5 * i for i, net in enumerate(nets)}
    for net in nets:
        y = track_y[net]
        xs = []
        for x, pin_y, step_x in stubs[net]:
            if step_x is None:
                stub(draw, top, x, pin_y, y)
                xs.append(x)
            else:
                jog(draw, top, x, pin_y, step_x, y)
                xs.append(step_x)
        if net.startswith("code"):
            xs.append(-1.0)
            draw.label(top, "metal3", net, -1.145, y - 0.105, -0.6, y + 0.105)
        for column in (0, 1):
            if (net, column) in bus:
                xs.append(bus[(net, column)])
                draw.square(top, "via3", bus[(net, column)], y, 0.095)
        track(draw, top, min(xs), max(xs), y)
    channel_top = max(track_y.values()) + 1.0

    # units, seven a side of the tank_p spine, the right column mirrored
    base = channel_top + 3.0
    for row in range(7):
        y = base + row * ROW_PITCH
        draw.place(top, unit, 0.0, y)
        draw.place(top, unit, 2 * AXIS, y, mirror=True)
        for column in (0, 1):
            k = row + 1 + 7 * column
            for net, line in (("vss", "vss"), ("vdd", "vdd"), ("on", f"on{k}"), ("off", f"off{k}")):
                draw.via(top, bus[(line, column)], y + ROW_LINES[net], "metal2", "metal4")
    units_top = base + 7 * ROW_PITCH

    # vss shields between the rows and outside the end rows
    # Every bottom plate then sees ground above and below. Without them a plate couples to the floating
    # plate of the next unit up, and the top row's steps came out 2% small.
    for row in range(8):
        y = base + row * ROW_PITCH - (ROW_PITCH - 5.3) / 2
        draw.box(top, "metal5", SPINE_EDGE + 0.4, y - 0.25, 2 * AXIS - SPINE_EDGE - 0.4, y + 0.25)
        for column in (0, 1):
            draw.via(top, bus[("vss", column)], y, "metal4", "metal5")

    # bus lines from their track, or the supply rails, to the last row
    for (net, column), x in bus.items():
        bottom = {"vss": 0.0, "vdd": 3.78}.get(net, track_y.get(net))
        draw.box(top, "metal4", x - STRIP_WIDTH / 2, bottom - 0.15, x + STRIP_WIDTH / 2, units_top)
        if net in ("vss", "vdd"):
            draw.via(top, x, bottom, "metal1", "metal4")
        if net in ("vss", "vdd") and column == 0:
            draw.label(top, "metal4", net, x - 0.15, units_top - 1.0, x + 0.15, units_top)

    # tank_n: both outer spines joined below the units, tank_p: centre spine
    left, right = SPINE_EDGE - SPINE_WIDTH, 2 * AXIS - SPINE_EDGE + SPINE_WIDTH
    # the bar stays 1.7 um below the first shield, which took 2.4 fF of tank_n when it overlapped it
    bar = base - 3.0 - SPINE_WIDTH
    draw.box(top, "topmetal1", left, bar, right, base - 3.0)
    draw.box(top, "topmetal1", left, bar, SPINE_EDGE, units_top + 2.0)
    draw.box(top, "topmetal1", right - SPINE_WIDTH, bar, right, units_top + 2.0)
    draw.box(top, "topmetal1", AXIS - 1.5, base + 0.5, AXIS + 1.5, units_top + 2.0)
    draw.label(top, "topmetal1", "tank_n", left, units_top, SPINE_EDGE, units_top + 2.0)
    draw.label(top, "topmetal1", "tank_p", AXIS - 1.5, units_top, AXIS + 1.5, units_top + 2.0)

    # no timestamps, so the same script always writes the same bytes
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, decoder row {row_end:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/medium_bank.gds")
