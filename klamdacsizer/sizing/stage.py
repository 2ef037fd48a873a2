import dataclasses
import math

from .. import kit

from . import array as array_module
from . import cmfb as cmfb_module
from . import comparator as comparator_module
from . import logic as logic_module
from . import noise as noise_module
from . import ota, plan
from . import switches as switches_module
from . import settling as settling_module
from . import timing as timing_module

COMPARATORS = 15
PORTS = ("vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "vcm", "ibias", "p1", "p1e", "p2", "lat", "cal",
         *(f"dcal{k}" for k in range(1, COMPARATORS + 1)), *(f"dout{k}" for k in range(1, COMPARATORS + 1)),
         "vdd", "vss")


@dataclasses.dataclass
class StageDesign:
    spec: object
    timing: timing_module.Timing
    ota: ota.OtaDesign
    ota_sizes: ota.Sizes
    array: array_module.ArrayDesign
    switches: switches_module.SwitchSet
    comparator: comparator_module.ComparatorDesign
    cmfb: cmfb_module.CmfbDesign
    logic: logic_module.LogicDesign
    settling: settling_module.SettlingDesign

    @property
    def plan(self):
        return self.ota.plan

    @property
    def corners(self):
        return tuple(self.ota.predictions)

    def noise(self, corner):
        """Every part of the input-referred noise at corner, the switches' part from their worst phi2 on-resistance
        there rather than the share's stand-in."""
        found = self.ota.noise[corner].figures()
        p = self.ota.predictions[corner]
        ron = max(self.switches.switches[name].corners[corner].ron_ohm for name in ("dac_p", "dac_n", "feedback"))
        found["switch_ron_ohm"] = ron
        found["switch_uvrms"] = noise_module.switch_noise_uvrms(ron, self.plan, p.loop_crossover_hz,
                                                                self.spec["supply.temp_c"])
        found["total_uvrms"] = math.sqrt(sum(found[part] ** 2 for part in
                                             ("ktc_uvrms", "ota_thermal_uvrms", "ota_flicker_uvrms", "switch_uvrms")))
        return found

    def current(self, corner):
        """The average current that each source delivers into the stage over whole periods, uA. vrefn and vcm take
        charge back on average and count zero in the total."""
        p = self.ota.predictions[corner]
        comparator = self.comparator.figures(corner)
        vdd = (p.current_signal_ua + p.current_bias_ua + self.cmfb.figures(corner)["vdd_ua"]
               + self.logic.figures(corner)["dynamic_ua"] + COMPARATORS * comparator["current_vdd_ua"])
        # In p2 the DAC units on vrefp take the charge Cu (vrefp - vcm) each on average over the codes.
        plan = self.plan
        vrefp = plan.vcm_v + plan.vref_v / 2
        dac = plan.dac_units * self.array.corners[corner].cu_simulated_f * (vrefp - plan.vcm_v) / (
            self.timing.period_us * 1e-6) * 1e6
        ladder = self.comparator.ladder.figures(corner)["vrefp_current_ua"]
        found = {"vdd_ua": vdd, "ibias_ua": p.current_ibias_ua, "vrefp_ua": ladder + dac, "ladder_ua": ladder,
                 "dac_ua": dac}
        found["total_ua"] = found["vdd_ua"] + found["ibias_ua"] + found["vrefp_ua"]
        return found

    def loop(self, corner):
        """The phi2 loop's figures at corner, as the loopgain bench prints them."""
        p = self.ota.predictions[corner]
        return {"crossover_hz": p.loop_crossover_hz, "pm_deg": p.pm_loop_deg,
                "dc_gain_db": p.dc_gain_db + 20 * math.log10(p.beta)}


def design(spec, tables):
    """The whole stage sized from the specification, with its predictions at every corner of the tables. Where the
    OTA alone draws more than the current budget, the stage is sized without the budget, so that the refusal names
    the whole stage's floor rather than the OTA's."""
    try:
        found = _design(spec, tables)
    except ota.SizingError as error:
        if error.limit != "supply.current_budget_ua":
            raise
        unbounded = dataclasses.replace(spec, values={**spec.values, "supply.current_budget_ua": math.inf})
        found = dataclasses.replace(_design(unbounded, tables), spec=spec)
    check_current(found)
    return found


