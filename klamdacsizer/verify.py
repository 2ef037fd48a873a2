"""`python -m klamdacsizer.verify` runs each predicted bench on the schematic at every corner through `signoff sim`
and writes the predictions page: figure, corner, predicted, measured, error and run. Each predicted figure that no
bench compares must stand on signoff/pending; --uncompared prints those rows. With --spec of another specification
it runs the benches on that specification's views and judges them against its own fields."""
import argparse
import dataclasses
import json
import math
import re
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
# The locked pending list lets the project's copy only narrow its rows, so the rows of figures that no bench compares
# narrow klamdacsizer:predict:schematic:* as well; no bench is named uncompared.
UNCOMPARED_PREFIX = f"{PENDING_PREFIX}uncompared:"
UNCOMPARED_REASON = "not compared by any bench:"
PENDING_KEY_WIDTH = 38
STATISTICS = {"sigma": "the sample sigma (n - 1) of {of}",
              "worst": "the larger of abs(mean + 3 s) and abs(mean - 3 s) of {of}, with s the sample sigma (n - 1)"}
FIGURE_NAME = re.compile(r"[a-z_][a-z0-9_]*")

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


def sample_sigma(values):
    return statistics.stdev(values)


def sample_worst(values):
    """The larger of abs(mean + 3 s) and abs(mean - 3 s), as signoff's 3sigma rows take mean and sigma."""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def statistics_of(data, table):
    """{figure: (statistic, printed figure)} of each compared figure of a sampled bench, from [TABLE.statistics]."""
    kinds = predict.compared(data, table)
    held = data[table].get("statistics")
    if not isinstance(held, dict):
        raise VerifyError(f"[{table}] runs mismatch samples but has no statistics table, so no compared figure "
                          f"has a statistic")
    if extra := sorted(set(held) - set(kinds)):
        raise VerifyError(f"[{table}.statistics] gives {', '.join(extra)}, which [{table}.compared] does not name")
    found = {}
    for figure in kinds:
        entry = held.get(figure)
        if not isinstance(entry, dict):
            raise VerifyError(f"[{table}.statistics] gives no statistic for {figure}, which the bench compares over "
                              f"its samples")
        if unknown := sorted(set(entry) - {"statistic", "of"}):
            raise VerifyError(f"[{table}.statistics.{figure}]: unknown key {', '.join(unknown)}")
        statistic, of = entry.get("statistic"), entry.get("of")
        if statistic not in STATISTICS:
            raise VerifyError(f"[{table}.statistics.{figure}]: statistic = {statistic!r} is not one of "
                              f"{', '.join(STATISTICS)}")
        if not isinstance(of, str) or not FIGURE_NAME.fullmatch(of):
            raise VerifyError(f"[{table}.statistics.{figure}]: of = {of!r} is not the name of a printed figure")
        found[figure] = (statistic, of)
    return found


def sampled(folders, wanted):
    """{figure: its statistic over the samples} of wanted, {figure: (statistic, printed figure)}."""
    if len(folders) < 2:
        raise VerifyError("a statistic over samples needs two samples or more")
    names = list(dict.fromkeys(of for _, of in wanted.values()))
    found = [measured(folder, names) for folder in folders]
    functions = {"sigma": sample_sigma, "worst": sample_worst}
    return {figure: functions[statistic]([one[of] for one in found]) for figure, (statistic, of) in wanted.items()}


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def pending_problems(comparisons, pending_text):
    """A miss without its pending row, or a pending row of this page whose figure now meets the limit."""
    keys = {key for key in pending_keys(pending_text) if key.startswith(PENDING_PREFIX) and not key.endswith("*")
            and not key.startswith(UNCOMPARED_PREFIX)}
    missed = {c.key for c in comparisons if c.missed}
    checked = {c.key for c in comparisons}
    problems = [f"{key}: missed on the schematic but not on signoff/pending" for key in sorted(missed - keys)]
    problems += [f"{key}: on signoff/pending but met at every corner" for key in sorted((keys & checked) - missed)]
    return problems


