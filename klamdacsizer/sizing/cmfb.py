import dataclasses
import math

import numpy as np

from . import array, switches
from .ota import DeviceSize, SizingError
from .timing import TimingChoices

DIODE_FINGERS_MAX = 4     # pfet diode fingers searched for the replica's mirror ratio
RATIO_TOLERANCE = 1e-6
SWEEPS = 12               # fixed-point sweeps of the replica's operating point
SETTLED_V = 1e-5
GATE_STEP_V = 0.01        # gate step of an opening's charge sharing
# An opening is followed to this far below the top switch's threshold, where its subthreshold conduction no longer
# moves a measurable charge; the rest of the gate's swing reaches the plates through the overlaps alone.
CLOSED_BELOW_V = 0.3


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the switched-capacitor CMFB and its replica reference."""

    # Cc is one unit a side, the CMFB load that the OTA's sizing already carries (StagePlan.cmfb_f).
    sense_units: float = 1.0
    # Cs only loads the outputs in p1, when the OTA is out of the signal path, so it is made large against the
    # switches' injection at no cost to the amplify phase.
    refresh_units: float = 2.0
    # cmfb and vb sit near 1 V, where a pfet's gate drive is too small to help, so their switches are single
    # nfets. A dummy of one switch's size on p1b sits on cmfb. When p1 falls the output gate's nfet has already
    # opened and its pfet holds the bottom of Cs through tens of kilohms, so Cs floats and the two switches leave
    # nearly their whole channels on cmfb. The dummy takes up one of them, and the rest moves the output common
    # mode by about Q / 2 Cc for all of p2.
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
    refresh_injection_mv: float  # the cmfb switches' charge on Cs when p1 falls less the vb switches' when p2 falls
    cm_error_p1_mv: float    # output common mode minus VCM at the end of p1
    sense_injection_mv: float  # step of the output common mode when p1 falls: charge left on cmfb over 2 Cc
    cm_error_mv: float       # output common mode minus VCM at the end of p2, when the back end takes the residue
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


def channel_c(corner_tables, size, node_v, vdd):
    """Channel charge in C of an on nfet switch at node_v, W L Cox (VDD - V - VTH), negative for electrons."""
    n = corner_tables["nfet"]
    vth = n.at_vgs(vgs=vdd - node_v, l=size.l_um, vds=min(n.vds), vsb=node_v, w=size.w_finger_um)["vth"]
    return -switches.COX_F_PER_UM2["nfet"] * size.w_total_um * size.l_um * max(vdd - node_v - vth, 0.0)


def dummy_c(corner_tables, size, node_v, vdd):
    """Charge in C that a dummy of size, drain and source on node_v, leaves on the node as its gate rises from 0 to
    vdd. Its channel and both overlaps draw electrons from the node, so the charge is positive."""
    return -channel_c(corner_tables, size, node_v, vdd) + 2 * switches.COV_F_PER_UM["nfet"] * size.w_total_um * vdd


def _nfet_conductance(table, size, gate_v, node_v):
    g, vth = switches.conductance_w(table, gate_v - node_v, node_v, size.l_um, size.w_finger_um)
    return g * size.w_total_um, vth


@dataclasses.dataclass(frozen=True)
class Opening:
    island_c: float     # charge the top switch leaves on the top plates of Cs, negative for electrons
    far_c: float        # charge it leaves on the far node
    far_step_v: float   # the far node's step, before its own conductance restores it


def opening(corner_tables, top, gate_nfet, gate_pfet, far_v, far_f, far_s, near_v, refresh_f, vdd, edge_s):
    """The charge that one top switch (an nfet from the far node to the top of Cs) leaves on each side as its clock
    falls from vdd to 0 in edge_s. The bottom of Cs is held to near_v by a transmission gate whose nfet takes the same
    clock and whose pfet stays on, since its clock only turns after the inverter that makes it.

    Both plates of Cs have no more than overlaps to ground, so the charge that the switch and the gate's nfet put on
    them leaves through the switch or the gate in the ratio of their conductances, and the far node's own step
    (far_f, and far_s to its DC level) pulls the plates along. Each on device gives half its channel and its overlap
    to each side as the gate falls."""
    for name, value in (("far_f", far_f), ("refresh_f", refresh_f), ("edge_s", edge_s)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"an opening needs a positive {name}, not {value!r}")
    n = corner_tables["nfet"]
    cov_n, cov_p = switches.COV_F_PER_UM["nfet"], switches.COV_F_PER_UM["pfet"]
    cox = switches.COX_F_PER_UM2["nfet"]
    top_cov, gate_cov = cov_n * top.w_total_um, cov_n * gate_nfet.w_total_um
    top_channel = cox * top.w_total_um * top.l_um
    gate_channel = cox * gate_nfet.w_total_um * gate_nfet.l_um
    hold, _ = switches.conductance_w(corner_tables["pfet"], near_v, vdd - near_v, gate_pfet.l_um,
                                     gate_pfet.w_finger_um)
    hold *= gate_pfet.w_total_um

    # far, top and bottom plates, as steps from their levels before the edge
    plates = np.array([[far_f, 0.0, 0.0],
                       [0.0, 2 * top_cov + refresh_f, -refresh_f],
                       [0.0, -refresh_f, 2 * (gate_cov + cov_p * gate_pfet.w_total_um) + refresh_f]])
    _, vth = _nfet_conductance(n, top, vdd, far_v)
    stop = max(far_v + vth - CLOSED_BELOW_V, 0.0)
    steps = max(1, math.ceil((vdd - stop) / GATE_STEP_V))
    step_v = (vdd - stop) / steps
    rate = vdd / edge_s
    dt = step_v / rate
    v = np.zeros(3)
    island = far = 0.0
    for k in range(steps):
        gate = vdd - (k + 1) * step_v
        g_top, vth_top = _nfet_conductance(n, top, gate, far_v + v[0])
        g_gate, vth_gate = _nfet_conductance(n, gate_nfet, gate, near_v + v[2])
        # the part of the step in which each channel is still open
        top_on = min(max((gate + step_v - far_v - v[0] - vth_top) / step_v, 0.0), 1.0)
        gate_on = min(max((gate + step_v - near_v - v[2] - vth_gate) / step_v, 0.0), 1.0)
        top_side = -(top_cov + top_on * top_channel / 2) * rate
        bottom_side = -(gate_cov + gate_on * gate_channel / 2) * rate
        conductance = np.array([[g_top + far_s, -g_top, 0.0], [-g_top, g_top, 0.0], [0.0, 0.0, g_gate + hold]])
        # backward Euler
        v_next = np.linalg.solve(plates / dt + conductance, plates @ v / dt + [top_side, top_side, bottom_side])
        island += (top_side + g_top * (v_next[0] - v_next[1])) * dt
        far += (top_side + g_top * (v_next[1] - v_next[0])) * dt
        v = v_next
    # the rest of the swing, with the switch closed
    return Opening(island_c=island - top_cov * stop, far_c=far - top_cov * stop,
                   far_step_v=v[0] - top_cov * stop / far_f)


def design(spec, tables, ota_design, ota_sizes, output_switch=None, choices=Choices(), root=None,
           edge_s=TimingChoices().edge_ns * 1e-9):
    """The CMFB for the sized OTA (ota.design's two results), predicted at every corner of tables. output_switch
    (a switch of klamdacsizer.sizing.switches, with n and p) sizes the transmission gates on the outputs and vcm;
    without it Choices.gate_nfet and gate_pfet are taken. edge_s is the fall time of p1 and p2."""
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
    switch, dummy = cmfb.switch_nfet, cmfb.dummy_nfet
    cov_n, cov_p = switches.COV_F_PER_UM["nfet"], switches.COV_F_PER_UM["pfet"]
    vcm = plan.vcm_v
    corners = {}
    for corner, prediction in ota_design.predictions.items():
        at = tables[corner]
        v_ibias = _vgs_diode(at["nfet"], ib, unit_nfet, 1.0)
        vb, i_rep, i_mirror = replica_point(spec, at, cmfb, v_ibias)
        cmfb_v = prediction.cmfb_v
        # Each top switch sees half of its far node: cmfb with both sense capacitors, the sinks' gates and overlaps,
        # the dummy and the wiring, and vb with the replica's diode and its mirror's drains.
        sinks = devices["M9"].w_total_um + devices["M10"].w_total_um
        cmfb_f = (2 * sense + 2 * prediction.ops["M9"].cgg + 2 * cov_n * sinks + 2 * cov_n * dummy.w_total_um
                  + 2 * cov_n * switch.w_total_um + choices.cmfb_wire_f)
        diode = at["nfet"].at_current(id_w=i_rep / cmfb.replica.w_total_um, l=cmfb.replica.l_um, vds=vb, vsb=0.0,
                                      w=cmfb.replica.w_finger_um)
        vb_f = (diode["cgg_w"] * cmfb.replica.w_total_um + cov_n * cmfb.replica.w_total_um
                + cov_p * cmfb.mirror_out.w_total_um + 2 * cov_n * switch.w_total_um)
        vb_s = (diode["gm_id"] + diode["gds_id"]) * i_rep
        sense_open = opening(at, switch, gate_nfet, gate_pfet, cmfb_v, cmfb_f / 2, 0.0, vcm, refresh, vdd, edge_s)
        refresh_open = opening(at, switch, gate_nfet, gate_pfet, vb, vb_f / 2, vb_s / 2, vcm, refresh, vdd, edge_s)
        # In the steady state the top plates of Cs carry the same charge after p1 falls as after p2 falls, so the
        # end of p1 sits off the reference by the difference of the two switches' charge on them. The dummy's gate
        # turns after the cmfb switches have closed, so it takes its charge from cmfb alone. cmfb is back at the
        # OTA's demand at the end of p2, so what p1's fall left on it sits on the sense capacitors alone.
        reference = cmfb_v - vb
        refresh_injection = (sense_open.island_c - refresh_open.island_c) / refresh
        sense_injection = -(2 * sense_open.far_c + dummy_c(at, dummy, cmfb_v, vdd)) / (2 * sense)
        at_p1 = reference + refresh_injection
        corners[corner] = CmfbCorner(vb_v=vb, cmfb_v=cmfb_v, reference_error_mv=reference * 1e3,
                                     refresh_injection_mv=refresh_injection * 1e3, cm_error_p1_mv=at_p1 * 1e3,
                                     sense_injection_mv=sense_injection * 1e3,
                                     cm_error_mv=(at_p1 + sense_injection) * 1e3,
                                     replica_ua=i_rep * 1e6, vdd_ua=(i_rep + i_mirror) * 1e6,
                                     mirror_ua=i_mirror * 1e6)
    return dataclasses.replace(cmfb, corners=corners)
