"""`python -m klamdacsizer.verify` runs each predicted bench on the schematic at every corner through `signoff sim`
and writes the predictions page: figure, corner, predicted, measured, error and run. With --spec of another
specification it runs the benches on that specification's views and judges them against its own fields."""
import argparse
import dataclasses
import json
import math
import shlex
import statistics
import subprocess
import tomllib
import sys
import textwrap
from pathlib import Path, PurePosixPath

from . import kit, predict
from . import spec as spec_module
from . import views as views_module
from .sim import values

LIMIT_PCT = 20.0
RUN_LOGS = ("run.log", "post.log")
PENDING = Path("signoff") / "pending"
PENDING_PREFIX = "klamdacsizer:predict:schematic:"

# figure of a signoff bench, the specification field that bounds it, and the sense of the bound
BOUNDS = {
    "settling.error_pct_fs": ("accuracy.settling_error_pct_fs", "max", "%FS"),
    "noise.input_uvrms": ("noise.budget_uvrms", "max", "uV"),
    "current.total_ua": ("supply.current_budget_ua", "max", "uA"),
    "ota_gain.dc_gain_db": ("accuracy.ota_gain_min_db", "min", "dB"),
}
VARIANT_CONFIG = Path("signoff") / "mdac.toml"
VARIANT_RUNS = Path("signoff") / "verify"
VARIANT_PAGE = "verify.rst"
VIEW_FOLDERS = ("cells", "benches", "views")
PATH_KEYS = ("layout", "schematic", "extracted", "lef", "verilog")
POST_PREFIX = "python3 -m klamdacsizer.post."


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


@dataclasses.dataclass(frozen=True)
class Bound:
    """A measured figure against the specification field that bounds it."""
    bench: str
    figure: str
    unit: str
    corner: str
    field: str
    sense: str
    limit: float
    measured: float

    @property
    def missed(self):
        return self.measured > self.limit if self.sense == "max" else self.measured < self.limit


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


# variant judgement

def bound_figures(bench):
    """Names of the bench's figures that a specification field bounds."""
    return [key.partition(".")[2] for key in BOUNDS if key.partition(".")[0] == bench]


def bounds(spec, bench, corner, found, shown_as=None):
    """The bound figures of a signoff bench at a corner; shown_as is the bench's prediction table."""
    rows = []
    for key, (field, sense, unit) in BOUNDS.items():
        owner, _, figure = key.partition(".")
        if owner != bench:
            continue
        if figure not in found:
            raise VerifyError(f"{bench} at {corner}: no value for {figure}, which {field} bounds")
        rows.append(Bound(shown_as or bench, figure, unit, corner, field, sense, spec[field], found[figure]))
    return rows


def worst(rows):
    """{field: row} of the row farthest past or nearest to its field's bound, the first of equal ones."""
    picked = {}
    for row in rows:
        held = picked.get(row.field)
        if held is None:
            picked[row.field] = row
        elif row.sense == "max" and row.measured > held.measured:
            picked[row.field] = row
        elif row.sense == "min" and row.measured < held.measured:
            picked[row.field] = row
    return picked


def check_views(data, spec, source, where):
    """The prediction file must record the specification as it is now, or the views are of another file or older."""
    recorded = data.get("spec")
    if not isinstance(recorded, dict):
        raise VerifyError(f"{where}: no [spec] table, so the specification of these views is unknown")
    if recorded.get("file") != source:
        raise VerifyError(f"{where}: the views are of {recorded.get('file')!r}, not of {source} "
                          f"(SPEC={source} make views)")
    for name, value in spec.values.items():
        section, _, key = name.partition(".")
        table = recorded.get(section)
        held = table.get(key) if isinstance(table, dict) else None
        if held != value:
            raise VerifyError(f"{where}: [spec.{section}] {key} = {held!r} but {source} has {value!r}; the views "
                              f"are older than the file (SPEC={source} make views)")


