import dataclasses
import math

from .. import kit
from . import plan as stage
from .ota import GRID_UM, W_FINGER_MAX_UM, DeviceSize, SizingError

KINDS = ("tg", "nfet", "pfet")
# The tables start at VDS = 0.1 V. In triode I(VDS) = k (VOV VDS - VDS^2 / 2), so the conductance at VDS = 0 is
# 2 I / VDS - gds, both read at this VDS: exact for the square law, and low in weak inversion (a safe side).
VDS_READ_V = 0.1
# Gate oxide and overlap of the kit's nhv_model and phv_model bins (toxe, cgdo at sw_func_tox_hv_ratio = 1).
EPSILON_OX_F_PER_UM = 3.9 * 8.854e-18
COX_F_PER_UM2 = {"nfet": EPSILON_OX_F_PER_UM / 11.6e-3, "pfet": EPSILON_OX_F_PER_UM / 11.75e-3}
COV_F_PER_UM = {"nfet": 0.2755e-15, "pfet": 0.1942e-15}
# a comparator's |mean| + 3 sigma
OFFSET_BUDGET_MV = 21.0


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the switches, each a number a designer would set."""

    l_um: float = 0.5              # the kit's shortest thick-oxide gate, for the least channel charge
    p_to_n: float = 2.0            # pfet over nfet width of a transmission gate, for the hole mobility
    points: int = 41               # input voltages of the worst-case scan, both ends included
    width_steps: int = 12          # widenings of a switch before the sizing gives up
    max_fingers: int = 16          # a switch wider than this many largest fingers is refused
    width_margin: float = 1.05     # a widening overshoots the width the last worst point asks for by this much
    # Switches inside the phi2 loop add a pole at 1 / (2 pi R C); at 2 % of the loop's tau it costs about 1 deg.
    loop_share: float = 0.02
    # Injection that the two sides put on their nodes differs by this fraction: only that part is differential.
    injection_mismatch: float = 0.1
    # A comparator's input capacitor, until the comparator's sizing gives its own.
    comparator_cap_f: float = 50e-15


CHOICES = Choices()


def conductance_w(table, vgs, vsb, l_um, w_finger_um):
    """(conductance at VDS = 0 per um of total width in S/um, threshold in V) of a device with its source at VSB.
    Above the table's largest VSB the curves of that VSB are read at the gate voltage less the extra threshold,
    extrapolated along the last VSB step: the body effect flattens with VSB, so this overstates the threshold."""
    top = table.vsb[-1]
    shift = 0.0
    read_vsb = vsb
    if vsb > top + 1e-9:
        below = table.vsb[-2]
        vth_top = table.at_vgs(table.vgs[-1], l_um, VDS_READ_V, top, w=w_finger_um)["vth"]
        vth_below = table.at_vgs(table.vgs[-1], l_um, VDS_READ_V, below, w=w_finger_um)["vth"]
        shift = (vth_top - vth_below) / (top - below) * (vsb - top)
        read_vsb = top
    gate = vgs - shift
    if gate <= table.vgs[0]:
        return 0.0, table.at_vgs(table.vgs[0], l_um, VDS_READ_V, read_vsb, w=w_finger_um)["vth"] + shift
    point = table.at_vgs(gate, l_um, VDS_READ_V, read_vsb, w=w_finger_um)
    current = point["id_w"]
    return max(0.0, 2 * current / VDS_READ_V - point["gds_id"] * current), point["vth"] + shift


@dataclasses.dataclass(frozen=True)
class Point:
    """One input voltage of a switch at one corner."""

    v: float
    ron_ohm: float
    vth_n: float
    vth_p: float


def _devices(kind, n, p):
    return [(name, size) for name, size in (("nfet", n), ("pfet", p)) if size is not None and name in
            {"tg": ("nfet", "pfet"), "nfet": ("nfet",), "pfet": ("pfet",)}[kind]]


def on_point(corner_tables, kind, n, p, v, vdd):
    """The switch's on-resistance with both terminals at v: nfet gate at vdd and body at 0, pfet gate at 0 and body
    at vdd."""
    total, vth = 0.0, {"nfet": math.nan, "pfet": math.nan}
    for device, size in _devices(kind, n, p):
        vgs, vsb = (vdd - v, v) if device == "nfet" else (v, vdd - v)
        g, vth[device] = conductance_w(corner_tables[device], vgs, vsb, size.l_um, size.w_finger_um)
        total += g * size.w_total_um
    return Point(v, math.inf if total <= 0 else 1 / total, vth["nfet"], vth["pfet"])


def scan(corner_tables, kind, n, p, v_low, v_high, vdd, points):
    """The switch's on-resistance at points input voltages from v_low to v_high, ends included."""
    if points < 1 or v_high < v_low:
        raise ValueError(f"no scan from {v_low} V to {v_high} V in {points} points")
    if points == 1 or v_high == v_low:
        return [on_point(corner_tables, kind, n, p, v_low, vdd)]
    return [on_point(corner_tables, kind, n, p, v_low + (v_high - v_low) * k / (points - 1), vdd)
            for k in range(points)]


