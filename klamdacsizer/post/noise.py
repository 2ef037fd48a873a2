import math
import sys

from .. import benches, predict
from ..sim import values
from . import ota_gain, runner

BENCH = "noise_bench"
# A void run prints every figure of the bench, deck and post as failed.
FIGURES = ("input_uvrms", "phi1_uvrms", "phi2_uvrms", "hand_rc_uvrms", "vocm_v", "vds_margin_v", "pred_err_pct")
DECK_FIGURES = ("phi1_uvrms", "phi2_uvrms", "hand_rc_uvrms", "hand_ktc_uvrms", "vocm_v", "vocm_phi1_v")
# The hand case runs the sampled part's method on 1 pF and 10 kOhm in every run, and reads 0.03 % under
# sqrt(kT/C). A run whose hand case is further off than this is void: the method itself is broken there.
HAND_LIMIT_PCT = 0.5


def dut_block(text, bench=BENCH):
    """The run log with the operating-point block cut to the devices of xdut, the amplify loop's OTA. The deck
    holds other kit fets (the sampling network's OTA and the switch probes), and show lists every one."""
    begin, end = (ota_gain.MARKERS.format(bench=bench, edge=edge) for edge in ("begin", "end"))
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == begin]
    ends = [n for n, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise runner.PostError(f"run.log: expected one block of MOSFET operating points between '{begin}' and "
                               f"'{end}'; found {len(starts)} begin and {len(ends)} end lines")
    kept, group = [], []

    def flush():
        rows = {line.split()[0]: line.split()[1:] for line in group}
        if "model" not in rows:
            raise runner.PostError(f"run.log: a show group with no model row: {group[0].strip()[:120]!r}")
        columns = [k for k, model in enumerate(rows["model"])
                   if model.lower().startswith(ota_gain.DUT_INSTANCE + ".")]
        if columns:
            for line in group:
                words = line.split()
                if any(k + 1 >= len(words) for k in columns):
                    raise runner.PostError(f"run.log: a show row shorter than its model row: {line.strip()[:120]!r}")
                kept.append("    " + " ".join([words[0]] + [words[k + 1] for k in columns]))
        group.clear()

    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        # ngspice writes notes to stderr, and where both streams share the log one may land inside a group.
        if line.strip().startswith("Note: "):
            continue
        if words and words[0] in ota_gain.SHOW_ROWS:
            group.append(line)
            continue
        if group:
            flush()
        # A group header whose group holds no xdut device stays, alone: read_mosfets reads it as a header.
        if words:
            kept.append(line)
    if group:
        flush()
    return "\n".join(lines[:starts[0] + 1] + kept + lines[ends[0]:])


def judge(run_log, cells_text, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    found = values.read(run_log, list(DECK_FIGURES), "run.log")
    mosfets = ota_gain.read_mosfets(dut_block(run_log), "run.log", bench=BENCH)
    counted = ota_gain.saturation(mosfets, ota_gain.read_devices(cells_text), predict.signal_path(data, BENCH))
    worst_margin, worst, device = counted[0]
    where = (f"{ota_gain.DUT_INSTANCE}.{worst.instance} (d {device.d}, s {device.s}, {worst.id_a * 1e6:.3g} uA): "
             f"VDS {abs(worst.vds_v):.4f} V, VDSAT {abs(worst.vdsat_v):.4f} V")
    reasons = []
    hand_error = (found["hand_rc_uvrms"] - found["hand_ktc_uvrms"]) / found["hand_ktc_uvrms"] * 100
    if not abs(hand_error) <= HAND_LIMIT_PCT:
        reasons.append(f"{BENCH}: run void: the hand case reads {found['hand_rc_uvrms']:.4g} uV against "
                       f"sqrt(kT/C) = {found['hand_ktc_uvrms']:.4g} uV ({hand_error:+.2f} %, limit "
                       f"{HAND_LIMIT_PCT:g} %)")
    for name, label in (("vocm_v", "amplify loop"), ("vocm_phi1_v", "sampling network")):
        offset = found[name] - vcm
        if abs(offset) > ota_gain.VCM_LIMIT_V:
            reasons.append(f"{BENCH}: run void: the {label}'s output common mode {found[name]:.4f} V is "
                           f"{offset * 1e3:+.1f} mV from VCM {vcm:.4f} V (limit {ota_gain.VCM_LIMIT_V * 1e3:.0f} mV)")
    for margin, mosfet, dev in counted:
        if margin < 0:
            reasons.append(f"{BENCH}: run void: {ota_gain.DUT_INSTANCE}.{mosfet.instance} (d {dev.d}, s {dev.s}) "
                           f"is out of saturation: VDS - VDSAT is {margin:.4f} V")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    measured = {"phi1_uvrms": found["phi1_uvrms"], "phi2_uvrms": found["phi2_uvrms"],
                "input_uvrms": math.hypot(found["phi1_uvrms"], found["phi2_uvrms"])}
    kinds = predict.compared(data, BENCH)
    predicted = predict.figures(data, BENCH, corner, list(kinds))
    errors = predict.figure_errors(measured, predicted, kinds)
    parts = ", ".join(f"{name} {measured[name]:.4g} uV for {predicted[name]:.4g} uV ({error:.2f} %)"
                      for name, error in errors.items())
    return [f"input_uvrms = {measured['input_uvrms']:.6g}",
            *(f"{name.removesuffix('_uvrms')}_predicted_uvrms = {predicted[name]:.6g}" for name in kinds),
            f"hand_rc_err_pct = {hand_error:.4g}",
            f"vds_margin_v = {worst_margin:.6g}",
            f"{BENCH}: smallest VDS - VDSAT of {len(counted)} signal-path devices: {where}",
            f"pred_err_pct = {max(errors.values()):.6g}",
            f"{BENCH}: prediction error at {corner}, each figure in V rms: {parts}"]


def main(argv=None):
    return runner.main(BENCH, "Sampled and amplify noise of a noise run against the prediction.", judge,
                       runner.RUN_FILES, argv, program="python3 -m klamdacsizer.post.noise")


if __name__ == "__main__":
    sys.exit(main())
