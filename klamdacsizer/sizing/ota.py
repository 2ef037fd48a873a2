import dataclasses
import math

from pathlib import Path

from .. import kit
from ..circuit import Cell, Device
from ..gmid import lookup
from ..gmid import noise as noise_tables_module
from . import noise as noise_module
from . import plan as stage

PORTS = ("inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss")
SIGNAL_PATH = ("tail", "fa", "fb", "outp", "outn", "na", "nb")
GRID_UM = 0.01
W_FINGER_MAX_UM = 4.0     # fingers wider than this are split
CJ_F_PER_UM = 1.0e-15     # drain junction and overlap estimate per um of width, for the folding and sink nodes
GAIN_DEVICES = {"M1": "input pair", "M3": "pfet source", "M5": "pfet cascode", "M7": "nfet cascode",
                "M9": "nfet sink"}


class SizingError(ValueError):
    """No size meets the specification with the tables at hand. limit names the field or choice that stops it, and
    best is the best figure that the search reached against that limit, current_ua the current it took where
    named."""

    def __init__(self, message, limit=None, best=None, current_ua=None):
        super().__init__(message)
        self.limit, self.best, self.current_ua = limit, best, current_ua


class OperatingPointError(SizingError):
    """A size whose operating point can't hold: a mirror that can't carry its current, or a node outside the tables."""


class NotSettled(SizingError):
    """An operating point that still moves after the sweeps of the search table."""


@dataclasses.dataclass(frozen=True)
class Search:
    """Operating-point guesses and search bounds of the sizing and the prediction."""

    lengths: tuple = (1.0, 2.0, 4.0, 8.0)   # cascode, source and bias-device lengths searched, um
    w_finger_guess_um: float = 2.0          # finger width of the first look-up where the width is being sized
    width_steps: int = 3                    # look-ups at the last finger width, where the width is being sized
    cp_steps: int = 20                      # iterations of the summing-node capacitance and the pair
    cp_tolerance_f: float = 1e-18
    v_tail_v: float = 0.7                   # tail node, start of the pair's iteration
    fold_below_vdd_v: float = 0.4           # folding node below VDD, start of the pair's iteration
    vds_source_v: float = 0.5               # sources and sinks while their widths are sized
    vds_cascode_v: float = 1.0              # cascodes while their widths are sized
    vsb_cascode_v: float = 0.4
    vgs_start_v: float = 1.0                # diodes, start of the operating point
    vds_stack_start_v: float = 0.3          # MB8, start of the operating point
    vds_stack_low_v: float = 0.1            # bounds of MB8's VDS
    vds_stack_high_v: float = 1.0
    root_steps: int = 6                     # regula falsi steps of MB8's VDS
    root_window_v: float = 0.05             # MB8's VDS is first sought this close to its last value
    v_sink_start_v: float = 0.3             # sink drains na/nb, start of the operating point
    sweeps: int = 8                         # Gauss-Seidel sweeps of the operating point at one corner
    settled_v: float = 1e-3                 # largest node move in the last sweep of a settled operating point
    gds_step: float = 0.01                  # relative step of a device's gds in the gain's sensitivity
    swing_steps: int = 14                   # bisection steps of the output range's edge
    swing_peak_points: int = 8              # output offsets where the gain's peak is sought
    vds_table_min_v: float = 0.1            # a cascode's VDS below this is outside the tables: no gain there
    # Largest unit capacitor that the noise search tries; at or below the plan's unit the search is off.
    unit_capacitor_max_f: float = 1e-12


SEARCH = Search()


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the sizing, each a number a designer would set."""

    gm_id_pair: float = 18.0       # moderate inversion, near the top of the thick-oxide table
    # The pair's flicker noise goes as 1 / (W L): at 2 um it has four times the area of a 1 um pair at the same
    # gm/ID, for about 25 fF more on the summing node.
    l_pair: float = 2.0
    w_pair_finger: float = 2.0     # the pair takes the even finger count nearest to this finger width
    gm_id_cas: float = 14.0
    # Sources and sinks in strong inversion: their thermal noise at the input goes as their gm over gm1, and the
    # sinks' flicker as its square. Lower would take more VDSAT than the swing to 0.65 V leaves the sinks.
    gm_id_src: float = 7.0
    # Source current over tail current. A cascode keeps (r - 1) / (r - 1/2) of its current while the pair is
    # fully steered: 38 % at 1.3 (1.10 kept 16 %). More costs current and sink noise in proportion.
    fold_ratio: float = 1.3
    ibias_ua: float = 0.5          # current into the ibias pin
    # Fingers of the reference diode MB1. Each mirror finger carries ibias / ref_fingers, so the reference can
    # be interleaved with the tail it sets.
    ref_fingers: int = 2
    matched_fingers: int = 2       # fewest fingers of a device that is matched to another, for interleaving
    nbias_fingers: int = 2         # MB6 carries this many times ibias, for the nfet cascode bias branch
    sat_margin_v: float = 0.1      # VDS - VDSAT that the bias keeps on each source and sink at tt
    min_margin_v: float = 0.05     # VDS - VDSAT that every signal-path device keeps at every corner
    gbw_margin: float = 1.3        # GBW over the settling target at tt, for the slow corner and the extraction
    # OTA output wiring a side before layout: the extraction of the core found about 5 fF, doubled for the
    # stage's routing to the array and the back end.
    cout_f: float = 10e-15
    cwire_in_f: float = 10e-15     # wiring at each OTA input, before layout (estimate)
    # Drop of the gain from its peak that bounds the predicted output range, dB.
    swing_drop_db: float = 6.0
    # Phase margin of the phi2 loop at every corner. At 76 deg the second pole is 4 times the loop's crossover and
    # the closed-loop poles are real, the slower one at or above the crossover, so the one-pole tau = 1 / (beta
    # 2 pi GBW) of the settling is an upper bound. Below 76 deg the poles are complex, and below 63 deg their
    # envelope decays more slowly than tau.
    pm_loop_min_deg: float = 76.0


@dataclasses.dataclass(frozen=True)
class DeviceSize:
    w_finger_um: float
    l_um: float
    fingers: int

    @property
    def w_total_um(self):
        return self.w_finger_um * self.fingers


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Every device's size, and the branch currents it was sized for at tt."""

    devices: dict           # name: DeviceSize
    ibias_a: float
    i_pair_a: float         # one side of the pair
    i_src_a: float          # one pfet source
    i_cas_a: float          # one cascode branch

    @property
    def gate_area_um2(self):
        return sum(size.w_total_um * size.l_um for size in self.devices.values())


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
    ugf_hz: float                  # in the ota_gain bench, unity feedback with its load
    pm_deg: float
    current_ua: float              # delivered by VDD and IBIAS
    swing_lo_v: float              # output range, a side, where the differential gain stays within swing_drop_db
    swing_hi_v: float              # of its peak, the other side mirrored about VCM
    vds_margin_v: float
    cmfb_v: float
    gm1_s: float
    beta: float                    # the phi2 loop's feedback factor with this corner's input capacitance
    loop_crossover_hz: float
    pm_loop_deg: float
    current_signal_ua: float       # VDD into the sources M3/M4
    current_bias_ua: float         # VDD into the MB3, MB5 and MB6 branches
    current_ibias_ua: float        # the ibias pin
    gain_peak_vv: float = 0.0      # largest differential gain over the output offsets searched
    gain_extreme_vv: float = 0.0   # differential gain with one output at VCM - Vref/2 and the other at VCM + Vref/2
    gain_side_lo_vv: float = 0.0   # gm1 times the output resistance of a side at VCM - Vref/2
    gain_side_hi_vv: float = 0.0   # gm1 times the output resistance of a side at VCM + Vref/2
    swing_bounded: bool = False    # the range ends where the tables end, not where the gain falls
    ops: dict = dataclasses.field(default_factory=dict, repr=False)

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.dc_gain_vv)

    @property
    def gain_extreme_db(self):
        return 20 * math.log10(self.gain_extreme_vv) if self.gain_extreme_vv > 0 else -math.inf


