import dataclasses
import math

import numpy as np

from .. import kit
from . import ladder as ladder_sizing
from . import plan as stage
from . import switches as switch_sizing
from . import timing as clocks
from .ota import CJ_F_PER_UM, DeviceSize, SizingError

PORTS = ("vinp", "vinn", "tapp", "tapn", "vcm", "p1", "p1b", "p1e", "p1eb", "lat", "dout", "vdd", "vss")
THRESHOLDS = (1, 8, 15)
GRID_UM = 0.01
EPSILON_OX_F_PER_M = 3.9 * 8.8541878128e-12
BOLTZMANN = 1.380649e-23
MODELS = {"nfet": kit.MODELS["nfet"], "pfet": kit.MODELS["pfet"]}
KIT_NAMES = ("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
             "sw_tox_hv_nom", "sw_mm_cmim", "sw_cap_mim_ca", "sw_cap_mim_dw")
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"
KICK_STEPS = 200                # time steps of the lat edge in the isolation kick

# name: kind, drain, gate, source, body, group
NETS = {
    "MSVP": ("nfet", "bp", "p1", "vinp", "vss", "input switches"),
    "MSVPB": ("pfet", "bp", "p1b", "vinp", "vdd", "input switches"),
    "MSVN": ("nfet", "bn", "p1", "vinn", "vss", "input switches"),
    "MSVNB": ("pfet", "bn", "p1b", "vinn", "vdd", "input switches"),
    "MSTP": ("nfet", "bp", "p1b", "tapp", "vss", "tap switches"),
    "MSTPB": ("pfet", "bp", "p1", "tapp", "vdd", "tap switches"),
    "MSTN": ("nfet", "bn", "p1b", "tapn", "vss", "tap switches"),
    "MSTNB": ("pfet", "bn", "p1", "tapn", "vdd", "tap switches"),
    "MSCP": ("nfet", "ap", "p1e", "vcm", "vss", "plate switches"),
    "MSCPB": ("pfet", "ap", "p1eb", "vcm", "vdd", "plate switches"),
    "MSCN": ("nfet", "an", "p1e", "vcm", "vss", "plate switches"),
    "MSCNB": ("pfet", "an", "p1eb", "vcm", "vdd", "plate switches"),
    # The pair's gates leave the input capacitors' plates as lat rises, before the strobe reaches the tail two
    # inverters later, so that the latch's kick stays off the plates and the ladder taps that other comparators share.
    "MGP": ("pfet", "gp", "lat", "ap", "vdd", "gate isolation"),
    "MGN": ("pfet", "gn", "lat", "an", "vdd", "gate isolation"),
    "MLBP": ("pfet", "latb", "lat", "vdd", "vdd", "strobe delay"),
    "MLBN": ("nfet", "latb", "lat", "vss", "vss", "strobe delay"),
    "MLDP": ("pfet", "latd", "latb", "vdd", "vdd", "strobe delay"),
    "MLDN": ("nfet", "latd", "latb", "vss", "vss", "strobe delay"),
    "M0": ("nfet", "tail", "latd", "vss", "vss", "latch"),
    "M1": ("nfet", "dp", "gp", "tail", "vss", "latch"),
    "M2": ("nfet", "dn", "gn", "tail", "vss", "latch"),
    "M3": ("nfet", "op", "on", "dp", "vss", "latch"),
    "M4": ("nfet", "on", "op", "dn", "vss", "latch"),
    "M5": ("pfet", "op", "on", "vdd", "vdd", "latch"),
    "M6": ("pfet", "on", "op", "vdd", "vdd", "latch"),
    "M7": ("pfet", "op", "latd", "vdd", "vdd", "latch"),
    "M8": ("pfet", "on", "latd", "vdd", "vdd", "latch"),
    "M9": ("pfet", "dp", "latd", "vdd", "vdd", "latch"),
    "M10": ("pfet", "dn", "latd", "vdd", "vdd", "latch"),
    # The latch outputs see inverters, whose input capacitance is the same on both sides whatever the held code.
    "MBPP": ("pfet", "opb", "op", "vdd", "vdd", "latch output inverters"),
    "MBPN": ("nfet", "opb", "op", "vss", "vss", "latch output inverters"),
    "MBNP": ("pfet", "onb", "on", "vdd", "vdd", "latch output inverters"),
    "MBNN": ("nfet", "onb", "on", "vss", "vss", "latch output inverters"),
    "MRA1": ("pfet", "ya", "opb", "vdd", "vdd", "set-reset latch"),
    "MRA2": ("pfet", "q", "qb", "ya", "vdd", "set-reset latch"),
    "MRA3": ("nfet", "q", "opb", "vss", "vss", "set-reset latch"),
    "MRA4": ("nfet", "q", "qb", "vss", "vss", "set-reset latch"),
    "MRB1": ("pfet", "yb", "onb", "vdd", "vdd", "set-reset latch"),
    "MRB2": ("pfet", "qb", "q", "yb", "vdd", "set-reset latch"),
    "MRB3": ("nfet", "qb", "onb", "vss", "vss", "set-reset latch"),
    "MRB4": ("nfet", "qb", "q", "vss", "vss", "set-reset latch"),
    "MIP": ("pfet", "dout", "qb", "vdd", "vdd", "output inverter and its dummy"),
    "MIN": ("nfet", "dout", "qb", "vss", "vss", "output inverter and its dummy"),
    "MIPD": ("pfet", "qd", "q", "vdd", "vdd", "output inverter and its dummy"),
    "MIND": ("nfet", "qd", "q", "vss", "vss", "output inverter and its dummy"),
}
ROLES = {"MSV": "vin_switch", "MST": "tap_switch", "MSC": "plate_switch", "MG": "isolation", "ML": "logic",
         "M0": "tail", "M1": "pair", "M2": "pair", "M3": "latch_n", "M4": "latch_n", "M5": "latch_p", "M6": "latch_p",
         "M7": "reset", "M8": "reset", "M9": "reset", "M10": "reset", "MB": "logic", "MR": "logic", "MI": "logic"}