# predicted figures and their coverage

def tables(data, path=()):
    """(dotted name, table) of each table of the prediction file at any depth, apart from corner and bench tables."""
    for name, value in data.items():
        if isinstance(value, dict) and name not in kit.CORNERS and name not in predict.BENCH_TABLES:
            yield ".".join((*path, name)), value
            yield from tables(value, (*path, name))


def table_at(data, dotted):
    table = data
    for part in dotted.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    return table if isinstance(table, dict) else None


def corner_tables(table):
    return {corner: table[corner] for corner in kit.CORNERS if isinstance(table.get(corner), dict)}


def predicted(data):
    """{table: [figure, ...]} of each table with corner tables, a figure being a key of any of them."""
    found = {}
    for name, table in tables(data):
        if at := corner_tables(table):
            found[name] = list(dict.fromkeys(key for one in at.values() for key in one))
    return found


def sources(data, name):
    """{figure: (table, figure)} of [TABLE.sources], the predicted figure that each copy in the corner tables
    takes."""
    held = table_at(data, name).get("sources", {})
    if not isinstance(held, dict):
        raise VerifyError(f"[{name}] sources = {held!r} is not a table")
    found = {}
    for figure, source in held.items():
        origin, _, copied = source.rpartition(".") if isinstance(source, str) else ("", "", "")
        if not origin or not FIGURE_NAME.fullmatch(copied):
            raise VerifyError(f"[{name}.sources] {figure} = {source!r} is not TABLE.FIGURE")
        found[figure] = (origin, copied)
    return found


def copy_problems(data):
    """A copy that differs from its source at a corner, or a copy or source that is missing."""
    problems = []
    for name, table in tables(data):
        copies = sources(data, name)
        at = corner_tables(table)
        if copies and not at:
            problems.append(f"[{name}.sources]: [{name}] has no corner tables to hold the copies")
        for figure, (origin, copied) in copies.items():
            source = table_at(data, origin) or {}
            for corner, one in at.items():
                held = source.get(corner, {}).get(copied) if isinstance(source.get(corner), dict) else None
                if figure not in one:
                    problems.append(f"[{name}.{corner}] has no {figure}, which [{name}.sources] copies from "
                                    f"{origin}.{copied}")
                elif held is None:
                    problems.append(f"[{origin}.{corner}] has no {copied}, the source of [{name}.{corner}] {figure}")
                elif one[figure] != held:
                    problems.append(f"[{name}.{corner}] {figure} = {one[figure]!r} differs from its source "
                                    f"[{origin}.{corner}] {copied} = {held!r}")
    return problems


def compared_figures(data):
    """(table, figure) of each compared figure, and of the source of each compared copy."""
    found = set()
    for name, table in tables(data):
        kinds = table.get("compared")
        if not isinstance(kinds, dict):
            continue
        copies = sources(data, name)
        for figure in kinds:
            found.add((name, figure))
            if figure in copies:
                found.add(copies[figure])
    return found


def uncompared(data):
    """{table: [figure, ...]} of the predicted figures that no bench compares."""
    done = compared_figures(data)
    found = {name: [figure for figure in figures if (name, figure) not in done]
             for name, figures in predicted(data).items()}
    return {name: figures for name, figures in found.items() if figures}


def pending_row(key, reason):
    return f"{key:<{PENDING_KEY_WIDTH}}  {reason}"


def uncompared_rows(data):
    return [pending_row(f"{UNCOMPARED_PREFIX}{name}", f"{UNCOMPARED_REASON} {', '.join(figures)}")
            for name, figures in uncompared(data).items()]


