"""Folded-cascode OTA core (cell mdac_ota) from the stage plan and the gm/ID tables.

Topology: nfet input pair M1/M2 on tail M0; pfet current sources M3/M4 feed the folding nodes fa/fb; pfet cascodes
M5/M6 to outn/outp; nfet cascodes M7/M8 on nfet sinks M9/M10, whose gates are the CMFB input `cmfb`. Every bias comes
from the one current into `ibias`: MB1 (diode) mirrors to the tail M0, to MB2 (feeds the pfet diode MB3, which mirrors
to M3/M4 and MB6) and to MB4 (feeds the pfet cascode bias diode MB5); MB6 feeds the nfet cascode bias, a wide-swing
pair: MB7 (diode, the cascodes' current density) on MB8 (gate on vbnc, in triode), so that the sinks' VDS follows
MB8's VDS at every corner. A plain nfet diode would need a finger narrower than the kit's 0.42 um at 0.5 uA.

Mirrors are ratioed by whole fingers of one finger width and one length, so their ratios are exact in the layout.
"""

import dataclasses
import math

from .. import kit
from ..circuit import Cell, Device
from . import plan as stage

PORTS = ("inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss")
SIGNAL_PATH = ("tail", "fa", "fb", "outp", "outn", "na", "nb")
GRID_UM = 0.01            # sizes are snapped to 10 nm
W_FINGER_MAX_UM = 4.0     # fingers wider than this are split
CJ_F_PER_UM = 1.0e-15     # drain junction and overlap estimate per um of width, for the folding and sink nodes


class SizingError(ValueError):
    """No size meets the specification with the tables at hand."""


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the sizing, each a number a designer would set; the lengths are searched."""

    gm_id_pair: float = 18.0       # moderate inversion: gm per current near the top of the thick-oxide table
    l_pair: float = 1.0
    w_pair_finger: float = 2.0
    gm_id_cas: float = 14.0
    gm_id_src: float = 9.0         # current sources in strong inversion: small gm per current, low noise
    fold_ratio: float = 1.25       # cascode-branch current over the pair's branch current
    ibias_ua: float = 0.5          # current into the ibias pin
    nbias_fingers: int = 2         # MB6 fingers: the nfet cascode bias branch carries this many times ibias
    sat_margin_v: float = 0.2      # VDS - VDSAT that the bias keeps on each source and sink at tt
    min_margin_v: float = 0.05     # VDS - VDSAT that every signal-path device keeps at every corner
    gbw_margin: float = 1.3        # GBW over the settling target at tt, for the slow corner and the extraction
    cout_f: float = 30e-15         # OTA output and wiring capacitance a side, before layout (estimate)
    cwire_in_f: float = 10e-15     # wiring at each OTA input, before layout (estimate)
    lengths: tuple = (1.0, 2.0, 4.0, 8.0)


@dataclasses.dataclass
class Op:
    """Small-signal operating point of one device at one corner."""

    id_a: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    vgs: float
    vth: float
    vdsat: float
    vds: float


@dataclasses.dataclass
class Prediction:
    corner: str
    dc_gain_vv: float
    ugf_hz: float
    pm_deg: float
    current_ua: float
    swing_lo_v: float
    swing_hi_v: float
    vds_margin_v: float
    cmfb_v: float
    gm1_s: float

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.dc_gain_vv)


@dataclasses.dataclass
class OtaDesign:
    cell: Cell
    plan: stage.StagePlan
    choices: Choices
    currents: dict          # named branch currents, A
    cload_f: float          # the ota_gain bench's load a side (the stage's effective phi2 load less the OTA's own)
    cp_f: float             # summing-node capacitance of the OTA input
    gbw_target_hz: float
    predictions: dict       # corner: Prediction
    quarter: dict           # corner: Prediction of the copy with the pair's W cut to a quarter (DR12)


def _op(table, id_a, w_um, l_um, vds, vsb):
    point = table.at_current(id_w=id_a / w_um, l=l_um, vds=vds, vsb=vsb)
    return Op(id_a=id_a, gm=point["gm_id"] * id_a, gds=point["gds_id"] * id_a, gmbs=point["gmbs_id"] * id_a,
              cgg=point["cgg_w"] * w_um, vgs=point["vgs"], vth=point["vth"], vdsat=point["vdsat"], vds=vds)


def _vgs_at(table, id_a, w_um, l_um, vds, vsb):
    return table.at_current(id_w=id_a / w_um, l=l_um, vds=vds, vsb=vsb)["vgs"]


def output_resistance(ops):
    """Rout a side: (gm5 + gmbs5) ro5 (ro3 || ro1) up, (gm7 + gmbs7) ro7 ro9 down, with the plain ro terms."""
    r_fold = 1 / (ops["M3"].gds + ops["M1"].gds)
    r_up = (ops["M5"].gm + ops["M5"].gmbs) / ops["M5"].gds * r_fold + 1 / ops["M5"].gds + r_fold
    r_sink = 1 / ops["M9"].gds
    r_dn = (ops["M7"].gm + ops["M7"].gmbs) / ops["M7"].gds * r_sink + 1 / ops["M7"].gds + r_sink
    return r_up * r_dn / (r_up + r_dn)


def dc_gain(ops):
    """Differential DC gain gm1 Rout."""
    return ops["M1"].gm * output_resistance(ops)


def _snap(value):
    return round(value / GRID_UM) * GRID_UM


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Every W (a finger), L and nf, and the branch currents they were sized for."""

    devices: dict           # name: (w_finger_um, l_um, nf)
    ibias_a: float
    i_pair_a: float         # one side of the pair
    i_src_a: float          # one pfet source
    i_cas_a: float          # one cascode branch


