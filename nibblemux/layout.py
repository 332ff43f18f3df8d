# Slice drawing
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import rules as rule_table

# Kit layers that the rule table does not need
KIT_LAYERS = {"Substrate": (40, 0), "HeatTrans": (51, 0)}

# Contact and via sizes and enclosures of the kit (Cnt, V1, V2, V3, M1 to M4)
CONT = 0.16
CONT_ENCLOSURE = 0.07
VIA = 0.19
VIA_ENCLOSURE = 0.005
M1_VIA_ENCLOSURE = 0.01
ENDCAP = 0.05
POLY_PAD = CONT + 2 * CONT_ENCLOSURE
POLY_ENDCAP = 0.18


def load_pcells():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not kit.is_dir():
        raise RuntimeError(f"kit PCells not found under {kit}; set PDK_ROOT")
    for folder in (kit, kit / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # The kit writes its preprocessed PCell modules under fixed names in the temporary folder,
    # so parallel builds remove each other's files. Each process gets a folder of its own.
    private, saved = tempfile.mkdtemp(prefix="nibblemux-pcells-"), tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Device:
    """A placed PCell transistor with its terminals in slice coordinates."""

    def __init__(self, slice_, cell, x, y):
        self.slice = slice_
        self.x = x
        self.y = y
        layout = slice_.layout
        metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged()
        activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
        shift = db.DTrans(x, y)
        to_um = lambda box: box.to_dtype(layout.dbu).transformed(shift)
        self.columns = sorted((to_um(p.bbox()) for p in metal.each()), key=lambda b: b.left)
        self.gates = sorted((to_um(p.bbox()) for p in poly.each()), key=lambda b: b.left)
        self.activ = to_um(activ.bbox())

    def column(self, index):
        return self.columns[index]

    def column_x(self, index):
        box = self.columns[index]
        return (box.left + box.right) / 2


class Slice:
    def __init__(self, name, sites, rules=None):
        self.rules = rules or rule_table.load()
        self.name = name
        self.sites = sites
        self.width = snap(sites * self.rules.site_width)
        self.height = self.rules.height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    # Shapes

    def layer(self, name):
        pair = self.rules.layers.get(name) or KIT_LAYERS[name]
        return self.layout.layer(*pair)

    def box(self, layer, x1, y1, x2, y2):
        lower_x, upper_x = sorted((x1, x2))
        lower_y, upper_y = sorted((y1, y2))
        shape = db.DBox(snap(lower_x), snap(lower_y), snap(upper_x), snap(upper_y))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer + "_label")).insert(db.DText(text, snap(x), snap(y)))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + "_pin", x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    # Template

    def template(self):
        rules = self.rules
        width, height = self.width, self.height
        taps = rules.taps

        # draw supply rails
        for name, rail in rules.rails.items():
            half = float(rail["width"]) / 2
            y = float(rail["y"])
            self.pin(rail["layer"], name, 0, y - half, width, y + half)

        # draw tap strips
        half_activ = float(taps["activ_height"]) / 2
        half_cont = float(taps["contact_size"]) / 2
        for kind in ("ptap", "ntap"):
            y = float(rules.rails[taps[kind]["rail"]]["y"])
            self.box("Activ", 0, y - half_activ, width, y + half_activ)
            x = float(taps["contact_offset"])
            while x < width:
                self.box("Cont", x - half_cont, y - half_cont, x + half_cont, y + half_cont)
                x += float(taps["contact_pitch"])

        # draw implant and well
        ptap_y = float(rules.rails[taps["ptap"]["rail"]]["y"])
        ntap_y = float(rules.rails[taps["ntap"]["rail"]]["y"])
        overhang = float(taps["psd_overhang"])
        half_psd = float(taps["psd_height"]) / 2
        self.box("pSD", -overhang, ptap_y - half_psd, width + overhang, ptap_y + half_psd)
        self.box("pSD", -overhang, rules.psd_y, width + overhang, ntap_y - half_psd)
        well = float(taps["nwell_overhang"])
        self.box("NWell", -well, rules.nwell_y, width + well, ntap_y + half_activ + well)

        # draw bias rails
        half = float(rules.metal3["width"]) / 2
        for name in rules.bias:
            y = rules.bias_y(name)
            self.pin("Metal3", name, 0, y - half, width, y + half)

        # draw shields beside the bias rails
        for track in rules.shields:
            y = rules.track_y(track)
            self.box("Metal3", 0, y - half, width, y + half)

        self.box("prBoundary", 0, 0, width, height)

    # Devices

    def device(self, kind, w, l, x, y, ng=1):
        load_pcells()
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        if cell is None:
            raise RuntimeError(f"PCell {kind} not found in SG13_dev")
        x, y = snap(x), snap(y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return Device(self, cell, x, y)

    def gate_contact(self, device, side, finger=0, x=None):
        """Extend a gate past its end cap to a contacted pad; return the contact centre."""
        gate = device.gates[finger]
        centre_x = snap((gate.left + gate.right) / 2 if x is None else x)
        left = min(gate.left, centre_x - POLY_PAD / 2)
        right = max(gate.right, centre_x + POLY_PAD / 2)
        if side == "top":
            self.box("GatPoly", left, gate.top, right, gate.top + POLY_PAD)
            centre_y = gate.top + POLY_PAD / 2
        else:
            self.box("GatPoly", left, gate.bottom - POLY_PAD, right, gate.bottom)
            centre_y = gate.bottom - POLY_PAD / 2
        half = CONT / 2
        self.box("Cont", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        return centre_x, snap(centre_y)

    def column_to(self, device, index, y):
        """Stretch a source or drain column of a device to height y."""
        column = device.column(index)
        self.box("Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))

    # Gate parts

    def dcl_load(self, out_track, out_n_track):
        """The two loads of a DCL gate under the well, wired to VLOW, VBN, VSS and the output tracks.

        Returns the load sources and the height of the jumper that brings the OUT load drain to
        its track, where the OUT pin must start.
        """
        vlow_y, vbn_y = self.rules.bias_y("VLOW"), self.rules.bias_y("VBN")
        out_x, out_n_x = self.track_x(out_track), self.track_x(out_n_track)

        # place the load sources on one shared VLOW diffusion, OUT_N on the left
        loads = self.device("nmos", "2u", "0.6u", 0.33, 0.48, ng=2)

        # place the diodes above them, drains on the left and sources on the right
        diode_p = self.device("nmos", "0.15u", "3u", 0.33, 2.19)
        diode_n = self.device("nmos", "0.15u", "3u", 0.33, 3.18)

        # drop the shared load source to VLOW
        self.rail_stack(loads.column_x(1), vlow_y, pad=False)

        # join the load gates to the VBN rail through a poly bar over the VLOW column
        bar_y = loads.activ.top + 0.27
        self.box("GatPoly", loads.gates[0].left, bar_y - 0.15, loads.gates[1].right, bar_y + 0.15)
        gate_x = [(gate.left + gate.right) / 2 for gate in loads.gates]
        for x in gate_x:
            self.box("Cont", x - CONT / 2, bar_y - CONT / 2, x + CONT / 2, bar_y + CONT / 2)
        self.box("Metal1", gate_x[0] - 0.13, bar_y - 0.08, gate_x[1] + 0.13, bar_y + 0.08)
        self.via1(gate_x[1], bar_y)
        self.via2(gate_x[1], vbn_y)
        self.box("Metal2", gate_x[1] - 0.19, vbn_y - 0.17, gate_x[1] + 0.19, vbn_y + 0.21)

        # tie the diode sources to VSS
        column = diode_n.column(1)
        self.box("Metal1", column.left, 0, column.right, column.top)

        # join diode_p gate and drain, and bring them to the OUT track
        gate = self.gate_contact(diode_p, "top", x=out_x)
        column = diode_p.column(0)
        self.box("Metal1", column.left, column.bottom, column.right, gate[1] + 0.08)
        self.box("Metal1", column.left, gate[1] - 0.08, gate[0] + 0.13, gate[1] + 0.08)
        self.via1(*gate)

        # join diode_n gate and drain straight above the drain, on the OUT_N track
        gate = self.gate_contact(diode_n, "top", x=diode_n.column_x(0))
        self.column_to(diode_n, 0, gate[1])
        self.m1_pad(*gate)
        self.via1(out_n_x, diode_n.activ.center().y)

        # join the OUT_N load drain to its track, and bring the OUT load drain across under diode_p
        self.via1(out_n_x, loads.activ.center().y)
        jumper_y = 2.12
        self.column_to(loads, 2, jumper_y + 0.08)
        self.box("Metal1", out_x - 0.145, jumper_y - 0.08, loads.column(2).right, jumper_y + 0.08)
        self.via1(out_x, jumper_y)
        return loads, jumper_y

    # Vias and pads

    def m1_pad(self, x, y, horizontal=True):
        """Metal1 over a contact with its end caps."""
        long, short = CONT / 2 + ENDCAP, CONT / 2
        if horizontal:
            return self.box("Metal1", x - long, y - short, x + long, y + short)
        return self.box("Metal1", x - short, y - long, x + short, y + long)

    def via1(self, x, y):
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - ENDCAP, y - half - M1_VIA_ENCLOSURE, x + half + ENDCAP, y + half + M1_VIA_ENCLOSURE)
        self.box("Metal2", x - half - VIA_ENCLOSURE, y - half - ENDCAP, x + half + VIA_ENCLOSURE, y + half + ENDCAP)

    def via2(self, x, y):
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - half - VIA_ENCLOSURE, y - half - ENDCAP, x + half + VIA_ENCLOSURE, y + half + ENDCAP)
        self.box("Metal3", x - half - ENDCAP, y - half - VIA_ENCLOSURE, x + half + ENDCAP, y + half + VIA_ENCLOSURE)

    def via3(self, x, y):
        half = VIA / 2
        self.box("Via3", x - half, y - half, x + half, y + half)
        self.box("Metal3", x - half - ENDCAP, y - half - VIA_ENCLOSURE, x + half + ENDCAP, y + half + VIA_ENCLOSURE)
        self.box("Metal4", x - half - VIA_ENCLOSURE, y - half - ENDCAP, x + half + VIA_ENCLOSURE, y + half + ENDCAP)

    def rail_stack(self, x, y, pad=True):
        """Join Metal1 at x, y to the Metal3 rail on that line, with pads that meet the area rules."""
        if pad:
            self.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.via1(x, y)
        self.via2(x, y)
        self.box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire between two centre points, with square ends at the points."""
        half = width / 2
        if y1 == y2:
            return self.box(layer, x1 - half, y1 - half, x2 + half, y2 + half) if x1 <= x2 else \
                self.box(layer, x2 - half, y1 - half, x1 + half, y1 + half)
        if x1 == x2:
            return self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise ValueError("wires are horizontal or vertical")

    def signal_pin(self, text, track, y1, y2):
        """A signal pin on a vertical Metal2 track, from y1 to y2."""
        pins = self.rules.pins
        x = track * float(pins["pitch"])
        if not 0 < x < self.width:
            raise ValueError(f"pin {text} on track {track} is outside the slice")
        half = float(pins["width"]) / 2
        self.pin(pins["layer"], text, x - half, y1, x + half, y2)
        return x

    def track_x(self, track):
        return snap(track * float(self.rules.pins["pitch"]))

    # Output

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        print(f"wrote {path}")
        return path


def output_path(cell):
    """build/gds/CELL.gds, or CELL.gds in the folder that NIBBLEMUX_GDS names, so that a test can draw into its own."""
    folder = os.environ.get("NIBBLEMUX_GDS")
    return (Path(folder) if folder else rule_table.ROOT / "build" / "gds") / f"{cell}.gds"
