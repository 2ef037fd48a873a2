import dataclasses
import math

from . import array
from .ota import DeviceSize, SizingError

DIODE_FINGERS_MAX = 4     # pfet diode fingers searched for the replica's mirror ratio
RATIO_TOLERANCE = 1e-6
SWEEPS = 12               # fixed-point sweeps of the replica's operating point
SETTLED_V = 1e-5


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the switched-capacitor CMFB and its replica reference."""

    # Cc is one unit a side, the CMFB load that the OTA's sizing already carries (StagePlan.cmfb_f).
    sense_units: float = 1.0
    # Cs only loads the outputs in p1, when the OTA is out of the signal path, so it is made large against the
    # switches' injection at no cost to the amplify phase.
    refresh_units: float = 2.0
    # cmfb and vb sit near 1 V, where a pfet's gate drive is too small to help, so their switches are single
    # nfets. When p1 falls the two switches on cmfb leave half their channels there, which the sense capacitors
    # alone would turn into Q / 2 Cc on the output common mode for all of p2; a dummy of one switch's size on p1b
    # takes that charge up.
    switch_nfet: DeviceSize = DeviceSize(0.42, 0.5, 1)
    # The plates on the outputs and on VCM move with the residue, so they take transmission gates.
    gate_nfet: DeviceSize = DeviceSize(0.42, 0.5, 1)
    gate_pfet: DeviceSize = DeviceSize(0.42, 0.5, 1)
    replica_fingers: int = 1    # sink fingers of the replica, each of the sinks' finger width and current
    cmfb_wire_f: float = 5e-15  # wiring of the cmfb node, before layout (estimate)


@dataclasses.dataclass(frozen=True)
class CmfbCorner:
    vb_v: float              # replica reference, the refresh capacitors' bottom voltage
    cmfb_v: float            # the OTA's cmfb that gives an output common mode of VCM (gm/ID)
    reference_error_mv: float  # cmfb_v - vb_v: the output common mode's error from the reference
    injection_mv: float      # the switches' share, estimated from the channel charge
    cm_error_mv: float       # output common mode minus VCM in the steady state
    replica_ua: float        # replica sink current
    vdd_ua: float            # what VDD delivers into the replica and its mirror
    mirror_ua: float         # the nfet finger on ibias that feeds the mirror


@dataclasses.dataclass(frozen=True)
class CmfbDesign:
    """Sizes of the SC CMFB and its replica. Cc sits from each output to cmfb. Cs is refreshed to (vcm, vb) in p2
    and joins (output, cmfb) in p1."""

    sense_f: float
    refresh_f: float
    sense_side_um: float
    refresh_side_um: float
    switch_nfet: DeviceSize     # on cmfb and vb
    dummy_nfet: DeviceSize      # on cmfb, drain and source shorted, gate on p1b
    gate_nfet: DeviceSize       # the transmission gates on the outputs and vcm
    gate_pfet: DeviceSize
    mirror_nfet: DeviceSize     # MR1, one finger of the OTA's ibias diode
    mirror_diode: DeviceSize    # MR2, pfet diode
    mirror_out: DeviceSize      # MR3, pfet mirror into the replica
    replica: DeviceSize         # MR4, diode of the sinks' finger width and length
    replica_current_a: float    # at the nominal ratio
    corners: dict               # corner: CmfbCorner

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the CMFB has no figures at corner {corner!r}")
        return {name: float(value) for name, value in dataclasses.asdict(self.corners[corner]).items()}

    def table(self):
        return {"cc_ff": self.sense_f * 1e15, "cs_ff": self.refresh_f * 1e15, "cc_side_um": self.sense_side_um,
                "cs_side_um": self.refresh_side_um, "replica_fingers": self.replica.fingers,
                "replica_w_um": self.replica.w_finger_um, "replica_l_um": self.replica.l_um,
                "mirror_ratio": self.mirror_out.fingers / self.mirror_diode.fingers,
                "replica_current_ua": self.replica_current_a * 1e6}

    def context(self):
        """The template's names."""
        return {"cc_side_um": self.sense_side_um, "cs_side_um": self.refresh_side_um,
                "switch_nfet": self.switch_nfet, "dummy_nfet": self.dummy_nfet, "gate_nfet": self.gate_nfet, "gate_pfet": self.gate_pfet,
                "mirror_nfet": self.mirror_nfet, "mirror_diode": self.mirror_diode, "mirror_out": self.mirror_out,
                "replica": self.replica}