CLOCKS = ("p1", "p1b", "p1e", "p1eb", "lat")
DYNAMIC_NODES = ("op", "on", "dp", "dn", "tail", "opb", "onb", "q", "qb", "ya", "yb", "dout", "qd", "latb", "latd")


def role(name):
    if name in ROLES:
        return ROLES[name]
    return ROLES[name[:3] if name.startswith("MS") else name[:2]]


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the comparator, each a number a designer would set."""

    cin_units: int = 1              # input capacitor a side, in array units drawn as the array draws one
    pair: tuple = (4.0, 2.0)        # latch input pair w, L in um, one finger each
    tail: tuple = (0.42, 8.0)       # a weak tail: a slow common-mode kick on the floating plates when lat rises
    latch_n: tuple = (1.0, 1.0)
    latch_p: tuple = (1.0, 1.0)
    reset: tuple = (0.42, 0.5)
    isolation: tuple = (0.42, 0.5)  # pfet between each plate and its pair gate
    switch_accuracy: float = 1e-4   # settling of each gate's node in its phase
    logic_n: tuple = (0.42, 0.5)
    logic_p: tuple = (0.84, 0.5)
    offset_limit_mv: float = 21.0   # |mean| + 3 sigma at every threshold and corner
    cm_error_mv: float = 50.0       # input common mode against the taps' mid, which capacitor mismatch turns into offset
    injection_share: float = 0.5    # share of a plate switch's channel charge that reaches the floating plate
    cplate_wire_f: float = 3e-15    # wiring of the latch-side plate (estimate)
    cbottom_f: float = 1.5e-15      # bottom plate to substrate and wiring, per array unit (estimate)
    # The latch pair's VTH is looked up at the table's largest VSB: its source starts near VDD when lat rises.
    latch_vsb_v: float = 1.5


def gates(spec, tables, choices, unit_f, mismatch):
    """The transmission gates by the switch sizing: {role: (nfet DeviceSize, pfet DeviceSize)}. The input and tap
    gates' pfets conduct as their nfets do at the mirrored voltage of the outer taps at tt, so the latch's kick
    meets the same hold on both bottom plates at thresholds 1 and 15."""
    n, p = tables["tt"]["nfet"], tables["tt"]["pfet"]
    vdd, vcm, vref = spec["supply.vdd_v"], stage.VCM_V, stage.VREF_PLAN_V
    l = switch_sizing.CHOICES.l_um
    v = vcm - vref / 2 + vref * ladder_sizing.comparator_taps(1)[0] / ladder_sizing.SEGMENTS
    g_n, _ = switch_sizing.conductance_w(n, vdd - v, v, l, kit.W_MIN_UM)
    g_p, _ = switch_sizing.conductance_w(p, vdd - v, v, l, kit.W_MIN_UM)
    matched = dataclasses.replace(switch_sizing.CHOICES, p_to_n=g_n / g_p)
    timing = clocks.timing(spec)
    cin = choices.cin_units * unit_f
    pair = mismatch.cox_f_um2 * choices.pair[0] * choices.pair[1]
    low, high = vcm - vref / 2, vcm + vref / 2
    found = {}
    for role, cap, time_s, gate_choices, v_low, v_high in (
            ("vin_switch", cin + choices.cin_units * choices.cbottom_f, timing.phi1_us * 1e-6, matched, low, high),
            ("tap_switch", cin, timing.lat_delay_ns * 1e-9, matched, low, high),
            ("plate_switch", cin + pair + choices.cplate_wire_f, timing.phi1_us * 1e-6,
             dataclasses.replace(switch_sizing.CHOICES, p_to_n=1.0), vcm, vcm)):
        n_size, p_size, _ = switch_sizing.size_gate(tables, "tg", cap, time_s, choices.switch_accuracy, v_low,
                                                    v_high, vdd, gate_choices)
        found[role] = (n_size, p_size)
    return found


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """The kit's matching and oxide parameters, with the files they were read from."""

    avt_n_v_um: float
    avt_p_v_um: float
    tox_m: float
    cmim_pct_um: float
    cmim_f_um2: float
    cmim_dw_um: float
    files: tuple

    @property
    def cox_f_um2(self):
        return EPSILON_OX_F_PER_M / self.tox_m * 1e-12