def _pair_sizes(tables, plan, choices, gbw_target, cp_f, vds, vsb):
    """gm1 for the stage's load and GBW, then I and W of one side of the pair at the chosen gm/ID and L."""
    c_total = stage.load_f(plan, cp_f, choices.cout_f)
    gm1 = 2 * math.pi * gbw_target * c_total
    current = gm1 / choices.gm_id_pair
    point = tables["nfet"].at_gmid(gm_id=choices.gm_id_pair, l=choices.l_pair, vds=vds, vsb=vsb)
    width = current / point["id_w"]
    nf = max(2, 2 * math.ceil(width / (2 * choices.w_pair_finger)))
    return current, _snap(width / nf), nf, point["cgg_w"] * width


def size(spec, tables, choices=Choices()):
    """Sizes of the OTA at tt; the cascode and source lengths are searched over choices.lengths."""
    plan = stage.stage_plan(spec)
    tt = tables["tt"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    # Pair: iterate the summing-node capacitance, which sets beta and so the GBW that the settling needs.
    cp_f, v_tail, v_fa = 0.0, 0.7, vdd - 0.4
    for _ in range(20):
        gbw_target = stage.gbw_hz(plan, cp_f) * choices.gbw_margin
        i_pair, w1, nf1, cgg = _pair_sizes(tt, plan, choices, gbw_target, cp_f, v_fa - v_tail, v_tail)
        v_tail = vcm - tt["nfet"].at_current(id_w=i_pair / (w1 * nf1), l=choices.l_pair, vds=v_fa - v_tail, vsb=v_tail)["vgs"]
        new_cp = cgg + choices.cwire_in_f
        if abs(new_cp - cp_f) < 1e-18:
            break
        cp_f = new_cp
    # Mirrors: one finger of the nfet family carries ibias; the tail takes whole fingers (rounded up, for gm).
    ib = choices.ibias_ua * 1e-6
    nf_tail = math.ceil(2 * i_pair / ib - 1e-9)
    i_pair = nf_tail * ib / 2
    nf_src = math.ceil((1 + choices.fold_ratio) * i_pair / ib - 1e-9)
    i_src = nf_src * ib
    i_cas = i_src - i_pair
    best = None
    for lc in choices.lengths:
        for ls in choices.lengths:
            sizes = _branch_sizes(spec, tables, choices, plan, ib, i_pair, i_src, i_cas, (w1, nf1), nf_tail, nf_src, lc, ls)
            if sizes is None:
                continue
            try:
                predictions = {corner: predict(spec, tables[corner], sizes, choices, plan, cp_f, corner) for corner in tables}
            except ValueError:
                continue
            ok = all(p.dc_gain_db >= spec["accuracy.ota_gain_min_db"] + spec["accuracy.gain_margin_db"]
                     and p.vds_margin_v > choices.min_margin_v for p in predictions.values())
            area = sum(w * l * nf for w, l, nf in sizes.devices.values())
            if ok and (best is None or area < best[0]):
                best = (area, sizes, predictions)
    if best is None:
        raise SizingError("no cascode and source length in the tables gives the OTA gain with its margin at every corner")
    return plan, cp_f, gbw_target, best[1], best[2]



def _split(width):
    nf = max(1, math.ceil(width / W_FINGER_MAX_UM - 1e-9))
    return _snap(width / nf), nf


def _width_at(table, vgs, vds, current, lengths):
    """A device with its gate at vgs and its drain at vds (vds = vgs for a diode) that carries current: the shortest
    length whose finger width is at least W_MIN."""
    for length in sorted(lengths):
        width = current / table.at_vgs(vgs=vgs, l=length, vds=vds, vsb=0.0)["id_w"]
        if width >= kit.W_MIN_UM:
            w, nf = _split(width)
            return w, length, nf
    return None


def _branch_sizes(spec, tables, choices, plan, ib, i_pair, i_src, i_cas, pair, nf_tail, nf_src, lc, ls):
    tt = tables["tt"]
    n, p = tt["nfet"], tt["pfet"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    try:
        w_nm = _snap(ib / n.at_gmid(gm_id=choices.gm_id_src, l=ls, vds=0.5, vsb=0.0)["id_w"])
        w_pm = _snap(ib / p.at_gmid(gm_id=choices.gm_id_src, l=ls, vds=0.5, vsb=0.0)["id_w"])
        w_sink, nf_sink = _split(i_cas / n.at_gmid(gm_id=choices.gm_id_src, l=ls, vds=0.5, vsb=0.0)["id_w"])
        w_cn, nf_cn = _split(i_cas / n.at_gmid(gm_id=choices.gm_id_cas, l=lc, vds=1.0, vsb=0.4)["id_w"])
        w_cp, nf_cp = _split(i_cas / p.at_gmid(gm_id=choices.gm_id_cas, l=lc, vds=1.0, vsb=0.4)["id_w"])
        if min(w_nm, w_pm, w_sink, w_cn, w_cp) < kit.W_MIN_UM:
            return None
        # Bias points at tt: each source and sink keeps sat_margin above its VDSAT.
        vsd3 = p.at_current(id_w=i_src / (w_pm * nf_src), l=ls, vds=0.5, vsb=0.0)["vdsat"] + choices.sat_margin_v
        v_fa = vdd - vsd3
        vsg5 = p.at_current(id_w=i_cas / (w_cp * nf_cp), l=lc, vds=v_fa - vcm, vsb=vdd - v_fa)["vgs"]
        vbpc = v_fa - vsg5
        vds9 = n.at_current(id_w=i_cas / (w_sink * nf_sink), l=ls, vds=0.5, vsb=0.0)["vdsat"] + choices.sat_margin_v
        vgs7 = n.at_current(id_w=i_cas / (w_cn * nf_cn), l=lc, vds=vcm - vds9, vsb=vds9)["vgs"]
        vbnc = vds9 + vgs7
        b5 = _width_at(p, vdd - vbpc, vdd - vbpc, ib, choices.lengths)
        # MB7 at the cascodes' current density drops VGS7; MB8, gate on vbnc, drops vds9 in triode at ibias.
        i_nb = choices.nbias_fingers * ib
        w7, nf7 = _split(w_cn * nf_cn * i_nb / i_cas)
        b7 = (w7, lc, nf7)
        b8 = _width_at(n, vbnc, vds9, i_nb, choices.lengths)
    except ValueError:
        return None
    if b5 is None or b8 is None or w7 < kit.W_MIN_UM:
        return None
    w1, nf1 = pair
    devices = {
        "M1": (w1, choices.l_pair, nf1), "M2": (w1, choices.l_pair, nf1),
        "M0": (w_nm, ls, nf_tail),
        "M3": (w_pm, ls, nf_src), "M4": (w_pm, ls, nf_src),
        "M5": (w_cp, lc, nf_cp), "M6": (w_cp, lc, nf_cp),
        "M7": (w_cn, lc, nf_cn), "M8": (w_cn, lc, nf_cn),
        "M9": (w_sink, ls, nf_sink), "M10": (w_sink, ls, nf_sink),
        "MB1": (w_nm, ls, 1), "MB2": (w_nm, ls, 1), "MB4": (w_nm, ls, 1),
        "MB3": (w_pm, ls, 1), "MB6": (w_pm, ls, choices.nbias_fingers),
        "MB5": b5, "MB7": b7, "MB8": b8,
    }
    return Sizes(devices, ib, i_pair, i_src, i_cas)


def _bisect(rising, target, low, high, steps=40):
    """The x in [low, high] where the rising function reaches target: bisection, a fixed count of steps."""
    for _ in range(steps):
        middle = (low + high) / 2
        if rising(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bench_load_f(plan, cp_f):
    """The ota_gain bench's load a side: the stage's phi2 load outside the OTA (back end, CMFB, Cf in series)."""
    return stage.load_f(plan, cp_f, 0.0)


def _settle(function, start, count=8):
    """Fixed-point iteration of a node voltage, a fixed count of steps."""
    value = start
    for _ in range(count):
        value = function(value)
    return value


def predict(spec, corner_tables, sizes, choices, plan, cp_f, corner=""):
    """DC gain, UGF and PM in the ota_gain bench, current, swing, saturation margin and CMFB voltage at one corner."""
    n, p = corner_tables["nfet"], corner_tables["pfet"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    d = sizes.devices

    def width(name):
        return d[name][0] * d[name][2]

    def vgs(table, name, current, vds, vsb):
        return _vgs_at(table, current, width(name), d[name][1], vds, vsb)

    ib, i1, isrc, ic = sizes.ibias_a, sizes.i_pair_a, sizes.i_src_a, sizes.i_cas_a
    vsg_b5 = _settle(lambda v: vgs(p, "MB5", ib, v, 0.0), 1.0)
    vbpc = vdd - vsg_b5
    v_fa = _settle(lambda v: vbpc + vgs(p, "M5", ic, v - vcm, vdd - v), vdd - 0.4)
    i_nb = d["MB6"][2] * ib

    def vbnc_from(vds8):
        return _settle(lambda v: vgs(n, "MB7", i_nb, v - vds8, vds8), 1.4) + vds8

    # MB8's current rises with its VDS, both directly and through its gate vbnc = VGS(MB7) + VDS(MB8).
    vds8 = _bisect(lambda v: n.at_vgs(vgs=vbnc_from(v), l=d["MB8"][1], vds=v, vsb=0.0)["id_w"] * width("MB8"),
                   i_nb, 0.1, 1.0)
    vbnc = vbnc_from(vds8)
    v_na = _settle(lambda v: vbnc - vgs(n, "M7", ic, vcm - v, v), 0.3)
    v_tail = _settle(lambda v: vcm - vgs(n, "M1", i1, v_fa - v, v), 0.7)
    ops = {
        "M0": _op(n, 2 * i1, width("M0"), d["M0"][1], v_tail, 0.0),
        "M1": _op(n, i1, width("M1"), d["M1"][1], v_fa - v_tail, v_tail),
        "M3": _op(p, isrc, width("M3"), d["M3"][1], vdd - v_fa, 0.0),
        "M5": _op(p, ic, width("M5"), d["M5"][1], v_fa - vcm, vdd - v_fa),
        "M7": _op(n, ic, width("M7"), d["M7"][1], vcm - v_na, v_na),
        "M9": _op(n, ic, width("M9"), d["M9"][1], v_na, 0.0),
    }
    gain = dc_gain(ops)
    c_out = bench_load_f(plan, cp_f) + choices.cout_f + ops["M1"].cgg + choices.cwire_in_f
    ugf = ops["M1"].gm / (2 * math.pi * c_out)
    c_fa = ops["M5"].cgg + CJ_F_PER_UM * (width("M3") + width("M1"))
    c_na = ops["M7"].cgg + CJ_F_PER_UM * width("M9")
    poles = [(ops["M5"].gm + ops["M5"].gmbs) / (2 * math.pi * c_fa), (ops["M7"].gm + ops["M7"].gmbs) / (2 * math.pi * c_na)]
    pm = 90.0 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles)
    current = 2 * isrc + 2 * ib + i_nb + ib  # VDD: two sources, the MB3, MB5 and MB6 branches; IBIAS: MB1
    return Prediction(corner=corner, dc_gain_vv=gain, ugf_hz=ugf, pm_deg=pm, current_ua=current * 1e6,
                      swing_lo_v=v_na + ops["M7"].vdsat, swing_hi_v=v_fa - ops["M5"].vdsat,
                      vds_margin_v=min(op.vds - op.vdsat for op in ops.values()),
                      cmfb_v=vgs(n, "M9", ic, v_na, 0.0), gm1_s=ops["M1"].gm)


NETS = {  # name: kind, drain, gate, source, body, role, matched group
    "M1": ("nfet", "fa", "inp", "tail", "vss", "pair", "pair"),
    "M2": ("nfet", "fb", "inn", "tail", "vss", "pair", "pair"),
    "M0": ("nfet", "tail", "ibias", "vss", "vss", "tail", ""),
    "M3": ("pfet", "fa", "vbp", "vdd", "vdd", "src_p", "src_p"),
    "M4": ("pfet", "fb", "vbp", "vdd", "vdd", "src_p", "src_p"),
    "M5": ("pfet", "outn", "vbpc", "fa", "vdd", "cas_p", "cas_p"),
    "M6": ("pfet", "outp", "vbpc", "fb", "vdd", "cas_p", "cas_p"),
    "M7": ("nfet", "outn", "vbnc", "na", "vss", "cas_n", "cas_n"),
    "M8": ("nfet", "outp", "vbnc", "nb", "vss", "cas_n", "cas_n"),
    "M9": ("nfet", "na", "cmfb", "vss", "vss", "sink_n", "sink_n"),
    "M10": ("nfet", "nb", "cmfb", "vss", "vss", "sink_n", "sink_n"),
    "MB1": ("nfet", "ibias", "ibias", "vss", "vss", "bias", ""),
    "MB2": ("nfet", "vbp", "ibias", "vss", "vss", "bias", ""),
    "MB3": ("pfet", "vbp", "vbp", "vdd", "vdd", "bias", ""),
    "MB4": ("nfet", "vbpc", "ibias", "vss", "vss", "bias", ""),
    "MB5": ("pfet", "vbpc", "vbpc", "vdd", "vdd", "bias", ""),
    "MB6": ("pfet", "vbnc", "vbp", "vdd", "vdd", "bias", ""),
    "MB7": ("nfet", "vbnc", "vbnc", "vbnx", "vss", "bias", ""),
    "MB8": ("nfet", "vbnx", "vbnc", "vss", "vss", "bias", ""),
}


def cell(sizes):
    devices = []
    for name, (kind, drain, gate, source, body, role, match) in NETS.items():
        w, l, nf = sizes.devices[name]
        devices.append(Device(name, kind, drain, gate, source, body, round(w, 3), round(l, 3), int(nf), role, match))
    return Cell("mdac_ota", PORTS, tuple(devices), SIGNAL_PATH)


def with_pair_width(sizes, factor):
    """A copy whose input pair has its finger width multiplied by factor, all else as sized (DR12's faulted copy)."""
    devices = dict(sizes.devices)
    for name in ("M1", "M2"):
        w, l, nf = devices[name]
        devices[name] = (_snap(w * factor), l, nf)
    return dataclasses.replace(sizes, devices=devices)


def design(spec, tables, choices=Choices()):
    """The sized OTA with its predictions at every corner, and those of the quarter-width pair copy."""
    plan, cp_f, gbw_target, sizes, predictions = size(spec, tables, choices)
    quarter = with_pair_width(sizes, 0.25)
    faulted = {corner: predict(spec, tables[corner], quarter, choices, plan, cp_f, corner) for corner in tables}
    currents = {"ibias": sizes.ibias_a, "pair": sizes.i_pair_a, "source": sizes.i_src_a, "cascode": sizes.i_cas_a}
    return OtaDesign(cell(sizes), plan, choices, currents, bench_load_f(plan, cp_f), cp_f, gbw_target, predictions, faulted), sizes
