import re
import sys

from .. import benches, predict
from ..sim import values
from . import ota_gain, runner

BENCH = "current"
CORE = "xdut.xota"      # the OTA inside the stage, whose signal path the saturation check reads
CORE_CELL = "mdac_ota"
SOURCES = ("vdd_ua", "ibias_ua", "vrefp_ua", "vrefn_ua", "vcm_ua")
# A void run prints every figure of the bench, deck and post as failed.
FIGURES = SOURCES + ("total_ua", "vocm_op_v", "startup_error_mv", "vds_margin_v", "pred_err_pct")
VCM_LIMIT_V = ota_gain.VCM_LIMIT_V
STARTUP_LIMIT_MV = 10.0
# The deck's total and the sum of its own printed averages differ only by the print's rounding.
TOTAL_REL_TOL = 1e-4
RUN_FILES = ota_gain.RUN_FILES

BEGIN = f"{BENCH}: mosfet operating points begin"
END = f"{BENCH}: mosfet operating points end"
SHOW_ROWS = ota_gain.SHOW_ROWS
_SHOW_HEADER = re.compile(r"^\s*\w+: Berkeley .*IGFET Model")


class PostError(ota_gain.PostError):
    """An input of the post script that is missing or can't be read."""


def read_core_mosfets(text, core=CORE, source="run.log"):
    """The operating points of the MOSFETs directly inside the instance core, from the deck's show block; every
    line of the block must be read, and the core must hold at least one device."""
    lines = text.splitlines()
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
        if not words or line.startswith("Note: "):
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
        else:
            raise PostError(f"{where}: unparsed line in the MOSFET operating points: {line.strip()[:120]!r}")
    prefix = core.lower().split(".")
    mosfets = []
    for where, block in blocks:
        if missing := [row for row in SHOW_ROWS if row not in block]:
            raise PostError(f"{where}: the show block has no {', '.join(missing)} row")
        count = len(block["device"])
        if count == 0 or any(len(block[row]) != count for row in SHOW_ROWS):
            raise PostError(f"{where}: the show block's rows do not have one entry for each of its {count} devices")
        for column in range(count):
            path, colon, _ = block["model"][column].partition(":")
            if not colon:
                raise PostError(f"{where}: model entry {block['model'][column]!r} has no 'instance:' part")
            parts = path.lower().split(".")
            if parts[:-1] != prefix:
                continue
            mosfets.append(ota_gain.Mosfet(
                parts[-1], ota_gain._float(block["id"][column], f"{where} id of {path}"),
                ota_gain._float(block["vds"][column], f"{where} vds of {path}"),
                ota_gain._float(block["vdsat"][column], f"{where} vdsat of {path}")))
    if not mosfets:
        raise PostError(f"{source}: the operating points hold no device of {core}")
    names = [m.instance for m in mosfets]
    if len(set(names)) != len(names):
        raise PostError(f"{source}: a device of {core} appears twice in the operating points")
    return mosfets


def stage_total(averages):
    """The stage_current sum: each source's average into the stage, a source whose average flows out counting
    zero."""
    return sum(max(0.0, averages[name]) for name in SOURCES)


def judge(run_log, cells_text, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    found = values.read(run_log, list(SOURCES) + ["total_ua", "vocm_op_v", "startup_error_mv"], "run.log")
    mosfets = read_core_mosfets(run_log)
    devices = ota_gain.read_devices(cells_text, CORE_CELL)
    try:
        counted = ota_gain.saturation(mosfets, devices, predict.signal_path(data, BENCH))
    except ota_gain.PostError as error:
        raise PostError(f"{CORE}: {error}") from None
    total = stage_total(found)
    if abs(total - found["total_ua"]) > TOTAL_REL_TOL * max(abs(total), 1e-3):
        raise PostError(f"run.log: total_ua = {found['total_ua']:.6g} is not the sum of the sources' averages into "
                        f"the stage, {total:.6g} uA")
    worst_margin, worst, device = counted[0]
    reasons = []
    offset = found["vocm_op_v"] - vcm
    if abs(offset) > VCM_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {found['vocm_op_v']:.4f} V at the operating point is "
                       f"{offset * 1e3:+.1f} mV from VCM {vcm:.4f} V (limit {VCM_LIMIT_V * 1e3:.0f} mV)")
    for margin, mosfet, dev in counted:
        if margin < 0:
            reasons.append(f"{BENCH}: run void: {CORE}.{mosfet.instance} (d {dev.d}, s {dev.s}) is out of "
                           f"saturation: VDS - VDSAT is {margin:.4f} V")
    startup = found["startup_error_mv"]
    if not abs(startup) <= STARTUP_LIMIT_MV:
        reasons.append(f"{BENCH}: run void: the output common mode at the first measured period is {startup:+.2f} "
                       f"mV from the operating point's {found['vocm_op_v']:.4f} V (limit {STARTUP_LIMIT_MV:g} mV)")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    kinds = predict.compared(data, BENCH)
    measured = {name: found[name] for name in kinds if name in found}
    if missing := [name for name in kinds if name not in found]:
        raise PostError(f"[{BENCH}.compared] names {', '.join(missing)}, which the deck does not print")
    errors = predict.bench_errors(measured, data, BENCH, corner)
    parts = ", ".join(f"{name} {error:.2f} %" for name, error in errors.items())
    where = (f"{CORE}.{worst.instance} (d {device.d}, s {device.s}, {worst.id_a * 1e6:.3g} uA): "
             f"VDS {abs(worst.vds_v):.4f} V, VDSAT {abs(worst.vdsat_v):.4f} V")
    outflowing = [name for name in SOURCES if found[name] < 0]
    return [f"vds_margin_v = {worst_margin:.6g}",
            f"{BENCH}: smallest VDS - VDSAT of {len(counted)} signal-path devices of {CORE}: {where}",
            f"{BENCH}: start-up: output common mode {startup:+.2f} mV from the operating point at the first "
            f"measured period (limit {STARTUP_LIMIT_MV:g} mV)",
            f"{BENCH}: sources counted zero, their average flowing out: {', '.join(outflowing) or 'none'}",
            f"pred_err_pct = {max(errors.values()):.6g}",
            f"{BENCH}: prediction error at {corner}, each figure in linear units: {parts}"]


def main(argv=None):
    return runner.main(BENCH, "Start-up, common mode, saturation and prediction error of a current run.", judge,
                       RUN_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
