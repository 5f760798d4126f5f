"""core layout: the drawn core of turtle-tick (rcnet, ota and the preset), one klayout.db script.

    $PYTHON_EXE layout/core.py OUT.gds

Floor plan, bottom to top:
  row C   the res_high_po array, two or more columns a resistor with both ends at the heads that
          face channel B; the four MIM capacitors lie over it on metal 3 and 4 (the hold and
          sampling capacitors' bottom plates are vss, so they shield the string)
  chan B  one metal-2 track a net; metal-1 drops from row B, metal-3 risers from row C
  row B   NMOS, and the OTA input pair in its own n-well (body = tail)
  chan A  metal-2 tracks for row A's metal-1 drops
  row A   PMOS on one vdd n-well
A net found in both channels joins through one metal-3 riser across row B. Device sizes and nets
come from the hand-written schematic (blocks/core.sp, rcnet.sp, ota.sp), so LVS holds by
construction; the order in each row is chosen here: branch sources and the input pair in common
centroid, the string's units and trimmed segments interdigitated. Tracks are packed left to right
(left-edge rule); there is no other routing.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = ["blocks/core.sp", "blocks/rcnet.sp", "blocks/rstring.sp", "blocks/ota.sp"]
PORTS = "vdd vss run vbp itc bias_ok phi1 phi1b phi2 phi2b t0 t1 t2 t3 vctrl".split()
PITCH = 0.5                     # metal-2 track pitch
RGAP = 0.55                     # between resistor columns

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
          "met2.label": (69, 5), "met2.pin": (69, 16)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("core")
LY = {k: ly.layer(*v) for k, v in LAYERS.items()}
cur = top


def g(v):                       # onto the 5 nm grid, in dbu
    return int(round(v / 0.005)) * 5


def box(name, x0, y0, x1, y1):
    cur.shapes(LY[name]).insert(db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def sq(name, x, y, a):          # a square of side a centred on x, y
    box(name, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


# ---------------------------------------------------------------- schematic, flattened
def flatten():
    subs = {}
    for f in SCHEMATIC:
        sub = None
        for line in open(f"{ROOT}/{f}"):
            t = line.split("$")[0].split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                sub = t[1]
                subs[sub] = (t[2:], [])
            elif t[0].lower() == ".ends":
                sub = None
            elif sub:
                subs[sub][1].append(t)
    devs = {}

    def walk(name, pre, nets):
        for t in subs[name][1]:
            nodes = [x for x in t[1:] if "=" not in x]
            par = {k: float(v) for k, v in (x.split("=") for x in t[1:] if "=" in x) if k in "wl"}
            model, nodes = nodes[-1], [nets.get(n, pre + n) for n in nodes[:-1]]
            if model in subs:
                walk(model, pre + t[0] + "_", dict(zip(subs[model][0], nodes)))
            elif t[0][0] in "xX":
                devs[pre + t[0]] = (model.split("__")[-1], nodes, par)
            else:
                sys.exit(f"core.py: {pre}{t[0]} is not a kit device (estimated wire loads go once drawn)")
    walk("core", "", {p: p for p in subs["core"][0]})
    return devs


DEV = flatten()
PINS = {"A": [], "B": []}
YD0 = 1.2                       # diffusion starts above the pins' zone and the lower tap strip       # channel -> [(net, x, 'm1' from above | 'm3' from below)]


# ---------------------------------------------------------------- transistors and wells
def mos(x0, name, w, ch):
    """One transistor, current vertical, its three pins at y = 0 (the channel below):
    gate contact on the left, source row at the bottom, drain strap from the top row on
    the right. Returns the right edge and the diffusion's top."""
    _, (d, gt, s, _b), p = DEV[name]
    l = p["l"]
    xl, xr = x0 + 0.485, x0 + 0.485 + w
    yd0 = YD0
    yg0, yg1 = yd0 + 0.29, yd0 + 0.29 + l
    box("diff", xl, yd0, xr, yg1 + 0.29)
    box("poly", xl - 0.485, yg0, xr + 0.13, yg1)
    n = max(1, int((w - 0.29) / 0.36) + 1)
    cont = [xl + (w - n * 0.17 - (n - 1) * 0.19) / 2 + 0.36 * i for i in range(n)]
    for yc in (yd0 + 0.06, yg1 + 0.06):                       # source and drain rows
        for cx in cont:
            box("licon", cx, yc, cx + 0.17, yc + 0.17)
            box("mcon", cx, yc, cx + 0.17, yc + 0.17)
        box("li", cont[0] - 0.1, yc, cont[-1] + 0.27, yc + 0.17)
        box("met1", cont[0] - 0.06, yc - 0.03, cont[-1] + 0.23, yc + 0.2)
    xc = (xl + xr) / 2
    box("met1", xc - 0.115, 0, xc + 0.115, yd0 + 0.26)       # source down
    box("met1", cont[-1] + 0.17, yg1 + 0.03, xr + 0.4, yg1 + 0.26)
    box("met1", xr + 0.17, 0, xr + 0.4, yg1 + 0.26)           # drain down
    if l >= 0.33:
        ly0 = yg0 + 0.08
    else:                                                     # pad for a short gate
        ly0 = (yg0 + yg1) / 2 - 0.085
        box("poly", xl - 0.485, ly0 - 0.08, xl - 0.185, ly0 + 0.25)
    box("licon", xl - 0.405, ly0, xl - 0.235, ly0 + 0.17)
    box("mcon", xl - 0.405, ly0, xl - 0.235, ly0 + 0.17)
    box("npc", xl - 0.505, ly0 - 0.1, xl - 0.135, ly0 + 0.27)
    box("li", xl - 0.405, ly0 - 0.1, xl - 0.235, ly0 + 0.27)
    box("met1", xl - 0.435, 0, xl - 0.205, ly0 + 0.23)       # gate down
    PINS[ch] += [(gt, xl - 0.32, "m1"), (s, xc, "m1"), (d, xr + 0.285, "m1")]
    return xr + 0.4, yg1 + 0.29


