"""Comparator and ladder study: `python study.py offsets|loaded FOLDER [CORNER ...]` or `python study.py mc FOLDER
SAMPLES` sizes the comparator, renders its cell and the decks into FOLDER/CORNER (FOLDER/seedN), runs ngspice (two
runs at a time, one thread each) and prints 'name = value' lines beside the predictions."""
import concurrent.futures
import math
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np

from klamdacsizer import kit, netlist, spec as specs
from klamdacsizer.gmid import lookup
from klamdacsizer.sim import runner, values
from klamdacsizer.sizing import array, comparator, ladder as ladders, plan as stage, timing as clocks

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TEMPLATES = ROOT / "klamdacsizer" / "netlist" / "templates"
STEPS = 14              # bisection steps: a window of +-40 mV to 5 uV
WINDOW_V = 0.04
THRESHOLDS = (1, 8, 15)
PROCESSES = 2

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader([HERE, TEMPLATES]), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def design():
    spec = specs.load()
    tables = {c: {k: lookup.load(ROOT / "build" / "gmid", k, c) for k in ("nfet", "pfet")} for c in kit.CORNERS}
    unit = array.size(spec, tables)
    return spec, comparator.size(spec, tables, unit.w_um, unit.l_um)


def conditions(spec, corner):
    timing = clocks.timing(spec)
    vcm, vref = stage.VCM_V, stage.VREF_PLAN_V
    edge = timing.edge_ns * 1e-9
    lat_rise = timing.lat_rise_us * 1e-6
    lat_fall = timing.lat_fall_us * 1e-6
    p1_fall = timing.p1_fall_us * 1e-6
    p1e_fall = p1_fall - timing.p1e_lead_ns * 1e-9
    return {"library": kit.library_line(corner), "vdd": spec["supply.vdd_v"], "vcm": vcm, "vrefp": vcm + vref / 2,
            "vrefn": vcm - vref / 2, "p1_fall": p1_fall, "p1e_fall": p1e_fall, "lat_rise": lat_rise,
            "lat_fall": lat_fall, "edge": edge, "tstep": "1n", "tstop": f"{lat_fall + 2 * edge:.9g}",
            "read_at": f"{lat_fall - 5e-9:.9g}", "plate_before": f"{p1e_fall - 2 * edge:.9g}",
            "plate_after": f"{p1_fall - 2 * edge:.9g}", "lat_read": f"{lat_rise:.9g}",
            "unloaded_read": f"{p1_fall - 2 * edge:.9g}"}


def render(d, spec, corner, deck, folder):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mdac_comparator.spice").write_text(netlist.render_template("mdac_comparator", **d.context()))
    vref = stage.VREF_PLAN_V
    text = _ENV.get_template(f"{deck}.sp.j2").render(
        thresholds={k: ladders.threshold_v(k, vref) for k in (THRESHOLDS if deck == "offsets" else range(1, 16))},
        inputs=THRESHOLDS, taps={k: ladders.comparator_taps(k) for k in range(1, 16)}, steps=STEPS, window=WINDOW_V,
        **d.ladder.context(), **conditions(spec, corner))
    return text, folder


def offsets(folder, corners):
    spec, d = design()
    jobs = [render(d, spec, corner, "offsets", folder) for corner in corners]
    logs = runner.run_many(jobs, PROCESSES)
    for corner, log in zip(corners, logs):
        wanted = [f"offset_k{k}_mv" for k in THRESHOLDS] + ["injection_cm_mv"]
        found = values.read(log, wanted, f"{corner} offsets log")
        figures = d.figures(corner)
        for k in THRESHOLDS:
            print(f"{corner}_offset_k{k}_mv = {found[f'offset_k{k}_mv']:.4f}")
            # ideal taps: the comparator's own mean, without the ladder's terms
            alone = figures[f"k{k}_injection_mean_mv"] + figures[f"k{k}_common_mode_mean_mv"]
            print(f"{corner}_offset_k{k}_pred_mv = {alone:.4f}")
        print(f"{corner}_injection_cm_mv = {found['injection_cm_mv']:.4f}")
        print(f"{corner}_injection_cm_pred_mv = {figures['injection_cm_mv']:.4f}")