def worst(found):
    """The point of largest on-resistance; of equal ones, the lowest input voltage."""
    return max(found, key=lambda point: (point.ron_ohm, -point.v))


def _split(width_um):
    fingers = max(1, math.ceil(width_um / W_FINGER_MAX_UM - 1e-9))
    finger = math.ceil(width_um / fingers / GRID_UM - 1e-9) * GRID_UM
    return DeviceSize(round(max(finger, kit.W_MIN_UM), 2), 0.0, fingers)


def _sizes(kind, n_width_um, choices):
    n = p = None
    if kind in ("tg", "nfet"):
        n = dataclasses.replace(_split(n_width_um), l_um=choices.l_um)
    if kind in ("tg", "pfet"):
        p = dataclasses.replace(_split(n_width_um * (choices.p_to_n if kind == "tg" else 1.0)), l_um=choices.l_um)
    return n, p


def injection(corner_tables, kind, n, p, v, vdd, node_f):
    """(net, nfet part, pfet part) in V that one opening puts on node_f at v: half the channel charge W L Cox
    (VGS - VTH) of each device and its overlap charge over the gate's swing from the threshold to off. The nfet
    pulls the node down and the pfet up."""
    parts = {"nfet": 0.0, "pfet": 0.0}
    for device, size in _devices(kind, n, p):
        vgs, vsb = (vdd - v, v) if device == "nfet" else (v, vdd - v)
        _, vth = conductance_w(corner_tables[device], vgs, vsb, size.l_um, size.w_finger_um)
        w = size.w_total_um
        channel = w * size.l_um * COX_F_PER_UM2[device] * max(0.0, vgs - vth) / 2
        # The gate still swings from where the channel closes to its off level.
        overlap = COV_F_PER_UM[device] * w * min(vdd, max(0.0, vdd - vgs + vth))
        sign = -1.0 if device == "nfet" else 1.0
        parts[device] = sign * (channel + overlap) / node_f
    return parts["nfet"] + parts["pfet"], parts["nfet"], parts["pfet"]


def ron_limit_ohm(cap_f, time_s, accuracy):
    """The largest on-resistance that settles cap_f to a fraction accuracy of its step in time_s."""
    if not (cap_f > 0 and time_s > 0 and 0 < accuracy < 1):
        raise ValueError(f"no on-resistance settles {cap_f!r} F to {accuracy!r} in {time_s!r} s")
    return time_s / (cap_f * math.log(1 / accuracy))


def size_gate(tables, kind, cap_f, time_s, accuracy, v_low, v_high, vdd, choices=CHOICES):
    """(nfet size or None, pfet size or None, {corner: worst Point}): the narrowest switch of kind ('tg', 'nfet'
    or 'pfet') that settles cap_f to accuracy in time_s at every corner of tables and every input from v_low to
    v_high. A transmission gate keeps the pfet at p_to_n times the nfet's width."""
    if kind not in KINDS:
        raise ValueError(f"switch kind {kind!r} is not one of {', '.join(KINDS)}")
    limit = ron_limit_ohm(cap_f, time_s, accuracy)
    width = kit.W_MIN_UM
    for _ in range(choices.width_steps):
        n, p = _sizes(kind, width, choices)
        found = {corner: worst(scan(corner_tables, kind, n, p, v_low, v_high, vdd, choices.points))
                 for corner, corner_tables in tables.items()}
        highest = max(point.ron_ohm for point in found.values())
        if highest <= limit:
            return n, p, found
        if not math.isfinite(highest):
            corner = max(found, key=lambda c: found[c].ron_ohm)
            raise SizingError(f"a {kind} switch does not conduct at {found[corner].v:.3g} V at {corner}: its gate "
                              f"drive is below the threshold there", "Choices.kind", highest)
        width *= highest / limit * choices.width_margin
        if width > choices.max_fingers * W_FINGER_MAX_UM:
            raise SizingError(f"a {kind} switch for {cap_f * 1e15:.3g} fF in {time_s * 1e9:.4g} ns to {accuracy:.3g} "
                              f"needs {limit:.4g} ohm, {highest / limit:.3g} times the {highest:.4g} ohm of "
                              f"{(n or p).w_total_um:g} um, so more than Choices.max_fingers = "
                              f"{choices.max_fingers} fingers of {W_FINGER_MAX_UM:g} um", "Choices.max_fingers",
                              highest)
    raise SizingError(f"a {kind} switch for {cap_f * 1e15:.3g} fF in {time_s * 1e9:.4g} ns to {accuracy:.3g} needs "
                      f"{limit:.4g} ohm, and {choices.width_steps} widenings reached {highest:.4g} ohm",
                      "Choices.width_steps", highest)


