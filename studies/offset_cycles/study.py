import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

from klamdacsizer import benches, kit, mc, offset, predict, spice
from klamdacsizer.sim import runner, values

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CORNERS = ("tt", "sf")
SEEDS = (1, 20)
PERIODS = 3
READ_AFTER_LAT_NS = 5.0
DECKS = ("bench", "cycled")
CLOCKS = ("vp1e", "vp1eb", "vp1", "vp1b", "vlat")


class StudyError(ValueError):
    """A deck that can't be cycled, or a run whose offsets can't be read."""


def bench_read_s(conditions):
    """The time at which the bench reads each decision: 5 ns after lat has fallen."""
    c = conditions
    return (c["start_ns"] + c["p1e_lead_ns"]) * 1e-9 + (c["lat_end_ns"] + c["edge_ns"] + READ_AFTER_LAT_NS) * 1e-9


def cycled_read_s(timing, conditions, periods):
    c = conditions
    start = ((periods - 1) * timing["period_us"] + timing["phi1_us"]) * 1e-6
    return start + (c["lat_end_ns"] + c["edge_ns"] + READ_AFTER_LAT_NS) * 1e-9


def clock_block(timing):
    period, phi1 = timing["period_us"], timing["phi1_us"]
    return "\n".join([
        "* clocks",
        "* The stage's clocks from the rise of p1, every period. The operating point holds p1 and p1e high, so the",
        "* first sample phase starts from charged input capacitors and each later one from the previous cycle.",
        f".param period={period:.12g}u phi1={phi1:.12g}u",
        "vp1e p1e 0 pulse({vdd} 0 {phi1 - p1e_lead} {edge} {edge} {period - phi1 + p1e_lead - 2*edge} {period})",
        "vp1eb p1eb 0 pulse(0 {vdd} {phi1 - p1e_lead} {edge} {edge} {period - phi1 + p1e_lead - 2*edge} {period})",
        "vp1 p1 0 pulse({vdd} 0 {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})",
        "vp1b p1b 0 pulse(0 {vdd} {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})",
        "vlat lat 0 pulse(0 {vdd} {phi1 + lat_delay} {edge} {edge} {lat_end - lat_delay - edge} {period})",
    ])


def _timing(data):
    table = data.get("timing")
    if not isinstance(table, dict):
        raise StudyError("the prediction file has no [timing] table")
    found = {}
    for name in ("period_us", "phi1_us", "edge_ns", "p1e_lead_ns", "lat_delay_ns", "lat_end_ns"):
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StudyError(f"[timing] {name} = {value!r} is not a positive number")
        found[name] = float(value)
    return found


def cycled(text, data, periods=PERIODS, earlier_mv=None):
    """The bench deck text with the stage's clocks repeated over periods, each decision read in the last period;
    the circuit, models, seed and bisection stay the bench's. With earlier_mv, each comparator's input in the
    earlier periods is the bisection's plus earlier_mv."""
    if int(periods) != periods or periods < 1:
        raise StudyError(f"periods must be a whole number of at least 1, not {periods!r}")
    if earlier_mv is not None and (periods < 2 or not math.isfinite(earlier_mv)):
        raise StudyError(f"an earlier input of {earlier_mv!r} mV needs a finite value and two periods at least")
    conditions = predict.conditions(data, offset.BENCH)
    timing = _timing(data)
    for name in ("edge_ns", "p1e_lead_ns", "lat_delay_ns", "lat_end_ns"):
        if conditions[name] != timing[name]:
            raise StudyError(f"[offset.conditions] {name} = {conditions[name]:g} is not [timing]'s {timing[name]:g}")

    # clock sources
    blocks = re.findall(r"(?m)^\* clocks\n(?:.+\n)*", text)
    if len(blocks) != 1:
        raise StudyError(f"the bench deck holds {len(blocks)} clock blocks, not one")
    names = [line.split()[0].lower() for _, line in spice.logical_lines(blocks[0]) if not line.startswith(".")]
    if sorted(names) != sorted(CLOCKS):
        raise StudyError(f"the bench deck's clock block holds {', '.join(names) or 'nothing'}, not "
                         f"{', '.join(CLOCKS)}")
    text = text.replace(blocks[0], clock_block(timing) + "\n")

    # transient and reads
    read, later = bench_read_s(conditions), cycled_read_s(timing, conditions, periods)
    transients = re.findall(r"(?m)^(\s*tran \S+ )(\S+)$", text)
    if len(transients) != 1 or not math.isclose(benches.spice_number(transients[0][1]), read + 2e-9, rel_tol=1e-9):
        raise StudyError(f"the bench deck's transients {transients!r} are not one that stops 2 ns after "
                         f"{read:.6g} s")
    text = re.sub(r"(?m)^(\s*tran \S+ )\S+$", lambda m: f"{m[1]}{later + 2e-9:.12g}", text)
    reads = re.findall(r"(?m)^\s*meas tran \S+ find v\(\S+\) at=(\S+)$", text)
    if len(reads) != len(offset.THRESHOLDS) * data[offset.BENCH]["copies"] or any(
            not math.isclose(benches.spice_number(at), read, rel_tol=1e-9) for at in reads):
        raise StudyError(f"the bench deck reads its decisions at {reads!r}, not once a comparator at {read:.6g} s")
    text = re.sub(r"(?m)^(\s*meas tran \S+ find v\(\S+\) at=)\S+$", lambda m: f"{m[1]}{later:.12g}", text)
    return text if earlier_mv is None else _earlier(text, timing, periods, earlier_mv)