@dataclasses.dataclass
class OtaDesign:
    cell: Cell
    plan: stage.StagePlan
    choices: Choices
    currents: dict          # named branch currents as sized at tt, A
    cload_f: float          # the ota_gain bench's load a side (the stage's effective phi2 load less the OTA's own)
    cp_f: float             # summing-node capacitance of the OTA input
    gbw_target_hz: float
    predictions: dict       # corner: Prediction
    quarter: dict           # corner: Prediction of the copy with the pair's W cut to a quarter
    quarter_reason: str = ""  # why quarter is empty
    noise: dict = dataclasses.field(default_factory=dict)  # corner: noise.NoisePrediction
    noise_split: noise_module.Split = None


# look-ups at the device's finger width

def _at_current(table, current, size, vds, vsb):
    return table.at_current(id_w=current / size.w_total_um, l=size.l_um, vds=vds, vsb=vsb, w=size.w_finger_um)


def _current_at(table, vgs, size, vds, vsb):
    return table.at_vgs(vgs=vgs, l=size.l_um, vds=vds, vsb=vsb, w=size.w_finger_um)["id_w"] * size.w_total_um


def _op(table, current, size, vds, vsb):
    point = _at_current(table, current, size, vds, vsb)
    return Op(id_a=current, gm=point["gm_id"] * current, gds=point["gds_id"] * current,
              gmbs=point["gmbs_id"] * current, cgg=point["cgg_w"] * size.w_total_um, vgs=point["vgs"],
              vth=point["vth"], vdsat=point["vdsat"], vds=vds)


def _snap(value):
    return round(value / GRID_UM) * GRID_UM


def _split(width, least=1):
    fingers = max(least, math.ceil(width / W_FINGER_MAX_UM - 1e-9))
    return _snap(width / fingers), fingers


def _fits(w_finger):
    if w_finger < kit.W_MIN_UM:
        raise ValueError(f"a finger of {w_finger:.3g} um is narrower than the kit's {kit.W_MIN_UM} um")
    if w_finger > W_FINGER_MAX_UM + 1e-9:
        raise ValueError(f"a finger of {w_finger:.3g} um is wider than {W_FINGER_MAX_UM} um")


# gain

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


def side_gain(ops, m5, m7):
    """gm1 times a side's output resistance with its cascodes at other operating points (the output moved)."""
    return dc_gain(dict(ops, M5=m5, M7=m7))


def gain_sensitivity(ops, step=SEARCH.gds_step):
    """d ln A / d ln gds of each device of the gain formula, by a relative step of that device's gds alone."""
    base = math.log(dc_gain(ops))
    found = {}
    for name in GAIN_DEVICES:
        stepped = dict(ops)
        stepped[name] = dataclasses.replace(ops[name], gds=ops[name].gds * (1 + step))
        found[name] = (math.log(dc_gain(stepped)) - base) / math.log(1 + step)
    return found


def limiting_device(ops):
    """The device whose gds lowers the gain most, with its sensitivity."""
    sensitivity = gain_sensitivity(ops)
    name = min(sensitivity, key=sensitivity.get)
    return name, sensitivity[name]


# sizing at tt

def check_supply(spec, tables):
    """Every device's VDS and VGS must lie inside the tables' sweeps, which end below the supply of some
    specifications."""
    vdd = spec["supply.vdd_v"]
    for corner, kinds in tables.items():
        for kind, table in kinds.items():
            reach = min(table.vds[-1], table.vgs[-1])
            if vdd > reach + 1e-9:
                raise SizingError(f"supply.vdd_v = {vdd:g} V lies beyond the gm/ID table {kind} {corner}, whose VDS "
                                  f"and VGS sweeps end at {reach:g} V ({table.source}); a node at the supply can't "
                                  f"be looked up", "supply.vdd_v", reach)