def section(x, names, ch):
    """Devices left to right from x + 0.8 (room for the tap's drop); names may be (name, fingers)."""
    x0, ytop = x, 0
    x += 0.8
    for nm in names:
        nm, fingers = nm if isinstance(nm, tuple) else (nm, 1)
        x, yt = mos(x, nm, DEV[nm][2]["w"] / fingers, ch)
        x += 0.2
        ytop = max(ytop, yt)
    return x0, x, ytop


def wells(x0, x1, ytop, pdev, tie, ch):
    """Implants between a tap strip under the devices (li only, crossed by the pins) and one at
    ytop + 0.6 (li and met1), and the drop that ties both to the channel."""
    imp_dev, imp_tap = ("psdm", "nsdm") if pdev else ("nsdm", "psdm")
    yt = ytop + 0.6
    box(imp_dev, x0, 0.905, x1, yt - 0.125)
    box("tap", x0 + 0.125, 0.25, x1 - 0.125, 0.78)
    box(imp_tap, x0, 0.125, x1, 0.905)
    cx = x0 + 0.3
    while cx + 0.17 < x1 - 0.3:
        box("licon", cx, 0.43, cx + 0.17, 0.6)
        cx += 0.68
    box("li", x0 + 0.2, 0.43, x1 - 0.2, 0.6)
    sq("mcon", x0 + 0.315, 0.515, 0.17)
    box("tap", x0 + 0.125, yt, x1 - 0.125, yt + 0.53)
    box(imp_tap, x0, yt - 0.125, x1, yt + 0.655)
    cx = x0 + 0.3
    while cx + 0.17 < x1 - 0.3:
        box("licon", cx, yt + 0.18, cx + 0.17, yt + 0.35)
        box("mcon", cx, yt + 0.18, cx + 0.17, yt + 0.35)
        cx += 0.68
    box("li", x0 + 0.2, yt + 0.18, x1 - 0.2, yt + 0.35)
    box("met1", x0 + 0.2, yt + 0.12, x1 - 0.2, yt + 0.41)
    box("met1", x0 + 0.2, 0, x0 + 0.43, yt + 0.41)
    PINS[ch].append((tie, x0 + 0.315, "m1"))
    if pdev:
        box("nwell", x0 - 0.2, -0.1, x1 + 0.2, yt + 0.9)
    return yt + 0.9


