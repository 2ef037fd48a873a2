import argparse
import copy
import re
import sys
from pathlib import Path

from klamdacsizer import benches, predict
from klamdacsizer.post import current, loopgain, noise, ota_gain, runner, settling
from klamdacsizer.sim import values

POSTS = {"loopgain": loopgain, "current": current, "ota_gain": ota_gain, "settling": settling, "noise": noise}

# the prediction table of each bench, where its name differs
TABLES = {"noise": noise.BENCH}

# files of a run folder, in the order of the post script's judge arguments
RUN_FILES = {"settling": settling.RUN_FILES}

# conversions of the settling bench at +-Vref, in cal mode
CAL_CONVERSIONS = ("cal_up", "cal_down")

# figures the deck itself prints, read from run.log beside the post's
DECK_FIGURES = {
    "loopgain": ("dc_gain_db", "crossover_hz", "pm_deg", "vocm_v"),
    "current": current.SOURCES + ("total_ua", "vocm_op_v", "startup_error_mv"),
    "ota_gain": ("dc_gain_db", "ugf_hz", "pm_deg", "vocm_v", "current_ua"),
    "settling": tuple(f"{name}_{figure}" for name in ("cal_up", "cal_down", "up", "down")
                      for figure in ("residue_v", "settled_v", "vocm_v", "error_pct_fs")),
    "noise": ("phi1_uvrms", "phi2_uvrms", "vocm_v", "hand_rc_uvrms"),
}

# figures the deck prints as failed in a void run, so read only when the post found none void
VALID_FIGURES = {"settling": ("error_pct_fs",)}

