"""Build the gm/ID tables: one ngspice sweep a device and corner, parsed into {device}_{corner}.npz.

The sweep (sweep.sp.j2) holds one instance per length, all of one finger width, on the same nodes, and runs a DC
sweep of VGS for each (VSB, VDS). The table is per um of width: id, gm, gds, gmbs, cgg are divided by w.
The pfet is stored in magnitudes (|VGS|, |VDS|, VSB = body above source); ngspice reports its id, vth, vdsat positive.
A failed run, or a table that is short, garbled or off the grid, is an error; no table is written then.
"""

import dataclasses
import math
import re
from pathlib import Path

import jinja2
import numpy as np

from klamdacsizer import kit
from klamdacsizer.sim import runner, values

MODELS = kit.MODELS
SIGNS = {"nfet": 1, "pfet": -1}
CORNERS = kit.CORNERS
# BSIM4 operating-point values recorded for each instance, in this order.
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")
BIASES = ("v(g)", "v(d)", "v(b)")
TABLE_NAME = "sweep.dat"
TEMPLATE = "sweep.sp.j2"
FORMAT = 1
GENERATOR = "klamdacsizer.gmid (sweep.sp.j2, ngspice DC sweeps of BSIM4 op values)"


class TableError(ValueError):
    """A sweep table that is short, garbled, off its grid, or holds a value that cannot be right."""


@dataclasses.dataclass(frozen=True)
class Grid:
    """What one sweep covers. Lengths, widths in um; voltages in V (magnitudes); temperature in degrees C."""

    lengths: tuple = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
    vgs_stop: float = 3.3
    vgs_step: float = 0.01
    vds: tuple = (0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.25, 1.65, 2.0, 2.5, 3.3)
    vsb: tuple = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5)
    w_um: float = 2.0
    nf: int = 1
    temp: float = 27.0

    def __post_init__(self):
        for name in ("lengths", "vds", "vsb"):
            seq = tuple(float(x) for x in getattr(self, name))
            if not seq or any(b <= a for a, b in zip(seq, seq[1:])):
                raise ValueError(f"grid {name} must be increasing and not empty: {seq}")
            object.__setattr__(self, name, seq)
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
    def n_rows(self):
        return self.n_vgs * len(self.vds) * len(self.vsb)


def columns(device, grid):
    """The vectors the sweep writes, in order (without wrdata's scale column)."""
    model = MODELS[device]
    names = list(BIASES)
    for index in range(1, len(grid.lengths) + 1):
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
        device=device, model=MODELS[device], corner=corner, library=kit.library_line(corner), sign=SIGNS[device], temp=f"{grid.temp:g}",
        w_um=f"{grid.w_um:g}", nf=grid.nf, lengths=[f"{l:g}" for l in grid.lengths], vgs_stop=grid.vgs_stop,
        vgs_step=grid.vgs_step, n_vgs=grid.n_vgs, vdss=grid.vds, vsbs=grid.vsb, quantities=QUANTITIES,
        out=TABLE_NAME, columns=columns(device, grid))


_FLOAT = re.compile(rf"^{values.NUMBER}$")


