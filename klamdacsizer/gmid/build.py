import concurrent.futures
import dataclasses
from pathlib import Path

import jinja2
import numpy as np

from klamdacsizer import kit
from klamdacsizer.sim import runner, values

MODELS = kit.MODELS
SIGNS = {"nfet": 1, "pfet": -1}
CORNERS = kit.CORNERS
# BSIM4 op values, in deck order
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg")
BIASES = ("v(g)", "v(d)", "v(b)")
TABLE_NAME = "sweep.raw"
TEMPLATE = "sweep.sp.j2"
FORMAT = 2
# Finger widths swept, um. The kit's models are binned in w with edges at 0.75, 1 and 3 um, and at the slow and fast
# corners a model steps by up to 24 % across an edge, so 0.74 and 0.75, 0.99 and 1.0 keep each look-up in one bin.
# At 3 um the step is at most 1.8 %, below the error elsewhere. The others sit where the bins curve most in 1/w.
WIDTHS = (0.42, 0.48, 0.6, 0.74, 0.75, 0.78, 0.85, 0.99, 1.0, 1.4, 2.0, 3.0, 4.0)
GENERATOR = "klamdacsizer.gmid (sweep.sp.j2, ngspice DC sweeps of BSIM4 op values)"


class TableError(ValueError):
    """A sweep table that is short, garbled, off its grid, or holds a value that cannot be right."""


@dataclasses.dataclass(frozen=True)
class Grid:
    """What one sweep covers. Lengths, widths in um; voltages in V (magnitudes); temperature in degrees C."""

    widths: tuple = WIDTHS
    lengths: tuple = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
    vgs_stop: float = 3.3
    vgs_step: float = 0.01
    vds: tuple = (0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.25, 1.65, 2.0, 2.5, 3.3)
    vsb: tuple = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5)
    nf: int = 1
    temp: float = kit.TEMP_C

    def __post_init__(self):
        for name in ("widths", "lengths", "vds", "vsb"):
            seq = tuple(float(x) for x in getattr(self, name))
            if not seq or any(b <= a for a, b in zip(seq, seq[1:])):
                raise ValueError(f"grid {name} must be increasing and not empty: {seq}")
            object.__setattr__(self, name, seq)
        if self.widths[0] < kit.W_MIN_UM - 1e-9:
            raise ValueError(f"grid widths start below the kit's narrowest finger, {kit.W_MIN_UM:g} um: {self.widths}")
        if self.vgs_step <= 0 or self.vgs_stop <= 0:
            raise ValueError("grid vgs_step and vgs_stop must be positive")
        steps = self.vgs_stop / self.vgs_step
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"vgs_stop {self.vgs_stop} V is not a whole number of {self.vgs_step} V steps")

    @property
    def vgs(self):
        return np.round(np.arange(self.n_vgs) * self.vgs_step, 9)

    @property
    def n_vgs(self):
        return int(round(self.vgs_stop / self.vgs_step)) + 1

    @property
    def instances(self):
        """(w, l) of each instance in the deck, x1 first: every length at the first width, then the next width."""
        return [(w, l) for w in self.widths for l in self.lengths]

    @property
    def n_rows(self):
        return self.n_vgs * len(self.vds) * len(self.vsb)


def columns(device, grid):
    """The vectors the sweep writes, in order, after the rawfile's scale (v-sweep)."""
    model = MODELS[device]
    names = list(BIASES)
    for index in range(1, len(grid.instances) + 1):
        names += [f"@m.x{index}.m{model}[{q}]" for q in QUANTITIES]
    return names


def render(device, corner, grid=Grid()):
    """The sweep deck text for one device type at one corner."""
    if device not in MODELS:
        raise ValueError(f"unknown device {device!r}; one of {', '.join(MODELS)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(TEMPLATE).render(
        device=device, model=MODELS[device], corner=corner, library=kit.library_line(corner), sign=SIGNS[device],
        temp=f"{grid.temp:g}", nf=grid.nf, instances=[(f"{w:g}", f"{l:g}") for w, l in grid.instances],
        vgs_stop=grid.vgs_stop, vgs_step=grid.vgs_step, n_vgs=grid.n_vgs, vdss=grid.vds, vsbs=grid.vsb,
        quantities=QUANTITIES, out=TABLE_NAME, columns=columns(device, grid))


def _plot(data, offset, names, source, number):
    """The plot that starts at offset in a binary rawfile: (array [point, variable], offset of the next plot)."""
    end = data.find(b"Binary:\n", offset)
    if end < 0:
        raise TableError(f"{source}, plot {number}: no binary section")
    header = data[offset:end].decode("latin-1").splitlines()
    fields = {}
    for line in header:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise TableError(f"{source}, plot {number}: flags {fields.get('Flags')!r}, expected real")
    try:
        n_variables, n_points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{source}, plot {number}: the header gives no count of variables and points") from None
    listed = [line.split("\t") for line in header[header.index("Variables:") + 1:]] if "Variables:" in header else []
    # ngspice wraps a vector it types as a voltage or current in v() or i() when it writes the name.
    written = [row[2] if len(row) > 2 else "" for row in listed]
    if n_variables != len(names) or len(written) != len(names) or not all(
            got in (want, f"v({want})", f"i({want})") for got, want in zip(written, names)):
        raise TableError(f"{source}, plot {number}: the variables are not the expected columns")
    start = end + len(b"Binary:\n")
    stop = start + 8 * n_variables * n_points
    if stop > len(data):
        raise TableError(f"{source}, plot {number}: {len(data) - start} bytes of values, expected {stop - start}")
    numbers = np.frombuffer(data, dtype="<f8", count=n_variables * n_points, offset=start)
    if not np.all(np.isfinite(numbers)):
        raise TableError(f"{source}, plot {number}: a value is not finite")
    return numbers.reshape(n_points, n_variables), stop