def kit_mismatch(corner="tt", root=None):
    values = ladder_sizing.kit_parameters(corner, KIT_NAMES, root)
    return Mismatch(avt_n_v_um=values[KIT_NAMES[0]][0], avt_p_v_um=values[KIT_NAMES[1]][0],
                    tox_m=values["sw_tox_hv_nom"][0], cmim_pct_um=values["sw_mm_cmim"][0] * 100,
                    cmim_f_um2=values["sw_cap_mim_ca"][0], cmim_dw_um=values["sw_cap_mim_dw"][0] * 1e6,
                    files=tuple(sorted({source for _, source in values.values()})))


@dataclasses.dataclass(frozen=True)
class Sizes:
    devices: dict                   # name: DeviceSize
    unit_w_um: float
    unit_l_um: float
    cin_units: int


@dataclasses.dataclass(frozen=True)
class ComparatorCorner:
    cin_f: float
    cplate_f: float                 # the floating plate to ground before the strobe, the pair's gate included
    cbottom_f: float
    attenuation: float              # cin / (cin + cplate)
    v_tail_v: float                 # tail node when lat rises
    gm_id_pair: float
    front_gain: float               # (gm/ID of the pair) times VTH of the latch pair
    sigma_mv: dict                  # term: sigma at the comparator's input, common to the thresholds
    sigma_cap_mv: float
    injection_cm_mv: float          # step of both plates when p1e falls
    offset: dict                    # k: {mean_mv, sigma_mv, sigma_with_ladder_mv, worst_mv, ...}
    load_shift_mv: dict             # k: threshold shift from the taps' residual of the plates' load, every k
    kick_mv: dict                   # k: threshold shift from the other comparators' isolation pfets, every k
    gate_f: float                   # the pair's gate node once the isolation opens
    isolation_ohm: float            # isolation pfet with its plate at VCM
    isolation_opens_v: float        # lat level at which the isolation of a plate at VCM opens
    gate_noise_mv: float            # kT/C of the two gate nodes at the comparator's input, rms
    current_vdd_ua: float
    current_clocks_ua: float
    clock_load_ff: dict


