import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from .. import kit
from ..kit import KitError
from . import plan as stage
from . import timing as clocks
from .ota import SizingError

GRID_UM = 0.01
SEGMENTS = 34
COMPARATORS = 15
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# Body and head equations of sky130_fd_pr__res_xhigh_po in the combined library's continuous/models_resistors.spice.
# The numbers below are the model's own constants; the corner parameters are read from the kit.
LENGTH_BIAS_UM = 0.0592
WIDTH_BIAS_UM = 0.056
CROWDING_UM = 0.0672
CROWDING_BELOW_UM = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
VOLTCO = {"bp2": -0.1228, "bq2": 1.304, "bp22": -0.2874, "bp23": 0.5252}
SUBSTRATE = {"sub1": 1.2, "sub2": 41.26e-3, "sub3": 8.697e-3, "sub4": 24.0, "sub5": 39.86}
BODY_TC2 = 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
TNOM_C = 25.0
KIT_NAMES = ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res", "sw_polycd",
             "sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_generic_po_head")
WIDTHS_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
             "sky130_fd_pr__res_xhigh_po_1p41": 1.41, "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
             "sky130_fd_pr__res_xhigh_po_5p73": 5.73}

_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s;]+)")


# kit parameters

def _leading_number(text, name, source):
    """The nominal value of a parameter such as {2000.0+corner_factor*0.0} + process_mc_factor*..."""
    match = re.match(r"\{?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(?:[+}]|$)", text.strip(), re.IGNORECASE)
    if not match:
        raise KitError(f"{source}: {name} = {text!r} does not start with a number")
    return float(match[1])


def kit_parameters(corner, names, root=None):
    """{name: (value, file)} of the nominal value of each named parameter in the files that `.lib corner` of the
    combined library includes. The last definition wins, as in ngspice."""
    kit.library_line(corner)
    root = kit.pdk_root(root)
    library = root / LIBRARY
    inside, files = False, []
    for _, line in kit.read_lines(library):
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1] == corner
        elif head == ".endl" and inside:
            break
        elif inside and head == ".include" and len(words) > 1:
            files.append(library.parent / words[1].strip("\"'"))
    if not files:
        raise KitError(f"{library}: no section .lib {corner}")
    wanted = {name.lower() for name in names}
    found = {}
    for path in files:
        if not path.is_file():
            continue
        for _, line in kit.read_lines(path):
            words = line.split(None, 1)
            if len(words) < 2 or words[0].lower() != ".param":
                continue
            for name, value in _PARAM.findall(words[1]):
                if name.lower() in wanted:
                    found[name.lower()] = (value, path)
    if missing := [name for name in names if name.lower() not in found]:
        raise KitError(f"{library} .lib {corner}: no {', '.join(missing)} in the files it includes")
    return {name: (_leading_number(found[name.lower()][0], name, found[name.lower()][1]),
                   str(found[name.lower()][1].relative_to(root))) for name in names}


# resistor model