# ---------------------------------------------------------------- resistors and capacitors
def resistor(x0, chain, ytop):
    """A series chain [(name, columns), ...] whose first column's left edge is x0, heads at ytop
    (the channel side); columns join alternately at the far and near heads, so both ends of the
    chain are at ytop. Returns the next chain's left edge."""
    cols = [(nm, DEV[nm][2]["l"] / n, DEV[nm][2]["w"]) for nm, n in chain for _ in range(n)]
    centres, x = [], x0
    for _, _, w in cols:
        centres.append(x + w / 2)
        x += w + RGAP
    ybot = ytop
    for j, (nm, piece, w) in enumerate(cols):
        cx = centres[j]
        yb = ytop - 4.16 - piece
        ybot = min(ybot, yb)
        box("poly", cx - w / 2, yb, cx + w / 2, ytop)
        box("polyres", cx - w / 2, yb + 2.08, cx + w / 2, ytop - 2.08)
        box("npc", cx - w / 2 - 0.095, yb - 0.095, cx + w / 2 + 0.095, ytop + 0.095)
        slots = max(1, int(0.5 + (w - 0.33) / 0.36))
        for yh in (ytop - 2.08, yb + 0.08):
            for k in range(slots):
                sx = cx + 0.5 * (k - (slots - 1) / 2)
                box("licon", sx - 0.095, yh, sx + 0.095, yh + 2.0)
            box("li", cx - w / 2, yh - 0.08, cx + w / 2, yh + 2.08)
        if j < len(cols) - 1:                                 # series joins, alternately
            yj = max(yb, ytop - 4.16 - cols[j + 1][1]) + 0.6 if j % 2 == 0 else ytop - 1.4
            box("li", cx, yj, centres[j + 1], yj + 0.8)
    ends = ((DEV[chain[0][0]][1][0], centres[0]), (DEV[chain[-1][0]][1][1], centres[-1]))
    for net, cx in ends:
        for k in range(6):
            sq("mcon", cx, ytop - 1.985 + 0.36 * k, 0.17)
        box("met1", cx - 0.125, ytop - 2.135, cx + 0.125, ytop + 0.66)
        sq("met1", cx, ytop + 0.5, 0.32)
        sq("via1", cx, ytop + 0.5, 0.15)
        sq("met2", cx, ytop + 0.5, 0.37)
        sq("via2", cx, ytop + 0.5, 0.2)
        sq("met3", cx, ytop + 0.5, 0.4)
        PINS["B"].append((net, cx, "m3"))
    return x, ybot, centres[0] - cols[0][2] / 2, centres[-1] + cols[-1][2] / 2


def mim(x0, y0, name, ytop, taken):
    """Capacitor with capm from x0, y0; bottom-plate contacts in a met4 strip on its right;
    both plates strapped on met4 to risers at ytop + 0.5. Returns None, drawing nothing, where
    a riser cannot be placed."""
    _, (t, b), p = DEV[name]
    w, l = p["w"], p["l"]
    places = []
    for lo, hi in ((x0 + w + 1.4, x0 + w + 1.8), (x0 + 2, x0 + w - 2)):
        places.append(free_x(lo, hi, taken + places))
        if places[-1] is None:
            return None
    box("capm", x0, y0, x0 + w, y0 + l)
    box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 2.2, y0 + l + 0.2)
    # top plate: capm itself; met4 only on a strip along the edge toward the channel, since
    # Magic counts met4 over the plate as met4-to-met3 overlap (84 aF/um2), which would add
    # 4 % to Cs if met4 covered the plate
    box("met4", x0 + 0.195, y0 + l - 1.3, x0 + w - 0.195, y0 + l - 0.195)
    xv = x0 + 0.4
    while xv + 0.6 < x0 + w:
        box("via3", xv, y0 + l - 0.85, xv + 0.2, y0 + l - 0.65)
        xv += 0.4
    yv = y0
    while yv + 0.2 < y0 + l:                                  # bottom plate contacts
        box("via3", x0 + w + 1.5, yv, x0 + w + 1.7, yv + 0.2)
        yv += 0.4
    box("met4", x0 + w + 1.3, y0 - 0.1, x0 + w + 1.9, y0 + l + 0.1)
    for net, x in zip((b, t), places):
        taken.append(x)
        box("met4", x - 0.2, y0 + l - 1.0, x + 0.2, ytop + 0.7)
        sq("via3", x, ytop + 0.5, 0.2)
        sq("met3", x, ytop + 0.5, 0.4)
        PINS["B"].append((net, x, "m3"))
    return x0 + w + 2.2


