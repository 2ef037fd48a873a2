"""`python -m klamdacsizer.verify` runs each predicted bench on the schematic at every corner through `signoff sim`
and writes the predictions page: figure, corner, predicted, measured, error and run."""
import argparse
import dataclasses
import statistics
import subprocess
import tomllib
import sys
import textwrap
from pathlib import Path

from . import predict
from .sim import values

LIMIT_PCT = 20.0
RUN_LOGS = ("run.log", "post.log")
PENDING = Path("signoff") / "pending"
PENDING_PREFIX = "klamdacsizer:predict:schematic:"


class VerifyError(RuntimeError):
    """A bench that did not run, or a figure that can't be read."""


@dataclasses.dataclass(frozen=True)
class Comparison:
    bench: str
    figure: str
    unit: str
    corner: str
    predicted: float
    measured: float
    error_pct: float
    samples: int = 1

    @property
    def key(self):
        return f"{PENDING_PREFIX}{self.bench}:{self.figure}"

    @property
    def missed(self):
        return self.error_pct > LIMIT_PCT


def benches(data):
    """Benches of the prediction file with compared figures, in the file's order."""
    return [name for name, table in data.items() if isinstance(table, dict) and isinstance(table.get("compared"), dict)]


def signoff_bench(data, table):
    """The signoff bench of a prediction table: the name of its first deck ([noise_bench] runs benches/noise.sp)."""
    return Path(predict.decks(data, table)[0]).stem


def run_folder(out, bench, corner):
    return Path(out) / bench / "spec" / bench / corner


def measured(folder, names):
    """{name: value} of each compared figure from the run's own logs: the deck's and then the post script's."""
    texts = []
    for name in RUN_LOGS:
        path = folder / name
        if path.exists():
            texts.append(path.read_text(errors="replace"))
    if not texts:
        raise VerifyError(f"{folder}: no run.log or post.log; the run did not happen")
    try:
        return values.read("\n".join(texts), list(names), str(folder))
    except values.ParseError as error:
        raise VerifyError(str(error)) from None


def compare(data, bench, corner, found, samples=1):
    kinds = predict.compared(data, bench)
    wanted = predict.figures(data, bench, corner, list(kinds))
    errors = predict.figure_errors(found, wanted, kinds)
    return [Comparison(bench, name, unit, corner, wanted[name], found[name], errors[name], samples)
            for name, unit in kinds.items()]


def simulate(config, bench, corners, command, out, jobs, samples=0):
    """`signoff sim` of one bench at its corners on the schematic. It exits 1 when a row misses on the schematic,
    so the exit code decides nothing here: signoff empties the folder first, and a run that did not happen leaves
    no figure to read."""
    line = [*command, "sim", str(config), bench, "--schematic", "--corner", ",".join(corners), "-j", str(jobs),
            "--out", str(Path(out) / bench)]
    if samples:
        line += ["--samples", str(samples)]
    done = subprocess.run(line, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, check=False)
    if done.returncode not in (0, 1):
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise VerifyError(f"{' '.join(line)} exited {done.returncode}:\n{tail}")


def samples_of(limits, bench):
    """The most samples that a row of the specification asks of the bench's figures; 0 for none."""
    counts = [row.get("samples", 0) for row in limits.get("spec", [])
              if str(row.get("figure", "")).startswith(f"{bench}.")]
    return max(counts, default=0)


def sample_folders(out, bench, corner, samples):
    return [Path(out) / bench / "spec" / bench / f"{corner}_sample_{index}" for index in range(1, samples + 1)]


def sampled(folders, names):
    """{name: sigma over the samples} of each figure, with the sample sigma (n - 1), as signoff's rows take it."""
    if len(folders) < 2:
        raise VerifyError("a sigma needs two samples or more")
    found = [measured(folder, names) for folder in folders]
    return {name: statistics.stdev(one[name] for one in found) for name in names}


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def pending_problems(comparisons, pending_text):
    """A miss without its pending row, or a pending row of this page whose figure now meets the limit."""
    keys = {key for key in pending_keys(pending_text) if key.startswith(PENDING_PREFIX) and not key.endswith("*")}
    missed = {c.key for c in comparisons if c.missed}
    checked = {c.key for c in comparisons}
    problems = [f"{key}: missed on the schematic but not on signoff/pending" for key in sorted(missed - keys)]
    problems += [f"{key}: on signoff/pending but met at every corner" for key in sorted((keys & checked) - missed)]
    return problems