@dataclasses.dataclass(frozen=True)
class ComparatorDesign:
    sizes: Sizes
    choices: Choices
    mismatch: Mismatch
    ladder: ladder_sizing.LadderDesign
    corners: dict                   # corner: ComparatorCorner

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the comparator has no figures at corner {corner!r}")
        at = self.corners[corner]
        found = {"cin_ff": at.cin_f * 1e15, "cplate_ff": at.cplate_f * 1e15, "attenuation": at.attenuation,
                 "gm_id_pair": at.gm_id_pair, "front_gain": at.front_gain, "injection_cm_mv": at.injection_cm_mv,
                 "sigma_cap_mv": at.sigma_cap_mv, "gate_ff": at.gate_f * 1e15,
                 "isolation_kohm": at.isolation_ohm * 1e-3, "isolation_opens_v": at.isolation_opens_v,
                 "gate_noise_mv": at.gate_noise_mv, "current_vdd_ua": at.current_vdd_ua,
                 "current_clocks_ua": at.current_clocks_ua, "current_ua": at.current_vdd_ua + at.current_clocks_ua,
                 "current_all_ua": ladder_sizing.COMPARATORS * (at.current_vdd_ua + at.current_clocks_ua)}
        found.update({f"sigma_{term}_mv": value for term, value in at.sigma_mv.items()})
        found.update({f"c_{port}_ff": value for port, value in at.clock_load_ff.items()})
        for k in THRESHOLDS:
            for name, value in at.offset[k].items():
                found[f"k{k}_{name}"] = value
        return found

    def threshold_shifts_mv(self, corner):
        """{k: the predicted mean shift of threshold k at corner} for every comparator of the stage."""
        if corner not in self.corners:
            raise KeyError(f"the comparator has no figures at corner {corner!r}")
        at, here = self.ladder.corners[corner], self.corners[corner]
        return {k: here.load_shift_mv[k] + at.bias_shift_mv[k] + here.kick_mv[k]
                for k in range(1, ladder_sizing.COMPARATORS + 1)}

    def table(self):
        s = self.sizes
        found = {"cin_units": s.cin_units, "unit_w_um": s.unit_w_um, "unit_l_um": s.unit_l_um,
                 "avt_n_mv_um": self.mismatch.avt_n_v_um * 1e3, "avt_p_mv_um": self.mismatch.avt_p_v_um * 1e3,
                 "cox_ff_um2": self.mismatch.cox_f_um2 * 1e15, "cmim_pelgrom_pct_um": self.mismatch.cmim_pct_um,
                 "offset_limit_mv": self.choices.offset_limit_mv, "kit_files": list(self.mismatch.files)}
        for name, size in s.devices.items():
            found[f"{name.lower()}_w_um"] = size.w_finger_um
            found[f"{name.lower()}_l_um"] = size.l_um
        return found

    def context(self):
        """The template's names: device lines by group, the input capacitor units and their drawn size."""
        groups = {}
        for name, (kind, drain, gate, source, body, group) in NETS.items():
            size = self.sizes.devices[name]
            groups.setdefault(group, []).append(
                {"name": name, "nets": f"{drain} {gate} {source} {body}", "model": MODELS[kind],
                 "w": f"{size.w_finger_um:.3f}", "l": f"{size.l_um:.3f}", "m": size.fingers})
        return {"ports": " ".join(PORTS), "groups": list(groups.items()), "cin_units": self.sizes.cin_units,
                "cap_model": CAPACITOR_MODEL, "cap_w": f"{self.sizes.unit_w_um:.2f}",
                "cap_l": f"{self.sizes.unit_l_um:.2f}"}


# sizes

def sizes(unit_w_um, unit_l_um, switches, choices):
    pick = {"pair": choices.pair, "tail": choices.tail, "latch_n": choices.latch_n, "latch_p": choices.latch_p,
            "reset": choices.reset, "isolation": choices.isolation}
    devices = {}
    for name, (kind, *_ ) in NETS.items():
        part = role(name)
        if part in switches:
            n, p = switches[part]
            devices[name] = n if kind == "nfet" else p
        elif part == "logic":
            w, l = choices.logic_n if kind == "nfet" else choices.logic_p
            devices[name] = DeviceSize(w, l, 1)
        else:
            w, l = pick[part]
            devices[name] = DeviceSize(w, l, 1)
    for name, size in devices.items():
        if size.w_finger_um < kit.W_MIN_UM - 1e-9:
            raise SizingError(f"{name} ({role(name)}) is {size.w_finger_um:g} um wide, narrower than the kit's "
                              f"{kit.W_MIN_UM:g} um", f"Choices.{role(name)}", size.w_finger_um)
    return Sizes(devices, unit_w_um, unit_l_um, choices.cin_units)


# prediction at one corner

def _tail_node(tables, s, vcm, vdd, steps=40):
    """Tail voltage when lat rises: the tail (gate at VDD) carries both halves of the pair (gates at VCM, drains
    at VDD), by bisection over a fixed count of steps inside the tables' VDS range."""
    n = tables["nfet"]
    tail, pair = s.devices["M0"], s.devices["M1"]
    low, high = n.vds[0], vcm - 0.1

    def excess(vt):
        i_tail = n.at_vgs(vgs=vdd, l=tail.l_um, vds=vt, vsb=0.0, w=tail.w_finger_um)["id_w"] * tail.w_total_um
        point = n.at_vgs(vgs=vcm - vt, l=pair.l_um, vds=vdd - vt, vsb=min(vt, n.vsb[-1]), w=pair.w_finger_um)
        return i_tail - 2 * point["id_w"] * pair.w_total_um

    if excess(low) > 0:
        raise SizingError(f"the tail ({tail.w_finger_um:g}/{tail.l_um:g} um) holds its node below the tables' "
                          f"{low:g} V when lat rises at {n.corner}: the pair starts in triode of the tables' reach",
                          "Choices.tail", low)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    vt = (low + high) / 2
    point = n.at_vgs(vgs=vcm - vt, l=pair.l_um, vds=vdd - vt, vsb=min(vt, n.vsb[-1]), w=pair.w_finger_um)
    return vt, point