@dataclasses.dataclass(frozen=True)
class SwitchCorner:
    ron_ohm: float          # worst over the input range
    ron_v: float            # input voltage of the worst point
    tau_s: float            # on-resistance times the capacitance it drives
    injection_v: float      # net step that one opening puts on the node, at the node's own voltage
    injection_n_v: float
    injection_p_v: float


@dataclasses.dataclass(frozen=True)
class Switch:
    """One switch kind of the stage, its sizes, what it was sized for, and its figures at every corner."""

    name: str
    kind: str
    n: DeviceSize           # None where the switch has no nfet
    p: DeviceSize           # None where the switch has no pfet
    cap_f: float            # the capacitance it charges
    time_s: float           # the time it has, or the loop's tau share for a switch inside the phi2 loop
    accuracy: float         # fraction of the step left at time_s
    v_low: float
    v_high: float
    injection_at_v: float   # node voltage where it opens
    node_f: float           # capacitance of the node it leaves floating, for its injection
    about: str
    corners: dict           # corner: SwitchCorner

    @property
    def ron_limit_ohm(self):
        return ron_limit_ohm(self.cap_f, self.time_s, self.accuracy)

    def sizes(self):
        found = {"kind": self.kind, "l_um": self.n.l_um if self.n else self.p.l_um}
        for side, size in (("n", self.n), ("p", self.p)):
            if size is not None:
                found[f"{side}_w_finger_um"] = size.w_finger_um
                found[f"{side}_fingers"] = size.fingers
        return found

    def figures(self, corner):
        at = self.corners[corner]
        return {"ron_ohm": at.ron_ohm, "ron_at_v": at.ron_v, "ron_limit_ohm": self.ron_limit_ohm,
                "tau_us": at.tau_s * 1e6, "time_us": self.time_s * 1e6,
                "error_pct": 100 * math.exp(-self.time_s / at.tau_s),
                "injection_mv": at.injection_v * 1e3, "injection_n_mv": at.injection_n_v * 1e3,
                "injection_p_mv": at.injection_p_v * 1e3}


def switch(tables, name, kind, cap_f, time_s, accuracy, v_low, v_high, vdd, injection_at_v, node_f, about,
           choices=CHOICES):
    n, p, found = size_gate(tables, kind, cap_f, time_s, accuracy, v_low, v_high, vdd, choices)
    corners = {}
    for corner, point in found.items():
        net, part_n, part_p = injection(tables[corner], kind, n, p, injection_at_v, vdd, node_f)
        corners[corner] = SwitchCorner(point.ron_ohm, point.v, point.ron_ohm * cap_f, net, part_n, part_p)
    return Switch(name, kind, n, p, cap_f, time_s, accuracy, v_low, v_high, injection_at_v, node_f, about, corners)


@dataclasses.dataclass(frozen=True)
class SwitchSet:
    """The stage's switches and what their settling and injection mean for the stage's rows."""

    switches: dict          # name: Switch
    vref_v: float
    settling_limit_mv: float   # 0.05 % of FS = 2 Vref, differential at the output
    offset_budget_mv: float    # a comparator's |mean| + 3 sigma
    loop_tau_s: float
    crossover_hz: dict      # corner: the phi2 loop's crossover the phase figures use
    cf_f: float
    sum_node_f: float
    injection_mismatch: float

    def figures(self, corner):
        """The stage's view of the switches at corner: sampling tau and error, the in-loop switches' phase cost,
        and the injection on the summing node (output-referred) and on a comparator's plate."""
        s = self.switches
        sample, top = s["sample"].corners[corner], s["top"].corners[corner]
        # The bottom-plate and top-plate switches charge the array in series.
        tau = sample.ron_ohm * s["sample"].cap_f + top.ron_ohm * s["top"].cap_f
        phi1 = s["sample"].time_s
        crossover = self.crossover_hz[corner]
        phase = {name: math.degrees(math.atan(2 * math.pi * crossover * s[name].corners[corner].tau_s))
                 for name in ("dac_p", "dac_n", "feedback")}
        # Charge left on the summing node moves to Cf in phi2.
        out = top.injection_v * self.sum_node_f / self.cf_f
        plate = s["plate"].corners[corner].injection_v
        return {"sample_tau_us": tau * 1e6, "sample_error_pct": 100 * math.exp(-phi1 / tau),
                "dac_p_phase_deg": phase["dac_p"], "dac_n_phase_deg": phase["dac_n"],
                "feedback_phase_deg": phase["feedback"], "loop_phase_deg": max(phase.values()),
                "sum_injection_mv": top.injection_v * 1e3, "sum_injection_out_mv": out * 1e3,
                "sum_injection_differential_mv": abs(out) * self.injection_mismatch * 1e3,
                "settling_limit_mv": self.settling_limit_mv,
                "plate_injection_mv": plate * 1e3,
                "plate_injection_differential_mv": abs(plate) * self.injection_mismatch * 1e3,
                "offset_budget_mv": self.offset_budget_mv}


