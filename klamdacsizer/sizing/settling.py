import dataclasses
import math

from . import plan as stage
from . import timing as clocks
from .ota import SizingError, check_temperature

# The error of the residue row is taken against full scale, FS = 2 Vref.
FULL_SCALE_VREFS = 2.0


@dataclasses.dataclass(frozen=True)
class Choices:
    """The conversions of the settling bench and the prediction, each a number a designer would set."""

    # Constant-input conversions need no full sample phase, which keeps the chained run short.
    phi1_us: float = 0.5
    # The normal-mode input sits this fraction of a threshold spacing inside its code, 35 mV at Vref = 2 V, beyond
    # the +-30 mV that the comparator offset rows allow, so no offset within them moves the code. The residue is
    # then 0.35 Vref. The cal conversions carry the largest steps, +-Vref.
    threshold_margin: float = 0.15
    normal_high_code: int = 12
    normal_low_code: int = 3
    cal_high_code: int = 14
    cal_low_code: int = 1
    # Each measured conversion's amplify phase lasts long_phi2_ratio times phi2 in the bench, or long_phi2_us where
    # set, and its end gives the settled value. 3 us against 2.2 us is more than 3 time constants of the quarter-width
    # pair's loop past the row, which scale with phi2, so what is left then is under a thousandth of the row.
    long_phi2_ratio: float = 3.0 / 2.2
    long_phi2_us: float = None
    step_ns: float = 5.0            # largest transient step
    # In the decision slot the summing nodes float and the OTA runs open loop, so the bottom-plate switches'
    # signal-dependent charge drives the output toward the rail away from the coming residue (the bench at tt: 5
    # V/us for the 0.3 us slot). The prediction starts p2 from the previous residue moved so, at the slew rate
    # and within the OTA's swing; False keeps the output held.
    slot_slewing: bool = True
    # The tail fit of tau takes the error between these bounds, after slewing and above the run's resolution.
    fit_high_pct_fs: float = 0.5
    fit_low_pct_fs: float = 0.01


@dataclasses.dataclass(frozen=True)
class Conversion:
    """One conversion of the chained run. code is the DAC's; comparator_code is what the comparators decide."""

    name: str
    vid_v: float
    code: int
    comparator_code: int
    cal: bool
    measured: bool
    residue_v: float


@dataclasses.dataclass(frozen=True)
class CaseFigures:
    """The predicted settling of one measured conversion at one corner."""

    start_v: float          # output when p2 rises
    step_v: float           # output error at the start of the amplify phase, after the charge sharing
    slew_us: float          # time until the OTA leaves its current limit
    settling_time_us: float
    error_pct_fs: float


@dataclasses.dataclass(frozen=True)
class CornerFigures:
    tau_us: float
    slew_current_ua: float  # a side
    load_ff: float          # effective load a side in the amplify phase
    beta: float
    cases: dict             # name: CaseFigures

    def worst(self, figure):
        """(name, value) of the case with the largest figure; on a tie the earlier case."""
        name = max(self.cases, key=lambda n: getattr(self.cases[n], figure))
        return name, getattr(self.cases[name], figure)


@dataclasses.dataclass(frozen=True)
class SettlingDesign:
    conversions: tuple      # Conversion of the chained run, in order
    conditions: dict        # the bench's conditions, each name ending in its unit
    fit_high_pct_fs: float
    fit_low_pct_fs: float
    corners: dict           # corner: CornerFigures
    quarter: dict           # corner: CornerFigures of the copy with the pair's W cut to a quarter

    def _figures(self, at):
        found = {"tau_us": at.tau_us, "slew_current_ua": at.slew_current_ua, "load_ff": at.load_ff,
                 "beta": at.beta}
        for figure in ("settling_time_us", "error_pct_fs"):
            name, value = at.worst(figure)
            found[figure] = value
        for name, case in at.cases.items():
            found[f"{name}_start_v"] = case.start_v
            found[f"{name}_step_v"] = case.step_v
            found[f"{name}_slew_us"] = case.slew_us
            found[f"{name}_settling_time_us"] = case.settling_time_us
            found[f"{name}_error_pct_fs"] = case.error_pct_fs
        return found

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the settling has no figures at corner {corner!r}")
        return self._figures(self.corners[corner])

    def quarter_figures(self, corner):
        if corner not in self.quarter:
            raise KeyError(f"the quarter-width pair has no settling figures at corner {corner!r}")
        return self._figures(self.quarter[corner])

    def table(self):
        """The bench's sequence, for the deck and the post script: one entry a conversion in each list."""
        return {"conversions": [c.name for c in self.conversions],
                "vid_v": [c.vid_v for c in self.conversions],
                "code": [c.code for c in self.conversions],
                "comparator_code": [c.comparator_code for c in self.conversions],
                "cal": [int(c.cal) for c in self.conversions],
                "measured": [int(c.measured) for c in self.conversions],
                "residue_v": [c.residue_v for c in self.conversions],
                "fit_high_pct_fs": self.fit_high_pct_fs, "fit_low_pct_fs": self.fit_low_pct_fs}


