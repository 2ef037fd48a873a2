import dataclasses

from . import timing as clocks
from .ota import SizingError


@dataclasses.dataclass(frozen=True)
class Choices:
    """The normal-mode conversions of the stage model, each a number a designer would set."""

    # Every code is converted after the reference code and the reference after every code. Code 8 sits next to
    # the middle, so each step to and from it is at most eight codes.
    reference_code: int = 8
    # Constant-input conversions need no full sample phase.
    phi1_us: float = 0.5
    # The residue is read at a breakpoint of the clock, and the table needs it to 0.2 mV. At tt, reltol 1e-3 with
    # a 50 ns ceiling kept every residue within 65 uV of a run at reltol 1e-5 and a 20 ns ceiling.
    step_ns: float = 50.0
    reltol: float = 1e-3


@dataclasses.dataclass(frozen=True)
class Conversion:
    name: str
    vid_v: float
    code: int           # the comparators' code, which the DAC takes in normal mode
    residue_v: float    # 8.5 Vid - (k - 7.5) Vref


@dataclasses.dataclass(frozen=True)
class ConversionsDesign:
    conversions: tuple  # Conversion of the chained run, in order
    reference_code: int
    reltol: float
    conditions: dict    # the bench's conditions, each name ending in its unit

    def table(self):
        """The bench's sequence, for the deck and the post script: one entry a conversion in each list."""
        return {"reference_code": self.reference_code, "reltol": self.reltol,
                "conversions": [c.name for c in self.conversions],
                "vid_v": [c.vid_v for c in self.conversions],
                "code": [c.code for c in self.conversions],
                "residue_v": [c.residue_v for c in self.conversions]}


def middle_v(code, vref_v, gain, dac_units):
    """The input in the middle of a code's range, (k - units / 2) Vref / gain, where the residue is zero."""
    return (code - dac_units / 2) * vref_v / gain


def sequence(plan, choices=Choices()):
    """The reference conversion, then each code k after the reference and the reference after k."""
    vref, gain, units = plan.vref_v, plan.gain, plan.dac_units
    reference = choices.reference_code
    if isinstance(reference, bool) or not isinstance(reference, int) or not 0 <= reference <= units:
        raise SizingError(f"Choices.reference_code = {reference!r} is not a code of 0 .. {units}",
                          "Choices.reference_code", reference)

    def one(name, code):
        vid = middle_v(code, vref, gain, units)
        return Conversion(name, vid, code, round(gain * vid - (code - units / 2) * vref, 12))

    found = [one("lead", reference)]
    for code in range(units + 1):
        found += [one(f"code{code}", code), one(f"reference{code}", reference)]
    return tuple(found)


def bench_conditions(spec, plan, ota_design, choices=Choices(), timing_choices=clocks.TimingChoices()):
    """The deck's conditions: supplies, references, the load and the clock edges with the short sample phase."""
    edges = clocks.timing(spec, timing_choices)
    if choices.phi1_us * 1e3 < edges.p1e_lead_ns + edges.edge_ns:
        raise SizingError(f"Choices.phi1_us = {choices.phi1_us:g} us is shorter than the p1e lead of "
                          f"{edges.p1e_lead_ns:g} ns", "Choices.phi1_us", choices.phi1_us)
    if not 0 < choices.step_ns <= edges.gap_us * 1e3:
        raise SizingError(f"Choices.step_ns = {choices.step_ns:g} ns must lie above 0 and within the gap of "
                          f"{edges.gap_us * 1e3:g} ns", "Choices.step_ns", choices.step_ns)
    found = {"vdd_v": spec["supply.vdd_v"], "ibias_ua": round(ota_design.currents["ibias"] * 1e6, 6),
             "vcm_v": plan.vcm_v, "vrefp_v": round(plan.vcm_v + plan.vref_v / 2, 9),
             "vrefn_v": round(plan.vcm_v - plan.vref_v / 2, 9), "cload_ff": round(plan.backend_f * 1e15, 3)}
    found.update(edges.conditions())
    found["phi1_us"] = choices.phi1_us
    found["period_us"] = round(choices.phi1_us + edges.decision_us + edges.phi2_us + edges.gap_us, 9)
    found["tstep_ns"] = choices.step_ns
    return found


def design(spec, ota_design, choices=Choices(), timing_choices=clocks.TimingChoices()):
    """The chained normal-mode conversions and the bench's conditions."""
    if not 0 < choices.reltol <= 1e-3:
        raise SizingError(f"Choices.reltol = {choices.reltol!r} must lie above 0 and at most 1e-3",
                          "Choices.reltol", choices.reltol)
    plan = ota_design.plan
    return ConversionsDesign(sequence(plan, choices), choices.reference_code, choices.reltol,
                             bench_conditions(spec, plan, ota_design, choices, timing_choices))
