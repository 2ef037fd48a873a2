import dataclasses
import functools
import math

from . import plan as stage
from . import switches as switch_module
from . import timing as clocks
from .ota import CJ_F_PER_UM, SizingError, check_temperature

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
    # Between two amplify phases the OTA runs open loop and the switches' charge on the floating plates steers
    # its pair, so the output moves before p2 starts. False keeps it held at the last residue.
    open_loop: bool = True
    open_loop_steps: int = 200      # Euler steps of each open-loop interval
    # The summing-node kick when p1 rises is followed for this many time constants of the top-plate switch.
    kick_taus: float = 12.0
    stack_points: int = 67          # output voltages where the stacks' currents are read, 0 to VDD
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

    gap_input_mv: float     # summing nodes' difference after p2 falls, from the p2 switches' charge
    phi1_start_v: float     # output when p1 rises, after the gap
    phi1_end_v: float       # output when p1 falls
    decision_input_mv: float  # summing nodes' difference after p1 falls, from the sampling switches' charge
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
            found[f"{name}_gap_input_mv"] = case.gap_input_mv
            found[f"{name}_phi1_start_v"] = case.phi1_start_v
            found[f"{name}_phi1_end_v"] = case.phi1_end_v
            found[f"{name}_decision_input_mv"] = case.decision_input_mv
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


def summing_step_v(charges, plates_f, unit_f, summing_f):
    """The summing node's move when each charge lands on a floating bottom plate of plates_f, every plate tied to
    the floating summing node through unit_f: sum Q Cu / (Cb + Cu) over Cp + sum Cb Cu / (Cb + Cu)."""
    if len(charges) != len(plates_f):
        raise ValueError(f"{len(charges)} charges for {len(plates_f)} plates")
    moved = sum(charge * unit_f / (plate + unit_f) for charge, plate in zip(charges, plates_f))
    return moved / (summing_f + sum(plate * unit_f / (plate + unit_f) for plate in plates_f))


def kick_v(plates_v, input_v, unit_f, summing_f):
    """The summing node's jump when p1 rises and every plate leaves its p2 voltage for the input, before the
    top-plate switch pulls the node back to VCM."""
    return unit_f * sum(input_v - v for v in plates_v) / (len(plates_v) * unit_f + summing_f)


@dataclasses.dataclass(frozen=True)
class Stacks:
    """The current that an output's pfet source and nfet sink carry against the output's voltage, on a grid."""

    voltages: tuple
    source_a: tuple
    sink_a: tuple

    def at(self, v):
        """(source, sink) at output v, linear between grid points and held beyond the grid's ends."""
        grid = self.voltages
        if v <= grid[0]:
            return self.source_a[0], self.sink_a[0]
        if v >= grid[-1]:
            return self.source_a[-1], self.sink_a[-1]
        index = min(int((v - grid[0]) / (grid[1] - grid[0])), len(grid) - 2)
        share = (v - grid[index]) / (grid[index + 1] - grid[index])
        return (self.source_a[index] + share * (self.source_a[index + 1] - self.source_a[index]),
                self.sink_a[index] + share * (self.sink_a[index + 1] - self.sink_a[index]))


def stacks(corner_tables, devices, ops, vdd_v, points):
    """The source M3 at its bias gate with its drain at the higher of the folding node and the output, and the sink
    M9 with its drain at the lower of the sink node and the output, each scaled to its operating current. The
    cascode's own drop is left out, so the currents fall only once the output passes the node under the cascode.
    Below the tables' least VDS a current falls linearly to zero."""
    fold_v, sink_v = vdd_v - ops["M3"].vds, ops["M9"].vds

    def read(kind, name, vds):
        table, size = corner_tables[kind], devices[name]
        least = table.vds[0]
        point = table.at_vgs(ops[name].vgs, size.l_um, max(vds, least), 0.0, w=size.w_finger_um)
        return point["id_w"] * size.w_total_um * min(1.0, max(vds, 0.0) / least)

    source_scale = ops["M3"].id_a / read("pfet", "M3", ops["M3"].vds)
    sink_scale = ops["M9"].id_a / read("nfet", "M9", ops["M9"].vds)
    voltages = tuple(vdd_v * k / (points - 1) for k in range(points))
    return Stacks(voltages, tuple(source_scale * read("pfet", "M3", vdd_v - max(fold_v, v)) for v in voltages),
                  tuple(sink_scale * read("nfet", "M9", min(sink_v, v)) for v in voltages))