def _open_point(tables, s, vcm, vdd, steps=40):
    """The pair before the strobe, its gates at VCM: the tail's gate is low, so the tail node stands where the pair's
    current meets the tail's off current, found by bisection over a fixed count of steps inside the tables' VDS
    range."""
    n = tables["nfet"]
    tail, pair = s.devices["M0"], s.devices["M1"]
    low, high = n.vds[0], vcm

    def excess(vt):
        i_tail = n.at_vgs(vgs=0.0, l=tail.l_um, vds=vt, vsb=0.0, w=tail.w_finger_um)["id_w"] * tail.w_total_um
        point = n.at_vgs(vgs=vcm - vt, l=pair.l_um, vds=vdd - vt, vsb=min(vt, n.vsb[-1]), w=pair.w_finger_um)
        return i_tail - 2 * point["id_w"] * pair.w_total_um

    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    vt = (low + high) / 2
    return n.at_vgs(vgs=vcm - vt, l=pair.l_um, vds=vdd - vt, vsb=min(vt, n.vsb[-1]), w=pair.w_finger_um)


def _gate_f(size, mismatch):
    return mismatch.cox_f_um2 * size.w_total_um * size.l_um


def _node_capacitance(s, mismatch, node):
    """Gates on the node (whole oxide) and drains or sources on it (junction estimate)."""
    total = 0.0
    for name, (kind, drain, gate, source, body, group) in NETS.items():
        size = s.devices[name]
        if gate == node:
            total += _gate_f(size, mismatch)
        total += CJ_F_PER_UM * size.w_total_um * ((drain == node) + (source == node))
    return total


