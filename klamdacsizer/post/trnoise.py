import sys

from .. import benches, predict
from ..sim import values
from . import ota_gain, runner

BENCH = "trnoise"
# A void run prints every figure of the post as failed.
FIGURES = ("trnoise_err_pct", "trnoise_abs_err_pct", "source_err_pct")
NOISE_FIGURES = ("noise_out_uvrms", "source_out_uvrms", "tran_out_uvrms", "stat_sigma_pct")
DECK_FIGURES = NOISE_FIGURES + ("vocm_v", "density_nv", "flicker_nv")
# The source's straight lines between samples take about 1.5 % of the output rms, trnoise's own level in one run
# sits 1 to 2 % under its setting, and one 1 ms record scatters by about 1.4 % (one sigma). 8 % is three sigma past
# those, so a larger difference means the source's sizing or trnoise itself is off, and the run is void.
LIMIT_PCT = 8.0


def judge(run_log, cells_text, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    found = values.read(run_log, list(DECK_FIGURES), "run.log")
    for name in NOISE_FIGURES:
        if found[name] <= 0:
            raise values.ParseError(f"run.log: {name} = {found[name]:g} is not a noise figure")
    noise = found["noise_out_uvrms"]
    error = (found["tran_out_uvrms"] - noise) / noise * 100
    source_error = (found["source_out_uvrms"] - noise) / noise * 100

    reasons = []
    offset = found["vocm_v"] - vcm
    if abs(offset) > ota_gain.VCM_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {found['vocm_v']:.4f} V is {offset * 1e3:+.1f} mV "
                       f"from VCM {vcm:.4f} V (limit {ota_gain.VCM_LIMIT_V * 1e3:.0f} mV)")
    if not abs(error) <= LIMIT_PCT:
        reasons.append(f"{BENCH}: run void: the transient reads {found['tran_out_uvrms']:.4g} uV rms at the output "
                       f"against {noise:.4g} uV by .noise ({error:+.2f} %, limit {LIMIT_PCT:g} %)")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    return [f"trnoise_err_pct = {error:.4g}",
            f"trnoise_abs_err_pct = {abs(error):.4g}",
            f"source_err_pct = {source_error:.4g}",
            f"{BENCH}: output noise at {corner}: transient {found['tran_out_uvrms']:.4g} uV rms, source through the "
            f"loop {found['source_out_uvrms']:.4g} uV, .noise {noise:.4g} uV over the record "
            f"(scatter {found['stat_sigma_pct']:.2g} % one sigma); source {found['density_nv']:.4g} nV/sqrt(Hz) "
            f"white and {found['flicker_nv'] * 1e-3:.4g} uV/sqrt(Hz) at 1 Hz"]


def main(argv=None):
    return runner.main(BENCH, "A trnoise transient of the phi2 loop against its .noise.", judge, runner.RUN_FILES,
                       argv, program="python3 -m klamdacsizer.post.trnoise")


if __name__ == "__main__":
    sys.exit(main())