def drift_v(vd, drive, duration_s, output_f, tail_a, gm1_s, output_stacks, vcm_v, steps):
    """The differential output after duration_s open loop from vd, with drive(t) the summing nodes' difference
    sump - sumn. The pair splits its tail as tanh, and each output takes its source's current less its pair
    device's and less its sink's, within what the stacks carry at its voltage."""
    outp, outn = vcm_v + vd / 2, vcm_v - vd / 2
    step = duration_s / steps
    for k in range(steps):
        steered = tail_a / 2 * math.tanh(gm1_s * drive((k + 0.5) * step) / tail_a)
        # sump is the gate of the pair device under voutp
        source, sink = output_stacks.at(outp)
        rise_p = (max(0.0, source - tail_a / 2 - steered) - sink) * step / output_f
        source, sink = output_stacks.at(outn)
        rise_n = (max(0.0, source - tail_a / 2 + steered) - sink) * step / output_f
        outp, outn = outp + rise_p, outn + rise_n
    return outp - outn


@dataclasses.dataclass(frozen=True)
class OpenLoop:
    """The parts around the OTA that move its output between two amplify phases at one corner, and the times."""

    charge: object          # charge(switch name, plate voltage) that one opening leaves on a plate, C
    dac_plate_f: float      # a floating DAC unit's bottom plate: its switches' junctions and overlaps
    feedback_plate_f: float
    top_switch_f: float     # the top-plate switch's junctions on a summing node
    top_tau_s: float        # the top-plate switch pulling a summing node back to VCM
    refresh_f: float        # the CMFB's refresh capacitor, on each output while p1 is high
    stacks: Stacks
    gap_s: float
    phi1_s: float
    decision_s: float
    steps: int
    kick_taus: float


@dataclasses.dataclass(frozen=True)
class Phases:
    """The output at each edge between two amplify phases, and the summing nodes' differences that move it."""

    gap_input_v: float
    phi1_start_v: float
    phi1_end_v: float
    decision_input_v: float
    start_v: float


def phases(loop, plan, previous, conversion, tail_a, gm1_s, output_f, summing_f):
    """Where the output stands at each edge from the previous conversion's settled residue to p2 of this one.
    When p2 falls, the DAC and feedback switches leave their charge on the floating plates, and the summing nodes'
    difference steers the pair through the gap. When p1 rises the refresh capacitors share the outputs' charge, and
    the plates' jump to the input kicks the summing nodes until the top-plate switch pulls them back. When p1 falls
    the sampling switches' charge steers the pair through the decision slot."""
    vrefp, vrefn = plan.vcm_v + plan.vref_v / 2, plan.vcm_v - plan.vref_v / 2
    units, code = plan.dac_units, previous.code
    plates = {"p": [vrefp] * code + [vrefn] * (units - code) + [plan.vcm_v + previous.residue_v / 2] * 2,
              "n": [vrefn] * code + [vrefp] * (units - code) + [plan.vcm_v - previous.residue_v / 2] * 2}
    plates_f = [loop.dac_plate_f] * units + [loop.feedback_plate_f] * stage.FEEDBACK_UNITS
    inputs = {"p": plan.vcm_v + conversion.vid_v / 2, "n": plan.vcm_v - conversion.vid_v / 2}

    def switch(index, v):
        if index >= units:
            return "feedback"
        return "dac_p" if v == vrefp else "dac_n"

    def step(charges):
        return summing_step_v(charges, plates_f, plan.cu_f, summing_f)

    def drift(vd, drive, duration_s, load_f):
        return drift_v(vd, drive, duration_s, load_f, tail_a, gm1_s, loop.stacks, plan.vcm_v, loop.steps)

    # gap
    gap = {side: step([loop.charge(switch(k, v), v) for k, v in enumerate(plates[side])]) for side in plates}
    gap_input = gap["p"] - gap["n"]
    phi1_start = drift(previous.residue_v, lambda t: gap_input, loop.gap_s, output_f)

    # sample phase
    shared = phi1_start * output_f / (output_f + loop.refresh_f)
    kick = (kick_v(plates["p"], inputs["p"], plan.cu_f, summing_f)
            - kick_v(plates["n"], inputs["n"], plan.cu_f, summing_f))
    window = min(loop.phi1_s, loop.kick_taus * loop.top_tau_s)
    phi1_end = drift(shared, lambda t: kick * math.exp(-t / loop.top_tau_s), window, output_f + loop.refresh_f)
    if loop.phi1_s > window:
        phi1_end = drift(phi1_end, lambda t: 0.0, loop.phi1_s - window, output_f + loop.refresh_f)

    # decision slot
    sampled = {side: step([loop.charge("sample", inputs[side])] * len(plates_f)) for side in plates}
    decision_input = sampled["p"] - sampled["n"]
    start = drift(phi1_end, lambda t: decision_input, loop.decision_s, output_f)
    return Phases(gap_input, phi1_start, phi1_end, decision_input, start)