def free_x(lo, hi, taken, gap=0.9):
    """First x from lo to hi, on a 0.05 um step, at least gap from every x taken."""
    x = lo
    while x <= hi:
        if all(abs(x - u) >= gap for u in taken):
            return x
        x += 0.05
    return None


# ---------------------------------------------------------------- row orders
pf = [n for n, d in DEV.items() if d[0] == "pfet_01v8" and d[1][3] == "vdd"]
nf = [n for n, d in DEV.items() if d[0] == "nfet_01v8"]
pair = ["xota_xpair_inn", "xota_xpair_inp"]
assert sorted(pf + nf + pair) == sorted(n for n, d in DEV.items() if "fet" in d[0])
src = []                        # branch sources, R and C strings in R C C R order
for k, br in enumerate("rccrrccrrccrrccr"):
    src += [f"xrc_xm{br}{k // 2 + 1}a", f"xrc_xm{br}{k // 2 + 1}b"]
rowA = src + [n for n in pf if n not in src]
loads = ["xota_xload_diode", "xota_xload_out", "xota_xload_out2", "xota_xload_diode2"]
rowB = [f for n in nf if n not in loads for f in ([(n, 4)] * 4 if n == "xrt" else [n])] + loads  # replica: 8 um fingers
pairs = [(pair[i], 4) for i in (0, 1, 1, 0, 1, 0, 0, 1)]  # A B B A B A A B, 3 um fingers
XL = 1.0

cellA, cellB, cellC = (ly.create_cell(n) for n in ("rowA", "rowB", "rowC"))
cur = cellA
a0, a1, topA = section(XL, rowA, "A")
hA = wells(a0, a1, topA, True, "vdd", "A")
cur = cellB
b0, b1, topB = section(XL, rowB, "B")
p0, p1, topP = section(b1 + 2.5, pairs, "B")
hB = max(wells(b0, b1, max(topB, topP), False, "vss", "B"),
         wells(p0, p1, max(topB, topP), True, "xota_tail", "B"))

# row C: resistors left to right, the string's 17 units and 15 trimmed segments interleaved;
# each string device is one column
cur = cellC


def columns_of(prefix):
    return [(n, 1) for n in sorted((n for n in DEV if n.startswith(prefix + "c")),
                                   key=lambda n: int(n[len(prefix) + 1:]))]


units = [columns_of(f"xrc_xstr_xru{i}") for i in range(1, 18)]
trims = [columns_of(f"xrc_xstr_xrt{i}") for i in range(15)]
chains = [c for pr in zip(units, trims + [None] * 2) for c in pr if c]
chains += [[("xota_xnull", 64)], [("xrd", 20)]]
hC = 74.0
x, ybot = XL + 0.8 - 0.175, hC
left = x
for chain in chains:
    x, yb, _, right = resistor(x, chain, hC)
    ybot = min(ybot, yb)
box("rpm", left - 0.46, ybot - 0.2, right + 0.46, hC + 0.2)
box("psdm", left - 0.11, ybot - 0.11, right + 0.11, hC + 0.11)
taken = [px for _, px, lay in PINS["B"] if lay == "m3"]
x = XL + 1.0
for c in ("xrc_xcfc", "xrc_xcft", "xrc_xcs", "xota_xmiller"):
    while (end := mim(x, 1.0, c, hC, taken)) is None:      # step past a resistor's riser
        x += 0.1
    x = end + 3.5
width = max(a1, p1, x, right + 0.425) + 1.0

