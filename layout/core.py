"""rebanto_core layout: places the kit's Magic-generated devices and wires them with named rectangles.

Run by `make layout` with $PYTHON_EXE (which has klayout.db); Magic (on PATH) draws the device cells with the
kit's generators (sky130A.tcl) into build/layout/dev_*.gds; this script places them, draws every wire as a
named rectangle, labels the pins on metal in the top cell and writes build/layout/rebanto_core.gds,
build/layout/wires.txt (every wire's name and box) and build/layout/dc_paths.txt (the DC path segments, read by
rebanto.em), prints each DC path's drawn resistance and stops when cells/rebanto_wires.spice does not carry it.
`layout/core.py --png` (make layout-png) draws doc/layout.png from the built GDS. The wiring of the bias block is
a fixed scheme (a track per net, a stub per terminal), not a router.

Floorplan: mirror-symmetric about x = 0, p side left, n side right, RF bottom to top in each half: dp/dn at the
bottom edge into Cc, the gate network (Rb, Rg-Cg), the output device's four rows under their source plate (m4),
the drain spine up through the resistor band (Rch, Rs) to Cout, and the top band with the half's drp, vdd_d and
vdd pins, the drain feed Rd and Rlf. Each half's sources leave on their own strap to their own vss pin at the
bottom edge. The replica XMr sits on the centre line between the two output devices; the bias block fills the p
half's middle column, its vg capacitor the n half's; Cd (vdd_d) and Cs (sx) are the outer columns. A vss ring
with substrate taps runs round the core.
"""
import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from rebanto import em  # noqa: E402  (pure Python: the limits and resistances of the DC path table)

OUT = os.path.join(ROOT, "build", "layout")
PDK_DEFAULT = "/opt/pdk"              # where the kit is installed on this project's machines

# ---------------------------------------------------------------------------------------------------------------
# Sizes, from cells/ (rebanto_output, rebanto_stab, rebanto_bias): a change there is a one-line edit here.
UNIT = dict(w=2.0, l=0.15)           # output unit finger
OUT_ROWS, OUT_NF = 4, 32             # XMp / XMn: 4 instances of nf=32 per side
XMR_NF = 4                           # replica: 4 unit fingers, one dummy finger each side
MIM_UNIT = 30.0                      # cap_mim_m3_1 unit side (um)
N_COUT, N_CD, N_CS = 4, 5, 5         # Cout per side, Cd (vdd_d) and Cs (sx) units
CG_SIDE = 10.0                       # Cg, one 10 um unit per side
# name: (w, l, strips), per side where the device is per side. l = 0.51 where the schematic has 0.5: the
# generator's strip at exactly 0.5 um fails Magic's own P+poly.1a (a 0.01 um sliver), at 0.51 it is clean.
RES = {
    "Rb": (0.35, 4.5, 1), "Rg": (5.73, 0.51, 2), "Rlf": (2.85, 0.51, 1),
    "Rd": (5.73, 1.2, 3), "Rs": (5.73, 0.51, 3), "Rch": (5.73, 2.0, 2),
    "Rf": (0.35, 9.08, 1), "Rpd": (0.35, 11.9, 1), "Rh": (0.35, 13.5, 1), "Rc": (0.35, 8.09, 1),
    "Rt": (1.41, 9.82, 2),           # XRt (l = 19.64) as two strips in series, joined at their top heads
}
BIAS_RES = [("Rf", "iref", "vb_tail"), ("Rpd", "pd", "pg"), ("Rh", "vdd", "sh"), ("Rc", "vb_casc", "vb_in"),
            ("Rt", "ns", "vss")]
# bias MOS: name, type, total w, l, nf, drain, gate, source, bulk
BIAS_MOS = [
    ("XMt", "n", 8, 0.5, 4, "iref", "iref", "vss", "vss"),
    ("XMna", "n", 4, 0.5, 2, "pg", "iref", "vss", "vss"),
    ("XMng2", "n", 4, 1, 1, "gs2", "lo", "vss", "vss"),
    ("XMlo", "n", 4, 1, 1, "lo", "lo", "vss", "vss"),
    ("XMng", "n", 4, 1, 1, "gs", "lo", "vss", "vss"),
    ("XMnq", "n", 4, 1, 1, "vgo", "lo", "vss", "vss"),
    ("XMin", "n", 2.5, 0.15, 1, "vb_in", "vb_in", "ns", "vss"),
    ("XMpc", "n", 2, 1, 1, "vdd", "vdd", "vb_casc", "vss"),
    ("XMpi", "n", 2, 2, 1, "vdd", "vdd", "vb_in", "vss"),
    ("XMpr", "p", 32, 0.5, 8, "pd", "pg", "vdd", "vdd"),
    ("XMpf", "p", 92, 0.5, 23, "x", "pg", "vdd", "vdd"),
    ("XMb2", "p", 32, 0.5, 8, "vb_casc", "pg", "vdd", "vdd"),
    ("XMs", "p", 40, 0.5, 8, "vgo", "gs", "x", "x"),
    ("XMref", "p", 40, 0.5, 8, "gs", "gs", "vdd_d", "vdd_d"),
    ("XMref2", "p", 40, 0.5, 8, "gs2", "gs2", "sh", "sh"),
    ("XMs2", "p", 40, 0.5, 8, "vgo", "gs2", "x", "x"),
    ("XMpl", "p", 8, 0.5, 2, "lo", "pg", "vdd", "vdd"),
    ("XMb1", "p", 12, 0.5, 3, "vb_in", "pg", "vdd", "vdd"),
]

# ---------------------------------------------------------------------------------------------------------------
# Layers (sky130 GDS numbers) and the via rules used here: cut size, cut space, enclosure by lower/upper metal.
LY = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "v1": (68, 44), "m2": (69, 20), "v2": (69, 44),
      "m3": (70, 20), "v3": (70, 44), "m4": (71, 20), "v4": (71, 44), "m5": (72, 20), "bnd": (235, 4)}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
VIA = {"v1": ("m1", "m2", 0.15, 0.17, 0.055, 0.085), "v2": ("m2", "m3", 0.20, 0.20, 0.065, 0.085),
       "v3": ("m3", "m4", 0.20, 0.20, 0.065, 0.09), "v4": ("m4", "m5", 0.80, 0.80, 0.31, 0.31)}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]


def magic_devices(specs):
    """Draw every device cell with the kit's Magic generators (sky130A.tcl), one GDS each; returns cell names."""
    pdk = os.environ.get("PDK_ROOT", PDK_DEFAULT)
    rc = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    tcl = [f"set out [open {OUT}/devices.txt w]"]
    for key, (gen, params) in specs.items():
        p = " ".join(f"{k} {v}" for k, v in params.items())
        tcl += [f"set g [magic::gencell_makecell sky130::{gen} {p}]", f'puts $out "{key} $g"',
                "load $g", f"gds write {OUT}/dev_$g.gds"]
    for key, (length, _) in TAPS.items():
        tcl += [f"cellname create {key}", f"load {key}", f"box 0um 0um {length}um 0.34um",
                "sky130::subconn_draw", "sky130::mcon_draw horz", f'puts $out "{key} {key}"',
                f"gds write {OUT}/dev_{key}.gds"]
    tcl += ["close $out", "quit -noprompt"]
    with open(os.path.join(OUT, "devices.tcl"), "w") as f:
        f.write("\n".join(tcl) + "\n")
    # the kit's start-up file reads PDK_ROOT itself: hand it the default where the caller has none
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(OUT, "devices.tcl")],
                       cwd=OUT, capture_output=True, text=True, timeout=600, env=dict(os.environ, PDK_ROOT=pdk))
    log = r.stdout + r.stderr
    with open(os.path.join(OUT, "magic.log"), "w") as f:
        f.write(log)
    names = dict(line.split() for line in open(os.path.join(OUT, "devices.txt")))
    if r.returncode != 0 or len(names) != len(specs) + len(TAPS):
        sys.exit("error: Magic did not draw every device (build/layout/magic.log)")
    # the generators print one stderr line when they clamp a size; anything on stderr stops the build
    noise = ("RLIMIT_NOFILE", "snap setting", "may be removed", "change units", "Box tool must be present")
    err = [ln for ln in r.stderr.splitlines() if ln.strip() and not any(n in ln for n in noise)]
    if err:
        sys.exit("error: Magic generator said: " + " | ".join(err[:5]))
    return names


def mos_spec(kind, w, l, nf, ring_sides="tb"):
    gen = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    p = dict(w=w, l=l, nf=nf, guard=1, viagt=0, viagb=0, viagl=0, viagr=0)
    for s in ring_sides:
        p["viag" + s] = 100
    return gen, p


def res_spec(w, l, nx):
    tag = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[w]
    return f"sky130_fd_pr__res_high_po_{tag}", dict(w=w, l=l, nx=nx, guard=1)


def mim_spec(side):
    return "sky130_fd_pr__cap_mim_m3_1", dict(w=side, l=side)


