import dataclasses
import math

from .ota import CJ_F_PER_UM, DeviceSize, SizingError


@dataclasses.dataclass(frozen=True)
class SwitchSize:
    """A switch: its nfet, its pfet, or both for a transmission gate."""

    nfet: DeviceSize = None
    pfet: DeviceSize = None


# Used until klamdacsizer/sizing/switches.py sizes the switches: a transmission gate of 1/0.5 um per device
# (round 3: 2.9 to 16.4 kOhm over 0.65 to 2.65 V at tt and ss), and single devices of the same size on the
# references.
PLACEHOLDER_SWITCHES = {
    "input": SwitchSize(DeviceSize(1.0, 0.5, 1), DeviceSize(1.0, 0.5, 1)),
    "feedback": SwitchSize(DeviceSize(1.0, 0.5, 1), DeviceSize(1.0, 0.5, 1)),
    "summing": SwitchSize(DeviceSize(1.0, 0.5, 1), DeviceSize(1.0, 0.5, 1)),
    "vrefp": SwitchSize(None, DeviceSize(1.0, 0.5, 1)),
    "vrefn": SwitchSize(DeviceSize(1.0, 0.5, 1), None),
}
SWITCH_NAMES = tuple(PLACEHOLDER_SWITCHES)
# the switch of each name in the set of klamdacsizer.sizing.switches
SWITCH_SET_NAMES = {"input": "sample", "summing": "top", "feedback": "feedback", "vrefp": "dac_p", "vrefn": "dac_n"}


def from_switch_set(switch_set):
    """{name: SwitchSize} of the stage's switches from switches.size's SwitchSet."""
    found = {}
    for name, key in SWITCH_SET_NAMES.items():
        if key not in switch_set.switches:
            raise SizingError(f"the switch set has no {key!r} switch for the {name} switches", "switches", None)
        found[name] = SwitchSize(switch_set.switches[key].n, switch_set.switches[key].p)
    return found


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the clock inverters, the code multiplexers and the DAC gate drives."""

    nfet: DeviceSize = DeviceSize(0.42, 0.5, 1)     # smallest thick-oxide gate
    pfet: DeviceSize = DeviceSize(0.84, 0.5, 1)
    driver_finger_um: float = 1.0                   # finger width of the clock drivers
    edge_ns: float = 2.0                            # the slowest internal clock edge into its load
    wire_f: float = 2e-15                           # wiring of a logic node (estimate)
    clock_wire_f: float = 20e-15                    # wiring of a clock line across the stage (estimate)
    comparator_clock_f: float = 5e-15               # one comparator's load on a clock complement, until its cell lands
    drivers_max: int = 16


# every internal clock complement: the bench's clock it inverts
CLOCKS = {"p1b": "p1", "p1eb": "p1e", "p2b": "p2", "calb": "cal"}


@dataclasses.dataclass(frozen=True)
class LogicCorner:
    clock_ua: float         # VDD into the clock complements, each charged once a period
    drive_ua: float         # VDD into the DAC gate drives, one of each pair charged a period
    data_ua: float          # VDD into the code nodes when every bit changes each period
    dynamic_ua: float       # clock_ua + drive_ua: the code held from period to period
    edge_ns: float          # the slowest clock complement's edge


@dataclasses.dataclass(frozen=True)
class LogicDesign:
    """Sizes of the stage's logic: clock complements, s_k = cal ? dcal_k : dout_k, and the gate drives of the
    DAC switches (p side unit k on vrefp when p2 and s_k, on vrefn when p2 and not s_k; n side the other way)."""

    nfet: DeviceSize
    pfet: DeviceSize
    drivers: dict           # clock complement: (nfet, pfet) of its inverter
    loads_f: dict           # node: capacitance, for the clocks and one bit's nodes
    switches: dict          # switch name: SwitchSize
    placeholder_switches: bool
    corners: dict           # corner: LogicCorner

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the logic has no figures at corner {corner!r}")
        return {name: float(value) for name, value in dataclasses.asdict(self.corners[corner]).items()}

    def table(self):
        found = {"nfet_w_um": self.nfet.w_finger_um, "nfet_l_um": self.nfet.l_um, "pfet_w_um": self.pfet.w_finger_um,
                 "pfet_l_um": self.pfet.l_um, "placeholder_switches": self.placeholder_switches}
        for name, (n, p) in self.drivers.items():
            found[f"{name}_fingers"] = n.fingers
        for node, value in self.loads_f.items():
            found[f"{node}_ff"] = value * 1e15
        return found

    def context(self):
        return {"nfet": self.nfet, "pfet": self.pfet, "drivers": self.drivers, "switches": self.switches,
                "switches_mux": SwitchSize(self.nfet, self.pfet)}


def gate_f(table, size, vdd):
    """Gate capacitance of a device fully on, the upper estimate of its switched charge over VDD."""
    point = table.at_vgs(vgs=vdd, l=size.l_um, vds=min(table.vds), vsb=0.0, w=size.w_finger_um)
    return point["cgg_w"] * size.w_total_um


def on_current(table, size, vdd):
    """Drain current at VGS = VDD and VDS = VDD / 2, the middle of an edge."""
    return table.at_vgs(vgs=vdd, l=size.l_um, vds=vdd / 2, vsb=0.0, w=size.w_finger_um)["id_w"] * size.w_total_um


def _loads(n, p, switches, choices, cmfb, comparators, units, vdd):
    """Capacitance on each clock complement and on one bit's nodes at one corner."""

    def gates(kind, size, count=1):
        return 0.0 if size is None else count * gate_f(n if kind == "nfet" else p, size, vdd)

    def junction(*sizes):
        return CJ_F_PER_UM * sum(size.w_total_um for size in sizes if size is not None)

    s = switches
    dac, plates = units["dac"], units["dac"] + units["feedback"]
    inverter = gates("nfet", choices.nfet) + gates("pfet", choices.pfet)
    comparator = comparators * choices.comparator_clock_f
    clocks = {
        "p1b": gates("pfet", s["input"].pfet, 2 * plates) + gates("pfet", cmfb.gate_pfet, 2) + comparator,
        "p1eb": gates("pfet", s["summing"].pfet, 2) + comparator,
        "p2b": (gates("pfet", s["feedback"].pfet, 2 * units["feedback"]) + gates("pfet", cmfb.gate_pfet, 2)
                + 2 * dac * inverter),
        "calb": dac * (gates("nfet", choices.nfet) + gates("pfet", choices.pfet)),
    }
    clocks = {name: value + choices.clock_wire_f for name, value in clocks.items()}
    # one bit: the multiplexer output drives an inverter, skb the second inverter, and sk and skb each a NAND
    # and a NOR input; each gate drive holds one DAC switch
    bit = {
        "mux": inverter + junction(choices.nfet, choices.pfet) * 2 + choices.wire_f,
        "code": 5 * inverter + 2 * junction(choices.nfet, choices.pfet) + 2 * choices.wire_f,
        "gate_p": gates("pfet", s["vrefp"].pfet) + 2 * junction(choices.nfet, choices.pfet) + choices.wire_f,
        "gate_n": gates("nfet", s["vrefn"].nfet) + 2 * junction(choices.nfet, choices.pfet) + choices.wire_f,
    }
    return clocks, bit