def predict(spec, tables, s, choices, mismatch, ladder, corner, resistances=None):
    """The comparator's figures at one corner. resistances are the ladder's segments there, from vrefn up, by default
    read from the kit's resistor model."""
    n, p = tables["nfet"], tables["pfet"]
    vdd, vcm, rate = spec["supply.vdd_v"], stage.VCM_V, spec["converter.rate_sps"]
    if resistances is None:
        resistances = segments(ladder, corner)
    d = s.devices
    vt, point = _tail_node(tables, s, vcm, vdd)
    # The plates settle and the isolation opens with the pair off, whose gates then hold far less than at the strobe.
    opened = _open_point(tables, s, vcm, vdd)
    load = _plate_load(s, choices, mismatch, opened["cgg_w"] * d["M1"].w_total_um)
    cin, cplate, cbottom = load.cin_f, load.cplate_f, load.cbottom_f
    attenuation = cin / (cin + cplate)
    latch = d["M3"]
    vth_latch = n.at_vgs(vgs=vdd / 2, l=latch.l_um, vds=vdd / 2, vsb=choices.latch_vsb_v,
                         w=latch.w_finger_um)["vth"]
    front_gain = point["gm_id"] * vth_latch

    def avt_sigma(avt, size):
        return avt / math.sqrt(size.w_total_um * size.l_um)

    an, ap = mismatch.avt_n_v_um, mismatch.avt_p_v_um
    pair = math.sqrt(2) * avt_sigma(an, d["M1"])
    latch_terms = math.sqrt(2 * avt_sigma(an, d["M3"]) ** 2 + 2 * avt_sigma(ap, d["M5"]) ** 2) / front_gain
    # Channel-charge mismatch of the plate switches from their VTH mismatch.
    n_switch, p_switch = d["MSCP"], d["MSCPB"]
    charge_sigma = choices.injection_share * mismatch.cox_f_um2 * math.hypot(
        an * math.sqrt(n_switch.w_total_um * n_switch.l_um), ap * math.sqrt(p_switch.w_total_um * p_switch.l_um))
    injection = math.sqrt(2) * charge_sigma / (cin + cplate)
    sigma_v = {"pair": pair / attenuation, "latch": latch_terms / attenuation, "injection": injection / attenuation}
    gate = isolation(spec, p, s, choices, mismatch, point, corner)
    gate_charge_sigma = choices.injection_share * mismatch.cox_f_um2 * ap * math.sqrt(
        d["MGP"].w_total_um * d["MGP"].l_um)
    sigma_v["isolation"] = math.sqrt(2) * gate_charge_sigma / gate["gate_f"] / attenuation
    unit_sigma = mismatch.cmim_pct_um / 100 / math.sqrt((s.unit_w_um + mismatch.cmim_dw_um) *
                                                        (s.unit_l_um + mismatch.cmim_dw_um))
    cap = math.sqrt(2) * unit_sigma / math.sqrt(s.cin_units) * (1 - attenuation) * choices.cm_error_mv * 1e-3
    sigma_v["capacitor"] = cap
    # both plates alike, so common mode
    injection_cm, _, _ = switch_sizing.injection(tables, "tg", n_switch, p_switch, vcm, vdd, cin + cplate)
    common = math.sqrt(sum(value ** 2 for value in sigma_v.values()))
    at_ladder = ladder.corners[corner]
    load_shift = loaded_shift_mv(resistances, load, ladder.ctap_f, ladder.settle_ns * 1e-9, vcm, stage.VREF_PLAN_V)
    gate_open_f = opened["cgg_w"] * d["M1"].w_total_um + CJ_F_PER_UM * d["MGP"].w_total_um
    kick = isolation_kick_mv(p, s, choices, mismatch, load, gate_open_f, resistances, ladder.ctap_f, vdd, vcm,
                             stage.VREF_PLAN_V, clocks.timing(spec).edge_ns * 1e-9)
    offset = {}
    for k in THRESHOLDS:
        mean = load_shift[k] + at_ladder.bias_shift_mv[k] + kick[k]
        sigma = common * 1e3
        with_ladder = math.hypot(sigma, at_ladder.sigma_mv[k])
        # The plate switches' injection and the common mode reach both sides alike, so their mean terms are zero.
        offset[k] = {"mean_mv": mean, "ladder_load_mv": load_shift[k],
                     "ladder_bias_mv": at_ladder.bias_shift_mv[k], "isolation_kick_mv": kick[k],
                     "injection_mean_mv": 0.0,
                     "common_mode_mean_mv": 0.0, "sigma_mv": sigma,
                     "ladder_sigma_mv": at_ladder.sigma_mv[k], "sigma_with_ladder_mv": with_ladder,
                     "worst_mv": abs(mean) + 3 * with_ladder}
    charge = sum(_node_capacitance(s, mismatch, node) for node in DYNAMIC_NODES) * vdd
    clock_load = {port: _node_capacitance(s, mismatch, port) * 1e15 for port in CLOCKS}
    return ComparatorCorner(
        cin_f=cin, cplate_f=cplate, cbottom_f=cbottom, attenuation=attenuation, v_tail_v=vt,
        gm_id_pair=point["gm_id"], front_gain=front_gain, sigma_mv={k: v * 1e3 for k, v in sigma_v.items()},
        sigma_cap_mv=cap * 1e3, injection_cm_mv=injection_cm * 1e3, offset=offset, load_shift_mv=load_shift,
        kick_mv=kick,
        gate_f=gate["gate_f"], isolation_ohm=gate["ron_ohm"], isolation_opens_v=gate["opens_v"],
        gate_noise_mv=gate["noise_v"] / attenuation * 1e3,
        current_vdd_ua=charge * rate * 1e6,
        current_clocks_ua=sum(clock_load.values()) * 1e-15 * vdd * rate * 1e6, clock_load_ff=clock_load)


def _isolation_vth(p, size, v, vdd):
    """VTH of an isolation pfet whose plate side, at v, is its source; the body is on VDD."""
    return switch_sizing.conductance_w(p, v, vdd - v, size.l_um, size.w_finger_um)[1]