def mirror_ratio(ratio, diode_max=DIODE_FINGERS_MAX, tolerance=RATIO_TOLERANCE):
    """(diode fingers, output fingers) of the smallest diode whose whole-finger ratio is ratio."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise SizingError(f"the replica's current ratio {ratio!r} is not a positive number", "Choices.replica_fingers",
                          ratio)
    for diode in range(1, diode_max + 1):
        out = round(ratio * diode)
        if out >= 1 and abs(out - ratio * diode) <= tolerance * max(1.0, ratio * diode):
            return diode, out
    raise SizingError(f"the replica's current of {ratio:.6g} ibias is no whole-finger ratio with a diode of up to "
                      f"{diode_max} fingers", "Choices.replica_fingers", ratio)


def _vgs_diode(table, current, size, start):
    """VGS of a diode (VDS = VGS) that carries current."""
    vgs = start
    for _ in range(SWEEPS):
        last = vgs
        vgs = table.at_current(id_w=current / size.w_total_um, l=size.l_um, vds=vgs, vsb=0.0,
                               w=size.w_finger_um)["vgs"]
        if abs(vgs - last) < SETTLED_V:
            break
    return vgs


def _current(table, vgs, size, vds):
    return table.at_vgs(vgs=vgs, l=size.l_um, vds=vds, vsb=0.0, w=size.w_finger_um)["id_w"] * size.w_total_um


def replica_point(spec, corner_tables, design, v_ibias):
    """(vb, replica current, mirror current) of the replica at one corner, with the ibias node at v_ibias."""
    n, p = corner_tables["nfet"], corner_tables["pfet"]
    vdd = spec["supply.vdd_v"]
    vsg, vb = 1.0, 1.0
    i_mirror = i_replica = 0.0
    for _ in range(SWEEPS):
        last = (vsg, vb)
        i_mirror = _current(n, v_ibias, design.mirror_nfet, vdd - vsg)
        vsg = _vgs_diode(p, i_mirror, design.mirror_diode, vsg)
        i_replica = _current(p, vsg, design.mirror_out, vdd - vb)
        vb = _vgs_diode(n, i_replica, design.replica, vb)
        if max(abs(vsg - last[0]), abs(vb - last[1])) < SETTLED_V:
            break
    return vb, i_replica, i_mirror


def injection_v(corner_tables, size, node_v, vdd, capacitance_f):
    """The voltage that half the channel charge of an on nfet switch at node_v puts on capacitance_f."""
    n = corner_tables["nfet"]
    point = n.at_vgs(vgs=vdd - node_v, l=size.l_um, vds=min(n.vds), vsb=node_v, w=size.w_finger_um)
    channel = point["cgg_w"] * size.w_total_um * max(vdd - node_v - point["vth"], 0.0)
    return channel / 2 / capacitance_f


def design(spec, tables, ota_design, ota_sizes, output_switch=None, choices=Choices(), root=None):
    """The CMFB for the sized OTA (ota.design's two results), predicted at every corner of tables. output_switch
    (a switch of klamdacsizer.sizing.switches, with n and p) sizes the transmission gates on the outputs and vcm;
    without it Choices.gate_nfet and gate_pfet are taken."""
    gate_nfet, gate_pfet = ((output_switch.n, output_switch.p) if output_switch is not None
                            else (choices.gate_nfet, choices.gate_pfet))
    if gate_nfet is None or gate_pfet is None:
        raise SizingError("the CMFB's output switch must be a transmission gate, with an nfet and a pfet",
                          "switches.cmfb_output", None)
    plan = ota_design.plan
    vdd = spec["supply.vdd_v"]
    model = array.capacitor_model("tt", root)
    sense = choices.sense_units * plan.cu_f
    refresh = choices.refresh_units * plan.cu_f
    sense_side, refresh_side = array.unit_side_um(model, sense), array.unit_side_um(model, refresh)
    for name, side in (("sense_units", sense_side), ("refresh_units", refresh_side)):
        if side < array.CAPM_MIN_UM:
            raise SizingError(f"Choices.{name} gives a capacitor {side:g} um wide, under the kit's capm minimum of "
                              f"{array.CAPM_MIN_UM:g} um", f"Choices.{name}", side)
    devices = ota_sizes.devices
    sink, unit_nfet, unit_pfet = devices["M9"], devices["MB1"], devices["MB3"]
    ib = ota_sizes.ibias_a
    # MR1 is one finger of the ibias diode MB1, so it carries ibias over MB1's fingers; the replica's fingers
    # carry the sinks' current density
    i_finger = ib / unit_nfet.fingers
    i_replica = ota_sizes.i_cas_a * choices.replica_fingers / sink.fingers
    diode, out = mirror_ratio(i_replica / i_finger)
    cmfb = CmfbDesign(
        sense_f=sense, refresh_f=refresh, sense_side_um=sense_side, refresh_side_um=refresh_side,
        switch_nfet=choices.switch_nfet, dummy_nfet=dataclasses.replace(choices.switch_nfet, fingers=1),
        gate_nfet=gate_nfet, gate_pfet=gate_pfet,
        mirror_nfet=DeviceSize(unit_nfet.w_finger_um, unit_nfet.l_um, 1),
        mirror_diode=DeviceSize(unit_pfet.w_finger_um, unit_pfet.l_um, diode),
        mirror_out=DeviceSize(unit_pfet.w_finger_um, unit_pfet.l_um, out),
        replica=DeviceSize(sink.w_finger_um, sink.l_um, choices.replica_fingers),
        replica_current_a=i_replica, corners={})
    corners = {}
    for corner, prediction in ota_design.predictions.items():
        at = tables[corner]
        v_ibias = _vgs_diode(at["nfet"], ib, unit_nfet, 1.0)
        vb, i_rep, i_mirror = replica_point(spec, at, cmfb, v_ibias)
        # The dummy takes up the cmfb switches' charge; the vb switch leaves half its channel on Cs when p2
        # falls, and Cs carries it to cmfb in p1.
        injection = injection_v(at, choices.switch_nfet, vb, vdd, refresh)
        reference = prediction.cmfb_v - vb
        corners[corner] = CmfbCorner(vb_v=vb, cmfb_v=prediction.cmfb_v, reference_error_mv=reference * 1e3,
                                     injection_mv=injection * 1e3, cm_error_mv=(reference + injection) * 1e3,
                                     replica_ua=i_rep * 1e6, vdd_ua=(i_rep + i_mirror) * 1e6,
                                     mirror_ua=i_mirror * 1e6)
    return dataclasses.replace(cmfb, corners=corners)