# ---------------------------------------------------------------- channels
nets_in = {ch: {n for n, _, _ in PINS[ch]} for ch in "AB"}
risers = {}
taken = [px for n, px, lay in PINS["B"] if lay == "m3"]
for n in sorted(nets_in["A"] & nets_in["B"]):   # a riser near the middle of the net's pins
    xs = sorted(px for ch in "AB" for m, px, _ in PINS[ch] if m == n)
    mid = xs[len(xs) // 2]
    risers[n] = min((u for u in (free_x(c, width, taken) for c in (mid, mid - 10, mid - 20, mid - 40, 0.5)
                                 if c >= 0.5) if u is not None), key=lambda u: abs(u - mid))
    taken.append(risers[n])


def tracks(ch):
    """Left-edge packing: each net one interval; returns net -> track index."""
    span = {}
    for n, px, _ in PINS[ch]:
        lo, hi = span.get(n, (px, px))
        span[n] = (min(lo, px), max(hi, px))
    for n, px in risers.items():
        if n in span:
            lo, hi = span.get(n, (px, px))
            span[n] = (min(lo, px), max(hi, px))
    ends, idx = [], {}
    for n, (lo, hi) in sorted(span.items(), key=lambda kv: kv[1]):
        for k, e in enumerate(ends):
            if e + 1.0 < lo:
                ends[k] = hi
                idx[n] = k
                break
        else:
            idx[n] = len(ends)
            ends.append(hi)
    return idx, span


tB, spanB = tracks("B")
tA, spanA = tracks("A")
yB0 = hC + 1.3                                   # first track of channel B
yRowB = yB0 + PITCH * (len(set(tB.values())) - 1) + 0.8
yA0 = yRowB + hB + 0.6
yRowA = yA0 + PITCH * (len(set(tA.values())) - 1) + 0.8
height = yRowA + hA + 0.5

cur = top
top.insert(db.CellInstArray(cellC.cell_index(), db.Trans()))
top.insert(db.CellInstArray(cellB.cell_index(), db.Trans(0, g(yRowB))))
top.insert(db.CellInstArray(cellA.cell_index(), db.Trans(0, g(yRowA))))
for ch, idx, span, y0, yrow in (("A", tA, spanA, yA0, yRowA), ("B", tB, spanB, yB0, yRowB)):
    for n, k in idx.items():
        lo, hi = span[n]
        y = y0 + PITCH * k
        box("met2", lo - 0.2, y - 0.14, max(hi, lo + 0.2) + 0.2, y + 0.14)
    for n, px, lay in PINS[ch]:
        y = y0 + PITCH * idx[n]
        if lay == "m1":                          # drop from the row above
            box("met1", px - 0.115, y, px + 0.115, yrow)
            sq("met1", px, y, 0.32)
            sq("via1", px, y, 0.15)
            box("met2", px - 0.16, y - 0.14, px + 0.16, y + 0.14)
        else:                                    # riser from row C
            box("met3", px - 0.15, hC + 0.5, px + 0.15, y)
            sq("via2", px, y, 0.2)
            box("met2", px - 0.185, y - 0.14, px + 0.185, y + 0.14)
            sq("met3", px, y, 0.4)
for n, px in risers.items():
    ys = [y0 + PITCH * idx[n] for idx, y0 in ((tA, yA0), (tB, yB0)) if n in idx]
    box("met3", px - 0.15, min(ys), px + 0.15, max(ys))
    for y in ys:
        sq("via2", px, y, 0.2)
        box("met2", px - 0.185, y - 0.14, px + 0.185, y + 0.14)
        sq("met3", px, y, 0.4)
for n in PORTS:                                  # labels on the ports' tracks
    idx, span, y0 = (tB, spanB, yB0) if n in tB else (tA, spanA, yA0)
    x, y = span[n][0], y0 + PITCH * idx[n]
    box("met2.pin", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
    top.shapes(LY["met2.label"]).insert(db.Text(n, db.Trans(g(x), g(y))))

top.flatten(-1, True)
out = sys.argv[1] if len(sys.argv) > 1 else f"{ROOT}/build/layout/core.gds"
ly.write(out)
bb = top.dbbox()
print(f"core: {bb.width():.1f} x {bb.height():.1f} um = {bb.width() * bb.height() / 1e6:.4f} mm2; "
      f"tracks A {len(set(tA.values()))}, B {len(set(tB.values()))}; risers {len(risers)}; "
      f"{len(DEV)} devices -> {out}")