def listed(pending_text):
    """({table: [figure, ...]} of the uncompared rows on signoff/pending, [problem, ...] of rows that can't be
    read)."""
    rows, problems = {}, []
    for line in pending_text.splitlines():
        if not line.startswith(UNCOMPARED_PREFIX):
            continue
        key, *rest = line.split(None, 1)
        name, reason = key.removeprefix(UNCOMPARED_PREFIX), "".join(rest).strip()
        names = [word.strip() for word in reason.removeprefix(UNCOMPARED_REASON).split(",")]
        if not reason.startswith(UNCOMPARED_REASON) or not all(FIGURE_NAME.fullmatch(word) for word in names):
            problems.append(f"{key}: the reason is not '{UNCOMPARED_REASON} FIGURE, FIGURE, ...'")
        elif name in rows:
            problems.append(f"{key}: on signoff/pending twice")
        else:
            rows[name] = names
    return rows, problems


def coverage_problems(data, pending_text):
    """A predicted figure neither compared nor listed, and a listed one that is compared or not predicted."""
    rows, problems = listed(pending_text)
    figures, done = predicted(data), compared_figures(data)
    for name, names in rows.items():
        key = f"{UNCOMPARED_PREFIX}{name}"
        if name not in figures:
            problems.append(f"{key}: [{name}] has no corner tables in the prediction file")
            continue
        for figure in names:
            if (name, figure) in done:
                problems.append(f"{key}: {figure} is compared")
            elif figure not in figures[name]:
                problems.append(f"{key}: {figure} is not a predicted figure of [{name}]")
    for name, names in uncompared(data).items():
        problems += [f"{name}.{figure}: neither compared nor on signoff/pending as {UNCOMPARED_PREFIX}{name} "
                     f"(python -m klamdacsizer.verify --uncompared)" for figure in names
                     if figure not in rows.get(name, ())]
    return problems


def _number(value):
    return f"{value:.5g}"