def loaded(folder, corners):
    spec, d = design()
    jobs = [render(d, spec, corner, "loaded", folder) for corner in corners]
    logs = runner.run_many(jobs, PROCESSES)
    timing = clocks.timing(spec)
    vcm, vref = stage.VCM_V, stage.VREF_PLAN_V
    for corner, log in zip(corners, logs):
        load = d.ladder.load[corner]
        model = ladders.resistor_model(corner)
        r = ladders.biased_segments(model, d.ladder.w_um, d.ladder.l_um, vcm + vref / 2, vcm - vref / 2)
        for k in THRESHOLDS:
            found = values.read(log, [f"shift_k{k}_mv"], f"{corner} loaded log")
            error = ladders.loaded_tap_error_v(r, vcm + vref / 2, vcm - vref / 2, vcm, ladders.threshold_v(k, vref),
                                               load, ladders.LadderChoices().ctap_f, timing.lat_delay_ns * 1e-9)
            tapp, tapn = ladders.comparator_taps(k)
            print(f"{corner}_loaded_shift_k{k}_mv = {found[f'shift_k{k}_mv']:.4f}")
            print(f"{corner}_loaded_shift_k{k}_pred_mv = {1e3 * (error[tapp] - error[tapn]):.4f}")
        found = values.read(log, ["current_ua"], f"{corner} loaded log")
        print(f"{corner}_ladder_current_ua = {found['current_ua']:.4f}")
        print(f"{corner}_ladder_current_pred_ua = {d.ladder.figures(corner)['current_ua']:.4f}")


def _run_seed(text, folder, seed):
    """One mismatch sample: the deck in its own folder with its own seed, read before the circuit is parsed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT.replace("set rndseed=1", f"set rndseed={seed}"))
    (folder / runner.DECK).write_text(text)
    done = subprocess.run(["ngspice", "-b", runner.DECK], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    log = done.stdout.decode("utf-8", errors="replace")
    (folder / runner.LOG).write_text(log)
    if done.returncode != 0 or runner.error_lines(log):
        raise runner.RunError(f"{folder}: ngspice failed; see {folder / runner.LOG}")
    return log


def mc(folder, samples):
    """Fixed-seed mismatch samples at tt: each run holds three comparators, so each gives three samples."""
    spec, d = design()
    text, first = render(d, spec, "tt", "offsets", folder)
    text = text.replace(kit.library_line("tt"), f".lib {kit.LIBRARY} tt_mm")
    jobs = []
    for seed in range(1, int(samples) + 1):
        where = Path(folder) / f"seed{seed}"
        where.mkdir(parents=True, exist_ok=True)
        shutil.copy(first / "mdac_comparator.spice", where / "mdac_comparator.spice")
        jobs.append((text, where, seed))
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        logs = list(pool.map(lambda job: _run_seed(*job), jobs))
    found = {k: [] for k in THRESHOLDS}
    for (_, where, seed), log in zip(jobs, logs):
        v = values.read(log, [f"offset_k{k}_mv" for k in THRESHOLDS], str(where))
        for k in THRESHOLDS:
            print(f"seed{seed}_offset_k{k}_mv = {v[f'offset_k{k}_mv']:.4f}")
            if abs(v[f"offset_k{k}_mv"]) > WINDOW_V * 1e3 * 0.999:
                raise SystemExit(f"seed {seed}, threshold {k}: the offset is at the edge of the bisection window")
            found[k].append(v[f"offset_k{k}_mv"])
    # pooled about each threshold's own mean, which holds its nominal offset
    squares = sum((x - sum(xs) / len(xs)) ** 2 for xs in found.values() for x in xs)
    count = sum(len(xs) for xs in found.values())
    print(f"mc_samples = {count}")
    for k in THRESHOLDS:
        print(f"mc_mean_k{k}_mv = {sum(found[k]) / len(found[k]):.4f}")
    print(f"mc_sigma_mv = {math.sqrt(squares / (count - len(THRESHOLDS))):.4f}")
    print(f"mc_sigma_pred_mv = {d.figures('tt')['k8_sigma_mv']:.4f}")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("offsets", "loaded", "mc"):
        print(__doc__, file=sys.stderr)
        return 2
    if argv[0] == "mc":
        mc(argv[1], argv[2] if len(argv) > 2 else 8)
        return 0
    corners = argv[2:] or list(kit.CORNERS)
    {"offsets": offsets, "loaded": loaded}[argv[0]](argv[1], corners)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