def variant_path(path, folder, where):
    """Where the views of a variant under folder hold the file that the project's configuration names as path."""
    if not isinstance(path, str) or not path:
        raise VerifyError(f"{where}: {path!r} is not a path")
    name = PurePosixPath(path)
    if name.is_absolute() or ".." in name.parts:
        raise VerifyError(f"{where}: {path} is not a path inside the project")
    if name.parts[0] == views_module.BUILD.name and len(name.parts) > 1:
        return (Path(folder) / PurePosixPath(*name.parts[1:])).as_posix()
    if name.parts[0] in VIEW_FOLDERS:
        return (Path(folder) / "views" / name).as_posix()
    raise VerifyError(f"{where}: {path} is neither a view nor under build/, so the variant has no copy of it")


def _paths(table, folder, where):
    mapped = dict(table)
    for key in PATH_KEYS:
        if key in mapped and mapped[key] != "":
            mapped[key] = variant_path(mapped[key], folder, f"{where} {key}")
    return mapped


def _variant_bench(bench, folder, predict_file, where):
    mapped = dict(bench)
    if "command" in mapped:
        raise VerifyError(f"{where}: a command bench can't be pointed at the variant's views")
    if "deck" not in mapped:
        raise VerifyError(f"{where}: no deck")
    mapped["deck"] = variant_path(mapped["deck"], folder, f"{where} deck")
    if "post" in mapped:
        post = mapped["post"]
        if not isinstance(post, str) or not post.startswith(POST_PREFIX) or "--predict" in post:
            raise VerifyError(f"{where}: post = {post!r} is not a klamdacsizer post script that reads the "
                              f"prediction file given to it")
        mapped["post"] = f"{post} --predict {shlex.quote(Path(predict_file).as_posix())}"
    return mapped


def sample_rows(limits, names):
    """A stretch row for each bench of names that the specification samples, so that `signoff sim --samples`
    draws its samples without a bound of the default's."""
    rows = []
    for bench in names:
        count = samples_of(limits, bench)
        if not count:
            continue
        first = next(row for row in limits["spec"] if str(row.get("figure", "")).startswith(f"{bench}.")
                     and row.get("samples"))
        row = {"name": f"{bench}_samples", "figure": first["figure"], "samples": count, "stretch": True,
               "corners": list(kit.CORNERS), "reason": "mismatch samples at every corner, as the project takes them"}
        if "statistic" in first:
            row["statistic"] = first["statistic"]
        rows.append(row)
    return rows


def variant_config(project, limits, spec, folder, predict_file):
    """The configuration that runs the project's benches on the views under folder, at the variant's supply and
    temperature. It includes no locked file and holds no bound."""
    where = "the project's configuration"
    known = {"include", "library", "cell", "bench", "rebuilt", "fault", "goal"}
    if unknown := sorted(set(project) - known):
        raise VerifyError(f"{where}: can't carry {', '.join(unknown)} into the variant's configuration")
    for key in ("kind", "kit"):
        if not isinstance(limits.get(key), str):
            raise VerifyError(f"the limits file: {key} is missing")
    if not isinstance(project.get("library"), dict) or not isinstance(project.get("bench"), list):
        raise VerifyError(f"{where}: no [library] or no [[bench]]")
    corners = [{"name": corner, "process": corner, "vdd": spec["supply.vdd_v"], "temp": spec["supply.temp_c"]}
               for corner in kit.CORNERS]
    config = {"kind": limits["kind"], "kit": limits["kit"], "corner": corners,
              "library": _paths(project["library"], folder, f"{where} [library]")}
    if project.get("cell"):
        config["cell"] = [_paths(cell, folder, f"{where} [[cell]] {cell.get('name')}") for cell in project["cell"]]
    config["bench"] = [_variant_bench(bench, folder, predict_file, f"{where} [[bench]] {bench.get('name')}")
                       for bench in project["bench"]]
    if rows := sample_rows(limits, [bench["name"] for bench in project["bench"]]):
        config["spec"] = rows
    return config


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float) and math.isfinite(value):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list) and all(not isinstance(item, dict) for item in value):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise VerifyError(f"{value!r} can't be written into the variant's configuration")