def check_temperature(spec, tables, what="gm/ID"):
    """The tables, gm/ID or noise, must be swept at the specification's temperature."""
    want = spec["supply.temp_c"]
    for corner, kinds in tables.items():
        for kind, table in kinds.items():
            if abs(table.temp_c - want) > 1e-6:
                raise SizingError(f"supply.temp_c = {want:g} C, but the {what} table {kind} {corner} is swept at "
                                  f"{table.temp_c:g} C ({table.source}); make views TEMP={want:g} sweeps the gm/ID "
                                  f"and noise tables at {want:g} C into build/gmid_{want:g}C, as do python -m "
                                  f"klamdacsizer.gmid --temp {want:g} --out FOLDER and python -m "
                                  f"klamdacsizer.gmid.noise --temp {want:g} --out FOLDER",
                                  "supply.temp_c", table.temp_c)


def _pair_size(nfet, plan, choices, gbw_target, cp_f, vds, vsb, search=SEARCH):
    """gm1 for the stage's load and GBW, then the current and size of one side of the pair at the chosen gm/ID and
    L. Returns (current, size, cgg)."""
    c_total = stage.load_f(plan, cp_f, choices.cout_f)
    gm1 = 2 * math.pi * gbw_target * c_total
    current = gm1 / choices.gm_id_pair
    w_finger = search.w_finger_guess_um
    for _ in range(search.width_steps):
        point = nfet.at_gmid(gm_id=choices.gm_id_pair, l=choices.l_pair, vds=vds, vsb=vsb, w=w_finger)
        width = current / point["id_w"]
        fingers = max(2, 2 * round(width / (2 * choices.w_pair_finger)))
        w_finger = _snap(width / fingers)
    return current, DeviceSize(w_finger, choices.l_pair, fingers), point["cgg_w"] * width


def _at_gmid(table, current, gm_id, l_um, vds, vsb, search, one_finger=False, least=1):
    """The size that carries current at gm_id in at least `least` fingers: look-ups at the last finger width, a
    fixed count. A mirror's unit (one_finger) is never split, so a unit wider than W_FINGER_MAX_UM is an error."""
    w_finger = search.w_finger_guess_um
    for _ in range(search.width_steps):
        width = current / table.at_gmid(gm_id=gm_id, l=l_um, vds=vds, vsb=vsb, w=w_finger)["id_w"]
        w_finger, fingers = (_snap(width), 1) if one_finger else _split(width, least)
        _fits(w_finger)
    return DeviceSize(w_finger, l_um, fingers)


def _at_bias(table, vgs, vds, current, search):
    """A device with its gate at vgs and its drain at vds (vds = vgs for a diode) that carries current: the shortest
    length whose finger is no narrower than the kit allows."""
    for length in sorted(search.lengths):
        w_finger, fingers = search.w_finger_guess_um, 1
        for _ in range(search.width_steps):
            width = current / table.at_vgs(vgs=vgs, l=length, vds=vds, vsb=0.0, w=w_finger)["id_w"]
            w_finger, fingers = _split(width)
            if w_finger < kit.W_MIN_UM:
                break
        else:
            return DeviceSize(w_finger, length, fingers)
    return None


