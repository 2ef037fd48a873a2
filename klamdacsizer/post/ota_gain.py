import dataclasses
import math
import re
import sys

from .. import benches, predict, spice
from ..sim import values
from . import runner
from .runner import PostError

BENCH = "ota_gain"
DUT_INSTANCE = "xdut"
DUT_CELL = "mdac_ota"
# A void run prints every figure of the bench, deck and post as failed.
FIGURES = ("dc_gain_db", "ugf_hz", "pm_deg", "vocm_v", "current_ua", "vds_margin_v", "pred_err_pct")
VCM_LIMIT_V = 0.050
RUN_FILES = runner.RUN_FILES
# A device with less drain current than this is a dummy (an off device leaks picoamperes).
MIN_CURRENT_A = 1e-9

BEGIN = "ota_gain: mosfet operating points begin"
END = "ota_gain: mosfet operating points end"
MARKERS = "{bench}: mosfet operating points {edge}"
SHOW_ROWS = ("device", "model", "id", "vds", "vdsat")
_SHOW_HEADER = re.compile(r"^\s*\w+: Berkeley .*IGFET Model")
_FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Mosfet:
    """One MOSFET's operating point from show; instance is its name inside the DUT (lower case)."""

    instance: str
    id_a: float
    vds_v: float
    vdsat_v: float

    @property
    def margin_v(self):
        # An extracted device may have drain and source exchanged, and ngspice then reports VDS < 0.
        return abs(self.vds_v) - abs(self.vdsat_v)


@dataclasses.dataclass(frozen=True)
class Device:
    """A kit fet of the DUT's netlist."""

    instance: str
    d: str
    g: str
    s: str
    b: str
    model: str