# binding rows of signoff/mdac.limits.toml that these benches print: (figure, least, greatest)
ROWS = {
    "current": {"stage_current": ("total_ua", None, 25.0)},
    "ota_gain": {"ota_dc_gain": ("dc_gain_db", 66.0, None)},
    "loopgain": {},
    "settling": {"residue_settling": ("error_pct_fs", None, 0.05)},
    "noise": {"input_noise": ("input_uvrms", None, 120.0)},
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
    name = TABLES.get(bench, bench)
    table = changed.get(name)
    if not isinstance(table, dict) or not isinstance(table.get(process), dict):
        raise StudyError(f"the prediction file has no [{name}.{process}] table")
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


def cal_residues(figures, data):
    """{name: value} of how far each +-Vref residue falls short of its ideal value, in mV, at the end of the amplify
    phase and settled, and the high output there: voutp at +Vref, voutn at -Vref."""
    table = data.get(settling.BENCH, {})
    names, ideals = table.get("conversions"), table.get("residue_v")
    found = {}
    for name in CAL_CONVERSIONS:
        if not isinstance(names, list) or not isinstance(ideals, list) or name not in names \
                or len(ideals) != len(names):
            raise StudyError(f"the prediction file [{settling.BENCH}] names no residue_v of {name}")
        ideal = ideals[names.index(name)]
        if isinstance(ideal, bool) or not isinstance(ideal, (int, float)) or ideal == 0:
            raise StudyError(f"the prediction file [{settling.BENCH}]: residue_v of {name} is {ideal!r}")
        sign = 1.0 if ideal > 0 else -1.0
        residue, settled = figures[f"{name}_residue_v"], figures[f"{name}_settled_v"]
        found[f"{name}_short_mv"] = (abs(ideal) - sign * residue) * 1e3
        found[f"{name}_settled_short_mv"] = (abs(ideal) - sign * settled) * 1e3
        found[f"{name}_{'voutp' if sign > 0 else 'voutn'}_v"] = figures[f"{name}_vocm_v"] + abs(residue) / 2
    return found


def crossing(points, limit):
    """The abscissa at which a figure first rises through limit, by linear interpolation between the neighbouring
    points of (abscissa, value) taken in rising abscissa; None unless two neighbouring points bracket it. The
    abscissas must be distinct."""
    ordered = sorted(points)
    if len({x for x, _ in ordered}) != len(ordered):
        raise StudyError("two runs at one temperature")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 >= limit:
            return None
        if y1 >= limit:
            return x0 + (x1 - x0) * (limit - y0) / (y1 - y0)
    return None


def run_name(folder):
    """signoff's folder name as a figure's prefix: tt_temp_-40.0 is tt_temp_m40, tt_vdd_3.0 is tt_vdd_3p0."""
    match = re.fullmatch(r"(\w+?)_(temp|vdd)_(-?\d+(?:\.\d+)?)", folder)
    if not match:
        return folder
    value = float(match[3])
    text = f"{value:g}" if match[2] == "temp" else f"{value:.1f}"
    return f"{match[1]}_{match[2]}_{text.replace('-', 'm').replace('.', 'p')}"


def folder_order(folder):
    """Sort key of a run folder: its name, with a trailing temperature or supply taken as a number."""
    match = re.fullmatch(r"(.*)_(-?\d+(?:\.\d+)?)", folder.name)
    return (match[1], float(match[2])) if match else (folder.name, 0.0)


def judge_run(bench, folder, data):
    """The lines printed for one run folder."""
    run = run_name(folder.name)
    files = RUN_FILES.get(bench, runner.RUN_FILES)
    texts = {}
    for name in files:
        try:
            texts[name] = (folder / name).read_text()
        except OSError as error:
            raise StudyError(f"{folder / name}: can't be read: {error.strerror or error}") from None
    process, vdd, temp, res, cap = conditions_of(texts["run.sp"], f"{run}/run.sp")
    ran_at = effective_vdd(texts["run.sp"], f"{run}/run.sp")
    if abs(ran_at - vdd) > 1e-9:
        raise StudyError(f"{run}/run.sp: the deck's last .param vdd is {ran_at:g} V, the header's {vdd:g} V")
    deck = values.read(texts["run.log"], list(DECK_FIGURES[bench]), f"{run}/run.log")
    post = POSTS[bench].judge(*(texts[name] for name in files), study_data(data, bench, run, process), run)
    void = [line for line in post if "run void" in line]
    if not void and VALID_FIGURES.get(bench):
        deck |= values.read(texts["run.log"], list(VALID_FIGURES[bench]), f"{run}/run.log")
    if bench == "settling":
        deck |= cal_residues(deck, data)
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
    return lines, temp, figures


def print_crossings(bench, judged, failed):
    """Prints the temperature at which each binding row's figure rises through its greatest value over the judged
    runs; returns the count of those that can't be given."""
    missing = 0
    for row, (figure, least, greatest) in ROWS[bench].items():
        name = f"{bench}.{row}_reached_at_c"
        points = [(temp, figures[figure]) for temp, figures in judged.values() if figure in figures]
        if greatest is None:
            reason = "the row has no greatest value"
        elif failed or len(points) != len(judged):
            reason = f"{figure} is not measured at every run"
        elif len(points) < 2:
            reason = "fewer than two runs"
        else:
            try:
                found = crossing(points, greatest)
            except StudyError as error:
                found, reason = None, str(error)
            else:
                reason = f"no two neighbouring runs bracket {figure} = {greatest:g}"
            if found is not None:
                print(f"{name} = {found:.4g}")
                continue
        print(f"# {row}: no temperature can be given: {reason}")
        print(f"{name} = failed")
        missing += 1
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge signoff sim runs of one bench at the study's corners.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("spec", help="the spec folder of a signoff sim run (OUT/spec)")
    parser.add_argument("--predict", default=str(predict.PREDICTION_FILE), help="prediction file")
    parser.add_argument("--crossing", action="store_true",
                        help="also print the temperature at which each binding row's figure reaches its limit")
    args = parser.parse_args(argv)
    folders = sorted((path for path in (Path(args.spec) / args.bench).glob("*") if path.is_dir()), key=folder_order)
    if not folders:
        print(f"judge: no run folders under {Path(args.spec) / args.bench}", file=sys.stderr)
        return 1
    data = predict.read(args.predict)
    failed = 0
    judged = {}
    for folder in folders:
        try:
            lines, temp, figures = judge_run(args.bench, folder, data)
        except (StudyError, runner.PostError, values.ParseError, predict.PredictionError,
                benches.DeckError) as error:
            print(f"# {run_name(folder.name)}: can't be judged: {error}")
            print(f"{run_name(folder.name)}.judged = failed")
            failed += 1
            continue
        print("\n".join(lines))
        judged[folder.name] = (temp, figures)
    if args.crossing:
        failed += print_crossings(args.bench, judged, failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