def open_loop(corner, corner_tables, switch_set, refresh_f, devices, ops, vdd_v, conditions, choices):
    """The OpenLoop of one corner from the sized switches, the CMFB's refresh capacitor and the OTA's devices."""
    parts = switch_set.switches

    def width_um(*names):
        return sum(size.w_total_um for name in names for size in (parts[name].n, parts[name].p) if size is not None)

    @functools.cache
    def charge(name, v):
        found = parts[name]
        return switch_module.injection(corner_tables, found.kind, found.n, found.p, v, vdd_v, 1.0)[0]

    return OpenLoop(charge=charge, dac_plate_f=CJ_F_PER_UM * width_um("sample", "dac_p", "dac_n"),
                    feedback_plate_f=CJ_F_PER_UM * width_um("sample", "feedback"),
                    top_switch_f=CJ_F_PER_UM * width_um("top"), top_tau_s=parts["top"].corners[corner].tau_s,
                    refresh_f=refresh_f, stacks=stacks(corner_tables, devices, ops, vdd_v, choices.stack_points),
                    gap_s=conditions["gap_us"] * 1e-6, phi1_s=conditions["phi1_us"] * 1e-6,
                    decision_s=conditions["decision_us"] * 1e-6, steps=choices.open_loop_steps,
                    kick_taus=choices.kick_taus)


def corner_figures(plan, prediction, conversions, phi2_s, limit_v, summing_extra_f=0.0, load_extra_f=0.0,
                   switch_ohm=0.0, loop=None):
    """The settling of each measured conversion at one corner of the OTA's prediction. With loop, the output moves
    open loop from the previous residue before p2 (phases); without, it is held there."""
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
    cases, previous = {}, None
    for conversion in conversions:
        if conversion.measured:
            before = previous.residue_v if previous else 0.0
            if loop is None or previous is None:
                moved = Phases(0.0, before, before, 0.0, before)
            else:
                moved = phases(loop, plan, previous, conversion, ops["M0"].id_a, prediction.gm1_s, held_f,
                               cp_f + loop.top_switch_f)
            step = initial_error_v(moved.start_v, conversion.vid_v, conversion.residue_v, held_f, plan.cf_f, beta)
            error = error_after(phi2_s, step, tau, linear)
            cases[conversion.name] = CaseFigures(
                gap_input_mv=moved.gap_input_v * 1e3, phi1_start_v=moved.phi1_start_v, phi1_end_v=moved.phi1_end_v,
                decision_input_mv=moved.decision_input_v * 1e3, start_v=moved.start_v, step_v=abs(step),
                slew_us=max(0.0, abs(step) - linear) / slew_rate * 1e6,
                settling_time_us=time_to(limit_v, step, tau, linear) * 1e6,
                error_pct_fs=error / (FULL_SCALE_VREFS * plan.vref_v) * 100)
        previous = conversion
    return CornerFigures(tau_us=tau * 1e6, slew_current_ua=slew_current * 1e6, load_ff=load_f * 1e15, beta=beta,
                         cases=cases)


def size(spec, tables, ota_design, choices=Choices(), timing_choices=clocks.TimingChoices(), summing_extra_f=0.0,
         load_extra_f=0.0, switch_ohm=0.0, switch_set=None, refresh_f=0.0, sizes=None):
    """The settling of the chained conversions at every corner of the OTA's prediction, and of the copy with the
    pair's W cut to a quarter. summing_extra_f and load_extra_f are capacitance a side on the summing node and the
    output beyond the OTA sizing's estimates; switch_ohm is the on-resistance in series with the array, one value or
    {corner: value}. With switch_set, the CMFB's refresh_f and the OTA's sizes, the output moves open loop before
    each amplify phase; without them it is held at the previous residue."""
    check_temperature(spec, tables)
    plan = ota_design.plan
    conversions = sequence(plan, choices)
    conditions = bench_conditions(spec, plan, ota_design, choices, timing_choices)
    phi2 = spec["timing.phi2_us"] * 1e-6
    limit = spec["accuracy.settling_error_pct_fs"] / 100 * FULL_SCALE_VREFS * plan.vref_v
    moving = choices.open_loop and switch_set is not None and sizes is not None

    def at(corner, p):
        ohm = switch_ohm[corner] if isinstance(switch_ohm, dict) else switch_ohm
        loop = (open_loop(corner, tables[corner], switch_set, refresh_f, sizes.devices, p.ops, spec["supply.vdd_v"],
                          conditions, choices) if moving else None)
        return corner_figures(plan, p, conversions, phi2, limit, summing_extra_f, load_extra_f, ohm, loop)

    corners = {corner: at(corner, p) for corner, p in ota_design.predictions.items()}
    quarter = {corner: at(corner, p) for corner, p in ota_design.quarter.items()}
    return SettlingDesign(conversions, conditions, choices.fit_high_pct_fs, choices.fit_low_pct_fs, corners, quarter)