def _float(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PostError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{where}: {word!r} is not finite")
    return value


def read_mosfets(text, source="run.log", bench="ota_gain"):
    """The MOSFETs of the deck's show block, between the bench's begin and end lines. Every line there must be
    read."""
    lines = text.splitlines()
    BEGIN, END = (MARKERS.format(bench=bench, edge=edge) for edge in ("begin", "end"))
    starts = [n for n, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [n for n, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PostError(f"{source}: expected one block of MOSFET operating points between '{BEGIN}' and '{END}'; "
                        f"found {len(starts)} begin and {len(ends)} end lines")
    blocks, block = [], None
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number]
        where = f"{source}:{number + 1}"
        words = line.split()
        if not words:
            continue
        if words[0] in SHOW_ROWS:
            if words[0] == "device":
                block = {}
                blocks.append((where, block))
            if block is None or words[0] in block:
                raise PostError(f"{where}: the row {words[0]!r} is out of place: {line.strip()[:120]!r}")
            block[words[0]] = words[1:]
        elif _SHOW_HEADER.match(line):
            block = None
        elif line.startswith("Note: "):
            # ngspice writes notes to stderr, and where both streams share the log one may land among show's lines.
            continue
        else:
            raise PostError(f"{where}: unparsed line in the MOSFET operating points: {line.strip()[:120]!r}")
    if not blocks:
        raise PostError(f"{source}: the MOSFET operating point block holds no device")
    mosfets = []
    for where, block in blocks:
        if missing := [row for row in SHOW_ROWS if row not in block]:
            raise PostError(f"{where}: the show block has no {', '.join(missing)} row")
        count = len(block["device"])
        if count == 0 or any(len(block[row]) != count for row in SHOW_ROWS):
            raise PostError(f"{where}: the show block's rows do not have one entry for each of its {count} devices")
        for column in range(count):
            model = block["model"][column]
            path, colon, _ = model.partition(":")
            if not colon:
                raise PostError(f"{where}: model entry {model!r} has no 'instance:' part (a name show cut short?)")
            parts = path.lower().split(".")
            if len(parts) != 2 or parts[0] != DUT_INSTANCE or not parts[1]:
                raise PostError(f"{where}: device {path!r} is not an instance directly inside {DUT_INSTANCE} "
                                f"({DUT_CELL} is read as a flat netlist)")
            mosfets.append(Mosfet(parts[1], _float(block["id"][column], f"{where} id of {path}"),
                                  _float(block["vds"][column], f"{where} vds of {path}"),
                                  _float(block["vdsat"][column], f"{where} vdsat of {path}")))
    names = [m.instance for m in mosfets]
    if len(set(names)) != len(names):
        raise PostError(f"{source}: a device appears twice in the operating points")
    return mosfets


def read_devices(text, cell=DUT_CELL, source="cells.spice"):
    """{instance (lower case): Device} of the kit fets in subcircuit cell; X instances with four nets."""
    devices, inside, found = {}, False, False
    try:
        lines = spice.logical_lines(text, source)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise PostError(f"{source}:{number}: .subckt with no name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise PostError(f"{source}:{number}: instance line with no nets or no subcircuit: {line[:120]!r}")
            model = plain[-1]
            if not _FET_MODEL.match(model):
                raise PostError(f"{source}:{number}: {words[0]} is an instance of {model}, not a kit fet: "
                                f"{cell} must be flat")
            # A resistive extraction splits a net into pieces named NET__*, each of them the net NET.
            nets = [n.lower().split("__", 1)[0] for n in plain[:-1]]
            if len(nets) != 4:
                raise PostError(f"{source}:{number}: fet {words[0]} has {len(nets)} nets, not d g s b")
            if head in devices:
                raise PostError(f"{source}:{number}: instance {words[0]} appears twice in {cell}")
            devices[head] = Device(head, *nets, model.lower())
        elif head[0] == "m":
            raise PostError(f"{source}:{number}: {words[0]} is a bare MOSFET; the kit's fets are subcircuits (X)")
    if not found:
        raise PostError(f"{source}: no subcircuit {cell}")
    if not devices:
        raise PostError(f"{source}: subcircuit {cell} holds no kit fet")
    return devices


def saturation(mosfets, devices, signal_path):
    """[(margin_v, Mosfet, Device)] of the counted devices, smallest margin first. The run's MOSFETs and the
    netlist's fets must be the same, and every signal-path net needs a counted device on its drain or source."""
    by_name = {m.instance: m for m in mosfets}
    if extra := sorted(set(by_name) - set(devices)):
        raise PostError(f"run.log lists devices that cells.spice's {DUT_CELL} does not hold: {', '.join(extra)}")
    if absent := sorted(set(devices) - set(by_name)):
        raise PostError(f"cells.spice's {DUT_CELL} holds fets that run.log does not list: {', '.join(absent)}")
    nets = set(signal_path)
    counted, covered = [], set()
    for name, device in devices.items():
        touched = {device.d, device.s} & nets
        mosfet = by_name[name]
        if touched and abs(mosfet.id_a) >= MIN_CURRENT_A:
            counted.append((mosfet.margin_v, mosfet, device))
            covered |= touched
    if uncovered := [net for net in signal_path if net not in covered]:
        raise PostError(f"signal-path nets with no current-carrying device on a drain or source: "
                        f"{', '.join(uncovered)} (net names of cells.spice: are they the schematic's?)")
    return sorted(counted, key=lambda item: (item[0], item[1].instance))


def judge(run_log, cells_text, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    vocm = values.read(run_log, ["vocm_v"], "run.log")["vocm_v"]
    counted = saturation(read_mosfets(run_log), read_devices(cells_text), predict.signal_path(data, BENCH))
    worst_margin, worst, device = counted[0]
    where = (f"{DUT_INSTANCE}.{worst.instance} (d {device.d}, s {device.s}, {worst.id_a * 1e6:.3g} uA): "
             f"VDS {abs(worst.vds_v):.4f} V, VDSAT {abs(worst.vdsat_v):.4f} V")
    reasons = []
    offset = vocm - vcm
    if abs(offset) > VCM_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {vocm:.4f} V is {offset * 1e3:+.1f} mV from "
                       f"VCM {vcm:.4f} V (limit {VCM_LIMIT_V * 1e3:.0f} mV)")
    for margin, mosfet, dev in counted:
        if margin < 0:
            reasons.append(f"{BENCH}: run void: {DUT_INSTANCE}.{mosfet.instance} (d {dev.d}, s {dev.s}) is out of "
                           f"saturation: VDS - VDSAT is {margin:.4f} V")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    measured = values.read(run_log, list(predict.compared(data, BENCH)), "run.log")
    errors = predict.bench_errors(measured, data, BENCH, corner)
    parts = ", ".join(f"{name} {error:.2f} %" for name, error in errors.items())
    return [f"vds_margin_v = {worst_margin:.6g}",
            f"{BENCH}: smallest VDS - VDSAT of {len(counted)} signal-path devices: {where}",
            f"pred_err_pct = {max(errors.values()):.6g}",
            f"{BENCH}: prediction error at {corner}, each figure in linear units: {parts}"]


def main(argv=None):
    return runner.main(BENCH, "Saturation, common mode and prediction error of an ota_gain run.", judge, RUN_FILES,
                       argv)


if __name__ == "__main__":
    sys.exit(main())