def isolation(spec, p, s, choices, mismatch, point, corner):
    """The isolation pfet with its plate at VCM, the pair's gate behind it, and the lat level at which it opens.
    SizingError names Choices.isolation when the pfet does not conduct there or its gate node does not follow the
    plate to choices.switch_accuracy between the fall of p1 and the strobe."""
    vdd, vcm = spec["supply.vdd_v"], stage.VCM_V
    size = s.devices["MGP"]
    conductance, vth = switch_sizing.conductance_w(p, vcm, vdd - vcm, size.l_um, size.w_finger_um)
    if conductance <= 0:
        raise SizingError(f"the isolation pfet ({size.w_finger_um:g}/{size.l_um:g} um) does not conduct with its "
                          f"plate at {vcm:g} V at {corner} (VTH {vth:.3g} V)", "Choices.isolation", vth)
    ron = 1 / (conductance * size.w_total_um)
    gate_f = point["cgg_w"] * s.devices["M1"].w_total_um + CJ_F_PER_UM * size.w_total_um
    limit_s = clocks.timing(spec).lat_delay_ns * 1e-9
    settle_s = ron * gate_f * math.log(1 / choices.switch_accuracy)
    if settle_s > limit_s:
        raise SizingError(f"the isolation pfet ({size.w_finger_um:g}/{size.l_um:g} um, {ron / 1e3:.3g} kOhm at "
                          f"{corner}) settles the pair's gate ({gate_f * 1e15:.3g} fF) in {settle_s * 1e9:.3g} ns, "
                          f"after the strobe {limit_s * 1e9:.3g} ns on", "Choices.isolation", settle_s)
    noise = math.sqrt(2 * BOLTZMANN * (spec["supply.temp_c"] + 273.15) / gate_f)
    return {"ron_ohm": ron, "gate_f": gate_f, "opens_v": vcm - vth, "noise_v": noise}


def segments(ladder, corner, root=None):
    """The ladder's segment resistances at corner, at their bias, from vrefn up."""
    vcm, vref = stage.VCM_V, stage.VREF_PLAN_V
    return ladder_sizing.biased_segments(ladder_sizing.resistor_model(corner, root), ladder.w_um, ladder.l_um,
                                         vcm + vref / 2, vcm - vref / 2)


def loaded_shift_mv(resistances, load, ctap_f, settle_s, vcm, vref):
    """{k: threshold shift} of every comparator from the taps' residual at lat rise, settle_s after the capacitors,
    each with the plate load before the strobe, met the taps."""
    vrefp, vrefn = vcm + vref / 2, vcm - vref / 2
    found = {}
    for k in range(1, ladder_sizing.COMPARATORS + 1):
        error = ladder_sizing.loaded_tap_error_v(resistances, vrefp, vrefn, vcm, ladder_sizing.threshold_v(k, vref),
                                                 load, ctap_f, settle_s)
        tapp, tapn = ladder_sizing.comparator_taps(k)
        found[k] = float(1e3 * (error[tapp] - error[tapn]))
    return found


def isolation_kick_mv(p, s, choices, mismatch, load, gate_f, resistances, ctap_f, vdd, vcm, vref, edge_s,
                      steps=KICK_STEPS):
    """{k: shift of threshold k} from the isolation pfets as lat rises over edge_s, with comparator k at its
    threshold and its plates at VCM. Each pfet couples choices.injection_share of its channel onto its plate while it
    conducts, and the plate's capacitor passes the attenuated charge to its tap, which the ladder spreads. Comparator
    k's gates (gate_f each) follow its plates through its own pfets, whose conductance falls to nothing as they open,
    so a gate takes only the part of the taps' step that comes while its pfet still conducts."""
    if int(steps) != steps or steps < 1 or not gate_f > 0 or len(resistances) != ladder_sizing.SEGMENTS:
        raise ValueError(f"no isolation kick with {steps!r} steps, a gate of {gate_f!r} F and "
                         f"{len(resistances)} ladder segments")
    size = s.devices["MGP"]
    attenuation = load.cin_f / (load.cin_f + load.cplate_f)
    channel_f = choices.injection_share * mismatch.cox_f_um2 * size.w_total_um * size.l_um
    tap_f = np.full(ladder_sizing.SEGMENTS - 1, ctap_f + 2 * load.switched_f)
    rates, vectors, scale = ladder_sizing.modes(resistances, tap_f)
    dt, dlat = edge_s / steps, vdd / steps
    relax = np.exp(-rates * dt)
    levels = [(i + 0.5) * dlat for i in range(int(steps))]
    follow = [math.exp(-dt * size.w_total_um * switch_sizing.conductance_w(
        p, vcm - lat, vdd - vcm, size.l_um, size.w_finger_um)[0] / gate_f) for lat in levels]
    taps = [vcm - vref / 2 + vref * j / ladder_sizing.SEGMENTS for j in range(ladder_sizing.SEGMENTS + 1)]
    found = {}
    for k in range(1, ladder_sizing.COMPARATORS + 1):
        vid = ladder_sizing.threshold_v(k, vref)
        opens = []
        for m in range(1, ladder_sizing.COMPARATORS + 1):
            for tap, vin in zip(ladder_sizing.comparator_taps(m), (vcm + vid / 2, vcm - vid / 2)):
                plate = vcm + attenuation * (taps[tap] - vin)
                opens.append((tap - 1, max(0.0, plate - _isolation_vth(p, size, plate, vdd))))
        tapp, tapn = (tap - 1 for tap in ladder_sizing.comparator_taps(k))
        step, gate = np.zeros(len(tap_f)), 0.0
        for lat, kept in zip(levels, follow):
            for index, level in opens:
                if lat < level:
                    step[index] += channel_f * attenuation * dlat / tap_f[index]
            step = scale * (vectors @ (relax * (vectors.T @ (step / scale))))
            plate = attenuation * (step[tapp] - step[tapn])
            gate = plate + (gate - plate) * kept
        found[k] = 1e3 * gate / attenuation
    return found


