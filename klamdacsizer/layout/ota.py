import dataclasses
import math

import klayout.db as db

from . import primitives, tech
from .primitives import Drawing, Finger, LayoutError
from .router import M1, M2, Pin, Router, RoutingError, grid_from_rules

ROW_ROLES = {
    "nfet": ["bias", "tail", "pair", "sink_n", "cas_n"],
    "pfet": ["cas_p", "src_p", "bias"],
}


@dataclasses.dataclass
class RowPlan:
    kind: str  # 'nfet' or 'pfet' for a device row, 'ptap' or 'ntap' for a tap strip
    islands: list = dataclasses.field(default_factory=list)  # (kind, w, l, fingers, col0)
    net: str = ""  # tap net
    label: str = ""


@dataclasses.dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    area_um2: float
    width_um: float
    height_um: float
    channel: int
    passes: int
    gates: list
    rows: list


def _nm(value_um):
    return tech.um_to_nm(value_um)


def _alternating(dev, nf, mirrored=False):
    """nf fingers of one device, source first, each sharing its diffusion with the next."""
    fingers = []
    for i in range(nf):
        left, right = (dev.s, dev.d) if i % 2 == 0 else (dev.d, dev.s)
        fingers.append(Finger(dev.name, dev.g, left, right, "top"))
    if mirrored:
        fingers = [Finger(f.device, f.gate, f.right, f.left, f.side) for f in reversed(fingers)]
    return fingers