def thresholds(vref_v, gain, dac_units):
    """The sub-ADC's thresholds (k - (units + 1) / 2) Vref / gain, k = 1 .. units."""
    middle = (dac_units + 1) / 2
    return [(k - middle) * vref_v / gain for k in range(1, dac_units + 1)]


def comparator_code(vid_v, vref_v, gain, dac_units):
    """The thermometer code that ideal comparators give: the number of thresholds below vid_v."""
    return sum(1 for level in thresholds(vref_v, gain, dac_units) if vid_v > level)


def residue_v(vid_v, code, vref_v, gain, dac_units):
    """8.5 Vid - (k - 7.5) Vref for the stage's gain and unit count."""
    return gain * vid_v - (code - dac_units / 2) * vref_v


def sequence(plan, choices=Choices()):
    """The chained conversions. Each measured one follows a conversion that ended at the opposite extreme residue,
    and the input moves by several codes between conversions. In normal mode the residue is the largest of each
    sign; with cal high the DAC takes a code one step inside the comparators', for a residue of +-Vref."""
    vref, gain, units = plan.vref_v, plan.gain, plan.dac_units
    if not 1 <= choices.normal_low_code < choices.normal_high_code < units:
        raise SizingError(f"Choices.normal_low_code = {choices.normal_low_code} and normal_high_code = "
                          f"{choices.normal_high_code} must rise inside 1 .. {units - 1}", "Choices.normal_high_code",
                          choices.normal_high_code)
    if not 0 < choices.threshold_margin < 0.5:
        raise SizingError(f"Choices.threshold_margin = {choices.threshold_margin:g} must lie between 0 and 0.5 of a "
                          f"threshold spacing", "Choices.threshold_margin", choices.threshold_margin)
    spacing = vref / gain
    levels = thresholds(vref, gain, units)
    # just below the threshold above the code, and just above the threshold below it
    high = levels[choices.normal_high_code] - choices.threshold_margin * spacing
    low = levels[choices.normal_low_code - 1] + choices.threshold_margin * spacing
    # The cal inputs sit half a spacing outside the outer thresholds, and the code one step inside.
    cal_high = (units / 2) * spacing
    cal_low = -cal_high
    # The normal-mode conversions follow the cal ones, so the last cal conversion is the first normal one's
    # opposite extreme and no second lead is needed.
    rows = (("lead", cal_low, choices.cal_low_code, True, False),
            ("cal_up", cal_high, choices.cal_high_code, True, True),
            ("cal_down", cal_low, choices.cal_low_code, True, True),
            ("up", high, choices.normal_high_code, False, True),
            ("down", low, choices.normal_low_code, False, True))
    found = []
    for name, vid, code, cal, measured in rows:
        decided = comparator_code(vid, vref, gain, units)
        if not cal and decided != code:
            raise AssertionError(f"the {name} input {vid:g} V decides code {decided}, not {code}")
        found.append(Conversion(name, vid, code, decided, cal, measured, residue_v(vid, code, vref, gain, units)))
    return tuple(found)