def _design(spec, tables):
    timing = timing_module.timing(spec)
    ota_design, sizes = ota.design(spec, tables)
    array = array_module.size(spec, tables, cu_f=ota_design.plan.cu_f, corners=tuple(tables))
    crossover = {corner: p.loop_crossover_hz for corner, p in ota_design.predictions.items()}
    switches = switches_module.size(spec, tables, array.corners["tt"].cu_f, ota_design.cp_f, crossover, timing)
    comparator = comparator_module.size(spec, tables, array.w_um, array.l_um)
    cmfb = cmfb_module.design(spec, tables, ota_design, sizes, output_switch=switches.switches["cmfb_output"],
                              edge_s=timing.edge_ns * 1e-9)
    logic = logic_module.design(spec, tables, cmfb, switches=logic_module.from_switch_set(switches))
    in_loop = {corner: max(switches.switches[name].corners[corner].ron_ohm for name in ("dac_p", "dac_n", "feedback"))
               for corner in ota_design.predictions}
    settling = settling_module.size(spec, tables, ota_design, switch_ohm=in_loop, switch_set=switches,
                                    refresh_f=cmfb.refresh_f, sizes=sizes)
    return StageDesign(spec=spec, timing=timing, ota=ota_design, ota_sizes=sizes, array=array, switches=switches,
                       comparator=comparator, cmfb=cmfb, logic=logic, settling=settling)


def check_current(design):
    """The stage's current within the budget at every corner, or an error naming the stage's floor, the current of
    the sizing that keeps every other limit, and each part's share."""
    budget = design.spec["supply.current_budget_ua"]
    corner = max(design.corners, key=lambda c: design.current(c)["total_ua"])
    found = design.current(corner)
    if found["total_ua"] <= budget:
        return
    p = design.ota.predictions[corner]
    comparator = design.comparator.figures(corner)
    shares = {"OTA signal branches (VDD)": p.current_signal_ua, "OTA bias branches (VDD)": p.current_bias_ua,
              "ibias pin": p.current_ibias_ua, "CMFB replica (VDD)": design.cmfb.figures(corner)["vdd_ua"],
              "logic (VDD, dynamic)": design.logic.figures(corner)["dynamic_ua"],
              f"{COMPARATORS} comparators (VDD, dynamic)": COMPARATORS * comparator["current_vdd_ua"],
              "ladder (vrefp)": found["ladder_ua"], "DAC charge (vrefp)": found["dac_ua"]}
    parts = ", ".join(f"{name} {value:.3f} uA" for name, value in shares.items())
    cu, planned = design.plan.cu_f, plan.stage_plan(design.spec).cu_f
    raised = ""
    if cu > planned:
        noise = max(design.noise(c)["total_uvrms"] for c in design.corners)
        raised = (f", with the unit capacitor raised from {planned * 1e15:g} to {cu * 1e15:g} fF for "
                  f"noise.budget_uvrms = {design.spec['noise.budget_uvrms']:g} uV (a total of {noise:.2f} uV)")
    raise ota.SizingError(f"supply.current_budget_ua = {budget:g} uA is below the stage's floor of "
                          f"{found['total_ua']:.3f} uA at {corner}{raised}: {parts}", "supply.current_budget_ua",
                          found["total_ua"], found["total_ua"])


def context(design):
    """The mdac_stage template's names."""
    return {"models": kit.MODELS, "dac_units": design.plan.dac_units, "feedback_units": plan.FEEDBACK_UNITS,
            "switches": design.logic.switches, "logic": design.logic.context(), "cmfb": design.cmfb.context(),
            "clocks": logic_module.CLOCKS, "capacitor": array_module.MODEL_NAME,
            "ladder": design.comparator.ladder.context()}