def config_text(config, generator):
    """TOML text of a configuration of plain keys, tables and arrays of tables; the first line names generator."""
    lines = [f"# Generated by {generator}; do not edit.", ""]
    plain = {key: value for key, value in config.items() if not isinstance(value, (dict, list))
             or isinstance(value, list) and not any(isinstance(item, dict) for item in value)}
    lines += [f"{key} = {_toml_value(value)}" for key, value in plain.items()]
    for key, value in config.items():
        if key in plain:
            continue
        for body in [value] if isinstance(value, dict) else value:
            lines += ["", f"[{key}]" if isinstance(value, dict) else f"[[{key}]]"]
            lines += [f"{name} = {_toml_value(item)}" for name, item in body.items()]
    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != config:
        raise VerifyError("the variant's configuration does not read back as written")
    return text


def _measured(value):
    return f"{value:.6g}"


def _limit(row):
    return f"{'at most' if row.sense == 'max' else 'at least'} {_number(row.limit)}"


def _row_cells(row):
    if isinstance(row, Bound):
        return (row.bench, row.figure, row.unit, row.corner, "1", _measured(row.measured), row.field, _limit(row), "",
                "no" if row.missed else "yes")
    return (row.bench, row.figure, row.unit, row.corner, str(row.samples), _measured(row.measured),
            f"predicted {_number(row.predicted)}", f"within {LIMIT_PCT:g} %", f"{row.error_pct:.2f}",
            "no" if row.missed else "yes")


def variant_table(rows):
    header = ("Bench", "Figure", "Unit", "Corner", "Samples", "Measured", "Against", "Limit", "Error (%)", "Met")
    cells = [_row_cells(row) for row in rows]
    widths = [max(len(line[i]) for line in [header, *cells]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in cells]
    return lines + [rule]


def variant_page(rows, source, folder, command, commit):
    title = f"{source} on the schematic"
    lines = [f".. generated by {command} at commit {commit}; do not edit", "", title, "=" * len(title), ""]
    lines += textwrap.wrap(
        f"Each bench of the views under {Path(folder).as_posix()} ran on the schematic through ``signoff sim "
        f"{(Path(folder) / VARIANT_CONFIG).as_posix()} BENCH --schematic --corner CORNER`` at commit {commit}. A "
        f"figure that a field of {source} bounds misses past that field, and a predicted figure misses when "
        f"abs(measured - predicted) / abs(predicted) in linear units is above {LIMIT_PCT:g} %.", 115)
    lines += ["", *variant_table(rows), ""]
    if judged := [row for row in rows if isinstance(row, Bound)]:
        lines += ["Worst corner of each field", "--------------------------", ""]
        lines += [f"- {row.field}, {_limit(row)} {row.unit}: {_measured(row.measured)} {row.unit} at {row.corner}, "
                  f"{'missed' if row.missed else 'met'}." for row in worst(judged).values()]
        lines.append("")
    if misses := [row for row in rows if row.missed]:
        lines += ["Misses", "------", ""]
        for row in misses:
            if isinstance(row, Bound):
                lines.append(f"- {row.bench} {row.figure} at {row.corner}: {_measured(row.measured)} {row.unit} "
                             f"against {row.field}, {_limit(row)} {row.unit}.")
            else:
                lines.append(f"- {row.bench} {row.figure} at {row.corner}: {_measured(row.measured)} {row.unit} "
                             f"against {_number(row.predicted)} {row.unit} predicted ({row.error_pct:.1f} %).")
    else:
        lines.append("Every figure meets its limit at every corner.")
    return "\n".join(lines) + "\n"


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                          text=True, check=False)
    name = done.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], stdout=subprocess.PIPE,
                           stderr=subprocess.DEVNULL, text=True, check=False).stdout.strip()
    return f"{name} with changes" if dirty else name


def is_default(path):
    return Path(path).resolve() == spec_module.DEFAULT.resolve()


def run_bench(args, data, table, limits, config, runs, spec=None):
    """The comparisons of one prediction table at its corners, each corner's bounds first when spec is given."""
    bench = signoff_bench(data, table)
    corners = args.corner or predict.corners(data, table)
    samples = samples_of(limits, bench)
    kinds = predict.compared(data, table)
    bound_names = bound_figures(bench) if spec else []
    if samples and bound_names:
        raise VerifyError(f"{bench}: a bench with mismatch samples has no single figure for "
                          f"{', '.join(bound_names)} to judge")
    if not args.no_run:
        simulate(config, bench, corners, [args.signoff], runs, args.jobs, samples)
    rows = []
    for corner in corners:
        if samples:
            found = sampled(sample_folders(runs, bench, corner, samples), list(kinds))
        else:
            found = measured(run_folder(runs, bench, corner), [*kinds, *bound_names])
        if spec:
            rows += bounds(spec, bench, corner, found, table)
        rows += compare(data, table, corner, found, max(samples, 1))
    return rows