def parse(text, log, device, grid=Grid(), source="the sweep table"):
    """The sweep table text (and the run's log) as {quantity: array[L, VSB, VDS, VGS]} in magnitudes, per um.

    Checks: one header per block, exactly the expected columns; grid.n_vgs rows a block; every field a finite
    number; the bias columns on the grid; the log's gmid_rows equal to the rows read.
    """
    sign = SIGNS[device]
    names = columns(device, grid)
    header = ["v-sweep"] + names
    n_cols = len(header)
    blocks, rows = [], None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            if fields != header:
                raise TableError(f"{source}, line {number}: the header does not name the expected columns")
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise TableError(f"{source}, line {number}: data before the first header")
        if len(fields) != n_cols:
            raise TableError(f"{source}, line {number}: {len(fields)} fields, expected {n_cols}")
        if not all(_FLOAT.match(field) for field in fields):
            raise TableError(f"{source}, line {number}: a field is not a number: {line.strip()[:100]!r}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(x) for x in row):
            raise TableError(f"{source}, line {number}: a field is not finite")
        rows.append(row)
    expected_blocks = len(grid.vds) * len(grid.vsb)
    if len(blocks) != expected_blocks:
        raise TableError(f"{source}: {len(blocks)} blocks, expected {expected_blocks} (VDS x VSB)")
    if short := [i for i, block in enumerate(blocks) if len(block) != grid.n_vgs]:
        raise TableError(f"{source}: block {short[0] + 1} has {len(blocks[short[0]])} rows, expected {grid.n_vgs}")
    logged = values.read(log, ["gmid_rows"], source=f"{source} (log)")["gmid_rows"]
    n_read = sum(len(block) for block in blocks)
    if logged != n_read or n_read != grid.n_rows:
        raise TableError(f"{source}: {n_read} rows read, the log counts {logged:g}, the grid needs {grid.n_rows}")

    data = np.array(blocks)  # [block, VGS, column]
    data = data.reshape(len(grid.vsb), len(grid.vds), grid.n_vgs, n_cols)
    vg, vd, vb = (sign * data[..., 1], sign * data[..., 2], -sign * data[..., 3])
    checks = (("VGS", vg, grid.vgs[None, None, :]), ("VDS", vd, np.array(grid.vds)[None, :, None]),
              ("VSB", vb, np.array(grid.vsb)[:, None, None]))
    for name, got, want in checks:
        if np.max(np.abs(got - want)) > 1e-6:
            raise TableError(f"{source}: the {name} column is off the grid by {np.max(np.abs(got - want)):.3g} V")

    out = {}
    per_l = data[..., 4:].reshape(len(grid.vsb), len(grid.vds), grid.n_vgs, len(grid.lengths), len(QUANTITIES))
    per_l = np.moveaxis(per_l, 3, 0)  # [L, VSB, VDS, VGS, quantity]
    for k, q in enumerate(QUANTITIES):
        out[q] = per_l[..., k]
    # ngspice reports the BSIM4 id, vth and vdsat of both types as positive magnitudes (the pfet's too); a value
    # of the other sign is an error, not a value to fold.
    for q in ("id", "gm", "gds", "cgg", "vth", "vdsat"):
        if not np.all(out[q] > 0):
            raise TableError(f"{source}: {q} is not positive everywhere; the table cannot be right")
    for q in ("id", "gm", "gds", "gmbs", "cgg"):
        out[q] = out[q] / grid.w_um
    return out


def table_arrays(device, corner, grid, data):
    """The arrays that go into {device}_{corner}.npz."""
    return {
        "format": np.array(FORMAT), "generator": np.array(GENERATOR), "device": np.array(device),
        "model": np.array(MODELS[device]), "corner": np.array(corner), "temp_c": np.array(grid.temp),
        "w_um": np.array(grid.w_um), "nf": np.array(grid.nf), "lengths": np.array(grid.lengths),
        "vgs": grid.vgs, "vds": np.array(grid.vds), "vsb": np.array(grid.vsb),
        "id_w": data["id"], "gm_w": data["gm"], "gds_w": data["gds"], "gmbs_w": data["gmbs"],
        "cgg_w": data["cgg"], "vth": data["vth"], "vdsat": data["vdsat"],
    }


def build(out, devices=tuple(MODELS), corners=CORNERS, grid=Grid(), jobs=2, runs=None):
    """Run the sweeps (one ngspice process a device and corner, `jobs` at a time) and write the npz tables.

    Returns {(device, corner): path}. Nothing is written unless every run and every table parse passes.
    """
    out = Path(out)
    runs = Path(runs) if runs is not None else out / "runs"
    pairs = [(device, corner) for corner in corners for device in devices]
    folders = {pair: runs / f"{pair[0]}_{pair[1]}" for pair in pairs}
    logs = runner.run_many([(render(*pair, grid), folders[pair], (TABLE_NAME,)) for pair in pairs], jobs)
    tables = {}
    for pair, log in zip(pairs, logs):
        path = folders[pair] / TABLE_NAME
        tables[pair] = parse(path.read_text(), log, pair[0], grid, source=str(path))
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for (device, corner), data in tables.items():
        path = out / f"{device}_{corner}.npz"
        np.savez_compressed(path, **table_arrays(device, corner, grid, data))
        written[(device, corner)] = path
    # The raw sweeps (about 28 MB each) are in the tables now; the run folders keep their decks and logs.
    for folder in folders.values():
        (folder / TABLE_NAME).unlink()
    return written