@dataclasses.dataclass(frozen=True)
class ResistorModel:
    """sky130_fd_pr__res_xhigh_po at one corner: the kit's sheet and head parameters and its matching constants."""

    corner: str
    sheet_ohm: float
    head_factor: float
    polycd_um: float
    body_mismatch_um: float       # relative sigma of the body times sqrt(w l)
    head_mismatch_um: float       # relative sigma of a head times sqrt(w)
    files: tuple

    def _weff(self, w_um):
        return w_um - WIDTH_BIAS_UM + 2 * self.polycd_um - CROWDING_UM * max(CROWDING_BELOW_UM - w_um, 0.0)

    def parts_ohm(self, w_um, l_um, temp_c=TNOM_C):
        """(body, one head) at temp_c and zero bias. ngspice applies no temperature coefficient to the kit's body and
        heads, whose resistance is an expression, so the benches see them at the model's tnom: that is the default."""
        leff = l_um - LENGTH_BIAS_UM
        weff_head = w_um - WIDTH_BIAS_UM + 2 * self.polycd_um
        head = HEAD_OHM_UM / (weff_head - CROWDING_UM * max(CROWDING_BELOW_UM - w_um, 0.0) + HEAD_WIDTH_UM)
        body = self.sheet_ohm * leff / self._weff(w_um)
        dt = temp_c - TNOM_C
        body_tc1 = -1.47e-3 - 5e-7 * self.sheet_ohm
        body *= 1 + body_tc1 * dt + BODY_TC2 * dt * dt
        head *= self.head_factor * (1 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt)
        return body, head

    def bias_factor(self, w_um, l_um, v_across, v_sub_minus_r1):
        """The body's voltage and substrate factors of the model at a segment's bias."""
        leff = l_um - LENGTH_BIAS_UM
        c = VOLTCO
        efac = 1 / leff * (1 + c["bp22"] / w_um + c["bp23"] * min(0.2, leff - 0.5) * math.log(leff / w_um))
        voltco = 1 - c["bp2"] + c["bp2"] * math.sqrt(1 + (c["bq2"] * abs(v_across) * efac) ** 2)
        s = SUBSTRATE
        substrate = ((s["sub1"] + s["sub2"] * math.tanh(s["sub3"] * (min(2 * v_sub_minus_r1, s["sub4"]) + s["sub5"])))
                     / (s["sub1"] + s["sub2"] * math.tanh(s["sub3"] * s["sub5"])))
        return voltco * substrate

    def length_um(self, w_um, r_ohm, temp_c=TNOM_C):
        """The drawn length on the grid whose zero-bias resistance is nearest r_ohm."""
        body_per_um, head = self.parts_ohm(w_um, LENGTH_BIAS_UM + 1.0, temp_c)
        exact = LENGTH_BIAS_UM + (r_ohm - 2 * head) / body_per_um
        low = math.floor(exact / GRID_UM + 1e-9) * GRID_UM
        total = lambda l: sum(self.parts_ohm(w_um, l, temp_c)) + self.parts_ohm(w_um, l, temp_c)[1]
        best = min((low, low + GRID_UM), key=lambda l: abs(total(l) - r_ohm))
        return round(best, 2)


def resistor_model(corner, root=None):
    values = kit_parameters(corner, KIT_NAMES, root)
    return ResistorModel(corner=corner, sheet_ohm=values["sw_sky130_fd_pr__res_xhigh_po_rs"][0],
                         head_factor=values["sw_poly_head_res"][0], polycd_um=values["sw_polycd"][0] * 1e6,
                         body_mismatch_um=values["sw_mm_sky130_fd_pr__res_xhigh_po"][0],
                         head_mismatch_um=values["sw_mm_sky130_fd_pr__res_generic_po_head"][0],
                         files=tuple(sorted({source for _, source in values.values()})))


# the ladder's taps

def taps_v(resistances, vrefp, vrefn):
    """Voltages of taps 0..SEGMENTS from segment resistances listed from vrefn up."""
    r = np.asarray(resistances, dtype=float)
    return vrefn + (vrefp - vrefn) * np.concatenate(([0.0], np.cumsum(r))) / r.sum()


def biased_segments(model, w_um, l_um, vrefp, vrefn, sweeps=3):
    """Segment resistances with the model's voltage and substrate terms at their own bias (substrate on vss), each
    segment's r1 terminal on its upper tap. A fixed count of sweeps: the terms move a tap by microvolts."""
    body, head = model.parts_ohm(w_um, l_um)
    r = np.full(SEGMENTS, body + 2 * head)
    for _ in range(sweeps):
        v = taps_v(r, vrefp, vrefn)
        r = np.array([body * model.bias_factor(w_um, l_um, v[i + 1] - v[i], -v[i + 1]) + 2 * head
                      for i in range(SEGMENTS)])
    return r


def comparator_taps(k):
    """(tapp, tapn) of comparator k."""
    return 2 * k + 1, SEGMENTS - 1 - 2 * k


def threshold_v(k, vref):
    return (k - 8) / 8.5 * vref


@dataclasses.dataclass(frozen=True)
class TapLoad:
    """What one comparator side puts on its tap in the decision slot: the input capacitor in series with the
    floating latch-side plate's capacitance, and the bottom plate's own capacitance, each precharged to the input."""

    cin_f: float
    cplate_f: float
    cbottom_f: float

    @property
    def switched_f(self):
        return self.cin_f * self.cplate_f / (self.cin_f + self.cplate_f) + self.cbottom_f