def default(args):
    data = predict.read(args.predict or predict.PREDICTION_FILE)
    limits = tomllib.loads(Path(args.limits).read_text())
    runs = args.runs or "build/signoff/verify"
    comparisons = []
    for table in args.bench or benches(data):
        comparisons += run_bench(args, data, table, limits, args.config, runs)
    pending_text = Path(args.pending).read_text()
    command = "make verify (python -m klamdacsizer.verify)"
    Path(args.out or "doc/predictions.rst").write_text(page(comparisons, command, commit_name()))
    for c in comparisons:
        print(f"{c.bench}_{c.figure}_{c.corner}_error_pct = {c.error_pct:.4g}")
    problems = pending_problems(comparisons, pending_text)
    for problem in problems:
        print(f"verify: {problem}", file=sys.stderr)
    return 1 if problems else 0


def variant(args):
    """The benches on the views of another specification, judged against its fields and its predictions. The
    project's configuration lends its benches and cells, pointed at the variant's files; nothing committed is
    read as a view or written."""
    try:
        spec = spec_module.load(args.spec)
        source = views_module.shown(args.spec)
    except (spec_module.SpecError, views_module.ViewError) as error:
        raise VerifyError(str(error)) from None
    folder = Path(args.views) if args.views else views_module.folder(args.spec)
    predict_file = Path(args.predict) if args.predict else folder / "views" / predict.PREDICTION_FILE
    data = predict.read(predict_file)
    check_views(data, spec, source, predict_file)
    limits = tomllib.loads(Path(args.limits).read_text())
    project = tomllib.loads(Path(args.config).read_text())
    config = folder / VARIANT_CONFIG
    text = config_text(variant_config(project, limits, spec, folder, predict_file),
                       f"klamdacsizer.verify (make verify) from {source} and {args.config}")
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)
    runs = Path(args.runs) if args.runs else folder / VARIANT_RUNS
    rows = []
    for table in args.bench or benches(data):
        rows += run_bench(args, data, table, limits, config, runs, spec)
    command = f"SPEC={source} make verify (python -m klamdacsizer.verify --spec {source})"
    out = Path(args.out) if args.out else folder / VARIANT_PAGE
    out.write_text(variant_page(rows, source, folder, command, commit_name()))
    print("\n".join(variant_table(rows)))
    if misses := sum(row.missed for row in rows):
        print(f"verify: {source}: {misses} of {len(rows)} figures missed; see {out}", file=sys.stderr)
        return 1
    print(f"verify: {source}: every figure met; see {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.verify", description=__doc__)
    parser.add_argument("--spec", default=str(spec_module.DEFAULT), help="specification; another than the "
                        "embedded one is judged on its own views against its own fields")
    parser.add_argument("--views", help="folder that make views wrote for --spec; default build/specs/PATH")
    parser.add_argument("--config", default="signoff/mdac.toml", help="the project's configuration")
    parser.add_argument("--predict", help="prediction file; default views/mdac.predict.toml or the variant's")
    parser.add_argument("--limits", default="signoff/mdac.limits.toml", help="rows that ask for samples")
    parser.add_argument("--bench", action="append", help="one bench (repeat); default every predicted one")
    parser.add_argument("--corner", action="append", help="one corner (repeat); default each predicted corner")
    parser.add_argument("--out", help="page; default doc/predictions.rst or the variant's verify.rst")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--no-run", action="store_true", help="read the last runs' logs without simulating")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--runs", help="folder of the runs, one a bench; default build/signoff/verify or the "
                                       "variant's signoff/verify")
    parser.add_argument("--jobs", type=int, default=5, help="cores for signoff sim")
    args = parser.parse_args(argv)
    try:
        return default(args) if is_default(args.spec) else variant(args)
    except (VerifyError, predict.PredictionError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"verify: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