def parse(data, log, device, grid=Grid(), source="the sweep table"):
    """The sweep's rawfile bytes (and the run's log) as {quantity: array[W, L, VSB, VDS, VGS]}, magnitudes per um."""
    sign = SIGNS[device]
    names = ["v-sweep"] + columns(device, grid)
    n_cols = len(names)
    blocks, offset = [], 0
    while offset < len(data):
        block, offset = _plot(data, offset, names, source, len(blocks) + 1)
        blocks.append(block)
    expected_blocks = len(grid.vds) * len(grid.vsb)
    if len(blocks) != expected_blocks:
        raise TableError(f"{source}: {len(blocks)} plots, expected {expected_blocks} (VDS x VSB)")
    if short := [i for i, block in enumerate(blocks) if len(block) != grid.n_vgs]:
        raise TableError(f"{source}: plot {short[0] + 1} has {len(blocks[short[0]])} points, expected {grid.n_vgs}")
    logged = values.read(log, ["gmid_rows"], source=f"{source} (log)")["gmid_rows"]
    n_read = sum(len(block) for block in blocks)
    if logged != n_read or n_read != grid.n_rows:
        raise TableError(f"{source}: {n_read} points read, the log counts {logged:g}, the grid needs {grid.n_rows}")

    # biases in magnitudes, VSB with the body below the nfet's source and above the pfet's
    data = np.array(blocks).reshape(len(grid.vsb), len(grid.vds), grid.n_vgs, n_cols)
    vg, vd, vb = (sign * data[..., 1], sign * data[..., 2], -sign * data[..., 3])
    checks = (("VGS", vg, grid.vgs[None, None, :]), ("VDS", vd, np.array(grid.vds)[None, :, None]),
              ("VSB", vb, np.array(grid.vsb)[:, None, None]))
    for name, got, want in checks:
        if np.max(np.abs(got - want)) > 1e-6:
            raise TableError(f"{source}: the {name} column is off the grid by {np.max(np.abs(got - want)):.3g} V")

    shape = (len(grid.vsb), len(grid.vds), grid.n_vgs, len(grid.widths), len(grid.lengths), len(QUANTITIES))
    per_instance = np.moveaxis(data[..., 4:].reshape(shape), (3, 4), (0, 1))  # [W, L, VSB, VDS, VGS, quantity]
    out = {q: np.ascontiguousarray(per_instance[..., k]) for k, q in enumerate(QUANTITIES)}
    # ngspice reports the BSIM4 id, vth and vdsat of the pfet as positive magnitudes too, so a value of the other
    # sign is an error, not a value to fold.
    for q in ("id", "gm", "gds", "cgg", "vth", "vdsat"):
        if not np.all(out[q] > 0):
            raise TableError(f"{source}: {q} is not positive everywhere; the table cannot be right")
    widths = np.array(grid.widths)[:, None, None, None, None]
    for q in PER_WIDTH:
        out[q] = out[q] / widths
    return out


def table_arrays(device, corner, grid, data):
    """The arrays that go into {device}_{corner}.npz. The values are stored in single precision: 7 digits are
    far finer than any interpolation here, and they halve the memory of a look-up that loads every corner."""
    return {
        "format": np.array(FORMAT), "generator": np.array(GENERATOR), "device": np.array(device),
        "model": np.array(MODELS[device]), "corner": np.array(corner), "temp_c": np.array(grid.temp),
        "nf": np.array(grid.nf), "widths": np.array(grid.widths), "lengths": np.array(grid.lengths),
        "vgs": grid.vgs, "vds": np.array(grid.vds), "vsb": np.array(grid.vsb),
        **{f"{q}_w" if q in PER_WIDTH else q: data[q].astype(np.float32) for q in QUANTITIES},
    }


def build(out, devices=tuple(MODELS), corners=CORNERS, grid=Grid(), jobs=2, runs=None, keep_sweeps=False):
    """Runs the sweeps, `jobs` ngspice processes at a time, and writes the npz tables; returns {(device, corner):
    path}. Nothing is written unless every run and every parse passes."""
    if int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    out = Path(out)
    runs = Path(runs) if runs is not None else out / "runs"
    pairs = [(device, corner) for corner in corners for device in devices]
    folders = {pair: runs / f"{pair[0]}_{pair[1]}" for pair in pairs}
    decks = {pair: render(*pair, grid) for pair in pairs}
    tables, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(jobs)) as pool:
        futures = {pool.submit(runner.run, decks[pair], folders[pair], (TABLE_NAME,)): pair for pair in pairs}
        for future in concurrent.futures.as_completed(futures):
            pair = futures[future]
            path = folders[pair] / TABLE_NAME
            try:
                log = future.result()
                data = parse(path.read_bytes(), log, pair[0], grid, source=str(path))
                tables[pair] = table_arrays(*pair, grid, data)
            except (runner.RunError, TableError, values.ParseError) as error:
                failures[pair] = error
                continue
            # The rawfile, about 13 MB a width, is in the table now. The run folder keeps its deck and log.
            if not keep_sweeps:
                path.unlink()
    if failures:
        first = failures[next(pair for pair in pairs if pair in failures)]
        more = f" ({len(failures) - 1} more sweep(s) failed)" if len(failures) > 1 else ""
        raise type(first)(f"{first}{more}") from first
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for pair in pairs:
        path = out / f"{pair[0]}_{pair[1]}.npz"
        np.savez(path, **tables[pair])
        written[pair] = path
    return written