def _names(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def sample_sentences(data, comparisons):
    """What each compared figure of a sampled bench is over its samples."""
    sentences = []
    for table in dict.fromkeys(c.bench for c in comparisons if c.samples > 1):
        count = max(c.samples for c in comparisons if c.bench == table)
        parts = []
        held = statistics_of(data, table)
        for statistic, text in STATISTICS.items():
            figures = [figure for figure, (kind, _) in held.items() if kind == statistic]
            if not figures:
                continue
            printed = [held[figure][1] for figure in figures]
            of = "the samples' values" if printed == figures else f"the samples' {_names(printed)}"
            parts.append(f"{_names(figures)} {'is' if len(figures) == 1 else 'are'} {text.format(of=of)}")
        sentences.append(f"The {table} bench runs {count} mismatch samples at each corner. Its "
                         f"{', and its '.join(parts)}.")
    return sentences


def source_sentences(data):
    sentences = []
    for name, _ in tables(data):
        if copies := sources(data, name):
            held = [f"{origin}.{copied}" for origin, copied in copies.values()]
            sentences.append(f"The corner tables of [{name}] copy {_names(held)}.")
    if sentences:
        sentences.append("Each copy is checked against its source at every corner, and a compared copy counts as a "
                         "comparison of its source.")
    return sentences


def page(comparisons, command, commit, data=None):
    """The predictions page; data, the prediction file, adds what each sampled figure is, the copies and the
    figures that no bench compares."""
    opening = [f"Each figure that a bench's compared table names is compared with ngspice on the schematic at every "
               f"corner by ``signoff sim signoff/mdac.toml BENCH --schematic --corner CORNER``, at commit {commit}. "
               f"The error is abs(measured - predicted) / abs(predicted) in linear units, and a figure misses above "
               f"{LIMIT_PCT:g} %. Each miss stands on signoff/pending as {PENDING_PREFIX}BENCH:FIGURE."]
    if data is not None:
        opening += sample_sentences(data, comparisons) + source_sentences(data)
        opening.append(f"Every other predicted figure, a key of a corner table that no bench compares, is listed "
                       f"below by table and stands on signoff/pending as {UNCOMPARED_PREFIX}TABLE."
                       if uncompared(data) else "Every key of a corner table of the prediction file is compared.")
    lines = [f".. generated by {command} at commit {commit}; do not edit", "",
             "Predictions on the schematic", "============================", "",
             textwrap.fill(" ".join(opening), 115), ""]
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
    if data is not None and (left := uncompared(data)):
        lines += ["", "Figures not compared", "--------------------", ""]
        lines += [textwrap.fill(f"- {name}: {', '.join(figures)}.", 115, subsequent_indent="  ", break_on_hyphens=False)
                  for name, figures in left.items()]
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
    if not samples and "statistics" in data[table]:
        raise VerifyError(f"[{table}.statistics]: the specification asks the {bench} bench for no samples")
    wanted = statistics_of(data, table) if samples else {}
    if not args.no_run:
        simulate(config, bench, corners, [args.signoff], runs, args.jobs, samples)
    rows = []
    for corner in corners:
        if samples:
            found = sampled(sample_folders(runs, bench, corner, samples), wanted)
        else:
            found = measured(run_folder(runs, bench, corner), [*kinds, *bound_names])
        if spec:
            rows += bounds(spec, bench, corner, found, table)
        rows += compare(data, table, corner, found, max(samples, 1))
    return rows


def default(args):
    data = predict.read(args.predict or predict.PREDICTION_FILE)
    if args.uncompared:
        for row in uncompared_rows(data):
            print(row)
        return 0
    limits = tomllib.loads(Path(args.limits).read_text())
    pending_text = Path(args.pending).read_text()
    runs = args.runs or "build/signoff/verify"
    # printed before the runs, which a missing log or a failed run stops
    problems = copy_problems(data) + coverage_problems(data, pending_text)
    for problem in problems:
        print(f"verify: {problem}", file=sys.stderr)
    comparisons = []
    for table in args.bench or benches(data):
        comparisons += run_bench(args, data, table, limits, args.config, runs)
    command = "make verify (python -m klamdacsizer.verify)"
    Path(args.out or "doc/predictions.rst").write_text(page(comparisons, command, commit_name(), data))
    for c in comparisons:
        print(f"{c.bench}_{c.figure}_{c.corner}_error_pct = {c.error_pct:.4g}")
    missed = pending_problems(comparisons, pending_text)
    for problem in missed:
        print(f"verify: {problem}", file=sys.stderr)
    return 1 if problems or missed else 0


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
    problems = copy_problems(data)
    rows = []
    for table in args.bench or benches(data):
        rows += run_bench(args, data, table, limits, config, runs, spec)
    command = f"SPEC={source} make verify (python -m klamdacsizer.verify --spec {source})"
    out = Path(args.out) if args.out else folder / VARIANT_PAGE
    out.write_text(variant_page(rows, source, folder, command, commit_name()))
    print("\n".join(variant_table(rows)))
    for problem in problems:
        print(f"verify: {problem}", file=sys.stderr)
    if misses := sum(row.missed for row in rows):
        print(f"verify: {source}: {misses} of {len(rows)} figures missed; see {out}", file=sys.stderr)
        return 1
    if problems:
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
    parser.add_argument("--uncompared", action="store_true", help="print the signoff/pending rows of the predicted "
                        "figures that no bench compares, and run nothing")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--runs", help="folder of the runs, one a bench; default build/signoff/verify or the "
                                       "variant's signoff/verify")
    parser.add_argument("--jobs", type=int, default=5, help="cores for signoff sim")
    args = parser.parse_args(argv)
    try:
        if args.uncompared and not is_default(args.spec):
            raise VerifyError("--uncompared prints the rows of the project's own signoff/pending; it takes no --spec")
        return default(args) if is_default(args.spec) else variant(args)
    except (VerifyError, predict.PredictionError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"verify: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