def _branch_sizes(spec, tables, choices, plan, currents, pair, fingers, lc, ls, search=SEARCH):
    """Every size but the pair's at cascode length lc and source length ls; None where the tables can't size it."""
    n, p = tables["tt"]["nfet"], tables["tt"]["pfet"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    ib, i_pair, i_src, i_cas = currents
    nf_tail, nf_src = fingers
    unit = ib / choices.ref_fingers
    least = choices.matched_fingers
    vds_s, vds_c, vsb_c = search.vds_source_v, search.vds_cascode_v, search.vsb_cascode_v
    try:
        unit_nfet = _at_gmid(n, unit, choices.gm_id_src, ls, vds_s, 0.0, search, one_finger=True)
        unit_pfet = _at_gmid(p, unit, choices.gm_id_src, ls, vds_s, 0.0, search, one_finger=True)
        sink = _at_gmid(n, i_cas, choices.gm_id_src, ls, vds_s, 0.0, search, least=least)
        cascode_n = _at_gmid(n, i_cas, choices.gm_id_cas, lc, vds_c, vsb_c, search, least=least)
        cascode_p = _at_gmid(p, i_cas, choices.gm_id_cas, lc, vds_c, vsb_c, search, least=least)
        w_nfet_finger, w_pfet_finger = unit_nfet.w_finger_um, unit_pfet.w_finger_um
        source = DeviceSize(w_pfet_finger, ls, nf_src)
        # bias points at tt
        vsd3 = _at_current(p, i_src, source, vds_s, 0.0)["vdsat"] + choices.sat_margin_v
        v_fa = vdd - vsd3
        vsg5 = _at_current(p, i_cas, cascode_p, v_fa - vcm, vdd - v_fa)["vgs"]
        vbpc = v_fa - vsg5
        vds9 = _at_current(n, i_cas, sink, vds_s, 0.0)["vdsat"] + choices.sat_margin_v
        vgs7 = _at_current(n, i_cas, cascode_n, vcm - vds9, vds9)["vgs"]
        vbnc = vds9 + vgs7
        b5 = _at_bias(p, vdd - vbpc, vdd - vbpc, ib, search)
        # The nfet cascode bias is a wide-swing pair, MB7 at the cascodes' current density on MB8 in triode, so
        # the sinks' VDS follows MB8's at every corner. A plain nfet diode would need a finger narrower than the
        # kit's 0.42 um at 0.5 uA.
        i_nb = choices.nbias_fingers * ib
        w7, nf7 = _split(cascode_n.w_total_um * i_nb / i_cas)
        _fits(w7)
        b8 = _at_bias(n, vbnc, vds9, i_nb, search)
    except ValueError:
        return None
    if b5 is None or b8 is None:
        return None
    mirror_n = DeviceSize(w_nfet_finger, ls, choices.ref_fingers)
    devices = {
        "M1": pair, "M2": pair,
        "M0": DeviceSize(w_nfet_finger, ls, nf_tail),
        "M3": source, "M4": source,
        "M5": cascode_p, "M6": cascode_p,
        "M7": cascode_n, "M8": cascode_n,
        "M9": sink, "M10": sink,
        "MB1": mirror_n, "MB2": mirror_n, "MB4": mirror_n,
        "MB3": DeviceSize(w_pfet_finger, ls, choices.ref_fingers),
        "MB6": DeviceSize(w_pfet_finger, ls, choices.nbias_fingers * choices.ref_fingers),
        "MB5": b5, "MB7": DeviceSize(w7, lc, nf7), "MB8": b8,
    }
    return Sizes(devices, ib, i_pair, i_src, i_cas)


# prediction at one corner

def _root(rising, target, low, high, steps, guess=None, window=0.0):
    """The x in [low, high] where the rising function reaches target: regula falsi with the Illinois step, a fixed
    count of steps, inside guess +- window where that brackets it. A target outside the function's values at the
    bounds is an error."""
    below = above = None
    if guess is not None:
        near_low, near_high = max(low, guess - window), min(high, guess + window)
        below, above = rising(near_low) - target, rising(near_high) - target
        if below <= 0 <= above:
            low, high = near_low, near_high
        else:
            below = above = None
    if below is None:
        below, above = rising(low) - target, rising(high) - target
        if below > 0 or above < 0:
            raise OperatingPointError(f"the root lies outside {low:g} to {high:g} V")
    side, x = 0, low
    for _ in range(steps):
        x = (low * above - high * below) / (above - below)
        value = rising(x) - target
        if value < 0:
            low, below = x, value
            if side < 0:
                above /= 2
            side = -1
        else:
            high, above = x, value
            if side > 0:
                below /= 2
            side = 1
    return x


def bench_load_f(plan, cp_f):
    """The ota_gain bench's load a side: the stage's phi2 load outside the OTA (back end, CMFB, Cf in series)."""
    return stage.load_f(plan, cp_f, 0.0)


def operating_point(spec, corner_tables, sizes, plan, search=SEARCH):
    """Node voltages and branch currents at one corner, every mirror at its own VDS: Gauss-Seidel sweeps of the
    bias chain and the signal branches, a fixed count. Returns (voltages, currents) in V and A."""
    n, p = corner_tables["nfet"], corner_tables["pfet"]
    vdd, vcm, ib = spec["supply.vdd_v"], plan.vcm_v, sizes.ibias_a
    d = sizes.devices

    def vgs(table, name, current, vds, vsb):
        return _at_current(table, current, d[name], vds, vsb)["vgs"]

    def current(table, name, gate, vds, vsb=0.0):
        return _current_at(table, gate, d[name], vds, vsb)

    v = {"b1": search.vgs_start_v, "b3": search.vgs_start_v, "b5": search.vgs_start_v, "b7": search.vgs_start_v,
         "b8": search.vds_stack_start_v, "tail": search.v_tail_v, "fa": vdd - search.fold_below_vdd_v,
         "na": search.v_sink_start_v}
    moved = math.inf
    for _ in range(search.sweeps):
        last = dict(v)
        v["b1"] = vgs(n, "MB1", ib, v["b1"], 0.0)
        i_b2 = current(n, "MB2", v["b1"], vdd - v["b3"])
        v["b3"] = vgs(p, "MB3", i_b2, v["b3"], 0.0)
        i_b4 = current(n, "MB4", v["b1"], vdd - v["b5"])
        v["b5"] = vgs(p, "MB5", i_b4, v["b5"], 0.0)
        i_nb = current(p, "MB6", v["b3"], vdd - v["b8"] - v["b7"])
        v["b7"] = vgs(n, "MB7", i_nb, v["b7"], v["b8"])
        # MB8's current rises with its VDS, both directly and through its gate vbnc = VGS(MB7) + VDS(MB8).
        v["b8"] = _root(lambda x: current(n, "MB8", x + v["b7"], x), i_nb, search.vds_stack_low_v,
                        search.vds_stack_high_v, search.root_steps, guess=last["b8"], window=search.root_window_v)
        i_tail = current(n, "M0", v["b1"], v["tail"])
        v["tail"] = vcm - vgs(n, "M1", i_tail / 2, v["fa"] - v["tail"], v["tail"])
        i_src = current(p, "M3", v["b3"], vdd - v["fa"])
        i_cas = i_src - i_tail / 2
        if i_cas <= 0:
            raise OperatingPointError(f"the sources carry {i_src * 1e6:.3g} uA, less than a side of the pair")
        v["fa"] = vdd - v["b5"] + vgs(p, "M5", i_cas, v["fa"] - vcm, vdd - v["fa"])
        v["na"] = v["b8"] + v["b7"] - vgs(n, "M7", i_cas, vcm - v["na"], v["na"])
        moved = max(abs(v[key] - last[key]) for key in v)
    if moved > search.settled_v:
        raise NotSettled(f"the operating point at {n.corner} moved {moved * 1e3:.3g} mV in the last of "
                         f"Search.sweeps = {search.sweeps} sweeps", "Search.sweeps", moved)
    voltages = {"vbp": vdd - v["b3"], "vbpc": vdd - v["b5"], "vbnc": v["b8"] + v["b7"], "vbnx": v["b8"],
                "tail": v["tail"], "fa": v["fa"], "na": v["na"], "ibias": v["b1"]}
    currents = {"ibias": ib, "MB2": i_b2, "MB4": i_b4, "MB6": i_nb, "tail": i_tail, "source": i_src,
                "cascode": i_cas}
    return voltages, currents


def output_swing(corner_tables, sizes, plan, choices, ops, voltages, currents, vdd, search=SEARCH):
    """The differential gain with the outputs at VCM +- x, each side's cascodes at their own VDS and the folding
    and sink nodes held by them: its peak, its value at x = Vref / 2, and the range of x where it stays within
    swing_drop_db of the peak (bisection, a fixed count). A cascode with less VDS than the tables hold gives that
    side no gain."""
    n, p = corner_tables["nfet"], corner_tables["pfet"]
    d, vcm = sizes.devices, plan.vcm_v
    v_fa, v_na, i_cas = voltages["fa"], voltages["na"], currents["cascode"]

    def side(v):
        if v_fa - v < search.vds_table_min_v or v - v_na < search.vds_table_min_v:
            return 0.0
        m5 = _op(p, i_cas, d["M5"], v_fa - v, vdd - v_fa)
        m7 = _op(n, i_cas, d["M7"], v - v_na, v_na)
        return side_gain(ops, m5, m7)

    def gain(x):
        return (side(vcm + x) + side(vcm - x)) / 2

    top = max(0.0, min(vcm - v_na, v_fa - vcm) - search.vds_table_min_v)
    peak = max(gain(top * k / (search.swing_peak_points - 1)) for k in range(search.swing_peak_points))
    floor = peak * 10 ** (-choices.swing_drop_db / 20)
    bounded = gain(top) >= floor
    if bounded:
        edge = top
    else:
        low, high = 0.0, top
        for _ in range(search.swing_steps):
            middle = (low + high) / 2
            low, high = (middle, high) if gain(middle) >= floor else (low, middle)
        edge = low
    half = plan.vref_v / 2
    return {"swing_lo_v": vcm - edge, "swing_hi_v": vcm + edge, "swing_bounded": bounded, "gain_peak_vv": peak,
            "gain_extreme_vv": gain(half), "gain_side_lo_vv": side(vcm - half), "gain_side_hi_vv": side(vcm + half)}


def predict(spec, corner_tables, sizes, choices, plan, cp_f, corner="", search=SEARCH):
    """DC gain, UGF and PM in the ota_gain bench, the phi2 loop's crossover and PM, the currents, swing, saturation
    margin and CMFB voltage at one corner."""
    n, p = corner_tables["nfet"], corner_tables["pfet"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    d = sizes.devices
    voltages, currents = operating_point(spec, corner_tables, sizes, plan, search)
    v_tail, v_fa, v_na = voltages["tail"], voltages["fa"], voltages["na"]
    i_tail, i_src, i_cas = currents["tail"], currents["source"], currents["cascode"]
    ops = {
        "M0": _op(n, i_tail, d["M0"], v_tail, 0.0),
        "M1": _op(n, i_tail / 2, d["M1"], v_fa - v_tail, v_tail),
        "M3": _op(p, i_src, d["M3"], vdd - v_fa, 0.0),
        "M5": _op(p, i_cas, d["M5"], v_fa - vcm, vdd - v_fa),
        "M7": _op(n, i_cas, d["M7"], vcm - v_na, v_na),
        "M9": _op(n, i_cas, d["M9"], v_na, 0.0),
    }
    gain = dc_gain(ops)
    gm1 = ops["M1"].gm
    c_fa = ops["M5"].cgg + CJ_F_PER_UM * (d["M3"].w_total_um + d["M1"].w_total_um)
    c_na = ops["M7"].cgg + CJ_F_PER_UM * d["M9"].w_total_um
    poles = [(ops["M5"].gm + ops["M5"].gmbs) / (2 * math.pi * c_fa),
             (ops["M7"].gm + ops["M7"].gmbs) / (2 * math.pi * c_na)]

    def margin(crossover):
        return 90.0 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)

    # The ota_gain bench has unity feedback, so the input's own capacitance loads the output.
    c_out = bench_load_f(plan, cp_f) + choices.cout_f + ops["M1"].cgg + choices.cwire_in_f
    ugf = gm1 / (2 * math.pi * c_out)
    # phi2 loop at this corner's input capacitance
    cp_corner = ops["M1"].cgg + choices.cwire_in_f
    beta = stage.feedback_factor(plan, cp_corner)
    crossover = beta * gm1 / (2 * math.pi * stage.load_f(plan, cp_corner, choices.cout_f))
    signal = 2 * i_src
    bias = currents["MB2"] + currents["MB4"] + currents["MB6"]
    ibias = currents["ibias"]
    swing = output_swing(corner_tables, sizes, plan, choices, ops, voltages, currents, vdd, search)
    return Prediction(corner=corner, dc_gain_vv=gain, ugf_hz=ugf, pm_deg=margin(ugf),
                      current_ua=(signal + bias + ibias) * 1e6, **swing,
                      vds_margin_v=min(op.vds - op.vdsat for op in ops.values()),
                      cmfb_v=_at_current(n, i_cas, d["M9"], v_na, 0.0)["vgs"], gm1_s=gm1,
                      beta=beta, loop_crossover_hz=crossover, pm_loop_deg=margin(crossover),
                      current_signal_ua=signal * 1e6, current_bias_ua=bias * 1e6, current_ibias_ua=ibias * 1e6,
                      ops=ops)


# the search

@dataclasses.dataclass
class Trial:
    """One size of the search with its predictions at every corner."""

    sizes: Sizes
    predictions: dict
    lc: float
    ls: float
    noise: dict = dataclasses.field(default_factory=dict)

    def worst(self, figure, most=False):
        pick = max if most else min
        return pick(self.predictions.values(), key=lambda p: getattr(p, figure))

    def noisiest(self):
        """(corner, prediction) of the most OTA noise."""
        return max(self.noise.items(), key=lambda item: math.hypot(item[1].ota_thermal_uvrms,
                                                                   item[1].ota_flicker_uvrms))

    @property
    def where(self):
        return f"cascodes L = {self.lc:g} um, sources L = {self.ls:g} um"


def _ota_noise(prediction):
    return math.hypot(prediction.ota_thermal_uvrms, prediction.ota_flicker_uvrms)


def _checks(spec, choices, split):
    """(name, passes) of each limit a trial must keep, in the order an error names the first one none keeps."""
    need_db = spec["accuracy.ota_gain_min_db"] + spec["accuracy.gain_margin_db"]
    return (
        ("saturation", lambda t: t.worst("vds_margin_v").vds_margin_v > choices.min_margin_v),
        ("gain", lambda t: t.worst("dc_gain_vv").dc_gain_db >= need_db),
        ("swing gain", lambda t: t.worst("gain_extreme_vv").gain_extreme_db >= spec["accuracy.ota_gain_min_db"]),
        ("phase margin", lambda t: t.worst("pm_loop_deg").pm_loop_deg >= choices.pm_loop_min_deg),
        ("noise", lambda t: _ota_noise(t.noisiest()[1]) <= split.ota_uvrms),
        ("current", lambda t: t.worst("current_ua", most=True).current_ua <= spec["supply.current_budget_ua"]),
    )


def _refusal(spec, choices, check, trials, search, split):
    """The error for the first limit that no trial keeps, with the best figure the search reached."""
    lengths = ", ".join(f"{length:g}" for length in search.lengths)
    if check == "swing gain":
        best = max(trials, key=lambda t: t.worst("gain_extreme_vv").gain_extreme_vv)
        p = best.worst("gain_extreme_vv")
        return SizingError(
            f"accuracy.ota_gain_min_db = {spec['accuracy.ota_gain_min_db']:g} dB must hold with the outputs at "
            f"VCM -+ Vref/2 at every corner; the best worst-corner gain there over the cascode and source lengths "
            f"{lengths} um is {p.gain_extreme_db:.2f} dB at {p.corner} ({best.where}; a side at the low end "
            f"{_db(p.gain_side_lo_vv)}, at the high end {_db(p.gain_side_hi_vv)})", "accuracy.ota_gain_min_db",
            p.gain_extreme_db)
    if check == "noise":
        best = min(trials, key=lambda t: _ota_noise(t.noisiest()[1]))
        corner, p = best.noisiest()
        return SizingError(
            f"noise.budget_uvrms = {split.budget_uvrms:g} uV less noise.sampled_uvrms = {split.ktc_uvrms:g} uV and "
            f"NoiseChoices.switch_uvrms = {split.switch_uvrms:g} uV leaves the OTA {split.ota_uvrms:.2f} uV; the "
            f"quietest OTA over the cascode and source lengths {lengths} um has {_ota_noise(p):.2f} uV at {corner} "
            f"({best.where}; thermal {p.ota_thermal_uvrms:.2f} uV, flicker {p.ota_flicker_uvrms:.2f} uV)",
            "noise.budget_uvrms", _ota_noise(p))
    if check == "saturation":
        best = max(trials, key=lambda t: t.worst("vds_margin_v").vds_margin_v)
        p = best.worst("vds_margin_v")
        return SizingError(f"Choices.min_margin_v = {choices.min_margin_v:g} V: no cascode and source length in "
                           f"{lengths} um keeps VDS - VDSAT above it on every signal-path device at every corner; "
                           f"the best is {p.vds_margin_v:.3g} V at {p.corner} ({best.where})", "Choices.min_margin_v",
                           p.vds_margin_v)
    if check == "gain":
        need_db = spec["accuracy.ota_gain_min_db"] + spec["accuracy.gain_margin_db"]
        best = max(trials, key=lambda t: t.worst("dc_gain_vv").dc_gain_vv)
        p = best.worst("dc_gain_vv")
        name, sensitivity = limiting_device(p.ops)
        size = best.sizes.devices[name]
        return SizingError(
            f"accuracy.ota_gain_min_db = {spec['accuracy.ota_gain_min_db']:g} dB and accuracy.gain_margin_db = "
            f"{spec['accuracy.gain_margin_db']:g} dB need {need_db:g} dB at every corner; the best worst-corner "
            f"gain over the cascode and source lengths {lengths} um is {p.dc_gain_db:.2f} dB at {p.corner} "
            f"({best.where}), limited by the gds of {name} ({GAIN_DEVICES[name]}, L = {size.l_um:g} um, "
            f"d ln A / d ln gds = {sensitivity:.2f})", "accuracy.ota_gain_min_db", p.dc_gain_db)
    if check == "phase margin":
        best = max(trials, key=lambda t: t.worst("pm_loop_deg").pm_loop_deg)
        p = best.worst("pm_loop_deg")
        return SizingError(f"Choices.pm_loop_min_deg = {choices.pm_loop_min_deg:g} deg: no size that reaches the "
                           f"gain holds the phase margin of the phi2 loop at every corner; the best worst-corner "
                           f"margin is {p.pm_loop_deg:.2f} deg at {p.corner} ({best.where}, beta = {p.beta:.4f}, "
                           f"crossover {p.loop_crossover_hz / 1e6:.3g} MHz)", "Choices.pm_loop_min_deg", p.pm_loop_deg)
    best = min(trials, key=lambda t: t.worst("current_ua", most=True).current_ua)
    p = best.worst("current_ua", most=True)
    return SizingError(f"supply.current_budget_ua = {spec['supply.current_budget_ua']:g} uA is below the "
                       f"{p.current_ua:.3f} uA that VDD and IBIAS deliver at {p.corner} (OTA signal branches "
                       f"{p.current_signal_ua:.3f} uA, OTA bias branches {p.current_bias_ua:.3f} uA, ibias pin "
                       f"{p.current_ibias_ua:.3f} uA), the least over the search ({best.where})",
                       "supply.current_budget_ua", p.current_ua)


def _db(gain):
    return f"{20 * math.log10(gain):.2f} dB" if gain > 0 else "no gain"


def _search(spec, tables, choices, plan, search, noise_tables, noise_choices, checks):
    """(found, trials): found is (cp_f, gbw_target, sizes, predictions, noise) of the smallest gate area over the
    cascode and source lengths that keeps every check, or None with every trial that has an operating point."""
    nfet = tables["tt"]["nfet"]
    vdd, vcm = spec["supply.vdd_v"], plan.vcm_v
    # The pair's capacitance on the summing node sets beta and so the GBW that the settling needs, so the two
    # are iterated.
    cp_f, v_tail, v_fa = 0.0, search.v_tail_v, vdd - search.fold_below_vdd_v
    for _ in range(search.cp_steps):
        gbw_target = stage.gbw_hz(plan, cp_f) * choices.gbw_margin
        i_pair, pair, cgg = _pair_size(nfet, plan, choices, gbw_target, cp_f, v_fa - v_tail, v_tail, search)
        v_tail = vcm - _at_current(nfet, i_pair, pair, v_fa - v_tail, v_tail)["vgs"]
        new_cp = cgg + choices.cwire_in_f
        if abs(new_cp - cp_f) < search.cp_tolerance_f:
            break
        cp_f = new_cp
    # Mirrors are ratioed by whole fingers of one width and length, so their ratios are exact in the layout. A
    # finger carries ibias / ref_fingers; the tail's finger count is rounded up to an even count for gm, and the
    # sources' to the fold ratio.
    ib = choices.ibias_ua * 1e-6
    unit = ib / choices.ref_fingers
    nf_tail = 2 * math.ceil(i_pair / unit - 1e-9)
    i_pair = nf_tail * unit / 2
    nf_src = max(choices.matched_fingers, math.ceil(choices.fold_ratio * nf_tail - 1e-9))
    i_src = nf_src * unit
    currents = (ib, i_pair, i_src, i_src - i_pair)
    candidates = []
    for lc in search.lengths:
        for ls in search.lengths:
            sizes = _branch_sizes(spec, tables, choices, plan, currents, pair, (nf_tail, nf_src), lc, ls, search)
            if sizes is not None:
                candidates.append((sizes.gate_area_um2, lc, ls, sizes))
    if not candidates:
        lengths = ", ".join(f"{length:g}" for length in search.lengths)
        raise SizingError(f"no cascode and source length in {lengths} um sizes the OTA's branches within the tables")
    trials = []
    for _, lc, ls, sizes in sorted(candidates, key=lambda c: c[0]):
        try:
            predictions = {corner: predict(spec, tables[corner], sizes, choices, plan, cp_f, corner, search)
                           for corner in tables}
            noise = {corner: noise_module.predict(spec, plan, noise_tables[corner], p, sizes.devices,
                                                  p.ops["M1"].cgg + choices.cwire_in_f, noise_choices)
                     for corner, p in predictions.items()}
        except NotSettled:
            raise
        except ValueError:
            continue
        trial = Trial(sizes, predictions, lc, ls, noise)
        if all(passes(trial) for _, passes in checks):
            return (cp_f, gbw_target, sizes, predictions, noise), trials
        trials.append(trial)
    if not trials:
        raise SizingError("no size of the search has an operating point inside the tables at every corner")
    return None, trials


def _unkept(checks, trials):
    """(name, trials) of the first check that no trial keeps, with the trials that keep every check before it."""
    for check, passes in checks:
        kept = [trial for trial in trials if passes(trial)]
        if not kept:
            return check, trials
        trials = kept
    raise AssertionError("a trial keeps every limit but was not taken")


def size(spec, tables, choices=Choices(), search=SEARCH, noise_tables=None, noise_choices=None):
    """Sizes of the OTA at tt and their predictions at every corner. The cascode and source lengths are searched;
    the smallest gate area that keeps every limit of _checks at every corner is taken. Where none meets the noise
    share at the plan's unit capacitor, _noise_search raises the unit."""
    check_temperature(spec, tables)
    check_supply(spec, tables)
    noise_choices = noise_choices or noise_module.NoiseChoices()
    try:
        split = noise_module.split(spec, noise_choices)
    except noise_module.NoiseBudgetError as error:
        raise SizingError(str(error), "noise.sampled_uvrms", spec["noise.sampled_uvrms"]) from None
    if noise_tables is None:
        noise_tables = load_noise_tables(tables)
    check_temperature(spec, noise_tables, "noise")
    plan = stage.stage_plan(spec)
    checks = _checks(spec, choices, split)
    found, trials = _search(spec, tables, choices, plan, search, noise_tables, noise_choices, checks)
    if found is not None:
        return (plan, *found, split)
    check, trials = _unkept(checks, trials)
    if check == "noise" and search.unit_capacitor_max_f > plan.cu_f:
        return _noise_search(spec, tables, choices, plan, search, noise_tables, noise_choices, split)
    raise _refusal(spec, choices, check, trials, search, split)


def _total_noise(prediction, split):
    """The total at one corner with the switches at their share of the budget, uV rms."""
    return math.sqrt(prediction.ktc_uvrms ** 2 + _ota_noise(prediction) ** 2 + split.switch_uvrms ** 2)


def _noisiest_total(trial, split):
    return max(trial.noise.items(), key=lambda item: _total_noise(item[1], split))


def _noise_search(spec, tables, choices, plan, search, noise_tables, noise_choices, split):
    """The least unit capacitor, in whole steps of the plan's, whose OTA keeps every limit with the total noise
    within the budget. A larger unit lowers the kT/C noise and, through the larger load, the OTA's thermal noise;
    the GBW that the plan's settling needs then takes more current, so the current limit ends the search. The
    unit is doubled until the noise is met or another limit fails, then bisected."""
    budget = split.budget_uvrms
    base = _checks(spec, choices, split)
    checks = tuple(check for check in base if check[0] not in ("noise", "current"))
    checks += (next(check for check in base if check[0] == "current"),
               ("noise", lambda t: _total_noise(_noisiest_total(t, split)[1], split) <= budget))
    outcomes = {}

    def attempt(units):
        at = stage.with_unit(plan, units * stage.CU_STEP_F)
        try:
            found, trials = _search(spec, tables, choices, at, search, noise_tables, noise_choices, checks)
        except NotSettled:
            raise
        except SizingError:
            outcomes[units] = ("tables", at, None)
            return "tables"
        if found is not None:
            outcomes[units] = ("pass", at, found)
            return "pass"
        check, kept = _unkept(checks, trials)
        outcomes[units] = (check, at, kept)
        return check

    low = round(plan.cu_f / stage.CU_STEP_F)
    top = max(low, math.floor(search.unit_capacitor_max_f / stage.CU_STEP_F + 1e-9))
    high = low
    if attempt(low) == "noise":
        while high < top:
            low, high = high, min(2 * high, top)
            if attempt(high) != "noise":
                break
        while high - low > 1 and outcomes[high][0] != "noise":
            middle = (low + high) // 2
            if attempt(middle) == "noise":
                low = middle
            else:
                high = middle
    passing = sorted(units for units, outcome in outcomes.items() if outcome[0] == "pass")
    if passing:
        _, at, found = outcomes[passing[0]]
        worst = max(p.ktc_uvrms for p in found[4].values())
        rest = budget ** 2 - worst ** 2 - split.switch_uvrms ** 2
        taken = noise_module.Split(budget, worst, split.switch_uvrms, math.sqrt(max(rest, 0.0)))
        return (at, *found, taken)
    # The quietest trial within the current budget, or the quietest over it where none is within.
    quiet = []
    for check in ("noise", "current"):
        quiet = quiet or [(units, trial) for units, (outcome, at, kept) in outcomes.items() if outcome == check
                          for trial in kept]
    span = f"{plan.cu_f * 1e15:g} to {top * stage.CU_STEP_F * 1e15:g} fF"
    if not quiet:
        raise SizingError(f"noise.budget_uvrms = {budget:g} uV: no unit capacitor from {span} sizes an OTA that "
                          f"keeps the limits other than noise and current", "noise.budget_uvrms", None)
    units, trial = min(quiet, key=lambda item: _total_noise(_noisiest_total(item[1], split)[1], split))
    corner, p = _noisiest_total(trial, split)
    total = _total_noise(p, split)
    current = trial.worst("current_ua", most=True).current_ua
    raise SizingError(
        f"noise.budget_uvrms = {budget:g} uV: no unit capacitor from {span} gives a total within it with the OTA "
        f"inside supply.current_budget_ua = {spec['supply.current_budget_ua']:g} uA and every other limit kept; the "
        f"quietest total found is {total:.2f} uV at {corner} with a unit of {units * stage.CU_STEP_F * 1e15:g} fF "
        f"(kT/C {p.ktc_uvrms:.2f} uV, OTA thermal {p.ota_thermal_uvrms:.2f} uV, flicker "
        f"{p.ota_flicker_uvrms:.2f} uV, switches' share {split.switch_uvrms:g} uV), where the OTA takes "
        f"{current:.3f} uA from VDD and IBIAS ({trial.where})", "noise.budget_uvrms", total, current)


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
        size = sizes.devices[name]
        devices.append(Device(name, kind, drain, gate, source, body, round(size.w_finger_um, 3), round(size.l_um, 3),
                              int(size.fingers), role, match))
    return Cell("mdac_ota", PORTS, tuple(devices), SIGNAL_PATH)


def with_pair_width(sizes, factor):
    """A copy whose input pair has its finger width multiplied by factor, all else as sized."""
    devices = dict(sizes.devices)
    for name in ("M1", "M2"):
        devices[name] = dataclasses.replace(devices[name], w_finger_um=_snap(devices[name].w_finger_um * factor))
    return dataclasses.replace(sizes, devices=devices)


def load_noise_tables(tables, folder=None):
    """{corner: {kind: NoiseTable}} for the corners of tables, from folder or else the gm/ID tables' own folder.
    A missing or garbled noise table stops the sizing: the noise check can't run without it."""
    found = {}
    for corner, kinds in tables.items():
        where = Path(folder) if folder is not None else Path(kinds["nfet"].source).parent
        try:
            found[corner] = {kind: noise_tables_module.load(where, kind, corner) for kind in ("nfet", "pfet")}
        except lookup.TableError as error:
            raise SizingError(f"the noise check needs the noise tables: {error}", "noise tables") from None
    return found


def design(spec, tables, choices=Choices(), search=SEARCH, noise_tables=None, noise_choices=None):
    """The sized OTA with its predictions at every corner, and those of the quarter-width pair copy. That copy is
    left unpredicted, with the reason in quarter_reason, where its finger is narrower than the kit allows. The
    noise tables are read from the gm/ID tables' folder unless given."""
    plan, cp_f, gbw_target, sizes, predictions, noise, split = size(spec, tables, choices, search, noise_tables,
                                                                    noise_choices)
    quarter = with_pair_width(sizes, 0.25)
    faulted, reason = {}, ""
    if quarter.devices["M1"].w_finger_um < kit.W_MIN_UM:
        reason = (f"the quarter-width pair's finger of {quarter.devices['M1'].w_finger_um:g} um is narrower than the "
                  f"kit's {kit.W_MIN_UM:g} um")
    else:
        try:
            faulted = {corner: predict(spec, tables[corner], quarter, choices, plan, cp_f, corner, search)
                       for corner in tables}
        except ValueError as error:
            raise SizingError(f"the copy with the pair's W cut to a quarter can't be predicted: {error}") from None
    currents = {"ibias": sizes.ibias_a, "pair": sizes.i_pair_a, "source": sizes.i_src_a, "cascode": sizes.i_cas_a}
    return OtaDesign(cell(sizes), plan, choices, currents, bench_load_f(plan, cp_f), cp_f, gbw_target, predictions,
                     faulted, reason, noise, split), sizes