def _abba_units(a, b):
    """Units A B B A of an interleaved pair, one finger per letter, sharing their common net; None when the
    two devices share no source or drain net."""
    shared = None
    for ta in ("s", "d"):
        for tb in ("s", "d"):
            if getattr(a, ta) == getattr(b, tb):
                shared = (ta, tb)
                break
        if shared:
            break
    if shared is None:
        return None
    na = getattr(a, shared[0])
    ax = a.d if shared[0] == "s" else a.s
    bx = b.d if shared[1] == "s" else b.s
    side_b = "top" if a.g == b.g else "bottom"
    return [[Finger(a.name, a.g, ax, na, "top"), Finger(b.name, b.g, na, bx, side_b),
             Finger(b.name, b.g, bx, na, side_b), Finger(a.name, a.g, na, ax, "top")]
            for _ in range(a.nf // 2)]


def _abba(a, b):
    units = _abba_units(a, b)
    return None if units is None else [f for u in units for f in u]


def _split(n, parts):
    """n items in `parts` runs as even as possible, larger runs first."""
    return [n // parts + (1 if i < n % parts else 0) for i in range(parts)]


def _role_groups(kind, members, role):
    """The role's devices as groups: ('abba', w, l, units, dummy net or None), ('mirror', a, b) or
    ('single', dev)."""
    groups = []
    done = set()
    for d in members:
        if d.name in done:
            continue
        partner = [o for o in members if o is not d and d.match and o.match == d.match and o.name not in done]
        if len(partner) == 1:
            p = partner[0]
            done |= {d.name, p.name}
            same = (_nm(d.w_um), _nm(d.l_um), d.nf) == (_nm(p.w_um), _nm(p.l_um), p.nf)
            units = _abba_units(d, p) if same and d.nf % 2 == 0 else None
            # The input pair gets a dummy finger at each row end, every terminal on the body net, whether it is
            # interleaved or drawn side by side.
            if units:
                groups.append(("abba", _nm(d.w_um), _nm(d.l_um), units, d.b if role == "pair" else None))
            else:
                groups.append(("mirror", d, p, d.b if role == "pair" else None))
        else:
            done.add(d.name)
            groups.append(("single", d))
    return groups


def _group_rows(kind, group, parts):
    """A group drawn in `parts` rows (fewer when it has fewer units): a list of rows, each a list of islands."""
    if group[0] == "abba":
        _, w, l, units, dummy = group
        rows = []
        start = 0
        for n in _split(len(units), min(parts, len(units))):
            fingers = [f for u in units[start:start + n] for f in u]
            start += n
            row = [(kind, w, l, fingers)]
            if dummy is not None:
                pad = [(kind, w, l, [Finger("dummy", dummy, dummy, dummy, "top")])]
                row = pad + row + [(kind, w, l, [Finger("dummy", dummy, dummy, dummy, "top")])]
            rows.append(row)
        return rows
    if group[0] == "mirror":
        _, a, b, dummy = group
        parts = min(parts, a.nf, b.nf)
        wa, la, wb, lb = _nm(a.w_um), _nm(a.l_um), _nm(b.w_um), _nm(b.l_um)
        rows = []
        for na, nb in zip(_split(a.nf, parts), _split(b.nf, parts)):
            row = [(kind, wa, la, _alternating(a, na)), (kind, wb, lb, _alternating(b, nb, mirrored=True))]
            if dummy is not None:
                row = ([(kind, wa, la, [Finger("dummy", dummy, dummy, dummy, "top")])] + row
                       + [(kind, wb, lb, [Finger("dummy", dummy, dummy, dummy, "top")])])
            rows.append(row)
        return rows
    _, d = group
    return [[(kind, _nm(d.w_um), _nm(d.l_um), _alternating(d, n))] for n in _split(d.nf, min(parts, d.nf))]


def _span(islands, grid):
    return _row_columns(islands, grid)[1]


def _pack(islands, limit, grid):
    """Islands into rows of at most `limit` tracks (an island wider than the limit gets a row of its own)."""
    rows = []
    for isl in sorted(islands, key=lambda i: -_span([i], grid)):
        for row in rows:
            if _span(row + [isl], grid) <= limit:
                row.append(isl)
                break
        else:
            rows.append([isl])
    return rows


def plan_rows(cell, grid, fold_um=None):
    """Device rows of each kind, bottom to top, as (role, islands), and the body net of each kind. A role wider
    than the fold width is folded into several rows, an ABBA pair by whole A B B A units."""
    if not cell.devices:
        raise LayoutError(f"{cell.name}: no devices")
    for d in cell.devices:
        if d.kind not in ("nfet", "pfet"):
            raise LayoutError(f"{d.name}: kind {d.kind!r} is neither nfet nor pfet")
        if not isinstance(d.nf, int) or d.nf < 1:
            raise LayoutError(f"{d.name}: nf {d.nf!r} is not a whole number of fingers")
        primitives.check_size(d.name, _nm(d.w_um), _nm(d.l_um))
    bulks = {kind: {d.b for d in cell.devices if d.kind == kind} for kind in ("nfet", "pfet")}
    for kind, nets in bulks.items():
        if len(nets) > 1:
            raise LayoutError(f"{cell.name}: {kind} bulks on several nets {sorted(nets)}; one well each is drawn")
    plan = []
    for kind in ("nfet", "pfet"):
        devs = [d for d in cell.devices if d.kind == kind]
        roles = list(ROW_ROLES.get(kind, []))
        for d in devs:
            if d.role not in roles:
                roles.append(d.role)
        for role in roles:
            members = [d for d in devs if d.role == role]
            if members:
                plan.append((kind, role, _role_groups(kind, members, role)))
    # The fold width is the side of a square of the rows' footprint, at least 40 um. Each row counts as its widest
    # W plus about 3 um of gate bars, taps and tracks.
    unfolded = {}
    area = 0.0
    for kind, role, groups in plan:
        islands = [i for g in groups for row in _group_rows(kind, g, 1) for i in row]
        unfolded[(kind, role)] = islands
        area += _span(islands, grid) * grid.pitch_x * 1e-3 * (max(i[1] for i in islands) * 1e-3 + 3.0)
    limit_um = fold_um if fold_um is not None else max(40.0, math.sqrt(area))
    limit = int(limit_um / (grid.pitch_x * 1e-3))
    rows = {"nfet": [], "pfet": []}
    for kind, role, groups in plan:
        islands = unfolded[(kind, role)]
        if _span(islands, grid) <= limit:
            rows[kind].append((role, islands))
            continue
        singles = []
        for g in groups:
            if g[0] == "single":
                n = int(math.ceil(_span(_group_rows(kind, g, 1)[0], grid) / limit))
                singles += [i for row in _group_rows(kind, g, n) for i in row]
                continue
            n = int(math.ceil(_span(_group_rows(kind, g, 1)[0], grid) / limit))
            for row in _group_rows(kind, g, n):
                rows[kind].append((role, row))
        for row in _pack(singles, limit, grid):
            rows[kind].append((role, row))
    return rows, {k: (next(iter(v)) if v else None) for k, v in bulks.items()}


def _island_gap(a, b, grid):
    """Tracks between the last source/drain track of island a and the first of island b."""
    ea = primitives.diff_end(a[2], grid)
    eb = primitives.diff_end(b[2], grid)
    need = ea + eb + tech.nm("hvdifftap.15a")
    # Gate bars reach half a licon plus li past a contact track, and their li, poly and npc must clear each other.
    reach = tech.nm("licon.1") // 2 + max(tech.nm("licon.15"), primitives.li_end_extension(), tech.nm("licon.8a"))
    need = max(need, 2 * reach + max(tech.nm("npc.2"), tech.nm("poly.2"), tech.nm("li.3")))
    return max(2, int(math.ceil(need / grid.pitch_x)))


def _row_columns(islands, grid):
    """Relative first track of each island and the row's span in tracks."""
    cols = []
    c = 0
    for i, isl in enumerate(islands):
        if i > 0:
            c += _island_gap(islands[i - 1], isl, grid)
        cols.append(c)
        c += primitives.island_span(isl[0], isl[1], isl[2], len(isl[3]), grid)
    return cols, c


def _extents(drawing, kind):
    """Pseudo-layer y extents of a drawing: {pseudo: (ymin, ymax)}."""
    ext = {}

    def put(name, box):
        lo, hi = ext.get(name, (box.bottom, box.top))
        ext[name] = (min(lo, box.bottom), max(hi, box.top))

    nwell_enc = max(tech.nm("hvdifftap.17"), tech.nm("hvdifftap.19"))
    for layer, boxes in drawing.shapes.items():
        for box in boxes:
            if layer == "diff":
                put("ndiff" if kind == "nfet" else "pdiff", box)
                if kind == "pfet":
                    put("nwell", box.enlarged(nwell_enc, nwell_enc))
            elif layer == "tap":
                put(kind, box)
                if kind == "ntap":
                    put("nwell", box.enlarged(nwell_enc, nwell_enc))
            elif layer in ("poly", "li", "mcon", "npc", "nsdm", "psdm", "hvntm"):
                put(layer, box)
            elif layer == "licon":
                put("licon", box)
    # poly licons
    for box in drawing.shapes.get("licon", []):
        on = any(d.contains(box.center()) for d in drawing.shapes.get("diff", []) + drawing.shapes.get("tap", []))
        if not on:
            put("polycon", box)
    rows = [n[2] for p in drawing.pins for n in p.nodes] + [r for f in drawing.fixed for r in (f.a[1], f.b[1])]
    return ext, (min(rows), max(rows))


def _draw_element(grid, plan, row, col_lo, col_hi, drawing=None):
    d = drawing or Drawing(grid)
    if plan.kind in ("ptap", "ntap"):
        primitives.draw_tap(d, plan.kind, col_lo, col_hi, row, plan.net)
    else:
        bottoms = [row + primitives.bottom_track(w, grid) for kind, w, l, fingers, col0 in plan.islands
                   if any(f.side == "bottom" for f in fingers)]
        row_bottom = min(bottoms) if bottoms else None
        diff = db.Box()
        for kind, w, l, fingers, col0 in plan.islands:
            island = primitives.draw_island(d, kind, w, l, fingers, col0, row, row_bottom, implants=False)
            diff += island.diff
        primitives.draw_implants(d, plan.kind, diff)
    return d


def _min_offset(lower, upper, rules, grid, channel):
    """Least track offset from the lower element's reference track to the upper's."""
    (lext, (_, lmax)), (uext, (umin, _)) = lower, upper
    need_tracks = lmax + 1 + channel - umin
    need_nm = -10 ** 9
    for (a, b), gap in rules.items():
        if a in lext and b in uext:
            need_nm = max(need_nm, lext[a][1] + gap - uext[b][0])
    return max(need_tracks, int(math.ceil(need_nm / grid.pitch_y)))


def build(cell, channel=2, max_channel=8, margin=3, fold_um=None):
    """Draws the cell; returns Built. Spreads the rows one track at a time until the router succeeds."""
    last = None
    for ch in range(channel, max_channel + 1):
        try:
            return _build_once(cell, ch, margin, fold_um)
        except RoutingError as err:
            last = err
    raise RoutingError(f"{cell.name}: routing failed with up to {max_channel} free tracks between rows: {last}")


def _build_once(cell, channel, margin, fold_um):
    grid = grid_from_rules()
    rows, bulks = plan_rows(cell, grid, fold_um)
    rules = tech.stack_gaps()

    # rows centred on column 0
    plans = []
    lo_col, hi_col = 0, 0
    for kind in ("nfet", "pfet"):
        for role, islands in rows[kind]:
            cols, span = _row_columns(islands, grid)
            start = -(span // 2)
            plan = RowPlan(kind, [(k, w, l, f, start + c) for (k, w, l, f), c in zip(islands, cols)], label=role)
            plans.append(plan)
            lo_col = min(lo_col, start)
            hi_col = max(hi_col, start + span)
    tap_lo, tap_hi = lo_col - 1, hi_col + 1
    col_shift = margin + 1 - tap_lo

    # vertical order
    sequence = []
    n_rows = [p for p in plans if p.kind == "nfet"]
    p_rows = [p for p in plans if p.kind == "pfet"]
    if n_rows:
        sequence.append(RowPlan("ptap", net=bulks["nfet"], label="ptap"))
        for p in n_rows:
            sequence += [p, RowPlan("ptap", net=bulks["nfet"], label="ptap")]
    if p_rows:
        sequence.append(RowPlan("ntap", net=bulks["pfet"], label="ntap"))
        for p in p_rows:
            sequence += [p, RowPlan("ntap", net=bulks["pfet"], label="ntap")]

    elements = [(_extents(_draw_element(grid, p, 0, tap_lo, tap_hi), p.kind)) for p in sequence]
    row_of = [0]
    for i in range(1, len(sequence)):
        row_of.append(row_of[-1] + _min_offset(elements[i - 1], elements[i], rules, grid, channel))
    row_shift = margin + 1 - min(r + e[1][0] for r, e in zip(row_of, elements))

    drawing = Drawing(grid)
    for plan, r in zip(sequence, row_of):
        shifted = RowPlan(plan.kind, [(k, w, l, f, c + col_shift) for k, w, l, f, c in plan.islands], plan.net)
        _draw_element(grid, shifted, r + row_shift, tap_lo + col_shift, tap_hi + col_shift, drawing)

    # wells and the thick-oxide marker
    nwell_enc = max(tech.nm("hvdifftap.17"), tech.nm("hvdifftap.19"))
    if p_rows:
        first_ntap = next(i for i, p in enumerate(sequence) if p.kind == "ntap")
        y_lo = grid.y(row_of[first_ntap] + row_shift) - primitives.tap_height() // 2 - nwell_enc
        well = db.Box()
        for layer in ("diff", "tap"):
            for box in drawing.shapes.get(layer, []):
                if box.bottom >= y_lo:
                    well += box
        well = db.Box(well.left - nwell_enc, y_lo, well.right + nwell_enc, well.top + nwell_enc)
        drawing.add("nwell", well)
    _check_tap_reach(drawing)
    feol = drawing.bbox(["diff", "tap", "nwell", "poly", "nsdm", "psdm", "hvntm", "npc"])
    enc = tech.nm("hvdifftap.22")  # the box is far wider than hvi.1
    drawing.add("hvi", feol.enlarged(enc, enc))

    # routing grid
    all_rows = [n[2] for p in drawing.pins for n in p.nodes]
    cols = tap_hi + col_shift + margin + 2
    n_grid_rows = max(all_rows) + margin + 2
    router = Router(grid, cols, n_grid_rows)
    for wire in drawing.fixed:
        router.add_fixed(wire)
    for pin in drawing.pins:
        router.add_pin(pin)
    nets = {p.net for p in drawing.pins}
    missing = [n for n in cell.nets() if n not in nets and n in cell.ports]
    if missing:
        raise LayoutError(f"{cell.name}: ports {missing} reach no device")
    axis = (tap_lo + tap_hi) / 2 + col_shift
    side_of = _port_sides(cell, drawing, axis, bulks)
    for port in cell.ports:
        side = side_of[port]
        if side == "left":
            nodes = [(M2, 0, r) for r in range(n_grid_rows)]
        elif side == "right":
            nodes = [(M2, cols - 1, r) for r in range(n_grid_rows)]
        elif side == "top":
            nodes = [(M2, c, n_grid_rows - 1) for c in range(cols)]
        else:
            nodes = [(M2, c, 0) for c in range(cols)]
        router.add_pin(Pin(port, "free", nodes, f"port:{port}"))
    result = router.route()

    # cell shapes and pins
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell.name)
    idx = {name: layout.layer(*ld) for name, ld in tech.LAYERS.items()}
    for layer, boxes in drawing.shapes.items():
        region = db.Region()
        for box in boxes:
            region.insert(box)
        top.shapes(idx[layer]).insert(region.merged())
    for layer, boxes in router.shapes(result).items():
        region = db.Region()
        for box in boxes:
            region.insert(box)
        top.shapes(idx[layer]).insert(region.merged())
    for port in cell.ports:
        node = result.port_nodes[f"port:{port}"]
        layer, col, row = node
        name = "met2" if layer == M2 else "met1"
        pad = grid.pad(col, row)
        top.shapes(idx[f"{name}_pin"]).insert(pad)
        top.shapes(idx[f"{name}_pin"]).insert(db.Text(port, db.Trans(pad.center().x, pad.center().y)))
        top.shapes(idx[f"{name}_label"]).insert(db.Text(port, db.Trans(pad.center().x, pad.center().y)))
    bbox = top.bbox()
    return Built(layout, top, bbox.width() * bbox.height() * tech.DBU_UM ** 2, bbox.width() * tech.DBU_UM,
                 bbox.height() * tech.DBU_UM, channel, result.passes, drawing.gates, sequence)


def _check_tap_reach(drawing):
    """Every diffusion lies within LU.2 (nfet) or LU.3 (pfet) of a tap strip of its own well."""
    wells = drawing.shapes.get("nwell", [])
    taps = drawing.shapes.get("tap", [])
    for diff in drawing.shapes.get("diff", []):
        in_well = any(w.contains(diff.center()) for w in wells)
        reach = tech.nm("LU.3") if in_well else tech.nm("LU.2")
        near = [t for t in taps if any(w.contains(t.center()) for w in wells) == in_well]
        dist = min((max(t.bottom - diff.top, diff.bottom - t.top, 0) for t in near), default=None)
        if dist is None or dist > reach:
            raise LayoutError(f"diffusion at {diff} has no tap of its well within {reach / 1000} um")


def _port_sides(cell, drawing, axis, bulks):
    """Edge of each port's landing: the substrate net at the bottom, the nwell net at the top, others on the side
    of their pins' centroid (a tie goes to the side with fewer ports so far, left first)."""
    sides = {}
    count = {"left": 0, "right": 0}
    for port in cell.ports:
        if port == bulks.get("nfet"):
            sides[port] = "bottom"
            continue
        if port == bulks.get("pfet"):
            sides[port] = "top"
            continue
        cols = [n[1] for p in drawing.pins if p.net == port for n in p.nodes]
        centre = sum(cols) / len(cols) if cols else axis
        if abs(centre - axis) < 1.0:
            side = "left" if count["left"] <= count["right"] else "right"
        else:
            side = "left" if centre < axis else "right"
        sides[port] = side
        count[side] += 1
    return sides


def write(built, path):
    """Writes a built cell to a GDS file whose library name says what generated it."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "klamdacsizer.layout"
    built.layout.write(str(path), options)