def design(spec, tables, cmfb, switches=None, comparators=15, choices=Choices()):
    """The logic's sizes and its dynamic current at every corner. switches maps each of SWITCH_NAMES to its
    SwitchSize; without it the placeholders are taken."""
    placeholder = switches is None
    switches = PLACEHOLDER_SWITCHES if placeholder else switches
    if missing := [name for name in SWITCH_NAMES if name not in switches]:
        raise SizingError(f"no size for the switches {', '.join(missing)}", "switches", None)
    vdd = spec["supply.vdd_v"]
    rate = spec["converter.rate_sps"]
    units = {"dac": 2 ** spec["converter.stage_bits"] - 1, "feedback": 2}
    # drivers sized at tt for the largest load, then predicted at every corner
    tt = tables["tt"]
    clocks_tt, _ = _loads(tt["nfet"], tt["pfet"], switches, choices, cmfb, comparators, units, vdd)
    unit_n = DeviceSize(choices.driver_finger_um, choices.nfet.l_um, 1)
    unit_p = DeviceSize(choices.driver_finger_um, choices.pfet.l_um, 1)
    drivers = {}
    for name, load in clocks_tt.items():
        charge = load * vdd / 2 / (choices.edge_ns * 1e-9)
        fingers_n = math.ceil(charge / on_current(tt["nfet"], unit_n, vdd) - 1e-9)
        fingers_p = math.ceil(charge / on_current(tt["pfet"], unit_p, vdd) - 1e-9)
        if max(fingers_n, fingers_p) > choices.drivers_max:
            raise SizingError(f"the {name} driver needs {max(fingers_n, fingers_p)} fingers of "
                              f"{choices.driver_finger_um:g} um for a {choices.edge_ns:g} ns edge into "
                              f"{load * 1e15:.3g} fF, more than Choices.drivers_max = {choices.drivers_max}",
                              "Choices.edge_ns", load)
        drivers[name] = (dataclasses.replace(unit_n, fingers=max(1, fingers_n)),
                         dataclasses.replace(unit_p, fingers=max(1, fingers_p)))
    corners, loads_tt = {}, {}
    for corner, at in tables.items():
        n, p = at["nfet"], at["pfet"]
        clocks, bit = _loads(n, p, switches, choices, cmfb, comparators, units, vdd)
        clocks = {name: load + CJ_F_PER_UM * (drivers[name][0].w_total_um + drivers[name][1].w_total_um)
                  for name, load in clocks.items()}
        edge = max(load * vdd / 2 / min(on_current(n, drivers[name][0], vdd), on_current(p, drivers[name][1], vdd))
                   for name, load in clocks.items())
        # calb only moves when cal does, not every period
        clock = sum(load for name, load in clocks.items() if name != "calb") * vdd * rate
        drive = units["dac"] * (bit["gate_p"] + bit["gate_n"]) * vdd * rate
        # a node that changes every period is charged every second period
        data = units["dac"] * (bit["mux"] + bit["code"]) * vdd * rate / 2
        corners[corner] = LogicCorner(clock_ua=clock * 1e6, drive_ua=drive * 1e6, data_ua=data * 1e6,
                                      dynamic_ua=(clock + drive) * 1e6, edge_ns=edge * 1e9)
        if corner == "tt":
            loads_tt = {**clocks, **{f"bit_{name}": value for name, value in bit.items()}}
    return LogicDesign(nfet=choices.nfet, pfet=choices.pfet, drivers=drivers, loads_f=loads_tt,
                       switches=dict(switches), placeholder_switches=placeholder, corners=corners)
