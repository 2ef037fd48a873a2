import dataclasses

from .ota import SizingError


@dataclasses.dataclass(frozen=True)
class TimingChoices:
    """Clock edges inside the phases of the specification, each a number a designer would set."""

    edge_ns: float = 1.0          # rise and fall of every clock port in the benches
    p1e_lead_ns: float = 10.0     # p1e falls this long before p1, so the top plates open before the bottom plates
    # The comparators fire once the taps have settled from the capacitors' load, and the code is latched when lat
    # falls, before p2 rises.
    lat_delay_ns: float = 100.0
    lat_before_p2_ns: float = 30.0
    lat_min_ns: float = 50.0      # shortest strobe that leaves a slow corner's latch time to regenerate


@dataclasses.dataclass(frozen=True)
class Timing:
    """Clock edges of one conversion period, from the rise of p1, in us."""

    period_us: float
    phi1_us: float
    decision_us: float
    phi2_us: float
    gap_us: float
    edge_ns: float
    p1e_lead_ns: float
    lat_delay_ns: float
    lat_end_ns: float             # lat falls this long into the decision slot

    @property
    def p1_fall_us(self):
        return self.phi1_us

    @property
    def p2_rise_us(self):
        return self.phi1_us + self.decision_us

    @property
    def p2_fall_us(self):
        return self.p2_rise_us + self.phi2_us

    @property
    def lat_rise_us(self):
        return self.phi1_us + self.lat_delay_ns * 1e-3

    @property
    def lat_fall_us(self):
        return self.phi1_us + self.lat_end_ns * 1e-3

    def conditions(self):
        """The clock conditions of a bench, each name ending in its unit."""
        return {"period_us": self.period_us, "phi1_us": self.phi1_us, "decision_us": self.decision_us,
                "phi2_us": self.phi2_us, "gap_us": self.gap_us, "edge_ns": self.edge_ns,
                "p1e_lead_ns": self.p1e_lead_ns, "lat_delay_ns": self.lat_delay_ns, "lat_end_ns": self.lat_end_ns}


def timing(spec, choices=TimingChoices()):
    """The clock edges of the stage. The strobe must fit in the decision slot after the taps settle and before p2."""
    decision_ns = spec["timing.decision_us"] * 1e3
    lat_end = decision_ns - choices.lat_before_p2_ns
    if lat_end - choices.lat_delay_ns < choices.lat_min_ns:
        raise SizingError(f"timing.decision_us = {spec['timing.decision_us']:g} us leaves a strobe of "
                          f"{lat_end - choices.lat_delay_ns:.3g} ns between TimingChoices.lat_delay_ns = "
                          f"{choices.lat_delay_ns:g} ns and lat_before_p2_ns = {choices.lat_before_p2_ns:g} ns, "
                          f"less than lat_min_ns = {choices.lat_min_ns:g} ns", "timing.decision_us",
                          lat_end - choices.lat_delay_ns)
    gap_ns = spec["timing.gap_us"] * 1e3
    if gap_ns < 2 * choices.edge_ns:
        raise SizingError(f"timing.gap_us = {spec['timing.gap_us']:g} us is shorter than the two clock edges of "
                          f"TimingChoices.edge_ns = {choices.edge_ns:g} ns that p2's fall and p1's rise take, so the "
                          f"phases would overlap", "timing.gap_us", gap_ns)
    if spec["timing.phi1_us"] * 1e3 < choices.p1e_lead_ns + choices.edge_ns:
        raise SizingError(f"timing.phi1_us = {spec['timing.phi1_us']:g} us is shorter than the p1e lead of "
                          f"{choices.p1e_lead_ns:g} ns", "timing.phi1_us", spec["timing.phi1_us"])
    return Timing(period_us=spec.period_us, phi1_us=spec["timing.phi1_us"], decision_us=spec["timing.decision_us"],
                  phi2_us=spec["timing.phi2_us"], gap_us=spec["timing.gap_us"], edge_ns=choices.edge_ns,
                  p1e_lead_ns=choices.p1e_lead_ns, lat_delay_ns=choices.lat_delay_ns, lat_end_ns=lat_end)