def loaded_tap_error_v(resistances, vrefp, vrefn, vcm, vid, load, ctap_f, t_s):
    """Error of each tap 0..SEGMENTS at t_s after the 30 capacitors, sampled on vcm +- vid/2, meet the taps: the
    charge of each capacitor shared onto its tap, then the RC relaxation of the ladder, solved exactly."""
    r = np.asarray(resistances, dtype=float)
    v = taps_v(r, vrefp, vrefn)
    inner = SEGMENTS - 1
    c = np.full(inner, ctap_f)
    charge = ctap_f * v[1:-1].copy()
    for k in range(1, COMPARATORS + 1):
        for tap, vin in zip(comparator_taps(k), (vcm + vid / 2, vcm - vid / 2)):
            c[tap - 1] += load.switched_f
            charge[tap - 1] += load.switched_f * vin
    error = charge / c - v[1:-1]
    values, vectors, scale = modes(r, c)
    relaxed = scale * (vectors @ (np.exp(-values * t_s) * (vectors.T @ (error / scale))))
    return np.concatenate(([0.0], relaxed, [0.0]))


def modes(resistances, tap_f):
    """(rates in 1/s, vectors, scale) of the ladder's inner taps, each tap_f to ground: a tap error e relaxes as
    scale * vectors @ (exp(-rates t) * vectors.T @ (e / scale))."""
    r = np.asarray(resistances, dtype=float)
    inner = len(r) - 1
    g = np.zeros((inner, inner))
    for i, conductance in enumerate(1 / r):
        low, high = i - 1, i
        for a in (low, high):
            if 0 <= a < inner:
                g[a, a] += conductance
        if low >= 0 and high < inner:
            g[low, high] -= conductance
            g[high, low] -= conductance
    scale = 1 / np.sqrt(np.asarray(tap_f, dtype=float))
    values, vectors = np.linalg.eigh(g * scale[:, None] * scale[None, :])
    return values, vectors, scale


def mismatch_sigma_v(resistances, vrefp, vrefn, k, body_sigma, head_sigma_ohm):
    """Sigma of tapp - tapn of comparator k from independent segment bodies (relative sigma body_sigma each) and
    each segment's two heads, which share one draw in the model (head_sigma_ohm each)."""
    r = np.asarray(resistances, dtype=float)
    tapp, tapn = comparator_taps(k)
    total = r.sum()
    below_p, below_n = r[:tapp].sum(), r[:tapn].sum()
    variance = 0.0
    for i in range(SEGMENTS):
        gradient = ((i < tapp) - (i < tapn)) / total - (below_p - below_n) / total ** 2
        sigma_ohm = math.hypot(body_sigma * r[i], 2 * head_sigma_ohm)
        variance += (gradient * (vrefp - vrefn) * sigma_ohm) ** 2
    return math.sqrt(variance)


# sizing

@dataclasses.dataclass(frozen=True)
class LadderChoices:
    """Choices of the threshold ladder, each a number a designer would set."""

    model: str = "sky130_fd_pr__res_xhigh_po_1p41"   # width 1.41 um: a segment's mismatch moves a threshold by about 1 mV
    currents_ua: tuple = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.0, 5.0, 6.0)
    tap_error_share_mv: float = 1.0   # largest threshold shift from the capacitors' load at lat rise
    ctap_f: float = 2e-15             # each tap's own capacitance: the segments' parasitics and wiring (estimate)


@dataclasses.dataclass(frozen=True)
class LadderCorner:
    segment_ohm: float            # mean segment, at bias
    total_ohm: float
    current_ua: float
    vrefp_current_ua: float       # the ladder and the capacitors' average charge with the input at VCM
    shift_mv: dict                # comparator k: threshold shift of the loaded ladder at lat rise
    bias_shift_mv: dict           # comparator k: threshold shift of the model's voltage and substrate terms
    sigma_mv: dict                # comparator k: sigma of the threshold from segment mismatch


@dataclasses.dataclass(frozen=True)
class LadderDesign:
    model: str
    w_um: float
    l_um: float
    segments: int
    current_target_ua: float
    settle_ns: float              # from the capacitors meeting the taps to lat rise
    ctap_f: float                 # each tap's own capacitance
    load: dict                    # corner: TapLoad
    corners: dict                 # corner: LadderCorner
    model_files: tuple

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the ladder has no figures at corner {corner!r}")
        at = self.corners[corner]
        found = {"segment_ohm": at.segment_ohm, "total_ohm": at.total_ohm, "current_ua": at.current_ua,
                 "vrefp_current_ua": at.vrefp_current_ua}
        for k in (1, 8, 15):
            found[f"shift_k{k}_mv"] = at.shift_mv[k]
            found[f"bias_shift_k{k}_mv"] = at.bias_shift_mv[k]
            found[f"sigma_k{k}_mv"] = at.sigma_mv[k]
        found["shift_worst_mv"] = max(at.shift_mv.values(), key=abs)
        return found

    def table(self):
        return {"model": self.model, "w_um": self.w_um, "l_um": self.l_um, "segments": self.segments,
                "current_target_ua": self.current_target_ua, "settle_ns": self.settle_ns,
                "model_files": list(self.model_files)}

    def context(self):
        return {"model": self.model, "l_um": self.l_um, "segments": self.segments}