def _earlier(text, timing, periods, earlier_mv):
    """A source in series with each input that adds half of earlier_mv, in opposite phase on the two sides, until
    the last period's p1 rises."""
    last = (periods - 1) * timing["period_us"] * 1e-6
    edge = timing["edge_ns"] * 1e-9
    for k in offset.THRESHOLDS:
        for side, sign in (("p", 1), ("n", -1)):
            name = f"vin{side}{k}"
            source = f"{name} {name} 0 {{vcm}}\n"
            if text.count(source) != 1:
                raise StudyError(f"the bench deck holds {text.count(source)} input sources {name}, not one")
            half = sign * earlier_mv * 1e-3 / 2
            text = text.replace(source, f"{name} {name}_trial 0 {{vcm}}\n"
                                        f"vearlier{side}{k} {name} {name}_trial pwl(0 {half:.12g} {last:.12g} "
                                        f"{half:.12g} {last + edge:.12g} 0)\n")
    return text


def raw_offsets(log, window_mv, steps, source):
    """{k: raw offset in mV} of one run; an offset in the outermost cell of the window is an error."""
    if errors := runner.error_lines(log):
        raise StudyError(f"{source}: ngspice reported {len(errors)} error line(s), first: {errors[0][:200]!r}")
    try:
        found = values.read(log, ["bisection_steps"] + [f"raw_k{k}_mv" for k in offset.THRESHOLDS], source)
    except values.ParseError as error:
        raise StudyError(str(error)) from None
    if found["bisection_steps"] != steps:
        raise StudyError(f"{source}: bisection_steps = {found['bisection_steps']:g}, not {steps}")
    cell = 2 * window_mv / 2 ** steps
    for k in offset.THRESHOLDS:
        if abs(found[f"raw_k{k}_mv"]) > window_mv - cell:
            raise StudyError(f"{source}: raw_k{k}_mv = {found[f'raw_k{k}_mv']:+.4f} mV is at the edge of the "
                             f"+-{window_mv:g} mV window")
    return {k: found[f"raw_k{k}_mv"] for k in offset.THRESHOLDS}


def differences(pairs):
    """Mean, sample sigma and the largest by magnitude (with its sign) of cycled - bench over (bench, cycled)
    pairs."""
    if len(pairs) < 2:
        raise StudyError(f"{len(pairs)} sample(s): a sigma needs two at least")
    found = [later - first for first, later in pairs]
    mean = sum(found) / len(found)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in found) / (len(found) - 1))
    return mean, sigma, max(found, key=abs)


def _write(path, text):
    """Write text unless the file holds it already; True when the file changed."""
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


def variant_name(periods, earlier_mv=None):
    return f"periods{periods}" + ("" if earlier_mv is None else f"_earlier{earlier_mv:+g}mv")