def size(spec, tables, cu_f, cp_f, crossover_hz=None, timing=None, choices=CHOICES):
    """Every switch kind of the stage for a unit of cu_f and an OTA input capacitance cp_f. crossover_hz
    ({corner: Hz}) is the phi2 loop's; without it, the plan's tau gives it. timing is the stage's Timing."""
    plan = stage.stage_plan(spec)
    vdd, vcm, vref = spec["supply.vdd_v"], plan.vcm_v, plan.vref_v
    low, high = vcm - vref / 2, vcm + vref / 2
    accuracy = spec["accuracy.settling_error_pct_fs"] / 100
    units = plan.dac_units + stage.FEEDBACK_UNITS
    cs, cf = units * cu_f, stage.FEEDBACK_UNITS * cu_f
    sum_node = cs + cp_f
    phi1 = spec["timing.phi1_us"] * 1e-6
    p1e_lead = (timing.p1e_lead_ns if timing else 10.0) * 1e-9
    lat_delay = (timing.lat_delay_ns if timing else 100.0) * 1e-9
    loop = choices.loop_share * plan.tau_s
    one_tau = math.exp(-1)
    tap_low = low + 3 / 34 * vref
    tap_high = low + 31 / 34 * vref
    ccmp = choices.comparator_cap_f
    # name: kind, capacitance, time, accuracy, input range, opening voltage, floating node, about
    plans = {
        "sample": ("tg", cu_f, phi1 / 2, accuracy, low, high, vcm, cu_f,
                   "a unit's bottom plate to vinp or vinn in p1; half of p1, the top-plate switch has the other"),
        "top": ("tg", sum_node, (phi1 - p1e_lead) / 2, accuracy, vcm, vcm, vcm, sum_node,
                "a summing node to vcm while p1e is high; it opens first, so its charge stays on the node"),
        "dac_p": ("pfet", cu_f, loop, one_tau, high, high, high, cu_f,
                  "a DAC unit's bottom plate to vrefp in p2, inside the loop"),
        "dac_n": ("nfet", cu_f, loop, one_tau, low, low, low, cu_f,
                  "a DAC unit's bottom plate to vrefn in p2, inside the loop"),
        "feedback": ("tg", cu_f, loop, one_tau, low, high, vcm, cu_f,
                     "a feedback unit's bottom plate to voutp or voutn in p2, inside the loop"),
        "cmfb_output": ("tg", plan.cmfb_f, phi1 / 2, accuracy, low, high, vcm, plan.cmfb_f,
                        "a CMFB sense capacitor to voutp or voutn"),
        "cmp_input": ("tg", ccmp, phi1 / 2, accuracy, low, high, vcm, ccmp,
                      "a comparator capacitor's bottom plate to vinp or vinn in p1"),
        "cmp_tap": ("tg", ccmp, lat_delay, accuracy, tap_low, tap_high, vcm, ccmp,
                    "a comparator capacitor's bottom plate to its ladder tap, settled before lat rises"),
        "plate": ("tg", ccmp, (phi1 - p1e_lead) / 2, accuracy, vcm, vcm, vcm, ccmp,
                  "a comparator capacitor's latch-side plate to vcm while p1e is high; the plate floats after"),
    }
    switches = {}
    for name, (kind, cap, time, fraction, v_low, v_high, at_v, node, about) in plans.items():
        switches[name] = switch(tables, name, kind, cap, time, fraction, v_low, v_high, vdd, at_v, node, about,
                                choices)
    if crossover_hz is None:
        crossover_hz = {corner: 1 / (2 * math.pi * plan.tau_s) for corner in tables}
    return SwitchSet(switches=switches, vref_v=vref,
                     settling_limit_mv=spec["accuracy.settling_error_pct_fs"] / 100 * 2 * vref * 1e3,
                     offset_budget_mv=OFFSET_BUDGET_MV, loop_tau_s=plan.tau_s, crossover_hz=dict(crossover_hz),
                     cf_f=cf, sum_node_f=sum_node, injection_mismatch=choices.injection_mismatch)
