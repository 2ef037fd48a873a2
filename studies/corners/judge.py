import argparse
import copy
import re
import sys
from pathlib import Path

from klamdacsizer import benches, predict
from klamdacsizer.post import current, loopgain, ota_gain
from klamdacsizer.sim import values

POSTS = {"loopgain": loopgain, "current": current, "ota_gain": ota_gain}

# figures the deck itself prints, read from run.log beside the post's
DECK_FIGURES = {
    "loopgain": ("dc_gain_db", "crossover_hz", "pm_deg", "vocm_v"),
    "current": current.SOURCES + ("total_ua", "vocm_op_v", "startup_error_mv"),
    "ota_gain": ("dc_gain_db", "ugf_hz", "pm_deg", "vocm_v", "current_ua"),
}

# binding rows of signoff/mdac.limits.toml that these benches print: (figure, least, greatest)
ROWS = {
    "current": {"stage_current": ("total_ua", None, 25.0)},
    "ota_gain": {"ota_dc_gain": ("dc_gain_db", 66.0, None)},
    "loopgain": {},
}

# signoff's first line of each run's deck
HEADER = re.compile(r"^\* run at (tt|ss|ff|sf|fs), (\d+(?:\.\d+)?) V, (-?\d+(?:\.\d+)?) C"
                    r"(?:, res (high|low|nom), cap (high|low|nom))?\s*$")


class StudyError(ValueError):
    """A run folder that can't be judged."""


def conditions_of(deck_text, source="run.sp"):
    """(process, vdd, temp, res, cap) of a run, from signoff's header line."""
    first = deck_text.splitlines()[0] if deck_text else ""
    match = HEADER.match(first)
    if not match:
        raise StudyError(f"{source}: the first line is not signoff's run header: {first[:120]!r}")
    return match[1], float(match[2]), float(match[3]), match[4] or "nom", match[5] or "nom"


def effective_vdd(deck_text, source="run.sp"):
    """The value of the last .param vdd of the deck, the one ngspice keeps."""
    found = benches.deck_parameters(deck_text).get("vdd")
    if not found:
        raise StudyError(f"{source}: no .param vdd")
    try:
        return benches.spice_number(found[-1])
    except ValueError as error:
        raise StudyError(f"{source}: {error}") from None


def study_data(data, bench, run, process):
    """The prediction data as the post script reads it for this run: the run's name predicted as its process at
    27 C, 3.3 V and nominal passives, and the supply left out of the condition check (checked here instead)."""
    changed = copy.deepcopy(data)
    table = changed.get(bench)
    if not isinstance(table, dict) or not isinstance(table.get(process), dict):
        raise StudyError(f"the prediction file has no [{bench}.{process}] table")
    table[run] = dict(table[process])
    table.get("conditions", {}).pop("vdd_v", None)
    return changed


def rows_missed(bench, figures):
    """(row, text) of each binding row that the run's figures miss."""
    missed = []
    for row, (figure, least, greatest) in ROWS[bench].items():
        value = figures.get(figure)
        if value is None:
            missed.append((row, f"{figure} not measured"))
        elif least is not None and value < least:
            missed.append((row, f"{figure} {value:.4g} < {least:g}"))
        elif greatest is not None and value > greatest:
            missed.append((row, f"{figure} {value:.4g} > {greatest:g}"))
    return missed


def run_name(folder):
    """signoff's folder name as a figure's prefix: tt_temp_-40.0 is tt_temp_m40, tt_vdd_3.0 is tt_vdd_3p0."""
    match = re.fullmatch(r"(\w+?)_(temp|vdd)_(-?\d+(?:\.\d+)?)", folder)
    if not match:
        return folder
    value = float(match[3])
    text = f"{value:g}" if match[2] == "temp" else f"{value:.1f}"
    return f"{match[1]}_{match[2]}_{text.replace('-', 'm').replace('.', 'p')}"


def judge_run(bench, folder, data):
    """The lines printed for one run folder."""
    run = run_name(folder.name)
    texts = {}
    for name in ota_gain.RUN_FILES:
        try:
            texts[name] = (folder / name).read_text()
        except OSError as error:
            raise StudyError(f"{folder / name}: can't be read: {error.strerror or error}") from None
    process, vdd, temp, res, cap = conditions_of(texts["run.sp"], f"{run}/run.sp")
    ran_at = effective_vdd(texts["run.sp"], f"{run}/run.sp")
    if abs(ran_at - vdd) > 1e-9:
        raise StudyError(f"{run}/run.sp: the deck's last .param vdd is {ran_at:g} V, the header's {vdd:g} V")
    deck = values.read(texts["run.log"], list(DECK_FIGURES[bench]), f"{run}/run.log")
    post = POSTS[bench].judge(texts["run.log"], texts["cells.spice"], texts["run.sp"],
                              study_data(data, bench, run, process), run)
    void = [line for line in post if "run void" in line]
    figures = dict(deck)
    for line in post:
        name, equals, word = line.partition(" = ")
        if equals and re.fullmatch(values.NUMBER, word.strip()):
            figures[name.strip()] = float(word)
    lines = [f"# {run}: {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}"]
    lines += [f"{run}.{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"# {line}" for line in post if " = " not in line or "run void" in line]
    missed = rows_missed(bench, figures)
    if void:
        verdict = "void"
    elif missed:
        verdict = "misses " + ", ".join(f"{row} ({text})" for row, text in missed)
    else:
        verdict = "holds"
    lines.append(f"# {run}: {verdict}; pred_err_pct is against the {process} prediction (27 C, 3.3 V, nominal "
                 f"passives)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge signoff sim runs of one bench at the study's corners.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("spec", help="the spec folder of a signoff sim run (OUT/spec)")
    parser.add_argument("--predict", default=str(predict.PREDICTION_FILE), help="prediction file")
    args = parser.parse_args(argv)
    folders = sorted(path for path in (Path(args.spec) / args.bench).glob("*") if path.is_dir())
    if not folders:
        print(f"judge: no run folders under {Path(args.spec) / args.bench}", file=sys.stderr)
        return 1
    data = predict.read(args.predict)
    failed = 0
    for folder in folders:
        try:
            print("\n".join(judge_run(args.bench, folder, data)))
        except (StudyError, ota_gain.PostError, values.ParseError, predict.PredictionError,
                benches.DeckError) as error:
            print(f"# {run_name(folder.name)}: can't be judged: {error}")
            print(f"{run_name(folder.name)}.judged = failed")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
