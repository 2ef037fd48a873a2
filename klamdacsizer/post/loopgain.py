import sys

from .. import benches, predict
from ..sim import values
from . import ota_gain, runner

BENCH = "loopgain"
# A void run prints every figure of the bench, deck and post as failed.
FIGURES = ("crossover_hz", "pm_deg", "dc_gain_db", "vocm_v", "vds_margin_v", "pred_err_pct")


def operating_points(run_log, source="run.log"):
    """The OTA's MOSFETs of the deck's show block."""
    return ota_gain.read_mosfets(run_log, source, bench=BENCH)


def judge(run_log, cells_text, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    vocm = values.read(run_log, ["vocm_v"], "run.log")["vocm_v"]
    counted = ota_gain.saturation(operating_points(run_log), ota_gain.read_devices(cells_text),
                                  predict.signal_path(data, BENCH))
    worst_margin, worst, device = counted[0]
    where = (f"{ota_gain.DUT_INSTANCE}.{worst.instance} (d {device.d}, s {device.s}, {worst.id_a * 1e6:.3g} uA): "
             f"VDS {abs(worst.vds_v):.4f} V, VDSAT {abs(worst.vdsat_v):.4f} V")
    reasons = []
    offset = vocm - vcm
    if abs(offset) > ota_gain.VCM_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {vocm:.4f} V is {offset * 1e3:+.1f} mV from "
                       f"VCM {vcm:.4f} V (limit {ota_gain.VCM_LIMIT_V * 1e3:.0f} mV)")
    for margin, mosfet, dev in counted:
        if margin < 0:
            reasons.append(f"{BENCH}: run void: {ota_gain.DUT_INSTANCE}.{mosfet.instance} (d {dev.d}, s {dev.s}) "
                           f"is out of saturation: VDS - VDSAT is {margin:.4f} V")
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
    return runner.main(BENCH, "Saturation, common mode and prediction error of a loopgain run.", judge,
                       ota_gain.RUN_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