def prepare(folder, data, cell_text, corner, seed, periods, earlier_mv=None):
    """The run folders of both decks of a corner and seed, the bench's shared by every variant; a folder whose deck
    or cell changed loses its log."""
    bench = mc.deck(data, corner, seed, 1)
    folders = []
    for name, text in zip((DECKS[0], variant_name(periods, earlier_mv)),
                          (bench, cycled(bench, data, periods, earlier_mv))):
        where = Path(folder) / name / corner / f"seed{seed:04d}"
        changed = _write(where / "deck.sp", text)
        if _write(where / f"{offset.CELL}.spice", cell_text) or changed:
            (where / mc.LOG).unlink(missing_ok=True)
        _write(where / ".spiceinit", mc.SPICEINIT)
        folders.append(where)
    return folders


def run(where):
    """The folder's log, after running its deck unless it has one."""
    log = where / mc.LOG
    if not log.is_file():
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
        (where / "run.part").write_bytes(done.stdout)
        if done.returncode != 0:
            raise StudyError(f"{where}: ngspice exited with {done.returncode}; see {where / 'run.part'}")
        (where / "run.part").rename(log)
    return log.read_text()


def finished_log(folder, variant, corner, seed):
    """The log of a finished run of another variant, which is read and never run here."""
    path = Path(folder) / variant / corner / f"seed{seed:04d}" / mc.LOG
    try:
        return path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: no finished run to compare with: {error.strerror or error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Offsets of the offset bench beside those of the same samples cycled at the stage's timing.")
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=kit.CORNERS)
    parser.add_argument("--seeds", nargs=2, type=int, default=list(SEEDS), metavar=("FIRST", "LAST"))
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--earlier-mv", type=float, help="the earlier periods' input beside the bisection's")
    parser.add_argument("--against", default=DECKS[0],
                        help="the finished variant, such as periods2, to compare with in place of the bench")
    parser.add_argument("--processes", type=int, default=1)
    parser.add_argument("--predict", default=str(ROOT / "views" / "mdac.predict.toml"))
    parser.add_argument("--cell", default=str(ROOT / "cells" / f"{offset.CELL}.spice"))
    args = parser.parse_args(argv)
    first, last = args.seeds
    if first < 1 or last <= first:
        parser.error("the seeds run from FIRST >= 1 to LAST > FIRST")
    if args.processes < 1:
        parser.error("one process at least")

    data = predict.read(args.predict)
    window = predict.conditions(data, offset.BENCH)["window_mv"]
    steps = data[offset.BENCH]["bisection_steps"]
    cell_text = Path(args.cell).read_text()
    jobs = [(corner, seed) for seed in range(first, last + 1) for corner in args.corners]
    folders = {job: prepare(args.folder, data, cell_text, *job, args.periods, args.earlier_mv) for job in jobs}

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.processes) as pool:
        results = {(job, name): pool.submit(run, where)
                   for job in jobs for name, where in zip(DECKS, folders[job])}
        results = {key: future.result() for key, future in results.items()}

    if args.against != DECKS[0]:
        for job in jobs:
            results[job, DECKS[0]] = finished_log(args.folder, args.against, *job)
    offsets = {key: raw_offsets(log, window, steps, f"{key[0][0]} seed {key[0][1]} {key[1]}")
               for key, log in results.items()}
    names = {DECKS[0]: DECKS[0] if args.against == DECKS[0] else "reference", DECKS[1]: "cycled"}
    print(f"periods = {args.periods}")
    print(f"against = {args.against}")
    if args.earlier_mv is not None:
        print(f"earlier_mv = {args.earlier_mv:g}")
    print(f"samples = {last - first + 1}")
    for corner in args.corners:
        worsts = []
        for k in offset.THRESHOLDS:
            pairs = [(offsets[(corner, seed), "bench"][k], offsets[(corner, seed), "cycled"][k])
                     for seed in range(first, last + 1)]
            mean, sigma, worst = differences(pairs)
            worsts.append(worst)
            print(f"{corner}_k{k}_difference_mean_mv = {mean:.3f}")
            print(f"{corner}_k{k}_difference_sd_mv = {sigma:.3f}")
            print(f"{corner}_k{k}_difference_worst_mv = {worst:.3f}")
            for index, name in enumerate(DECKS):
                spread = mc.spread([pair[index] for pair in pairs])
                print(f"{corner}_k{k}_{names[name]}_mean_mv = {spread.mean:.3f}")
                print(f"{corner}_k{k}_{names[name]}_sigma_mv = {spread.sigma:.3f}")
        print(f"{corner}_difference_worst_mv = {max(worsts, key=abs):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