def _corner(model, choices, w_um, l_um, spec, load, settle_s, vcm):
    vrefp, vrefn = vcm + stage.VREF_PLAN_V / 2, vcm - stage.VREF_PLAN_V / 2
    vref = vrefp - vrefn
    r = biased_segments(model, w_um, l_um, vrefp, vrefn)
    v = taps_v(r, vrefp, vrefn)
    body, head = model.parts_ohm(w_um, l_um)
    body_sigma = model.body_mismatch_um / math.sqrt(w_um * l_um)
    head_sigma = head * model.head_mismatch_um / math.sqrt(w_um)
    shift, bias_shift, sigma = {}, {}, {}
    for k in range(1, COMPARATORS + 1):
        tapp, tapn = comparator_taps(k)
        vid = threshold_v(k, vref)
        error = loaded_tap_error_v(r, vrefp, vrefn, vcm, vid, load, choices.ctap_f, settle_s)
        shift[k] = float(1e3 * (error[tapp] - error[tapn]))
        bias_shift[k] = float(1e3 * ((v[tapp] - v[tapn]) - vid))
        sigma[k] = 1e3 * mismatch_sigma_v(r, vrefp, vrefn, k, body_sigma, head_sigma)
    current = float(vref / r.sum())
    # Charge the capacitors take from tap j each period, with the input at VCM, reaches Vrefp in the share j / 34.
    charge = sum(load.switched_f * (v[tap] - vcm) * tap / SEGMENTS
                 for k in range(1, COMPARATORS + 1) for tap in comparator_taps(k))
    charge = float(charge)
    return LadderCorner(segment_ohm=float(r.mean()), total_ohm=float(r.sum()), current_ua=current * 1e6,
                        vrefp_current_ua=(current + charge * spec["converter.rate_sps"]) * 1e6, shift_mv=shift,
                        bias_shift_mv=bias_shift, sigma_mv=sigma)


def size(spec, loads, choices=LadderChoices(), root=None):
    """The least current of choices.currents_ua whose loaded taps keep every threshold shift within
    choices.tap_error_share_mv at lat rise, at every corner of loads ({corner: TapLoad}); the segment length on the
    grid for that current at tt."""
    if choices.model not in WIDTHS_UM:
        raise SizingError(f"LadderChoices.model = {choices.model!r} is not one of {', '.join(WIDTHS_UM)}",
                          "LadderChoices.model", None)
    if not loads:
        raise SizingError("the ladder needs the comparators' load at one corner at least", "loads", None)
    w_um = WIDTHS_UM[choices.model]
    timing = clocks.timing(spec)
    settle_s = timing.lat_delay_ns * 1e-9
    models = {corner: resistor_model(corner, root) for corner in loads}
    vcm = stage.VCM_V
    reference = models["tt"] if "tt" in models else next(iter(models.values()))
    best = None
    for current_ua in sorted(choices.currents_ua):
        r_segment = stage.VREF_PLAN_V / (current_ua * 1e-6) / SEGMENTS
        l_um = reference.length_um(w_um, r_segment)
        corners = {corner: _corner(models[corner], choices, w_um, l_um, spec, loads[corner], settle_s, vcm)
                   for corner in loads}
        worst = max((abs(s) for at in corners.values() for s in at.shift_mv.values()))
        if best is None or worst < best[0]:
            best = (worst, current_ua)
        if worst <= choices.tap_error_share_mv:
            files = tuple(sorted({f for m in models.values() for f in m.files}))
            return LadderDesign(model=choices.model, w_um=w_um, l_um=l_um, segments=SEGMENTS,
                                current_target_ua=current_ua, settle_ns=timing.lat_delay_ns,
                                ctap_f=choices.ctap_f, load=dict(loads),
                                corners=corners, model_files=files)
    raise SizingError(f"LadderChoices.tap_error_share_mv = {choices.tap_error_share_mv:g} mV: no ladder current of "
                      f"{', '.join(f'{c:g}' for c in sorted(choices.currents_ua))} uA settles the loaded taps "
                      f"within it by lat rise; the least shift is {best[0]:.3g} mV at {best[1]:g} uA",
                      "LadderChoices.tap_error_share_mv", best[0])