def bench_conditions(spec, plan, ota_design, choices=Choices(), timing_choices=clocks.TimingChoices()):
    """The deck's conditions: supplies, references, the load, the clock edges with the short sample phase, and
    the settled run's amplify phase and the largest step."""
    edges = clocks.timing(spec, timing_choices)
    if choices.phi1_us * 1e3 < edges.p1e_lead_ns + edges.edge_ns:
        raise SizingError(f"Choices.phi1_us = {choices.phi1_us:g} us is shorter than the p1e lead of "
                          f"{edges.p1e_lead_ns:g} ns", "Choices.phi1_us", choices.phi1_us)
    long_phi2 = choices.long_phi2_us or round(choices.long_phi2_ratio * edges.phi2_us, 9)
    if long_phi2 <= edges.phi2_us:
        name = "Choices.long_phi2_us" if choices.long_phi2_us else "Choices.long_phi2_ratio"
        raise SizingError(f"{name} gives a long phi2 of {long_phi2:g} us, not longer than timing.phi2_us = "
                          f"{edges.phi2_us:g} us", name, long_phi2)
    found = {"vdd_v": spec["supply.vdd_v"], "ibias_ua": round(ota_design.currents["ibias"] * 1e6, 6),
             "vcm_v": plan.vcm_v, "vrefp_v": round(plan.vcm_v + plan.vref_v / 2, 9),
             "vrefn_v": round(plan.vcm_v - plan.vref_v / 2, 9),
             "cload_ff": round(plan.backend_f * 1e15, 3)}
    found.update(edges.conditions())
    found["phi1_us"] = choices.phi1_us
    found["period_us"] = choices.phi1_us + edges.decision_us + edges.phi2_us + edges.gap_us
    found["long_phi2_us"] = long_phi2
    found["tstep_ns"] = choices.step_ns
    return found


def closed_loop_tau_s(crossover_hz, pm_deg):
    """The slower closed-loop pole of a loop with one more pole, the one that gives the phase margin pm_deg at the
    crossover: 1 / (2 pi f_c) where that pole is far off, longer as it nears the crossover. Complex poles give
    the envelope's time constant."""
    wc = 2 * math.pi * crossover_hz
    lag = math.radians(90.0 - pm_deg)
    if lag <= 0:
        return 1 / wc
    p2 = wc / math.tan(lag)
    # s^2 / p2 + s + wc = 0
    discriminant = 1 - 4 * wc / p2
    if discriminant < 0:
        return 2 / p2
    return 1 / (p2 / 2 * (1 - math.sqrt(discriminant)))


def initial_error_v(previous_v, vid_v, final_v, load_f, cf_f, beta):
    """The output's error when the amplify phase starts: the output held at the previous residue shares its charge
    with the feedback units' bottom plates, which sampled the input, through Cf in series with the summing node."""
    return (load_f * (previous_v - final_v) + cf_f * (vid_v - final_v)) / (load_f + cf_f * (1 - beta))


def error_after(t_s, step_v, tau_s, linear_v):
    """Error of a loop with tau whose OTA current follows tanh of its input, limited to the slew current: d e / d t
    = -(linear_v / tau) tanh(e / linear_v), solved: sinh(e / linear_v) = sinh(e0 / linear_v) exp(-t / tau)."""
    x0 = abs(step_v) / linear_v
    # ln sinh for a large argument without overflow
    log_start = x0 - math.log(2) + math.log1p(-math.exp(-2 * x0)) if x0 > 20 else math.log(math.sinh(x0))
    log_now = log_start - t_s / tau_s
    return linear_v * math.asinh(math.exp(log_now)) if log_now < 700 else linear_v * (log_now + math.log(2))


def time_to(error_v, step_v, tau_s, linear_v):
    """The time at which the error of error_after falls to error_v; zero when it starts there."""
    if abs(step_v) <= error_v:
        return 0.0
    x0, x1 = abs(step_v) / linear_v, error_v / linear_v
    log_start = x0 - math.log(2) + math.log1p(-math.exp(-2 * x0)) if x0 > 20 else math.log(math.sinh(x0))
    return tau_s * (log_start - math.log(math.sinh(x1)))


def held_v(previous_v, final_v, slew_rate, slot_s, rail_v):
    """The output when p2 starts: the previous residue slewed away from the coming one for slot_s, within +-rail_v."""
    moved = previous_v - math.copysign(slew_rate * slot_s, final_v)
    limit = max(rail_v, abs(previous_v))
    return max(-limit, min(limit, moved))