def _number(value):
    return f"{value:.5g}"


def page(comparisons, command, commit):
    lines = [f".. generated by {command} at commit {commit}; do not edit", "",
             "Predictions on the schematic", "============================", "",
             f"Each predicted figure of the prediction file is compared with ngspice on the schematic at every corner "
             f"by ``signoff sim signoff/mdac.toml BENCH --schematic --corner CORNER``, at commit {commit}. The error "
             f"is abs(measured - predicted) / abs(predicted) in linear units, and a figure misses above "
             f"{LIMIT_PCT:g} %. Where a bench runs several mismatch samples, the measured figure is the sample sigma "
             f"of the samples' values. Each miss stands on signoff/pending as {PENDING_PREFIX}BENCH:FIGURE.", ""]
    lines[5] = textwrap.fill(lines[5], 115)
    header = ("Bench", "Figure", "Unit", "Corner", "Samples", "Predicted", "Measured", "Error (%)", "Met")
    rows = [(c.bench, c.figure, c.unit, c.corner, str(c.samples), _number(c.predicted), _number(c.measured),
             f"{c.error_pct:.2f}", "no" if c.missed else "yes") for c in comparisons]
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    misses = [c for c in comparisons if c.missed]
    if misses:
        lines += ["Misses", "------", ""]
        lines += [f"- {c.bench} {c.figure} at {c.corner}: {_number(c.measured)} {c.unit} against "
                  f"{_number(c.predicted)} {c.unit} predicted ({c.error_pct:.1f} %)." for c in misses]
    else:
        lines += ["Every figure is within the limit at every corner."]
    return "\n".join(lines) + "\n"


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                          text=True, check=False)
    name = done.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], stdout=subprocess.PIPE,
                           stderr=subprocess.DEVNULL, text=True, check=False).stdout.strip()
    return f"{name} with changes" if dirty else name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.verify", description=__doc__)
    parser.add_argument("--config", default="signoff/mdac.toml")
    parser.add_argument("--predict", default=str(predict.PREDICTION_FILE))
    parser.add_argument("--limits", default="signoff/mdac.limits.toml", help="rows that ask for samples")
    parser.add_argument("--bench", action="append", help="one bench (repeat); default every predicted one")
    parser.add_argument("--corner", action="append", help="one corner (repeat); default each predicted corner")
    parser.add_argument("--out", default="doc/predictions.rst")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--no-run", action="store_true", help="read the last runs' logs without simulating")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--runs", default="build/signoff/verify", help="folder of the runs, one a bench")
    parser.add_argument("--jobs", type=int, default=5, help="cores for signoff sim")
    args = parser.parse_args(argv)
    try:
        data = predict.read(args.predict)
        names = args.bench or benches(data)
        comparisons = []
        limits = tomllib.loads(Path(args.limits).read_text())
        for table in names:
            bench = signoff_bench(data, table)
            corners = args.corner or predict.corners(data, table)
            samples = samples_of(limits, bench)
            if not args.no_run:
                simulate(args.config, bench, corners, [args.signoff], args.runs, args.jobs, samples)
            for corner in corners:
                kinds = predict.compared(data, table)
                if samples:
                    found = sampled(sample_folders(args.runs, bench, corner, samples), kinds)
                else:
                    found = measured(run_folder(args.runs, bench, corner), kinds)
                comparisons += compare(data, table, corner, found, max(samples, 1))
        pending_text = Path(args.pending).read_text()
    except (VerifyError, predict.PredictionError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"verify: error: {error}", file=sys.stderr)
        return 1
    command = "make verify (python -m klamdacsizer.verify)"
    Path(args.out).write_text(page(comparisons, command, commit_name()))
    for c in comparisons:
        print(f"{c.bench}_{c.figure}_{c.corner}_error_pct = {c.error_pct:.4g}")
    problems = pending_problems(comparisons, pending_text)
    for problem in problems:
        print(f"verify: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
