import dataclasses
import math

import klayout.db as db

from . import tech
from .router import M1, FixedWire, Pin


class LayoutError(ValueError):
    """A device or cell that the generator cannot draw within the rules."""


@dataclasses.dataclass
class Finger:
    """One gate finger: its device, gate net, the nets of the diffusion left and right of it, and where its
    gate bar lies ('top' or 'bottom')."""

    device: str
    gate: str
    left: str
    right: str
    side: str = "top"


@dataclasses.dataclass
class DrawnGate:
    device: str
    box: db.Box  # poly over diffusion, the finger's W along y and its L along x


class Drawing:
    """Shapes per layer (nm boxes), the pins and fixed met1 strips that the router needs, and the gates drawn."""

    def __init__(self, grid):
        self.grid = grid
        self.shapes = {}
        self.pins = []
        self.fixed = []
        self.gates = []

    def add(self, layer, box):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} box {box}")
        self.shapes.setdefault(layer, []).append(box)

    def bbox(self, layers=None):
        box = db.Box()
        for layer, boxes in self.shapes.items():
            if layers is None or layer in layers:
                for b in boxes:
                    box += b
        return box


def _centered(n, pitch, centre):
    """n positions `pitch` apart, centred on centre, on the 5 nm grid."""
    start = centre - (n - 1) * pitch / 2
    return [tech.snap(start + i * pitch) for i in range(n)]