def _plate_load(s, choices, mismatch, pair_f):
    d = s.devices
    unit_f = mismatch.cmim_f_um2 * (s.unit_w_um + mismatch.cmim_dw_um) * (s.unit_l_um + mismatch.cmim_dw_um)
    cplate = (pair_f + CJ_F_PER_UM * (d["MSCP"].w_total_um + d["MSCPB"].w_total_um + 2 * d["MGP"].w_total_um)
              + choices.cplate_wire_f)
    cbottom = (s.cin_units * choices.cbottom_f
               + CJ_F_PER_UM * sum(d[x].w_total_um for x in ("MSVP", "MSVPB", "MSTP", "MSTPB")))
    return ladder_sizing.TapLoad(cin_f=s.cin_units * unit_f, cplate_f=cplate, cbottom_f=cbottom)


def tap_load(spec, tables, s, choices, mismatch):
    """The comparator's load on a tap at one corner, for the ladder. It takes the pair's gate at the strobe's bias,
    more than the gate holds before the strobe, so the ladder settles with room."""
    _, point = _tail_node(tables, s, stage.VCM_V, spec["supply.vdd_v"])
    return _plate_load(s, choices, mismatch, point["cgg_w"] * s.devices["M1"].w_total_um)


def check(design):
    """SizingError naming the choice that fails when |mean| + 3 sigma passes the limit at any threshold and corner."""
    limit = design.choices.offset_limit_mv
    corner, k = max(((c, k) for c in design.corners for k in THRESHOLDS),
                    key=lambda ck: design.corners[ck[0]].offset[ck[1]]["worst_mv"])
    at = design.corners[corner]
    worst = at.offset[k]
    if worst["worst_mv"] <= limit:
        return design
    terms = dict(at.sigma_mv, ladder=worst["ladder_sigma_mv"])
    term = max(terms, key=terms.get)
    choice = {"pair": "Choices.pair", "latch": "Choices.latch_n", "injection": "Choices.injection_share",
              "isolation": "Choices.isolation",
              "capacitor": "Choices.cin_units", "ladder": "LadderChoices.model"}[term]
    raise SizingError(f"Choices.offset_limit_mv = {limit:g} mV: |mean| + 3 sigma is {worst['worst_mv']:.3g} mV at "
                      f"threshold {k}, {corner} (mean {worst['mean_mv']:.3g} mV, sigma "
                      f"{worst['sigma_with_ladder_mv']:.3g} mV); the largest term is {term}, "
                      f"{terms[term]:.3g} mV: change {choice}", choice, worst["worst_mv"])


def size(spec, tables, unit_w_um, unit_l_um, choices=Choices(), ladder_choices=ladder_sizing.LadderChoices(),
         switches=None, root=None):
    """The comparator around the array's unit (drawn unit_w_um by unit_l_um), its ladder, and their figures at
    every corner of tables. switches(spec, tables, choices), where given, replaces the switch sizing's gates."""
    if choices.cin_units < 1 or int(choices.cin_units) != choices.cin_units:
        raise SizingError(f"Choices.cin_units = {choices.cin_units!r} is not a whole number of units",
                          "Choices.cin_units", choices.cin_units)
    mismatch = kit_mismatch("tt", root)
    unit_f = mismatch.cmim_f_um2 * (unit_w_um + mismatch.cmim_dw_um) * (unit_l_um + mismatch.cmim_dw_um)
    found = switches(spec, tables, choices) if switches else gates(spec, tables, choices, unit_f, mismatch)
    s = sizes(unit_w_um, unit_l_um, found, choices)
    loads = {corner: tap_load(spec, tables[corner], s, choices, mismatch) for corner in tables}
    ladder = ladder_sizing.size(spec, loads, ladder_choices, root)
    corners = {corner: predict(spec, tables[corner], s, choices, mismatch, ladder, corner,
                               segments(ladder, corner, root)) for corner in tables}
    return check(ComparatorDesign(s, choices, mismatch, ladder, corners))
