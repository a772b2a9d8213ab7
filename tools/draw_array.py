#!/usr/bin/env python3
"""Draws wk_bitcell and the 16 x 16 wk_array with klayout.db and the kit's PCells.

Run with $PYTHON_EXE. Writes build/gds/wk_bitcell.gds, build/gds/wk_array.gds and
doc/array_layout.png. Device sizes come from cells/wk_bitcell.spice.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PATH = Path(os.environ.setdefault(
    "KLAYOUT_PATH", str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")))
sys.path += [str(KLAYOUT_PATH / "python"),
             str(KLAYOUT_PATH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROWS = 16
COLUMNS = 16

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
BOUNDARY = (189, 4)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# terminals in netlist order (d g s b) that the drawing is wired for
TOPOLOGY = {
    "xhq": ("nmos", "vdd q hq vss"), "xpq": ("pmos", "q qb hq vdd"),
    "xnq": ("nmos", "q qb fq vss"), "xfq": ("pmos", "vss q fq fq"),
    "xhqb": ("nmos", "vdd qb hqb vss"), "xpqb": ("pmos", "qb q hqb vdd"),
    "xnqb": ("nmos", "qb q fqb vss"), "xfqb": ("pmos", "vss qb fqb fqb"),
    "xaq": ("pmos", "q wwl wbl vdd"), "xaqb": ("pmos", "qb wwl wblb vdd"),
    "xrwl": ("nmos", "rbl rwl x vss"), "xdata": ("nmos", "x q vss vss"), "xeq": ("nmos", "x rwlb vss vss"),
}
PAIRS = [("xhq", "xhqb"), ("xpq", "xpqb"), ("xnq", "xnqb"), ("xfq", "xfqb"), ("xaq", "xaqb")]

# design rules used below (nm)
COLUMN = 300            # source or drain stripe of a PCell
GATE_GAP = 40           # stripe to gate
PAD = 210               # metal1 under a via or over a gate contact
PAD_LENGTH = 430        # keeps such a pad above 0.09 um2
VIA = 190
LANDING = 390           # metal2 and metal3 landing, above 0.144 um2
WELL_ENCLOSURE = 620    # NW.c1, NW.d1, NW.e1, NW.f1 inside ThickGateOx
WELL_SPACE = 1800       # NW.b1, wells on different nets
ACTIVE_SPACE = 210
LINE = 200              # metal3 and metal4 lines
RAIL = 300
TIE = 420               # footer well tie, above 0.122 um2 (Act.d)


def to_nm(value):
    scale = {"u": 1e3, "n": 1, "m": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", value)
    if not match:
        raise ValueError(f"unreadable size {value!r}")
    return round(float(match[1]) * scale.get(match[2], 1e9) / 10) * 10


@dataclass
class Device:
    kind: str
    w: int
    l: int

    @property
    def pitch(self):
        """Origin to the right stripe, which a neighbour sharing that node starts on."""
        return COLUMN + 2 * GATE_GAP + self.l

    @property
    def length(self):
        return self.pitch + COLUMN


def read_devices(path):
    devices = {}
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name, nets, model = words[0].lower(), " ".join(words[1:5]).lower(), words[5].lower()
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if name not in TOPOLOGY:
            raise SystemExit(f"{path}: device {name} is not part of the drawn cell")
        kind, wired = TOPOLOGY[name]
        if nets != wired or model != f"sg13_hv_{kind}" or set(sizes) - {"w", "l"}:
            raise SystemExit(f"{path}: {name} is '{nets} {model}', "
                             f"the drawing expects '{wired} sg13_hv_{kind}' with w and l only")
        devices[name] = Device(kind, to_nm(sizes["w"]), to_nm(sizes["l"]))
    if missing := set(TOPOLOGY) - set(devices):
        raise SystemExit(f"{path}: missing devices {sorted(missing)}")
    for left, right in PAIRS:
        if devices[left] != devices[right]:
            raise SystemExit(f"{path}: {left} and {right} differ; the cell is drawn as a mirror image")
    return devices


def up10(value):
    return -(-value // 10) * 10


class Drawing:
    """Shapes of one cell in nm, with a mirror for the right half (x -> width - x)."""

    def __init__(self, layout, cell, width=0):
        self.layout, self.cell, self.width = layout, cell, width
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2, mirror=False):
        if mirror:
            x1, x2 = self.width - x2, self.width - x1
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def centred(self, layer, x, y, width, height, mirror=False):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2, mirror)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))

    def device(self, device, x, y, mirror=False):
        key = (device.kind, device.w, device.l)
        if key not in self.variants:
            parameters = {"w": f"{device.w / 1000:g}u", "l": f"{device.l / 1000:g}u", "ng": "1"}
            self.variants[key] = self.layout.create_cell(f"{device.kind}HV", "SG13_dev", parameters)
        if mirror:
            x = self.width - x - device.length
        self.cell.insert(db.CellInstArray(self.variants[key].cell_index(), db.Trans(x, y)))

    def gate_contact(self, x, y, pad_low, pad_high, mirror=False):
        """Contact on poly centred at (x, y), with a metal1 pad from pad_low to pad_high."""
        self.centred(CONT, x, y, 160, 160, mirror)
        self.box(METAL1, x - PAD // 2, pad_low, x + PAD // 2, pad_high, mirror)

    def stack(self, x, y, top, mirror=False):
        """Vias from metal1 up to metal `top` (2, 3 or 4) at (x, y), with landings between."""
        for via in (VIA1, VIA2, VIA3)[:top - 1]:
            self.centred(via, x, y, VIA, VIA, mirror)
        for metal in (METAL2, METAL3)[:top - 2]:
            self.centred(metal, x, y, LANDING, LANDING, mirror)

    def bitline(self, x, y, x_line, mirror=False):
        """Vias from metal1 at (x, y) to a metal4 bitline at x_line, with a metal2 jog between."""
        self.stack(x, y, 2, mirror)
        self.box(METAL2, min(x, x_line) - LANDING // 2, y - LANDING // 2,
                 max(x, x_line) + LANDING // 2, y + LANDING // 2, mirror)
        self.centred(VIA2, x_line, y, VIA, VIA, mirror)
        self.centred(METAL3, x_line, y, LANDING, LANDING, mirror)
        self.centred(VIA3, x_line, y, VIA, VIA, mirror)

    def ties(self, x1, x2, y, pitch=600):
        """Contacts along a tie stripe centred on y, between x1 and x2."""
        count = max(1, (x2 - x1 - 2 * 70 - 160) // pitch + 1)
        start = (x1 + x2) // 2 - (count - 1) * pitch // 2
        for index in range(count):
            self.centred(CONT, start + index * pitch, y, 160, 160)


def draw_bitcell(layout, devices):
    d = devices
    cell = layout.create_cell("wk_bitcell")

    # x plan of the left half; the right half is its mirror image
    x_access = 150
    share_q = d["xaq"].w == d["xpq"].w
    x_pull = x_access + (d["xaq"].pitch if share_q else d["xaq"].length + 260)
    x_tap = x_pull + d["xnq"].pitch
    shift = max(0, 900 + WELL_ENCLOSURE - x_tap)
    x_access, x_pull, x_tap = x_access + shift, x_pull + shift, x_tap + shift
    x_header = x_pull + d["xnq"].length + ACTIVE_SPACE
    x_read = x_header + d["xhq"].length + ACTIVE_SPACE
    share_x = d["xrwl"].w == d["xeq"].w
    x_equaliser = x_read + (d["xrwl"].pitch if share_x else d["xrwl"].length + 260)
    share_vss = d["xeq"].w == d["xdata"].w
    x_data = x_equaliser + (d["xeq"].pitch if share_vss else d["xeq"].length + 260)
    x_read_end = x_data + d["xdata"].length
    footer_well_right = x_header + d["xfq"].length + WELL_ENCLOSURE
    width = up10(max(x_read_end + ACTIVE_SPACE + x_header + d["xhq"].length,
                     2 * footer_well_right + WELL_SPACE))

    # y plan: vss tie on y = 0, footer wells, nmos band, vdd well with the vdd tie on y = height
    y_footer_well = 900
    y_footer = y_footer_well + WELL_ENCLOSURE + max(0, TIE - d["xfq"].w)
    y_footer_top = y_footer + d["xfq"].w
    y_footer_well_top = y_footer_top + WELL_ENCLOSURE
    y_nmos = y_footer_well_top + WELL_ENCLOSURE
    nmos_tallest = max(d[name].w for name in ("xhq", "xnq", "xrwl", "xdata", "xeq"))
    y_pmos = max(y_footer_well_top + WELL_SPACE + WELL_ENCLOSURE,
                 y_nmos + nmos_tallest + 2 * WELL_ENCLOSURE,
                 y_nmos + max(d["xnq"].w, d["xhq"].w) + 1190)
    pmos_tallest = max(d["xaq"].w, d["xpq"].w)
    height = up10(y_pmos + pmos_tallest + 400 + 30 + 150)

    # tracks: cross-coupled gates on metal2, word lines on metal3, bitlines on metal4. The write
    # bitlines are pulled in from the cell edge, since next to the neighbour's complement they couple
    # more than their own load, and rwlb is kept away from rwl, which moves in opposite phase.
    # The wwl and rwl edges couple onto a fresh 0 that the access device left near |Vtp|, and
    # lifted it far enough to read as a 1 at fast_n_slow_p, so wwl is contacted away from q and
    # rwl runs below the footer wells.
    x_wbl, x_rbl = up10(width // 6), x_read + 150
    y_bitline_via = y_pmos + 145
    y_wwl = y_pmos - 460
    x_wwl = x_access + 150
    y_qb = y_wwl - 505
    y_q = y_nmos - 360
    y_rwl_gate = y_q - 910
    y_rwl = y_footer_well - 300
    y_rwlb = up10((y_rwl + y_q) // 2)

    draw = Drawing(layout, cell, width)

    # wells, implant and oxide
    draw.box(NWELL, x_access - WELL_ENCLOSURE, y_pmos - WELL_ENCLOSURE,
             width - x_access + WELL_ENCLOSURE, height + 150 + WELL_ENCLOSURE)
    for mirror in (False, True):
        draw.box(NWELL, x_tap - WELL_ENCLOSURE, y_footer_well, footer_well_right, y_footer_well_top, mirror)
    draw.box(THICK_OXIDE, -270, -420, width + 270, height + 420)

    # substrate tie to vss along y = 0, n-well tie to vdd along y = height
    draw.box(ACTIV, 0, -150, width, 150)
    draw.box(PSD, -30, -180, width + 30, 180)
    draw.ties(0, width, 0)
    draw.box(METAL1, 0, -RAIL // 2, width, RAIL // 2)
    draw.box(ACTIV, x_access, height - 150, width - x_access, height + 150)
    draw.ties(x_access, width - x_access, height)
    draw.box(METAL1, 0, height - RAIL // 2, width, height + RAIL // 2)

    for mirror, side in ((False, ""), (True, "b")):
        access, pull_up, pull_down = d["xaq" + side], d["xpq" + side], d["xnq" + side]
        header, footer = d["xhq" + side], d["xfq" + side]

        # devices
        draw.device(access, x_access, y_pmos, mirror)
        draw.device(pull_up, x_pull, y_pmos, mirror)
        draw.device(pull_down, x_pull, y_nmos, mirror)
        draw.device(header, x_header, y_nmos, mirror)
        draw.device(footer, x_header, y_footer, mirror)

        # columns: wbl | access | q | pull-up | hq, with pull-down q | fq below
        access_left = x_access + 70
        q_column = x_pull + 70
        hq_column = x_pull + pull_up.pitch + 70
        fq_column = x_tap + 70
        header_hq = x_header + 70
        header_vdd = x_header + header.pitch + 70
        footer_vss = x_header + footer.pitch + 70
        if not share_q:
            draw.box(METAL1, access_left + access.pitch, y_pmos, q_column + 160,
                     y_pmos + min(access.w, pull_up.w), mirror)

        # write bitline, up to metal4
        draw.box(METAL1, access_left - 25, y_pmos, access_left + 185, y_pmos + PAD_LENGTH, mirror)
        draw.bitline(access_left + 80, y_bitline_via, x_wbl, mirror)

        # write word line: access gate contact below the bitline column, clear of the q column,
        # up to metal3
        access_poly = x_access + COLUMN + GATE_GAP
        y_contact = y_pmos - 310
        draw.box(POLY, access_poly, y_contact - 150, access_poly + access.l, y_pmos, mirror)
        draw.box(POLY, x_wwl - 150, y_contact - 150, access_poly, y_contact + 150, mirror)
        draw.gate_contact(x_wwl, y_contact, y_wwl - 160, y_pmos - 180, mirror)
        draw.stack(x_wwl, y_wwl, 3, mirror)

        # q: shared column down through the pull-down to the q track (left half only)
        q_bottom = y_q - 145 if not mirror else y_nmos + pull_down.w - 10
        draw.box(METAL1, q_column, q_bottom, q_column + 160, y_pmos + 10, mirror)

        # hq: pull-up source to the header, over the pull-down
        y_jog = y_nmos + pull_down.w + 180
        draw.box(METAL1, hq_column, y_jog, hq_column + 160, y_pmos + 10, mirror)
        draw.box(METAL1, hq_column, y_jog, header_hq + 160, y_jog + 160, mirror)
        draw.box(METAL1, header_hq, y_nmos + header.w - 10, header_hq + 160, y_jog + 160, mirror)

        # vdd: header drain up to the rail
        draw.box(METAL1, header_vdd, y_nmos + header.w - 10, header_vdd + 160, height, mirror)

        # fq: pull-down source down to the footer's own well tie and the footer source
        draw.box(ACTIV, x_tap, y_footer_top - TIE, x_tap + COLUMN, y_footer_top, mirror)
        draw.centred(CONT, x_tap + 150, y_footer_top - 150, 160, 160, mirror)
        draw.box(METAL1, fq_column, y_footer_top - COLUMN, fq_column + 160, y_nmos + 10, mirror)
        draw.box(METAL1, fq_column, y_footer_top - COLUMN, x_header + 230, y_footer_top, mirror)

        # vss: footer drain down to the rail
        draw.box(METAL1, footer_vss, 0, footer_vss + 160, y_footer + 10, mirror)

        # pull-up and pull-down gates joined, header and footer gates joined
        pull_gate = x_pull + COLUMN + GATE_GAP
        draw.box(POLY, pull_gate, y_nmos + pull_down.w, pull_gate + min(pull_up.l, pull_down.l), y_pmos, mirror)
        header_gate = x_header + COLUMN + GATE_GAP
        draw.box(POLY, header_gate, y_footer_top, header_gate + min(header.l, footer.l), y_nmos, mirror)
        pull_centre = pull_gate + min(pull_up.l, pull_down.l) // 2
        header_centre = header_gate + min(header.l, footer.l) // 2

        # cross-coupling: the left pull pair and the right header pair land on the qb track,
        # the right pull pair and the left header pair on the q track
        if not mirror:
            draw.gate_contact(pull_centre, y_qb, y_qb - 215, y_qb + 215)
            draw.stack(pull_centre, y_qb, 2)
            draw.gate_contact(header_centre, y_q, y_q - 215, y_q + 215)
            draw.stack(header_centre, y_q, 2)
            draw.box(METAL1, q_column - 25, y_q - 145, q_column + 185, y_q + 145)
            draw.stack(q_column + 80, y_q, 2)
        else:
            draw.box(POLY, pull_gate, y_q - 150, pull_gate + min(pull_up.l, pull_down.l), y_nmos, True)
            draw.gate_contact(pull_centre, y_q, y_q - 215, y_q + 215, True)
            draw.stack(pull_centre, y_q, 2, True)
            draw.box(POLY, header_gate, y_nmos, header_gate + min(header.l, footer.l), y_qb + 150, True)
            draw.gate_contact(header_centre, y_qb, y_qb - 215, y_qb + 215, True)
            draw.stack(header_centre, y_qb, 2, True)
            draw.box(METAL1, q_column - 25, y_qb - 145, q_column + 185, y_qb + 145, True)
            draw.box(METAL1, q_column, y_qb - 145, q_column + 160, y_pmos + 10, True)
            draw.stack(q_column + 80, y_qb, 2, True)

    # read port: rbl | rwl | x | equaliser | vss | data | x, so that the rwl gate is not beside
    # the data gate
    rwl, data, equaliser = d["xrwl"], d["xdata"], d["xeq"]
    draw.device(rwl, x_read, y_nmos)
    draw.device(equaliser, x_equaliser, y_nmos)
    draw.device(data, x_data, y_nmos)
    x_column = x_read + rwl.pitch + 70
    vss_column = x_equaliser + equaliser.pitch + 70
    x_far_column = x_data + data.pitch + 70
    if not share_x:
        draw.box(METAL1, x_column, y_nmos, x_equaliser + 230, y_nmos + min(rwl.w, equaliser.w))
    if not share_vss:
        draw.box(METAL1, vss_column, y_nmos, x_data + 230, y_nmos + min(equaliser.w, data.w))

    # read bitline, up to metal4
    draw.box(METAL1, x_read + 45, y_nmos, x_read + 255, y_nmos + PAD_LENGTH)
    draw.stack(x_rbl, y_nmos + 145, 4)

    # both x columns joined over the top
    y_link = y_nmos + max(rwl.w, data.w, equaliser.w) + 180
    draw.box(METAL1, x_column, y_nmos + rwl.w - 10, x_column + 160, y_link + 160)
    draw.box(METAL1, x_column, y_link, x_far_column + 160, y_link + 160)
    draw.box(METAL1, x_far_column, y_nmos + data.w - 10, x_far_column + 160, y_link + 160)

    # vss down to the rail
    draw.box(METAL1, vss_column, 0, vss_column + 160, y_nmos + 10)

    # gates, contacted below the device
    gates = ((rwl, x_read, y_rwl_gate, 2), (data, x_data, y_q, 2), (equaliser, x_equaliser, y_rwlb, 3))
    for device, x, y_contact, top in gates:
        gate = x + COLUMN + GATE_GAP
        centre = gate + device.l // 2
        draw.box(POLY, gate, y_contact - 150, gate + device.l, y_nmos)
        draw.gate_contact(centre, y_contact, y_contact - 215, y_contact + 215)
        draw.stack(centre, y_contact, top)

    # rwl gate down to its track on metal2
    rwl_centre = x_read + COLUMN + GATE_GAP + rwl.l // 2
    draw.box(METAL2, rwl_centre - LINE // 2, y_rwl, rwl_centre + LINE // 2, y_rwl_gate + 145)
    draw.centred(METAL2, rwl_centre, y_rwl, LANDING, LANDING)
    draw.centred(VIA2, rwl_centre, y_rwl, VIA, VIA)

    # metal2 tracks and metal3 word lines
    q_via = x_pull + 150
    pull_centre = x_pull + COLUMN + GATE_GAP + min(d["xpq"].l, d["xnq"].l) // 2
    draw.box(METAL2, q_via - 195, y_q - 100, width - pull_centre + 195, y_q + 100)
    draw.box(METAL2, pull_centre - 195, y_qb - 100, width - q_via + 195, y_qb + 100)
    rows = {"wwl": y_wwl, "rwl": y_rwl, "rwlb": y_rwlb}
    for y in rows.values():
        draw.box(METAL3, 0, y - LINE // 2, width, y + LINE // 2)

    # metal4 bitlines
    columns = {"wbl": x_wbl, "wblb": width - x_wbl, "rbl": x_rbl}
    for x in columns.values():
        draw.box(METAL4, x - LINE // 2, 0, x + LINE // 2, height)

    return cell, width, height, rows, columns


def draw_array(layout, bitcell, width, height, rows, columns):
    cell = layout.create_cell("wk_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            # odd rows are mirrored so that neighbouring rows share their vdd well and vss tie
            if row % 2:
                trans = db.Trans(db.Trans.M0, column * width, (row + 1) * height)
            else:
                trans = db.Trans(column * width, row * height)
            cell.insert(db.CellInstArray(bitcell.cell_index(), trans))

    draw = Drawing(layout, cell)
    array_width, array_height = COLUMNS * width, ROWS * height

    # supply straps: vdd on the left, vss on the right, each joining its rails on metal1
    draw.box(METAL1, -700, -RAIL // 2, -300, array_height + RAIL // 2)
    draw.box(METAL1, array_width + 300, -RAIL // 2, array_width + 700, array_height + RAIL // 2)
    for row in range(ROWS + 1):
        if row % 2:
            draw.box(METAL1, -700, row * height - RAIL // 2, 0, row * height + RAIL // 2)
        else:
            draw.box(METAL1, array_width, row * height - RAIL // 2, array_width + 700, row * height + RAIL // 2)
    draw.label(METAL1, "vdd", -500, array_height // 2)
    draw.label(METAL1, "vss", array_width + 500, array_height // 2)

    for row in range(ROWS):
        for name, y in rows.items():
            draw.label(METAL3, f"{name}{row}", 200, (row + 1) * height - y if row % 2 else row * height + y)
    for column in range(COLUMNS):
        for name, x in columns.items():
            draw.label(METAL4, f"{name}{column}", column * width + x, 200)

    box = cell.bbox()
    draw.box(BOUNDARY, box.left, box.bottom, box.right, box.top)
    return cell


def label_bitcell(bitcell, width, height, rows, columns):
    draw = Drawing(bitcell.layout(), bitcell)
    for name, y in rows.items():
        draw.label(METAL3, name, 200, y)
    for name, x in columns.items():
        draw.label(METAL4, name, x, 200)
    draw.label(METAL1, "vss", width // 2, 0)
    draw.label(METAL1, "vdd", width // 2, height)


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def picture(path, image):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(path))
    view.load_layer_props(str(KLAYOUT_PATH / "tech" / "sg13g2.lyp"))
    for option, value in (("text-visible", "false"), ("grid-visible", "false")):
        view.set_config(option, value)
    view.max_hier()
    view.zoom_fit()
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), 1200, 1000)


def main():
    devices = read_devices(ROOT / "cells" / "wk_bitcell.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    bitcell, width, height, rows, columns = draw_bitcell(layout, devices)
    array = draw_array(layout, bitcell, width, height, rows, columns)

    gds = ROOT / "build" / "gds"
    write(layout, array, gds / "wk_array.gds")
    label_bitcell(bitcell, width, height, rows, columns)
    write(layout, bitcell, gds / "wk_bitcell.gds")
    picture(gds / "wk_array.gds", ROOT / "doc" / "array_layout.png")

    box = array.bbox()
    print(f"bitcell = {width / 1000:g} um x {height / 1000:g} um")
    print(f"array = {box.width() / 1000:g} um x {box.height() / 1000:g} um")
    print(f"area_per_bit = {box.width() * box.height() / 1e6 / (ROWS * COLUMNS):.2f} um2")


if __name__ == "__main__":
    main()