# ---------------------------------------------------------------------------------------------------------------
class Layout:
    """The top cell, its named wires and a few drawing helpers (um throughout)."""

    def __init__(self, files):
        self.ly = db.Layout()
        for f in files:
            self.ly.read(f)
        self.dbu = self.ly.dbu
        self.top = self.ly.create_cell("rebanto_core")
        self.L = {k: self.ly.layer(*v) for k, v in LY.items()}
        self.wires = []
        self.dc = []                     # DC path segments (rebanto.em.Segment), written to dc_paths.txt
        self.strap_nh = {}               # each half's source strap inductance, estimated from its size

    def metal(self, path, name, layer, width, length, share=1.0):
        """Record a metal run of a DC path: width across the current, length along it (um)."""
        self.dc.append(em.Segment(path, name, layer, width_um=width, length_um=length, share=share))

    def cut(self, path, name, layer, n, share=1.0):
        """Record a cut array of n cuts of a DC path."""
        self.dc.append(em.Segment(path, name, layer, cuts=n, share=share))

    def box(self, name, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (self.snap(v) for v in (x0, y0, x1, y1))
        b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.L[layer]).insert(b)
        self.wires.append((name, layer, b))
        return b

    def put(self, name, layer, b):
        return self.box(name, layer, b.left, b.bottom, b.right, b.top)

    def via(self, name, lo, hi, b):
        """Metal pads on every layer from lo to hi over box b, with cut arrays filling b between them."""
        i0, i1 = STACK.index(lo), STACK.index(hi)
        n = {}
        for k in range(i0, i1 + 1):
            lay = STACK[k]
            if lay.startswith("v"):
                n[lay] = self.cuts(lay, b)
            else:
                self.box(name, lay, b.left, b.bottom, b.right, b.top)
        return n

    def cuts(self, v, b):
        """Cut array filling b: enclosure e_max where the box allows it, else e_min on one axis only."""
        _, _, s, sp, e_min, e_max = VIA[v]
        ex = e_max if b.width() >= s + 2 * e_max - 1e-6 else e_min
        ey = e_max if b.height() >= s + 2 * e_max - 1e-6 else e_min
        nx = int((b.width() - 2 * ex + sp) / (s + sp) + 1e-6)
        ny = int((b.height() - 2 * ey + sp) / (s + sp) + 1e-6)
        if nx < 1 or ny < 1 or (ex < e_max and ey < e_max):
            raise ValueError(f"{v} does not fit in {b}")
        x0 = b.center().x - (nx * s + (nx - 1) * sp) / 2
        y0 = b.center().y - (ny * s + (ny - 1) * sp) / 2
        x0, y0 = round(x0 / 0.005) * 0.005, round(y0 / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (s + sp), y0 + j * (s + sp)
                self.top.shapes(self.L[v]).insert(db.DBox(x, y, x + s, y + s))
        return nx * ny

    def snap(self, v):
        return round(v / 0.005) * 0.005

    def label(self, text, layer, x, y):
        self.top.shapes(self.ly.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Dev:
    """A placed device cell and its terminals' metal in top-cell coordinates."""

    def __init__(self, lay, cell, x, y, mirror=False, rot=0):
        self.lay = lay
        c = lay.ly.cell(cell)
        code = {0: db.DTrans.R0, 90: db.DTrans.R90, 180: db.DTrans.R180, 270: db.DTrans.R270}[rot]
        if mirror:
            code = {0: db.DTrans.M90, 90: db.DTrans.M135, 180: db.DTrans.M0, 270: db.DTrans.M45}[rot]
        self.t = db.DTrans(code, db.DVector(lay.snap(x), lay.snap(y)))
        lay.top.insert(db.DCellInstArray(c.cell_index(), self.t))
        self.cell = c

    def boxes(self, layer):
        r = db.Region(self.cell.begin_shapes_rec(self.lay.L[layer]) if layer in self.lay.L else
                      self.cell.begin_shapes_rec(self.lay.ly.layer(*layer)))
        r.merge()
        return [p.bbox().to_dtype(self.lay.dbu) for p in r.each()]

    def local_bbox(self, layer):
        bb = db.DBox()
        for b in self.boxes(layer):
            bb += b
        return bb

    def T(self, b):
        return self.t * b

    @property
    def bbox(self):
        return self.T(self.cell.dbbox())


class Mos(Dev):
    """MOS from the kit generator: diffusion strips s0..s_nf (even: source, odd: drain), gate pads at the
    top and bottom (alternating at l < 0.26 um), guard ring with metal on the sides asked for."""

    def __init__(self, lay, cell, x, y, mirror=False, rot=0):
        super().__init__(lay, cell, x, y, mirror, rot)
        self.diff = self.local_bbox((65, 20))
        m1 = self.boxes("m1")
        d = self.diff
        self.strips = sorted([b for b in m1 if b.bottom >= d.bottom - 0.05 and b.top <= d.top + 0.05
                              and b.width() < 0.4], key=lambda b: b.left)
        self.ring = self.local_bbox((65, 44))
        r = self.ring
        inner = [b for b in m1 if b not in self.strips and b.left > r.left + 0.3 and b.right < r.right - 0.3
                 and b.bottom > r.bottom + 0.3 and b.top < r.top - 0.3]
        self.top_pads = sorted([b for b in inner if b.bottom > d.top], key=lambda b: b.left)
        self.bot_pads = sorted([b for b in inner if b.top < d.bottom], key=lambda b: b.left)
        self.ring_m1 = [b for b in m1 if b not in self.strips + inner]

    def mcons(self, strip):
        """The number of mcon cuts that the generator drew on a diffusion strip (local coordinates)."""
        return sum(1 for b in self.boxes("mcon") if strip.contains(b.center()))


# ---------------------------------------------------------------------------------------------------------------
# Floorplan (um). The n half is drawn at x = +u, the p half mirrored at x = -u; y runs bottom (RF in) to top.
XG, PX, GAP = 6.0, 33.0, 5.0         # half centre gap, MIM column pitch, gap for the vss strap
C2 = XG                               # inner column: Cc, gate network, output device, resistor band, Cout
C1 = C2 + PX + GAP                    # middle column: bias block (p half) or bias Cd (n half), Cout
C0 = C1 + PX                          # outer column: Cd (p half, vdd_d) or Cs (n half, sx)
RING_IN, RING_W = C0 + PX + 1.5, 3.0  # vss ring
YT = 185.0                            # top edge
Y_MIM = [20.5, 53.0, 85.5, 124.0, 156.5]          # unit centres of rows r1..r5
Y_VG, Y_X = (36.45, 36.95), (37.35, 37.85)        # vg and x lines (m2), between Cc and the gate network
Y_ROW0, ROW_PITCH = 53.2, 4.4         # output device rows
Y_BUS = {"vdd_d": (101.6, 103.4), "vdd": (103.9, 105.7), "sx": (106.2, 107.2)}   # supply buses (m2)
U_DRAIN = (C2 + 0.5, C2 + 3.5)        # drain spine (m3), inner side of the rows
GSP = (C2 + 29.1, C2 + 30.1)          # gate spine (m1), outer side of the rows
U_ROW = C2 + 5.0                      # rows' inner edge
U_VSS = (C2 + PX + 1.0, C2 + PX + 4.4)   # source strap (m2, m3) in the gap, down to the half's vss pin
U_VSS4 = (C2 + PX - 0.4, C2 + PX + 4.75)  # its m4, 0.4 um clear of Cc's top plate and the bias tracks' ends
U_DRAIN4 = 1.0                        # the drain spine's m4 reaches from here to the spine's outer edge
D3_HALF = 0.2                         # half width of each row's m3 drain bar, 0.3 um clear of the source pads
SRC_STACK_EVERY = 2                   # a via2 + via3 stack on the source bars every second gap between strips
# top band (between the r5 MIM row and the ring), from the centre line out: drp tab, vdd_d tab, the out tab (m4,
# over the vdd_d tab), the feed Rd under the vdd tab, the links down the gap between the Cout columns, Rlf
U_DRP = (1.0, 10.5)
U_VDDD = (11.0, 27.3)
U_RD, Y_RD = 37.5, YT - RING_W - 3.75
U_LINK_VDDD, U_LINK_VDD = (39.7, 40.7), (42.0, 43.0)    # 1.2 um from the Cout plates, 1.34 um from their capm
Y_FEED_LO = Y_MIM[4] + 16.4           # the vdd_d plate's lower edge, 1.2 um over the r5 plates
RING_C = RING_IN + RING_W / 2
TAPS = {"tap_h": (round(2 * RING_C - 2.0, 2), 0), "tap_v": (round(YT - 5.0, 2), 0)}


class Half:
    """Draws one half; s = +1 (n side, right) or -1 (p side, left); every x is s * u."""

    def __init__(self, lay, names, s):
        self.lay, self.names, self.s = lay, names, s
        self.k = "n" if s > 0 else "p"

    def B(self, name, layer, u0, y0, u1, y1):
        return self.lay.box(f"{name}_{self.k}", layer, self.s * u0, y0, self.s * u1, y1)

    def V(self, name, lo, hi, u0, y0, u1, y1):
        return self.lay.via(f"{name}_{self.k}", lo, hi, self.box_u(u0, y0, u1, y1))

    def box_u(self, u0, y0, u1, y1):
        """A box in top coordinates from the half's own (u, y)."""
        return db.DBox(min(self.s * u0, self.s * u1), min(y0, y1), max(self.s * u0, self.s * u1), max(y0, y1))

    def place(self, key, u, y, flip=False, rot=0, cls=Dev):
        """flip mirrors the cell about its own vertical axis (before the half's mirror)."""
        return cls(self.lay, self.names[key], self.s * u, y, mirror=(self.s < 0) != flip, rot=rot)

    def u(self, x):
        return self.s * x


def mos_wire(lay, m, tag, bars, d_exit=None, s_exit=None, gate="straps", role_of=None):
    """Strap a placed MOS: via1 from each diffusion strip to its bar (m2). bars: list of (role, y0, y1) in the
    device's own coordinates, role 'S' or 'D' (even strips are sources, odd strips drains). Bars run from the
    first to the last strip, extended to x d_exit / s_exit (top coordinates) where given. Gate pads are joined
    by an m1 strap at the top and one at the bottom. Returns the drawn bars and straps in top coordinates."""
    out = {"S": [], "D": [], "gt": None, "gb": None}
    x0, x1 = m.strips[0].left - 0.2, m.strips[-1].right + 0.2
    for bar in bars:
        role, y0, y1 = bar[:3]
        bx0, bx1 = bar[3:5] if len(bar) > 3 else (x0, x1)
        b = m.T(db.DBox(bx0, y0, bx1, y1))
        ext = d_exit if role == "D" else s_exit
        if ext is not None:
            b = db.DBox(min(b.left, ext), b.bottom, max(b.right, ext), b.top)
        out[role].append(lay.box(f"{tag}_{role.lower()}bar", "m2", b.left, b.bottom, b.right, b.top))
        yc = (y0 + y1) / 2
        for i, st in enumerate(m.strips):
            r_i = role_of(i) if role_of else ("S" if i % 2 == 0 else "D")
            if r_i != role:
                continue
            xc = st.center().x
            p = m.T(db.DBox(xc - 0.145, yc - 0.16, xc + 0.145, yc + 0.16))
            lay.box(f"{tag}_v1pad", "m1", p.left, p.bottom, p.right, p.top)
            lay.cuts("v1", p)
    if gate == "straps":
        for key, pads in (("gt", m.top_pads), ("gb", m.bot_pads)):
            if pads:
                x0, x1 = pads[0].left, pads[-1].right
                if x1 - x0 < 0.4:                  # a lone pad is under the least m1 area
                    x0, x1 = (x0 + x1) / 2 - 0.2, (x0 + x1) / 2 + 0.2
                b = m.T(db.DBox(x0, pads[0].bottom, x1, pads[0].top))
                out[key] = lay.box(f"{tag}_{key}", "m1", b.left, b.bottom, b.right, b.top)
    return out


def mim_plates(d):
    """(bottom plate m3 box, top plate m4 box, bottom contact m4 strip) of a placed MIM, top coordinates."""
    m4 = sorted(d.boxes("m4"), key=lambda b: -b.area())
    return d.T(d.local_bbox("m3")), d.T(m4[0]), d.T(m4[1])


def draw_half(lay, names, s):
    h = Half(lay, names, s)
    k = h.k
    # ---- Cc: bottom plate dp (m3), down to the bottom edge as the dp pin; top plate to the gate spine
    cc = h.place("mim30", C2 + PX / 2, Y_MIM[0], flip=True)     # bottom contact strip on the inner side
    cc_bot, cc_top, _ = mim_plates(cc)
    h.B("dp_tab", "m3", C2 + 10, 0.0, C2 + 22, cc_bot.top - 1)
    lay.label("d" + k, "m3", h.u(C2 + 16), 1.0)
    # ---- output device: four rows of OUT_NF unit fingers
    rows = []
    for r in range(OUT_ROWS):
        y = Y_ROW0 + r * ROW_PITCH
        rows.append(h.place("out_row", U_ROW + lay.ly.cell(names["out_row"]).dbbox().width() / 2, y, cls=Mos))
    gsp = GSP                             # gate spine (m1), outer side
    top_g = 0.0
    src_stacks = []                       # (via2, via3) cut counts of each source stack
    for r, m in enumerate(rows):
        w = mos_wire(lay, m, f"xm{k}{r}", [("S", 0.46, 0.9), ("D", -0.3, 0.3), ("S", -0.9, -0.46)],
                     d_exit=h.u(U_DRAIN[1]), s_exit=h.u(U_VSS[0] + 1))
        # gate straps (m1, inside the guard ring) to the gate spine: via1 at the outer pad, an m2 jumper over
        # the ring's side; no vss metal runs beside the straps
        for key in ("gt", "gb"):
            g = w[key]
            uo = max(abs(g.left), abs(g.right))
            y0, y1 = (g.bottom, g.bottom + 0.39) if key == "gt" else (g.top - 0.39, g.top)
            lay.cuts("v1", h.B(f"g_viapad{r}{key}", "m1", uo - 0.32, y0, uo, y1))
            h.B(f"g_jumper{r}{key}", "m2", uo - 0.32, y0, gsp[1], y1)
            h.V(f"g_spine_v1_{r}{key}", "m1", "m2", gsp[0], y0, gsp[1], y1)
            top_g = max(top_g, y1)
        # drain bar doubled on m3 (narrow enough for the source pads beside it), via2 along the row; both bars
        # reach the spine
        d = w["D"][0]
        yd = d.center().y
        ext = [abs(v) for st in map(m.T, m.strips) for v in (st.left, st.right)]
        strips_x = (min(ext), max(ext))           # the strips' inner and outer edge, in u
        h.B(f"d_bar3_{r}", "m3", U_DRAIN[0], yd - D3_HALF, strips_x[1], yd + D3_HALF)
        n_row = lay.cuts("v2", h.box_u(U_DRAIN[1] + 0.5, yd - 0.3, strips_x[1] - 0.3, yd + 0.3))
        row_len = (strips_x[1] - strips_x[0]) / 3 + (strips_x[0] - U_DRAIN[1])   # fed along the row, then out
        g2, g3 = 0.6 / em.SHEET_OHM["m2"], 2 * D3_HALF / em.SHEET_OHM["m3"]       # conductance per um of each bar
        lay.metal(f"drain_rows_{k}", "d_bar", "m2", 0.6, row_len, g2 / (g2 + g3) / OUT_ROWS)
        lay.metal(f"drain_rows_{k}", "d_bar", "m3", 2 * D3_HALF, row_len, g3 / (g2 + g3) / OUT_ROWS)
        lay.cut(f"drain_rows_{k}", "d_bar_v2", "v2", n_row, g2 / (g2 + g3) / OUT_ROWS)   # m2's share up to m3
        # sources: via2 + via3 stacks along both source bars up to the source plate (m4, m5) over the rows;
        # the stacks sit between the source strips' via1 pads
        xs = [m.T(st).center().x for i, st in enumerate(m.strips) if i % 2 == 0]
        for sb in w["S"]:
            yc = sb.center().y
            for j in range(0, len(xs) - 1, SRC_STACK_EVERY):
                xm = (xs[j] + xs[j + 1]) / 2       # over the drain strip between two source strips
                pad = lay.box(f"src_pad{r}_{k}", "m3", xm - 0.395, yc - 0.165, xm + 0.395, yc + 0.165)   # 2 + 2 cuts
                n2, n3 = lay.cuts("v2", pad), lay.cuts("v3", pad)
                src_stacks.append((n2, n3))
        # the row's strips: five mcon and the via1 of each strip (an inner strip serves two fingers)
        for i, st in enumerate(m.strips):
            role = f"source_rows_{k}" if i % 2 == 0 else f"drain_rows_{k}"
            if r == 0 and i in (2, 3):          # one inner strip of each kind stands for all in parallel
                lay.cut(role, "strip_mcon", "mcon", m.mcons(m.strips[i]), 2 / (OUT_ROWS * OUT_NF))
                lay.cut(role, "strip_v1", "v1", 2 if i % 2 == 0 else 1, 2 / (OUT_ROWS * OUT_NF))
    h.B("g_spine", "m1", gsp[0], Y_MIM[0] + 22.0, gsp[1], top_g)
    # source stacks, then the source plate (m4 and m5) over the rows and the gap to the strap
    n_st = len(src_stacks)
    lay.cut(f"source_rows_{k}", "stack_v2", "v2", src_stacks[0][0], 1 / n_st)
    lay.cut(f"source_rows_{k}", "stack_v3", "v3", src_stacks[0][1], 1 / n_st)
    y_rows = (Y_ROW0 - 2.3, Y_ROW0 + (OUT_ROWS - 1) * ROW_PITCH + 2.4)
    h.V("src_plate", "m4", "m5", U_ROW - 0.2, y_rows[0], U_VSS4[1], y_rows[1])      # m4 and m5, via4 between
    for layer in ("m4", "m5"):
        lay.metal(f"source_{k}", "src_plate", layer, y_rows[1] - y_rows[0], U_VSS[0] - sum(strips_x) / 2,
                  (1 / em.SHEET_OHM[layer]) / (1 / em.SHEET_OHM["m4"] + 1 / em.SHEET_OHM["m5"]))
    # source strap to the vss pin of this half at the bottom edge: m3, m4 and m5 all the way, m2 beside the rows,
    # via3 along it; it lands on nothing else (the ring is vss, this is the half's own source net)
    h.B("vss_strap_m3", "m3", U_VSS[0], 0.0, U_VSS[1], y_rows[1] - 0.8)
    h.V("vss_strap_m4", "m4", "m5", U_VSS4[0], 0.0, U_VSS4[1], y_rows[0] + 0.1)         # m4 and m5, via4 between
    h.B("vss_strap_m2", "m2", U_VSS[0], Y_X[1] + 0.4, U_VSS[1], y_rows[1] - 0.8)
    h.V("vss_strap_v2", "m2", "m3", U_VSS[0], Y_X[1] + 0.4, U_VSS[1], y_rows[1] - 0.8)
    lay.cuts("v3", h.box_u(U_VSS[0], 0.5, U_VSS[1], y_rows[1] - 0.8))
    strap_len = (y_rows[0] + y_rows[1]) / 2
    w3, w4 = U_VSS[1] - U_VSS[0], U_VSS4[1] - U_VSS4[0]
    g = {"m3": w3 / em.SHEET_OHM["m3"], "m4": w4 / em.SHEET_OHM["m4"], "m5": w4 / em.SHEET_OHM["m5"]}
    for layer, w in (("m3", w3), ("m4", w4), ("m5", w4)):         # parallel, shared by their conductance
        lay.metal(f"source_{k}", "strap", layer, w, strap_len, g[layer] / sum(g.values()))
    lay.label("vss_" + k, "m3", h.u(sum(U_VSS) / 2), 1.0)
    l_mm, w_mm = strap_len / 1e3, w4 / 1e3               # a flat strap: 0.2 l (ln(2 l / w) + 0.5) nH, l in mm
    lay.strap_nh[f"strap_nh_{k}"] = 0.2 * l_mm * (math.log(2 * l_mm / w_mm) + 0.5)
    # drain spine (m3) doubled on m4 (the m4 reaches toward the centre line) from the rows up to Cout
    y_sp = (Y_ROW0 - 2, Y_MIM[3] - 14)
    h.B("d_spine", "m3", U_DRAIN[0], y_sp[0], U_DRAIN[1], y_sp[1])
    h.B("d_spine_m4", "m4", U_DRAIN4, y_sp[0], U_DRAIN[1], Y_MIM[3] - 16.5)
    lay.cuts("v3", h.box_u(U_DRAIN[0], y_sp[0], U_DRAIN[1], Y_MIM[3] - 16.5))
    sp_len = Y_MIM[3] - 15.2 - (y_rows[0] + y_rows[1]) / 2
    w3, w4 = U_DRAIN[1] - U_DRAIN[0], U_DRAIN[1] - U_DRAIN4
    lay.metal(f"drain_{k}", "spine", "m3", w3, sp_len, w3 / (w3 + w4))
    lay.metal(f"drain_{k}", "spine", "m4", w4, sp_len, w4 / (w3 + w4))
    # ---- gate network just below the rows: Cg (10 um; its bottom-plate contact on the inner side), Rg, Rb
    cg = h.place("cg", C2 + 6.9, Y_MIM[0] + 23.9, flip=True)
    cg_bot, cg_top, _ = mim_plates(cg)
    ucg = C2 + 14.45                          # Cg's top-plate stack, 1.34 um clear of its capm
    rgw = lay.ly.cell(names["Rg"]).dbbox().width()
    rg = h.place("Rg", ucg + 0.75 + rgw / 2, Y_MIM[0] + 23.3)
    rb = h.place("Rb", GSP[1] + 2.9, Y_MIM[0] + 24.5)
    # vss bar (m3) under the rows: Cg bottom plate to the source strap
    h.B("vss_bar", "m3", abs(cg_bot.center().x) - 2, cg_bot.top - 1.0, U_VSS[1], cg_bot.top + 0.3)
    heads = lambda d: sorted([d.T(b) for b in d.boxes("m1")], key=lambda b: b.center().y)
    hs = heads(rg)
    rg_lo = [b for b in hs if b.center().y < rg.bbox.center().y]
    rg_hi = [b for b in hs if b.center().y > rg.bbox.center().y]
    # Rg top heads -> gate spine (m2 bar), bottom heads -> Cg top plate (m2 bar, then m2 -> m4)
    us = lambda grp: sorted([abs(b.left) for b in grp] + [abs(b.right) for b in grp])
    y = rg_hi[0].center().y
    h.B("rg_gp", "m2", us(rg_hi)[0], y - 0.4, gsp[1], y + 0.4)
    h.V("rg_gp_v1", "m1", "m2", gsp[0], y - 0.4, gsp[1], y + 0.4)
    for b in rg_hi:
        lay.cuts("v1", db.DBox(b.left, y - 0.4, b.right, y + 0.4))
    y = rg_lo[0].center().y
    for b in rg_lo:
        lay.cuts("v1", db.DBox(b.left, y - 0.4, b.right, y + 0.4))
    h.B("rg_gx", "m2", ucg - 0.4, y - 0.4, us(rg_lo)[-1], y + 0.4)
    h.V("rg_gx_stack", "m2", "m4", ucg - 0.45, y - 0.45, ucg + 0.45, y + 0.45)
    h.B("gx_m4", "m4", abs(cg_top.center().x), y - 0.45, ucg + 0.45, y + 0.45)
    # Rb: top head -> gate spine, bottom head -> vg line
    rb_lo, rb_hi = heads(rb)[0], heads(rb)[-1]
    for nm, hd, tgt in (("rb_gp", rb_hi, "gp"), ("rb_vg", rb_lo, "vg")):
        uc = abs(hd.center().x)
        yc = hd.top - 0.3 if tgt == "gp" else hd.bottom + 0.3
        p = h.B(nm + "_pad", "m1", uc - 0.16, yc - 0.2, uc + 0.16, yc + 0.2)
        if tgt == "gp":
            lay.cuts("v1", p)
            h.B(nm, "m2", gsp[0], yc - 0.2, uc + 0.16, yc + 0.2)
            h.V(nm + "_v1", "m1", "m2", gsp[0], yc - 0.2, gsp[1], yc + 0.2)
        else:                                 # m1 down across the x line, via1 onto the vg line
            h.B(nm, "m1", uc - 0.16, Y_VG[0], uc + 0.16, yc + 0.2)
            h.V(nm + "_v1", "m1", "m2", uc - 0.16, Y_VG[0], uc + 0.16, Y_VG[1])
    # gate spine bottom -> Cc top plate (m1 .. m4)
    yb = Y_MIM[0] + 22.0
    h.V("cc_gp_stack", "m1", "m4", gsp[0] - 0.2, yb, gsp[1] + 0.2, yb + 1.0)
    h.B("cc_gp_m4", "m4", gsp[0] - 0.2, cc_top.top - 1.0, gsp[1] + 0.2, yb + 1.0)
    # vg line (m2) from this Rb to the centre; x line (m2) across the p half to the bias block
    h.B("vg_line", "m2", 0.0, Y_VG[0], abs(rb_lo.center().x) + 0.16, Y_VG[1])
    # ---- resistor band: Rch (drp - vdd_d), Rs (vdd - sx); m2 bars on the heads, m3 risers to the buses (no DC)
    risers = iter([C2 + 26.0 + 1.2 * i for i in range(6)])
    res_rows = (("Rch", 74.6, "drp", "vdd_d"), ("Rs", 91.4, "vdd", "sx"))
    for key, y, lo_net, hi_net in res_rows:
        d = h.place(key, U_ROW + abs(lay.ly.cell(names[key]).dbbox().left), y)
        hs = heads(d)
        lo = [b for b in hs if b.center().y < y]
        hi = [b for b in hs if b.center().y > y]
        for grp, n in ((lo, lo_net), (hi, hi_net)):
            yc = grp[0].center().y
            us = [abs(b.left) for b in grp] + [abs(b.right) for b in grp]
            if n == "drp":
                u0, u1 = U_DRAIN[0], max(us)
                bar = h.B(f"{key}_{n}_bar", "m2", u0, yc - 0.5, u1, yc + 0.5)
                h.V(f"{key}_drp_v2", "m2", "m3", U_DRAIN[0], yc - 0.5, U_DRAIN[1], yc + 0.5)
            else:
                ur = next(risers)
                h.B(f"{key}_{n}_bar", "m2", min(us), yc - 0.5, ur + 0.3, yc + 0.5)
                h.V(f"{key}_{n}_v2", "m2", "m3", ur - 0.3, yc - 0.5, ur + 0.3, yc + 0.5)
                yb = Y_BUS[n]
                h.B(f"{key}_{n}_riser", "m3", ur - 0.3, yc - 0.5, ur + 0.3, yb[1])
                h.V(f"{key}_{n}_bus_v2", "m2", "m3", ur - 0.3, yb[0], ur + 0.3, yb[1])
            for b in grp:
                lay.cuts("v1", db.DBox(b.left, yc - 0.5, b.right, yc + 0.5))
    # ---- Cout: 2 x 2 units, bottom plates (m3) on drp joined to the drain spine, top plates (m4) on outp
    if N_COUT != 4:
        sys.exit(f"error: the floorplan holds Cout as 2 x 2 units a side, not {N_COUT}")
    units = {}
    for col, u in (("c2", C2 + PX / 2), ("c1", C1 + PX / 2)):
        for row, y in (("r4", Y_MIM[3]), ("r5", Y_MIM[4])):
            units[col + row] = mim_plates(h.place("mim30", u, y))
    for col, u in (("c2", C2 + PX / 2), ("c1", C1 + PX / 2)):
        bot4, top4, _ = units[col + "r4"]
        bot5, top5, _ = units[col + "r5"]
        h.B(f"cout_{col}_m3_bridge", "m3", u - 4, bot4.top - 1, u + 4, bot5.bottom + 1)
        h.B(f"cout_{col}_m4_bridge", "m4", u - 4, top4.top - 1, u + 4, top5.bottom + 1)
        h.B(f"cout_{col}_m4_up", "m4", u - 4, top5.top - 1, u + 4, Y_MIM[4] + 18.0)
    for row in ("r4", "r5"):
        y = Y_MIM[3] if row == "r4" else Y_MIM[4]
        h.B(f"cout_{row}_m3_join", "m3", C2 + PX - 1, y - 4, C1 + 1, y + 4)
    y_out = (Y_MIM[4] + 16.0, Y_MIM[4] + 18.0)
    h.B("outp_bus", "m4", C2 + PX / 2 - 4, y_out[0], C1 + PX / 2 + 4, y_out[1])
    h.B("out_tab", "m4", C2 + PX / 2 - 3, y_out[0], C2 + PX / 2 + 3, YT)
    lay.label("out" + k, "m4", h.u(C2 + PX / 2), YT - 1.0)
    # drain: the spine reaches the r4 plates; the DC path goes on through both rows of plates to the drp tab
    bot4, bot5 = units["c2r4"][0], units["c2r5"][0]
    for name, b in (("cout_r4", bot4), ("cout_r5", bot5)):
        lay.metal(f"drain_{k}", name, "m3", b.width(), b.height())
    lay.metal(f"drain_{k}", "cout_bridge", "m3", 8.0, bot5.bottom - bot4.top + 2)
    h.B("drp_tab", "m3", U_DRP[0], Y_MIM[4] + 10, U_DRP[1], YT)
    lay.metal(f"drain_{k}", "drp_tab", "m3", U_DRP[1] - U_DRP[0], YT - bot5.top + 2)
    lay.label("dr" + k, "m3", h.u(sum(U_DRP) / 2), YT - 1.0)
    draw_feed(lay, h)
    # Rlf (outp - lfp) in the top band
    rl = h.place("Rlf", C1 + 8.0, YT - 6.4)
    rl_lo, rl_hi = heads(rl)[0], heads(rl)[-1]
    uc = abs(rl_lo.center().x)
    h.V("rlf_outp_stack", "m1", "m4", uc - 1.0, rl_lo.center().y - 0.5, uc + 1.0, rl_lo.center().y + 0.5)
    h.B("rlf_outp_m4", "m4", uc - 1.0, y_out[0], uc + 1.0, rl_lo.center().y + 0.5)
    h.V("rlf_lfp_stack", "m1", "m3", uc - 1.0, rl_hi.center().y - 0.5, uc + 1.0, rl_hi.center().y + 0.5)
    h.B("lfp_tab", "m3", uc - 1.0, rl_hi.center().y - 0.5, uc + 1.0, YT)
    lay.label("lf" + k, "m3", h.u(uc), YT - 1.0)
    return dict(rows=rows, cc=cc, rb=rb, gsp=gsp)


def draw_feed(lay, h):
    """The drain feed Rd of this half in the top band, between the half's own vdd pin (above its vdd heads) and
    vdd_d pin (beside the drp pin, where the off-core choke lands); m2 links down the gap between the Cout columns
    join the vdd and vdd_d buses, which carry no DC but the bias's."""
    k = h.k
    rd = h.place("Rd", U_RD, Y_RD)
    hs = sorted([rd.T(b) for b in rd.boxes("m1")], key=lambda b: (b.center().y, abs(b.center().x)))
    lo, hi = hs[:RES["Rd"][2]], hs[RES["Rd"][2]:]            # the vdd_d heads below, the vdd heads above
    u0 = min(min(abs(b.left), abs(b.right)) for b in hs)
    u1 = max(max(abs(b.left), abs(b.right)) for b in hs)
    mcon = lambda b: sum(1 for c in rd.boxes("mcon") if b.contains(rd.T(c).center()))
    for grp, net in ((hi, "vdd"), (lo, "vdd_d")):
        y0, y1 = grp[0].bottom, grp[0].top
        h.B(f"rd_{net}_bar", "m2", u0, y0, u1, y1)
        for b in grp:
            n1 = lay.cuts("v1", b)
            lay.cut(f"{net}_{k}", "rd_head_v1", "v1", n1, 1 / len(grp))
            lay.cut(f"{net}_{k}", "rd_head_mcon", "mcon", mcon(b), 1 / len(grp))
    # vdd: the tab (m3) over the vdd heads is the pin
    y0 = hi[0].bottom
    h.B("vdd_tab", "m3", u0, y0, u1, YT)
    lay.cut(f"vdd_{k}", "tab_v2", "v2", lay.cuts("v2", h.box_u(u0, y0, u1, hi[0].top)))
    lay.metal(f"vdd_{k}", "tab", "m3", u1 - u0, YT - (y0 + hi[0].top) / 2)
    lay.label("vdd", "m3", h.u((u0 + u1) / 2), YT - 1.0)
    # vdd_d: a plate (m3) under the vdd_d heads but the last, across to the vdd_d tab beside the drp tab
    y1 = lo[0].top
    h.B("vdd_d_plate", "m3", U_VDDD[0], Y_FEED_LO, U_LINK_VDD[0] - 0.5, y1)
    n2 = lay.cuts("v2", h.box_u(u0, lo[0].bottom, U_LINK_VDD[0] - 0.5, y1))
    h.B("vdd_d_tab", "m3", U_VDDD[0], Y_FEED_LO, U_VDDD[1], YT)
    lay.label("vdd_d", "m3", h.u(sum(U_VDDD) / 2), YT - 1.0)
    last = max(lo, key=lambda b: abs(b.center().x))
    lay.metal(f"vdd_d_{k}", "rd_bar", "m2", y1 - lo[0].bottom, abs(last.center().x) - (U_LINK_VDD[0] - 0.5),
              1 / len(lo))
    lay.cut(f"vdd_d_{k}", "plate_v2", "v2", n2)
    lay.metal(f"vdd_d_{k}", "plate", "m3", y1 - Y_FEED_LO, (u0 + U_LINK_VDD[0] - 0.5) / 2 - U_VDDD[1])
    lay.metal(f"vdd_d_{k}", "tab", "m3", U_VDDD[1] - U_VDDD[0], YT - (Y_FEED_LO + y1) / 2)
    # links to the buses: m2 down the gap, m3 over the buses they cross
    y_hop = Y_MIM[3] - 15.5                    # below the r4 plates
    h.B("vdd_link_top", "m3", U_LINK_VDD[0], Y_FEED_LO + 0.8, U_LINK_VDD[1], y0 + 0.3)
    h.V("vdd_link_v2", "m2", "m3", U_LINK_VDD[0], Y_FEED_LO + 0.8, U_LINK_VDD[1], Y_FEED_LO + 1.8)
    for net, (a, b) in (("vdd", U_LINK_VDD), ("vdd_d", U_LINK_VDDD)):
        top = Y_FEED_LO + 1.8 if net == "vdd" else lo[0].top
        h.B(f"{net}_link", "m2", a, y_hop - 1.0, b, top)
        h.V(f"{net}_link_hop", "m2", "m3", a, y_hop - 1.0, b, y_hop)
        h.B(f"{net}_link_m3", "m3", a, Y_BUS[net][0], b, y_hop)
        h.V(f"{net}_link_bus", "m2", "m3", a, Y_BUS[net][0], b, Y_BUS[net][1])


def draw_xmr(lay, names):
    """Replica XMr on the centre line, same orientation as the rows: fingers 1..4 real (strips s1..s5), fingers
    0 and 5 dummies (gate and outer diffusion on vss)."""
    y = Y_ROW0 + 1.5 * ROW_PITCH
    m = Mos(lay, names["xmr"], 0.0, y)
    nf = len(m.strips) - 1
    role = lambda i: "D" if i % 2 == 0 and 0 < i < nf else "S"
    dx0, dx1 = m.strips[2].left - 0.2, m.strips[nf - 2].right + 0.2
    w = mos_wire(lay, m, "xmr", [("S", 0.46, 0.9), ("D", -0.3, 0.3, dx0, dx1), ("S", -0.9, -0.46)],
                 s_exit=2.6, role_of=role, gate=None)
    fc = [(m.strips[i].center().x + m.strips[i + 1].center().x) / 2 for i in range(nf)]
    dummy = lambda p: abs(p.center().x - fc[0]) < 0.1 or abs(p.center().x - fc[-1]) < 0.1
    ring_top = max(b.top for b in m.ring_m1)
    ug = (-0.45, -0.05)                       # gate riser (m3), local x
    for pads, sgn in ((m.top_pads, 1), (m.bot_pads, -1)):
        real = [p for p in pads if not dummy(p)]
        for p in [p for p in pads if dummy(p)]:       # dummy gate to the ring (vss)
            y0, y1 = (p.bottom, ring_top - 0.1) if sgn > 0 else (-ring_top + 0.1, p.top)
            lay.put("xmr_dummy_gate", "m1", m.T(db.DBox(p.left, y0, p.right, y1)))
        yb, yt = (real[0].bottom, real[0].bottom + 0.29) if sgn > 0 else (real[0].top - 0.29, real[0].top)
        st = m.T(db.DBox(min(real[0].left, ug[0] + 0.04), yb, max(real[-1].right, ug[1] - 0.04), yt))
        lay.box("xmr_gate_strap", "m1", st.left, st.bottom, st.right, st.top)
        lay.cuts("v1", m.T(db.DBox(ug[0] + 0.04, yb, ug[1] - 0.04, yt)))
        ye = sgn * (ring_top + 0.5)
        b = m.T(db.DBox(ug[0], min(yb, ye), ug[1], max(yt, ye)))
        lay.box("xmr_gate_m2", "m2", b.left, b.bottom, b.right, b.top)
        lay.via("xmr_gate_v2", "m2", "m3", m.T(db.DBox(ug[0], ye - 0.23, ug[1], ye + 0.23)))
    lay.box("xmr_gate_riser", "m3", ug[0], Y_VG[0], ug[1], y + ring_top + 0.73)
    lay.via("xmr_vg_v2", "m2", "m3", db.DBox(ug[0], Y_VG[0], ug[1], Y_VG[1]))
    # drain to the x line
    lay.via("xmr_d_v2", "m2", "m3", db.DBox(0.6, y - 0.3, 1.0, y + 0.3))
    lay.box("xmr_x_riser", "m3", 0.6, Y_X[0], 1.0, y + 0.3)
    lay.via("xmr_x_v2", "m2", "m3", db.DBox(0.6, Y_X[0], 1.0, Y_X[1]))
    # sources: S column (m2) joined to both S bars and the ring, then m3 down to the vss ring
    lay.box("xmr_s_col", "m2", 1.75, y - ring_top - 0.3, 2.6, y + ring_top + 0.3)
    for sgn in (1, -1):
        yc = y + sgn * (ring_top - 0.115)
        pb = lay.box("xmr_ring_pad", "m1", 1.7, yc - 0.185, 2.1, yc + 0.185)
        lay.cuts("v1", pb)
    lay.via("xmr_s_v2", "m2", "m3", db.DBox(1.95, y - 1.0, 2.6, y + 1.0))
    lay.box("xmr_vss_riser", "m3", 1.95, 0.5, 2.55, y + 1.0)
    lay.via("xmr_vss_ring_v2", "m2", "m3", db.DBox(1.95, 0.5, 2.55, 2.5))
    return m


def draw_decaps(lay, names):
    """Cd (top vdd_d) in the p half's outer column, Cs (top sx) in the n half's; Cdb (top vg) in the n half's
    middle column. Bottom plates on vss: to the ring (Cd, Cs) or the source strap (Cdb)."""
    for s, net, n in ((-1, "vdd_d", N_CD), (1, "sx", N_CS)):
        h = Half(lay, names, s)
        u = C0 + PX / 2
        if not 4 <= n <= len(Y_MIM):                # the bus stack lands on the bridge from r3 to r4
            sys.exit(f"error: the {net} column holds 4 to {len(Y_MIM)} MIM units, not {n}")
        plates = [mim_plates(h.place("mim30", u, y)) for y in Y_MIM[:n]]
        for i, (bot, top, _) in enumerate(plates):
            h.B(f"dec_{net}_ring{i}", "m3", abs(bot.center().x) + 12, Y_MIM[i] - 8, RING_IN + RING_W, Y_MIM[i] + 8)
            h.V(f"dec_{net}_ring_v2_{i}", "m2", "m3", RING_IN + 0.2, Y_MIM[i] - 8, RING_IN + RING_W - 0.2,
                Y_MIM[i] + 8)
            if i + 1 < len(plates):
                h.B(f"dec_{net}_m4_{i}", "m4", u - 4, top.top - 1, u + 4, plates[i + 1][1].bottom + 1)
        yb = (102.0, 103.3) if net == "vdd_d" else (Y_BUS["sx"][0], Y_BUS["sx"][1])
        h.V(f"dec_{net}_bus_stack", "m2", "m4", u - 1.0, yb[0], u + 1.0, yb[1])
    h = Half(lay, names, 1)
    cdb = h.place("mim30", C1 + PX / 2, Y_MIM[0])
    bot, top, _ = mim_plates(cdb)
    h.B("cdb_vss", "m3", C1 + PX - 1.0, Y_MIM[0] - 4, C0 + 1.0, Y_MIM[0] + 4)   # to Cs's bottom plate (vss)
    h.B("vg_to_cdb", "m2", C2 + 27.0, Y_VG[0], C1 + 3.4, Y_VG[1])
    h.B("vg_cdb_up", "m2", C1 + 2.6, Y_VG[0], C1 + 3.4, 39.0)
    h.V("vg_cdb_stack", "m2", "m4", C1 + 2.6, 38.1, C1 + 3.4, 39.0)
    h.B("vg_cdb_m4", "m4", C1 + 2.6, top.top - 1.0, C1 + 3.4, 39.0)


def draw_ring(lay, names):
    """vss ring: substrate tap bars (Magic) under an m1 + m2 ring, via1 between them."""
    ly = lay.ly
    th = ly.cell(names["tap_h"]).cell_index()
    tv = ly.cell(names["tap_v"]).cell_index()
    L = TAPS["tap_h"][0]
    for y in (RING_W / 2 - 0.17, YT - RING_W / 2 - 0.17):
        lay.top.insert(db.DCellInstArray(th, db.DTrans(db.DVector(-L / 2, y))))
    for x in (-RING_C, RING_C):
        lay.top.insert(db.DCellInstArray(tv, db.DTrans(db.DTrans.R90, db.DVector(x + 0.17, 2.5))))
    xo = RING_IN + RING_W
    sides = {"bottom": (-xo, 0, xo, RING_W), "top": (-xo, YT - RING_W, xo, YT),
             "left": (-xo, 0, -RING_IN, YT), "right": (RING_IN, 0, xo, YT)}
    for nm, b in sides.items():
        lay.box(f"vss_ring_{nm}_m1", "m1", *b)
        lay.box(f"vss_ring_{nm}_m2", "m2", *b)
    lay.cuts("v1", db.DBox(-xo + 3.5, 2.0, xo - 3.5, 2.9))
    lay.cuts("v1", db.DBox(-xo + 3.5, YT - 2.9, xo - 3.5, YT - 2.0))
    for x in (-RING_IN - 2.9, RING_IN + 2.0):
        lay.cuts("v1", db.DBox(x, 3.5, x + 0.9, YT - 3.5))
    lay.label("vss", "m2", 0.0, 1.5)


def draw_buses(lay):
    """The vdd_d, vdd and sx buses (m2) across the core: they join each half's vdd and vdd_d to the other
    loads of those nets (Rch, Rs, Cd, the bias), which draw no DC but the bias's; the pins are each half's, in the
    top band."""
    span = {"vdd_d": (-(C0 + PX / 2) - 1, U_LINK_VDDD[1] + 0.5), "vdd": (-(C1 + PX), U_LINK_VDD[1] + 0.5),
            "sx": (-(C2 + PX), C0 + PX / 2 + 1)}
    for n, (x0, x1) in span.items():
        lay.box(f"{n}_bus", "m2", x0, Y_BUS[n][0], x1, Y_BUS[n][1])

# ---------------------------------------------------------------------------------------------------------------
# Bias block (p half, middle column): devices in rows beside two channels of m4 tracks, one track per net; every
# terminal reaches its net's track on its own m3 stub (one stub per terminal, at a free x of a 0.7 um grid).
BX = (-(C1 + PX) + 0.5, -(C1 + 0.5))  # block span (x), 1.2 um clear of Cd's bottom plates
BD = (BX[0] + 7.0, BX[1] - 3.8)       # device and stub span; left strip: risers between the channels
PITCH = 0.7
# tracks ordered so that nets of the rows below a channel lie low in it and those of the rows above lie high
# (vss has a track at each edge of channel A, one for each side's rows; both go to the source strap)
CH_A = (25.5, ["vss", "iref", "vb_tail", "pd", "pg", "sh", "vdd", "vb_casc", "vb_in", "ns", "gs2", "lo", "gs", "vgo",
               "vss_hi"])
CH_B = (65.6, ["x", "vgo", "lo", "gs", "gs2", "pg", "vdd", "vdd_hi", "pg_hi", "gs_hi", "gs2_hi", "vdd_d", "sh", "vb_in",
              "pd", "vb_casc"])
ROWS = [  # (channel, side of the channel, bottom y, devices left to right); one n-well per PMOS (S3), 1.3 um apart
    ("A", "below", 5.2, ["Rf", "Rpd", "Rh", "Rc", "Rt", "XMna", "XMpc"]),
    ("A", "above", 36.2, ["XMng2", "XMlo", "XMng", "XMnq", "XMt", "XMin"]),
    ("B", "below", 49.6, ["XMpf"]),
    ("B", "below", 57.1, ["XMs", "XMs2"]),
    ("B", "above", 78.0, ["XMref", "XMref2"]),
    ("B", "above", 86.5, ["XMpr", "XMb2"]),
    ("B", "above", 94.0, ["XMpl", "XMb1", "XMpi"]),
]
GAP_DEV = {"n": 0.4, "p": 1.3, "r": 0.3}


def track_y(ch, net):
    y0, nets = CH_A if ch == "A" else CH_B
    i = nets.index(net)
    return (y0 + i * PITCH, y0 + i * PITCH + 0.4)


def draw_bias(lay, names):
    mos = {d[0]: d for d in BIAS_MOS}
    res = {r[0]: r for r in BIAS_RES}
    grid = [BD[0] + 0.55 + PITCH * k for k in range(int((BD[1] - BD[0] - 0.55) / PITCH) + 1)]
    used = {x: [] for x in grid}           # x -> list of (y0, y1) taken by stubs

    def stub(tag, net, ch, span, y_term, land):
        """Allocate an x in span for a stub from y_term to net's track; land(x) draws the terminal's landing."""
        if net + "_hi" in (CH_A if ch == "A" else CH_B)[1] and y_term > track_y(ch, net)[0]:
            net = net + "_hi"
        ty = track_y(ch, net)
        y0, y1 = sorted((y_term, ty[1] if ty[0] > y_term else ty[0]))
        for x in grid:
            if span[0] <= x <= span[1] and all(y1 + 0.7 < a or b + 0.7 < y0 for a, b in used[x]):
                used[x].append((y0, y1))
                land(x)
                lay.box(f"{tag}_stub", "m3", x - 0.2, y0, x + 0.2, y1)
                lay.via(f"{tag}_track_v3", "m3", "m4", db.DBox(x - 0.2, ty[0], x + 0.2, ty[1]))
                return x
        busy = {round(x, 2): used[x] for x in grid if span[0] - 1 <= x <= span[1] + 1}
        sys.exit(f"error: no free stub position for {tag} ({net}) in {span}, y {y0:.2f}-{y1:.2f}: {busy}")

    # rows far from their channel first: their stubs cross the nearer rows, whose wide bars have more room
    far = lambda r: -abs(r[2] - (CH_A if r[0] == "A" else CH_B)[0])
    for ch, side, yb, devs in sorted(ROWS, key=far):
        x = BD[0]
        widths = sum(lay.ly.cell(names[k]).dbbox().width() for k in devs)
        spread = (BD[1] - BD[0] - widths) / max(1, len(devs) - 1)   # rows are spread over the block's width
        for key in devs:
            c = lay.ly.cell(names[key])
            bb = c.dbbox()
            cx, cy = x - bb.left, yb - bb.bottom
            if key in res:
                d = Dev(lay, names[key], cx, cy)
                hs = sorted([d.T(b) for b in d.boxes("m1")], key=lambda b: (b.center().x, b.center().y))
                if len(hs) == 4:                   # two strips in series: join the top heads on m1
                    t0, t1 = hs[1], hs[3]
                    lay.box(f"{key}_series", "m1", t0.left, t0.top - 0.6, t1.right, t0.top)
                    ends = ((hs[0], res[key][1]), (hs[2], res[key][2]))
                else:
                    hs = sorted(hs, key=lambda b: b.center().y)
                    ends = ((hs[0], res[key][1]), (hs[-1], res[key][2]))
                for hd, net in ends:
                    hc = hd.center()
                    pad = db.DBox(hc.x - 0.16, hc.y - 0.25, hc.x + 0.16, hc.y + 0.25)
                    lay.put(f"{key}_{net}_pad", "m1", pad)
                    lay.cuts("v1", pad)

                    def land(xs, hc=hc, key=key, net=net):
                        lay.box(f"{key}_{net}_jog", "m2", min(hc.x - 0.16, xs - 0.2), hc.y - 0.25,
                                max(hc.x + 0.16, xs + 0.2), hc.y + 0.25)
                        lay.via(f"{key}_{net}_v2", "m2", "m3", db.DBox(xs - 0.2, hc.y - 0.25, xs + 0.2, hc.y + 0.25))
                    stub(f"{key}_{net}", net, ch, (hc.x - 0.75, hc.x + 0.75), hc.y, land)
            else:
                _, kind, w, l, nf, nd, ng, ns, nb = mos[key]
                m = Mos(lay, names[key], cx, cy)
                wf = m.diff.height()
                hb = min(0.7, wf / 2 - 0.05)
                bars = [("S", 0.1, hb), ("D", -hb, -0.1)]
                wr = mos_wire(lay, m, key, bars)
                if kind == "p":                      # well tap ring (m1 sides) on the source
                    sb = wr["S"][0]
                    for rm in m.ring_m1:
                        r = m.T(rm)
                        pad = lay.box(f"{key}_ring_pad", "m1", r.center().x - 0.15, sb.bottom, r.center().x + 0.15,
                                      sb.top)
                        lay.cuts("v1", pad)
                        lay.box(f"{key}_ring_m2", "m2", min(sb.left, pad.left), sb.bottom, max(sb.right, pad.right),
                                sb.top)
                strap = wr["gt"] if side == "below" else wr["gb"]
                gspan = (strap.left - 0.8, strap.right + 0.8) if nf == 1 else (strap.left, strap.right)
                y_g = strap.bottom if side == "below" else strap.top

                def land_gate(xs, strap=strap, side=side, key=key):
                    y0, y1 = (strap.bottom, strap.bottom + 0.42) if side == "below" else (strap.top - 0.42, strap.top)
                    lay.box(f"{key}_g_ext", "m1", min(strap.left, xs - 0.19), strap.bottom, max(strap.right, xs + 0.19),
                            strap.top)
                    lay.via(f"{key}_g_stack", "m1", "m3", db.DBox(xs - 0.19, y0, xs + 0.19, y1))

                def land_bar(bar, key=key):
                    def land(xs):
                        lay.box(f"{key}_sd_ext", "m2", min(bar.left, xs - 0.2), bar.bottom, max(bar.right, xs + 0.2),
                                bar.top)
                        lay.via(f"{key}_sd_v2", "m2", "m3", db.DBox(xs - 0.2, bar.bottom, xs + 0.2, bar.top))
                    return land
                todo = []                              # (span, tag, net, y, land): narrowest span first
                for role, net in (("D", nd), ("S", ns)):
                    bar = wr[role][0]
                    yb_ = bar.center().y
                    if role == "D" and ng == nd:       # diode: one stub lands on the drain bar and the gate strap
                        def land_both(xs, bar=bar, lg=land_gate, lb=land_bar):
                            lb(bar)(xs)
                            lg(xs)
                        todo.append(((max(bar.left, gspan[0]), min(bar.right, gspan[1])), f"{key}_dg", net, yb_,
                                     land_both))
                    else:
                        grow = 0.5 if nf == 1 else 0.0
                        todo.append(((bar.left - grow, bar.right + grow), f"{key}_{role.lower()}", net, yb_,
                                     land_bar(bar)))
                if ng != nd:
                    todo.append((gspan, f"{key}_g", ng, y_g, land_gate))
                for span, tag, net, yy, land in sorted(todo, key=lambda t: t[0][1] - t[0][0]):
                    stub(tag, net, ch, span, yy, land)
            end = x + bb.width()
            nxt = devs[devs.index(key) + 1] if key != devs[-1] else None
            kinds = {"r" if k in res else mos[k][1] for k in (key, nxt) if k}
            x = lay.snap(x + bb.width() + max([GAP_DEV[k] for k in kinds] + [spread - 0.01]))
        if end > BD[1] + 1e-6:
            sys.exit(f"error: bias row {devs} is {end - BD[1]:.2f} um too wide")
    # tracks, the risers between the channels (left strip) and the strip on the right
    for ch in ("A", "B"):
        for net in (CH_A if ch == "A" else CH_B)[1]:
            ty = track_y(ch, net)
            lay.box(f"track{ch}_{net}", "m4", BX[0], ty[0], BD[1] + 0.45 + PITCH * 5 + 0.2, ty[1])
    # left strip: one riser per net with tracks in both channels (or two in one), joining all its tracks
    tracks = [("A", n) for n in CH_A[1]] + [("B", n) for n in CH_B[1]]
    base = lambda n: n[:-3] if n.endswith("_hi") else n
    multi = [n for n in dict.fromkeys(base(n) for _, n in tracks)
             if sum(base(m) == n for _, m in tracks) > 1 and n != "vss"]
    for i, net in enumerate(multi):
        x = BX[0] + 0.45 + PITCH * i
        ys = [track_y(ch, m) for ch, m in tracks if base(m) == net]
        lay.box(f"riser_{net}", "m3", x - 0.2, min(y[0] for y in ys), x + 0.2, max(y[1] for y in ys))
        for j, y in enumerate(ys):
            lay.via(f"riser_{net}_v3_{j}", "m3", "m4", db.DBox(x - 0.2, y[0], x + 0.2, y[1]))
    # vss: channel A's lower vss track down the left strip's first slot to the ring (that slot's riser starts at a
    # higher track); its upper vss track joined to the lower one in the right strip, under the x riser
    if BX[0] + 0.45 + PITCH * (len(multi) - 1) + 0.2 > BD[0]:
        sys.exit("error: too many risers for the bias block's left strip")
    x, (lo_vss, hi_vss) = BX[0] + 0.45, (track_y("A", "vss"), track_y("A", "vss_hi"))
    lay.box("riser_vss", "m3", x - 0.2, 0.5, x + 0.2, lo_vss[1])
    lay.via("riser_vss_v3", "m3", "m4", db.DBox(x - 0.2, lo_vss[0], x + 0.2, lo_vss[1]))
    lay.via("riser_vss_ring_v2", "m2", "m3", db.DBox(x - 0.2, 0.5, x + 0.2, RING_W - 0.5))
    x = BD[1] + 0.45 + PITCH * 5
    lay.box("vss_join", "m3", x - 0.2, lo_vss[0], x + 0.2, hi_vss[1])
    for nm, y in (("lo", lo_vss), ("hi", hi_vss)):
        lay.via(f"vss_join_v3_{nm}", "m3", "m4", db.DBox(x - 0.2, y[0], x + 0.2, y[1]))
    strip = [BD[1] + 0.45 + PITCH * j for j in range(6)]
    for j, net in enumerate(["iref", "vb_tail", "vb_casc", "vb_in", "vgo"]):
        ya = track_y("A", net)
        lay.box(f"pin_{net}", "m3", strip[j] - 0.2, 0.0, strip[j] + 0.2, ya[1])
        lay.via(f"pin_{net}_v3", "m3", "m4", db.DBox(strip[j] - 0.2, ya[0], strip[j] + 0.2, ya[1]))
        lay.label(net, "m3", strip[j], 1.0)
    for j, net in ((0, "vdd"), (1, "vdd_d")):
        yb = track_y("B", net)
        lay.box(f"{net}_bias_riser", "m3", strip[j] - 0.2, yb[0], strip[j] + 0.2, Y_BUS[net][1])
        lay.via(f"{net}_bias_v3", "m3", "m4", db.DBox(strip[j] - 0.2, yb[0], strip[j] + 0.2, yb[1]))
        lay.via(f"{net}_bias_v2", "m2", "m3", db.DBox(strip[j] - 0.2, Y_BUS[net][0], strip[j] + 0.2, Y_BUS[net][1]))
    yb = track_y("B", "x")
    lay.box("x_line", "m2", strip[5] - 0.2, Y_X[0], 1.0, Y_X[1])
    lay.box("x_bias_riser", "m3", strip[5] - 0.2, Y_X[0], strip[5] + 0.2, yb[1])
    lay.via("x_bias_v2", "m2", "m3", db.DBox(strip[5] - 0.2, Y_X[0], strip[5] + 0.2, Y_X[1]))
    lay.via("x_bias_v3", "m3", "m4", db.DBox(strip[5] - 0.2, yb[0], strip[5] + 0.2, yb[1]))


def draw(lay, names):
    halves = {s: draw_half(lay, names, s) for s in (-1, 1)}
    draw_xmr(lay, names)
    draw_decaps(lay, names)
    draw_ring(lay, names)
    draw_buses(lay)
    for s, h in halves.items():
        k = "n" if s > 0 else "p"
        g = h["gsp"]
        lay.label("g" + k, "m1", s * (g[0] + g[1]) / 2, Y_ROW0 - 3.0)
    lay.label("vg", "m2", -3.0, sum(Y_VG) / 2)
    draw_bias(lay, names)


def build():
    os.makedirs(OUT, exist_ok=True)
    specs = {}
    specs["out_row"] = mos_spec("n", UNIT["w"], UNIT["l"], OUT_NF, "lr")
    specs["xmr"] = mos_spec("n", UNIT["w"], UNIT["l"], XMR_NF + 2, "tb")
    for name, kind, w, l, nf, *_ in BIAS_MOS:
        specs[name] = mos_spec(kind, round(w / nf, 3), l, nf, "lr" if kind == "p" else "")
    for name, (w, l, nx) in RES.items():
        specs[name] = res_spec(w, l, nx)
    specs["mim30"] = mim_spec(MIM_UNIT)
    specs["cg"] = mim_spec(CG_SIDE)
    names = magic_devices(specs)
    lay = Layout([os.path.join(OUT, f"dev_{g}.gds") for g in sorted(set(names.values()))])
    draw(lay, names)
    for c in [c for c in lay.ly.top_cells() if c.cell_index() != lay.top.cell_index()]:
        c.prune_cell()
    out = os.path.join(OUT, "rebanto_core.gds")
    lay.ly.write(out)
    with open(os.path.join(OUT, "wires.txt"), "w") as f:
        for name, layer, b in lay.wires:
            f.write(f"{name} {layer} {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}\n")
    write_dc_paths(lay.dc, lay.strap_nh, os.path.join(ROOT, em.TABLE))
    return lay


WIRES = os.path.join(ROOT, "cells", "rebanto_wires.spice")


def write_dc_paths(segments, strap_nh, path):
    """build/layout/dc_paths.txt (rebanto.em reads it) and each path's drawn resistance, printed; then the
    values that cells/rebanto_wires.spice carries at the core's pins are held to them (5 %)."""
    ohm = em.path_ohm(segments)
    with open(path, "w") as f:
        f.write("# DC path segments of rebanto_core, written by layout/core.py (make layout); one a line:\n"
                f"# {' '.join(em.COLUMNS)}\n# share: part of the half's current; one name in a path = one "
                "stage of parallel branches\n")
        for p in sorted(ohm):
            f.write(f"# drawn resistance of {p}: {ohm[p]:.4f} ohm\n")
        for seg in segments:
            f.write(seg.line() + "\n")
    print("drawn resistance of the DC paths (sheet and cut resistance, typical; layout/core.py):")
    for p in sorted(ohm):
        print(f"  {p:16s} {ohm[p]:.4f} ohm")
    for p in sorted(strap_nh):
        print(f"  {p:16s} {strap_nh[p]:.4f} nH (source strap)")
    drawn = dict(ohm, **strap_nh)
    bad = []
    for line in open(WIRES):
        m = re.match(r"^([RL]w\w*)\s+\S+\s+\S+\s+([0-9.]+)(n?)\s*\$\s*drawn:\s*(.+)$", line.strip())
        if not m:
            if re.match(r"^[RL]w", line):
                bad.append(f"{line.split()[0]}: no value with a '$ drawn:' sum")
            continue
        name, value, terms = m.group(1), float(m.group(2)), m.group(4)
        par = "||" in terms
        names = [t.strip() for t in re.split(r"\|\||\+", terms)]
        if any(n not in drawn for n in names):
            bad.append(f"{name}: {terms} names a path that the layout has not")
            continue
        want = 1 / sum(1 / drawn[n] for n in names) if par else sum(drawn[n] for n in names)
        if abs(value - want) > 0.05 * want:
            bad.append(f"{name} is {value:g}, the layout gives {want:.4f}")
    if bad:
        sys.exit("error: cells/rebanto_wires.spice does not carry the drawn paths: " + "; ".join(bad))



def picture(gds, png):
    """doc/layout.png: the drawn core as KLayout shows it (implant and marker layers hidden), with a caption that
    names the run that made it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import klayout.lay as kl
    view = kl.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if (lp.source_layer, lp.source_datatype) not in [LY[k] for k in ("li", "m1", "m2", "m3", "m4", "m5")] + \
                [(65, 20), (65, 44), (66, 20), (64, 20), (89, 44)] + list(LABEL.values()):
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    raw = os.path.join(OUT, "view.png")
    view.save_image(raw, 1000, 820)
    ly = db.Layout()
    ly.read(gds)
    bb = ly.top_cell().dbbox()
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    fig = plt.figure(figsize=(6.4, 5.8), dpi=100)
    ax = fig.add_axes([0, 0.07, 1, 0.93])
    ax.imshow(plt.imread(raw))
    ax.axis("off")
    fig.text(0.01, 0.035, f"rebanto_core, drawn layout (not extracted), {bb.width():.0f} x {bb.height():.0f} um; "
             f"p half left, n half right, RF bottom to top", fontsize=8)
    fig.text(0.01, 0.008, f"made by make layout-png (layout/core.py --png) from build/layout/rebanto_core.gds at "
             f"commit {rev.stdout.strip() or 'unknown'}", fontsize=8)
    fig.savefig(png)
    plt.close(fig)
    from PIL import Image                      # a 64-colour palette keeps the committed file small
    Image.open(png).convert("RGB").quantize(64).save(png, optimize=True)


if __name__ == "__main__":
    if sys.argv[1:] == ["--png"]:
        picture(os.path.join(OUT, "rebanto_core.gds"), os.path.join(ROOT, "doc", "layout.png"))
    else:
        build()