def corner_figures(plan, prediction, conversions, phi2_s, limit_v, vdd_v, summing_extra_f=0.0, load_extra_f=0.0,
                   switch_ohm=0.0, slot_s=0.0):
    """The settling of each measured conversion at one corner of the OTA's prediction; the output slews away from
    the coming residue for slot_s before p2."""
    # the load that the OTA's crossover was predicted with, moved to this beta
    sized_f = prediction.gm1_s * prediction.beta / (2 * math.pi * prediction.loop_crossover_hz)
    cp_f = plan.cf_f / prediction.beta - plan.cs_f + summing_extra_f
    beta = stage.feedback_factor(plan, cp_f)
    load_f = sized_f + (prediction.beta - beta) * plan.cf_f + load_extra_f
    crossover = beta * prediction.gm1_s / (2 * math.pi * load_f)
    # The DAC and feedback switches each charge their capacitor in series with the rest of the summing node, a
    # pole of a nanosecond or so that takes its phase from the loop's margin.
    dac_f = plan.cs_f - plan.cf_f
    switch_s = switch_ohm * (dac_f * (plan.cf_f + cp_f) + plan.cf_f * (dac_f + cp_f)) / (plan.cs_f + cp_f)
    pm = prediction.pm_loop_deg - math.degrees(math.atan(2 * math.pi * crossover * switch_s))
    tau = closed_loop_tau_s(crossover, pm)
    ops = prediction.ops
    # A side slews at the smaller of the tail current, steered whole, and the cascode branch.
    slew_current = min(ops["M0"].id_a / 2, ops["M5"].id_a)
    slew_rate = 2 * slew_current / load_f
    linear = slew_rate * tau
    held_f = load_f - (1 - beta) * plan.cf_f
    # An output slewing open loop runs on until its source and cascode, or cascode and sink, leave saturation.
    rail = 2 * min(vdd_v - plan.vcm_v - ops["M3"].vdsat - ops["M5"].vdsat,
                   plan.vcm_v - ops["M7"].vdsat - ops["M9"].vdsat)
    cases, previous = {}, 0.0
    for conversion in conversions:
        if conversion.measured:
            start = held_v(previous, conversion.residue_v, slew_rate, slot_s, rail)
            step = initial_error_v(start, conversion.vid_v, conversion.residue_v, held_f, plan.cf_f, beta)
            error = error_after(phi2_s, step, tau, linear)
            cases[conversion.name] = CaseFigures(
                start_v=start, step_v=abs(step), slew_us=max(0.0, abs(step) - linear) / slew_rate * 1e6,
                settling_time_us=time_to(limit_v, step, tau, linear) * 1e6,
                error_pct_fs=error / (FULL_SCALE_VREFS * plan.vref_v) * 100)
        previous = conversion.residue_v
    return CornerFigures(tau_us=tau * 1e6, slew_current_ua=slew_current * 1e6, load_ff=load_f * 1e15, beta=beta,
                         cases=cases)


def size(spec, tables, ota_design, choices=Choices(), timing_choices=clocks.TimingChoices(), summing_extra_f=0.0,
         load_extra_f=0.0, switch_ohm=0.0):
    """The settling of the chained conversions at every corner of the OTA's prediction, and of the copy with the
    pair's W cut to a quarter. summing_extra_f and load_extra_f are capacitance a side on the summing node and the
    output beyond the OTA sizing's estimates; switch_ohm is the on-resistance in series with the array, one value or
    {corner: value}."""
    check_temperature(spec, tables)
    plan = ota_design.plan
    conversions = sequence(plan, choices)
    conditions = bench_conditions(spec, plan, ota_design, choices, timing_choices)
    phi2 = spec["timing.phi2_us"] * 1e-6
    limit = spec["accuracy.settling_error_pct_fs"] / 100 * FULL_SCALE_VREFS * plan.vref_v
    slot = spec["timing.decision_us"] * 1e-6 if choices.slot_slewing else 0.0

    def at(corner, p):
        ohm = switch_ohm[corner] if isinstance(switch_ohm, dict) else switch_ohm
        return corner_figures(plan, p, conversions, phi2, limit, spec["supply.vdd_v"], summing_extra_f, load_extra_f,
                              ohm, slot)

    corners = {corner: at(corner, p) for corner, p in ota_design.predictions.items()}
    quarter = {corner: at(corner, p) for corner, p in ota_design.quarter.items()}
    return SettlingDesign(conversions, conditions, choices.fit_high_pct_fs, choices.fit_low_pct_fs, corners, quarter)