def _fit(length, size, space):
    """How many cuts of `size` with `space` between fit into `length`."""
    if length < size:
        return 0
    return int((length - size) // (size + space)) + 1


# derived dimensions

def gate_to_diff():
    """Distance from a gate bar's track to the diffusion edge facing it (nm)."""
    half = tech.nm("licon.1") // 2
    li_end = li_end_extension() - tech.nm("licon.5c")  # source/drain li past the diffusion edge
    need = max(
        tech.nm("licon.14") + half,  # poly licon to diffusion
        tech.nm("licon.9") + tech.nm("psd.5a") + half,  # poly licon to psdm that encloses the pdiff
        tech.nm("li.3") + li_end + half,  # gate li to source/drain li
        tech.nm("npc.4") + tech.nm("licon.15") + half,  # npc to gate
        tech.nm("poly.4") + (tech.nm("licon.1") + 2 * tech.nm("licon.8")) // 2,  # poly bar to diffusion
    )
    return tech.snap_up(need)


def poly_bar_height():
    return tech.nm("licon.1") + 2 * tech.nm("licon.8")


def li_end_extension():
    """li past the end of a licon row: li.5, grown by grid steps until a one-licon li piece clears li.6 (area)."""
    ext = tech.nm("li.5")
    while (tech.nm("licon.1") + 2 * ext) * tech.nm("li.1") * tech.DBU_UM ** 2 <= tech.um("li.6"):
        ext += tech.grid()
    return ext


def finger_pitch_tracks(l_nm, grid):
    """Tracks per finger: gate length plus the narrowest source/drain gap that holds a licon column."""
    sd_min = tech.nm("licon.1") + 2 * tech.nm("licon.11")
    # A whole number of tracks puts every source/drain strip on a track, where the router reaches it directly.
    return int(math.ceil((l_nm + sd_min) / grid.pitch_x))


def tap_height():
    return tech.nm("licon.1") + 2 * tech.nm("licon.7")


# fets

@dataclasses.dataclass
class Island:
    """A placed island of fingers: its columns, rows and diffusion box."""

    kind: str
    w: int
    l: int
    fingers: list
    col0: int
    row_top: int
    row_bottom: int  # bottom gate bar track, or None when every gate bar is on top
    sd_cols: list
    diff: db.Box
    pitch_tracks: int


def island_span(kind, w_nm, l_nm, nf, grid):
    """Columns from the first to the last source/drain track of an island of nf fingers."""
    return nf * finger_pitch_tracks(l_nm, grid)


def gate_offset(sd):
    """From a source/drain track to the next gate's edge: half the gap, down to the 5 nm grid (nm)."""
    return (sd // 2) // tech.grid() * tech.grid()


def diff_end(l_nm, grid):
    """Diffusion past the outer source/drain track (nm)."""
    k = finger_pitch_tracks(l_nm, grid)
    half_gap = gate_offset(k * grid.pitch_x - l_nm)
    need = max(tech.nm("licon.5a") + tech.nm("licon.1") // 2,  # licon enclosure
               tech.nm("poly.7") - half_gap,  # diffusion past the gate
               tech.nm("hvdifftap.14") - half_gap)  # HV diffusion width of the end strip
    return tech.snap_up(need)


def check_size(name, w_nm, l_nm):
    if l_nm < tech.nm("hvpoly.13"):
        raise LayoutError(f"{name}: L {l_nm / 1000:.3f} um is under hvpoly.13 ({tech.um('hvpoly.13')} um)")
    if w_nm < tech.nm("difftap.2"):
        raise LayoutError(f"{name}: W {w_nm / 1000:.3f} um is under difftap.2 ({tech.um('difftap.2')} um)")


def draw_island(drawing, kind, w_nm, l_nm, fingers, col0, row_top, row_bottom=None, implants=True):
    """Draws an island from source/drain track col0 with its top gate bars on row_top and its bottom ones on
    row_bottom (by default the highest track the rules allow); returns the Island. With implants=False the caller
    draws one implant box over the row."""
    g = drawing.grid
    if kind not in ("nfet", "pfet"):
        raise LayoutError(f"unknown fet kind {kind}")
    for f in fingers:
        check_size(f.device, w_nm, l_nm)
    for a, b in zip(fingers, fingers[1:]):
        if a.right != b.left:
            raise LayoutError(f"fingers of {a.device} and {b.device} share a diffusion but not a net: "
                              f"{a.right} / {b.left}")
    k = finger_pitch_tracks(l_nm, g)
    pitch = k * g.pitch_x
    sd = pitch - l_nm
    nf = len(fingers)
    sd_cols = [col0 + i * k for i in range(nf + 1)]
    sd_nets = [fingers[0].left] + [f.right for f in fingers]
    dg = gate_to_diff()
    y_top = g.y(row_top)
    diff_top = y_top - dg
    diff_bot = diff_top - w_nm
    has_bottom = any(f.side == "bottom" for f in fingers)
    if has_bottom:
        lowest = int(math.floor((diff_bot - dg) / g.pitch_y))
        if row_bottom is None:
            row_bottom = lowest
        elif row_bottom > lowest:
            raise LayoutError(f"bottom gate track {row_bottom} is too close to the diffusion of {fingers[0].device}")
    else:
        row_bottom = None
    e = diff_end(l_nm, g)
    diff = db.Box(g.x(sd_cols[0]) - e, diff_bot, g.x(sd_cols[-1]) + e, diff_top)
    drawing.add("diff", diff)
    if implants:
        draw_implants(drawing, kind, diff)

    half_lc = tech.nm("licon.1") // 2
    half_ct = tech.nm("ct.1") // 2
    half_wire = g.wire // 2
    li_ext = li_end_extension()
    bar_half = poly_bar_height() // 2
    y_bot_bar = g.y(row_bottom) if has_bottom else None

    # poly fingers
    gate_x = []
    for i, f in enumerate(fingers):
        x0 = g.x(sd_cols[i]) + gate_offset(sd)
        x1 = x0 + l_nm
        gate_x.append((x0, x1))
        y0 = (y_bot_bar - bar_half) if f.side == "bottom" else diff_bot - tech.nm("poly.8")
        y1 = (y_top + bar_half) if f.side == "top" else diff_top + tech.nm("poly.8")
        drawing.add("poly", db.Box(x0, y0, x1, y1))
        drawing.gates.append(DrawnGate(f.device, db.Box(x0, diff_bot, x1, diff_top)))

    # gate bars
    groups = []
    for i, f in enumerate(fingers):
        if groups and groups[-1]["gate"] == f.gate and groups[-1]["side"] == f.side and groups[-1]["last"] == i - 1:
            groups[-1]["last"] = i
        else:
            groups.append({"gate": f.gate, "side": f.side, "first": i, "last": i, "device": f.device})
    reach = half_lc + max(tech.nm("licon.8a"), li_ext)  # a poly licon's track to the bar's end
    for gi, grp in enumerate(groups):
        x0 = gate_x[grp["first"]][0]
        x1 = gate_x[grp["last"]][1]
        cols = [c for c in range(sd_cols[grp["first"]], sd_cols[grp["last"] + 1] + 1)
                if g.x(c) - reach >= x0 and g.x(c) + reach <= x1]
        if not cols:
            # A narrow finger has no contact track inside its bar, so the bar reaches over an outer source/drain
            # track on a side free of other bars.
            left_free = not any(o["side"] == grp["side"] and o["last"] == grp["first"] - 1 for o in groups)
            right_free = not any(o["side"] == grp["side"] and o["first"] == grp["last"] + 1 for o in groups)
            if grp["first"] == 0 and left_free:
                c = sd_cols[grp["first"]]
            elif right_free:
                c = sd_cols[grp["last"] + 1]
            elif left_free:
                c = sd_cols[grp["first"]]
            else:
                raise LayoutError(f"{grp['device']}: no room for a gate contact")
            cols = [c]
            x0 = min(x0, g.x(c) - reach)
            x1 = max(x1, g.x(c) + reach)
        y = y_top if grp["side"] == "top" else y_bot_bar
        row = row_top if grp["side"] == "top" else row_bottom
        drawing.add("poly", db.Box(x0, y - bar_half, x1, y + bar_half))
        for c in cols:
            drawing.add("licon", db.Box(g.x(c) - half_lc, y - half_lc, g.x(c) + half_lc, y + half_lc))
        half_li = tech.nm("li.1") // 2
        drawing.add("li", db.Box(g.x(cols[0]) - half_lc - li_ext, y - half_li,
                                 g.x(cols[-1]) + half_lc + li_ext, y + half_li))
        npc = tech.nm("licon.15")
        drawing.add("npc", db.Box(g.x(cols[0]) - half_lc - npc, y - half_lc - npc,
                                  g.x(cols[-1]) + half_lc + npc, y + half_lc + npc))
        drawing.pins.append(Pin(grp["gate"], "li", [(M1, c, row) for c in cols], f"{grp['device']}.g{gi}"))

    # source/drain columns
    rb = row_top - 1
    lc_lo = diff_bot + tech.nm("licon.5c")
    lc_hi = diff_top - tech.nm("licon.5c")
    n_lc = _fit(lc_hi - lc_lo, tech.nm("licon.1"), tech.nm("licon.2"))
    if n_lc < 1:
        raise LayoutError(f"W {w_nm / 1000:.3f} um holds no licon")
    lc_y = _centered(n_lc, tech.nm("licon.1") + tech.nm("licon.2"), (lc_lo + lc_hi) / 2)
    li_lo = lc_y[0] - half_lc - li_ext
    li_hi = lc_y[-1] + half_lc + li_ext
    if has_bottom:
        ra = row_bottom + 1
    else:
        ra = min(rb, int(math.ceil(li_lo / g.pitch_y)))
    if ra > rb:
        raise LayoutError(f"W {w_nm / 1000:.3f} um leaves no track for the source/drain strips")
    # The li is stretched over the met1 strip, short of the gate bars' li, to make room for the mcons.
    win_lo = g.y(ra) - half_wire + tech.nm("m1.4")
    win_hi = g.y(rb) + half_wire - tech.nm("m1.4")
    gate_li_gap = tech.nm("li.1") // 2 + tech.nm("li.3")
    li_hi = max(li_hi, min(win_hi, y_top - gate_li_gap))
    li_lo = min(li_lo, max(win_lo, g.y(row_bottom) + gate_li_gap if has_bottom else win_lo))
    ct_lo = max(li_lo, win_lo)
    ct_hi = min(li_hi, win_hi)
    n_ct = _fit(ct_hi - ct_lo, tech.nm("ct.1"), tech.nm("ct.2"))
    if n_ct < 1:
        raise LayoutError(f"W {w_nm / 1000:.3f} um holds no mcon under the strip")
    ct_y = _centered(n_ct, tech.nm("ct.1") + tech.nm("ct.2"), (ct_lo + ct_hi) / 2)
    for i, (c, net) in enumerate(zip(sd_cols, sd_nets)):
        x = g.x(c)
        for y in lc_y:
            drawing.add("licon", db.Box(x - half_lc, y - half_lc, x + half_lc, y + half_lc))
        drawing.add("li", db.Box(x - tech.nm("li.1") // 2, li_lo, x + tech.nm("li.1") // 2, li_hi))
        for y in ct_y:
            drawing.add("mcon", db.Box(x - half_ct, y - half_ct, x + half_ct, y + half_ct))
        drawing.fixed.append(FixedWire(net, M1, (c, ra), (c, rb)))
        owner = fingers[i - 1].device if i > 0 else fingers[0].device
        drawing.pins.append(Pin(net, "metal", [(M1, c, r) for r in range(ra, rb + 1)], f"{owner}.sd{c}"))

    return Island(kind, w_nm, l_nm, fingers, col0, row_top, row_bottom, sd_cols, diff, k)


def draw_implants(drawing, kind, diff):
    """Source/drain implant over a diffusion box (or a row's bounding box of them), and hvntm for an nfet."""
    enc = tech.nm("psd.5a")
    drawing.add("nsdm" if kind == "nfet" else "psdm", diff.enlarged(enc, enc))
    if kind == "nfet":
        drawing.add("hvntm", diff.enlarged(tech.nm("hvntm.3"), tech.nm("hvntm.3")))


def bottom_track(w_nm, grid):
    """Highest bottom gate track for a diffusion of width w under a top gate track 0."""
    dg = gate_to_diff()
    return int(math.floor((-dg - w_nm - dg) / grid.pitch_y))


# taps

def draw_tap(drawing, kind, col0, col1, row, net):
    """A tap strip along row from track col0 to col1, 'ptap' (p+ in the substrate) or 'ntap' (n+ in the nwell),
    contacted on every track; returns the tap box."""
    g = drawing.grid
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap kind {kind}")
    half_lc = tech.nm("licon.1") // 2
    reach = half_lc + tech.nm("licon.7")
    y = g.y(row)
    th = tap_height()
    tap = db.Box(g.x(col0) - reach, y - th // 2, g.x(col1) + reach, y + th // 2)
    drawing.add("tap", tap)
    enc = tech.nm("psd.5b")
    drawing.add("psdm" if kind == "ptap" else "nsdm", tap.enlarged(enc, enc))
    for c in range(col0, col1 + 1):
        drawing.add("licon", db.Box(g.x(c) - half_lc, y - half_lc, g.x(c) + half_lc, y + half_lc))
    li_ext = li_end_extension()
    half_li = tech.nm("li.1") // 2
    drawing.add("li", db.Box(g.x(col0) - half_lc - li_ext, y - half_li, g.x(col1) + half_lc + li_ext, y + half_li))
    drawing.pins.append(Pin(net, "li", [(M1, c, row) for c in range(col0, col1 + 1)], f"{kind}@{row}"))
    return tap


# via stacks

STACK = ["li", "met1", "met2", "met3"]


def via_stack(drawing, x, y, bottom, top):
    """Cuts and landing pads from layer `bottom` up to `top` at (x, y); returns the pads by layer. Each pad is the
    smallest square that keeps both enclosures of the cut on all four sides and the layer's width and area."""
    if bottom not in STACK or top not in STACK or STACK.index(bottom) >= STACK.index(top):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    cuts = {("li", "met1"): ("mcon", "ct.1", ("ct.4", None), ("m1.4", "m1.5")),
            ("met1", "met2"): ("via", "via.1a", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
            ("met2", "met3"): ("via2", "via2.1a", ("via2.4", "via2.5"), ("m3.4", None))}
    widths = {"li": ("li.1", "li.6"), "met1": ("m1.1", "m1.6"), "met2": ("m2.1", "m2.6"), "met3": ("m3.1", "m3.6")}
    need = {}
    i0, i1 = STACK.index(bottom), STACK.index(top)
    for lo, hi in zip(STACK[i0:i1], STACK[i0 + 1:i1 + 1]):
        cut, size_rule, (enc_lo, enc_lo2), (enc_hi, enc_hi2) = cuts[(lo, hi)]
        size = tech.nm(size_rule)
        half = size // 2
        drawing.add(cut, db.Box(x - half, y - half, x + half, y + half))
        for layer, enc, enc2 in ((lo, enc_lo, enc_lo2), (hi, enc_hi, enc_hi2)):
            e = max(tech.nm(enc), tech.nm(enc2) if enc2 else 0)
            need[layer] = max(need.get(layer, 0), size + 2 * e)
    pads = {}
    for layer, side in need.items():
        width_rule, area_rule = widths[layer]
        side = max(side, tech.nm(width_rule))
        while (side * tech.DBU_UM) ** 2 < tech.um(area_rule):
            side += 2 * tech.grid()
        half = tech.snap_up(side / 2)
        box = db.Box(x - half, y - half, x + half, y + half)
        drawing.add(layer, box)
        pads[layer] = box
    return pads
