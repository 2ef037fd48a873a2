import argparse
import concurrent.futures
import dataclasses
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from klamdacsizer import kit
from klamdacsizer.gmid.lookup import OutOfTable, TableError
from klamdacsizer.sim import runner, values

K_BOLTZMANN = 1.380649e-23
FORMAT = 1
SIGNS = {"nfet": 1, "pfet": -1}
TEMPLATE = "noise.sp.j2"
GENERATOR = "klamdacsizer.gmid.noise (noise.sp.j2, ngspice .noise of one saturated device)"
ARRAYS = ("id_w", "gm_id", "vdsat", "gamma", "flicker", "ef")
# The spectrum stops at 10 MHz: above it the model's internal resistances turn the white part up in weak inversion.
# A point counts as saturated when VDS - VDSAT is at least this. A device in triode is left out: the kit's
# nfet_g5v0d10v5 reads negative thermal noise there.
SATURATION_MARGIN_V = 0.05
# Points below this current density are left out: at a few pA the spectrum turns up again toward 10 MHz.
CURRENT_FLOOR_A_PER_UM = 1e-8
# The fitted white-plus-power-law spectrum must meet every point of the run within this.
FIT_TOLERANCE = 0.05
EXPONENTS = np.round(np.arange(0.70, 1.3001, 0.005), 3)


@dataclasses.dataclass(frozen=True)
class Grid:
    """What one characterization covers: L and |VDS| and |VGS| grids, one finger width, a decade frequency list."""

    lengths: tuple = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
    vds: tuple = (0.3, 0.5, 1.0, 1.65, 2.5)
    vgs_start: float = 0.5
    vgs_stop: float = 2.5
    vgs_step: float = 0.05
    width: float = 2.0
    fstart_decade: int = 0
    fstop_decade: int = 7
    temp: float = kit.TEMP_C

    def __post_init__(self):
        for name in ("lengths", "vds"):
            seq = tuple(float(x) for x in getattr(self, name))
            if not seq or any(b <= a for a, b in zip(seq, seq[1:])):
                raise ValueError(f"noise grid {name} must be increasing and not empty: {seq}")
            object.__setattr__(self, name, seq)
        if self.width < kit.W_MIN_UM - 1e-9:
            raise ValueError(f"noise grid width {self.width:g} um is below the kit's {kit.W_MIN_UM:g} um")
        if self.vgs_step <= 0 or self.vgs_stop <= self.vgs_start:
            raise ValueError("noise grid VGS must rise from vgs_start to vgs_stop by a positive step")
        if self.fstop_decade - self.fstart_decade < 5:
            raise ValueError("the noise grid needs at least six decades of frequency for the fit")

    @property
    def vgs(self):
        steps = int(round((self.vgs_stop - self.vgs_start) / self.vgs_step))
        return tuple(round(self.vgs_start + k * self.vgs_step, 6) for k in range(steps + 1))

    @property
    def frequencies(self):
        return tuple(10.0 ** k for k in range(self.fstart_decade, self.fstop_decade + 1))


def render(device, corner, grid=Grid()):
    if device not in kit.MODELS:
        raise ValueError(f"unknown device {device!r}; one of {', '.join(kit.MODELS)}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(TEMPLATE).render(
        model=kit.MODELS[device], corner=corner, library=kit.library_line(corner), temp=f"{grid.temp:g}",
        width=f"{grid.width:g}", lengths=[f"{l:g}" for l in grid.lengths], vdss=grid.vds, vgss=grid.vgs,
        sign=SIGNS[device], fstart=f"{grid.frequencies[0]:g}", fstop=f"{grid.frequencies[-1]:g}",
        points=len(grid.frequencies))


def fit(frequencies, spectrum):
    """(white, flicker at 1 Hz, exponent, largest relative miss) of S(f) = white + flicker / f^ef: least squares in
    the relative error over the points, for each exponent of EXPONENTS, the best taken."""
    f, s = np.asarray(frequencies, float), np.asarray(spectrum, float)
    if np.any(s <= 0):
        return math.nan, math.nan, math.nan, math.inf
    # columns over S, so that each point weighs by its relative error
    basis = np.stack([np.ones_like(f)[None, :].repeat(len(EXPONENTS), 0), f[None, :] ** -EXPONENTS[:, None]], -1)
    basis = basis / s[None, :, None]
    best = (math.nan, math.nan, math.nan, math.inf)
    for k, ef in enumerate(EXPONENTS):
        (white, flicker), *_ = np.linalg.lstsq(basis[k], np.ones_like(f), rcond=None)
        miss = float(np.max(np.abs((white + flicker * f ** -ef) / s - 1)))
        if miss < best[3]:
            best = (float(white), float(flicker), float(ef), miss)
    return best


def parse(log, device, grid=Grid(), source="the noise run"):
    """{array: [L, VDS, VGS]} of one run's log; points not in saturation hold NaN."""
    kelvin = grid.temp + 273.15
    shape = (len(grid.lengths), len(grid.vds), len(grid.vgs))
    out = {name: np.full(shape, np.nan) for name in ARRAYS}
    seen = np.zeros(shape, bool)
    points = len(grid.frequencies)
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "noise_point":
            continue
        if len(words) != 7 + points:
            raise TableError(f"{source}: a point line has {len(words)} words, expected {7 + points}: {line[:120]!r}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{source}: a point line holds a word that is not a number: {line[:120]!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise TableError(f"{source}: a point line holds a value that is not finite: {line[:120]!r}")
        l, vds, vgs, gm, current, vdsat = numbers[:6]
        spectrum = numbers[6:]
        try:
            index = (grid.lengths.index(l), grid.vds.index(vds), grid.vgs.index(round(abs(vgs), 6)))
        except ValueError:
            raise TableError(f"{source}: a point off the grid: L {l:g}, VDS {vds:g}, VGS {vgs:g}") from None
        if seen[index]:
            raise TableError(f"{source}: the point L {l:g}, VDS {vds:g}, VGS {vgs:g} appears twice")
        seen[index] = True
        current, gm, vdsat = abs(current), abs(gm), abs(vdsat)
        if current < CURRENT_FLOOR_A_PER_UM * grid.width or gm <= 0 or abs(vds) - vdsat < SATURATION_MARGIN_V:
            continue
        white, flicker, ef, miss = fit(grid.frequencies, spectrum)
        if not white > 0 or not flicker > 0 or not miss <= FIT_TOLERANCE:
            raise TableError(f"{source}: the spectrum at L {l:g}, VDS {vds:g}, VGS {vgs:g} (saturated, VDSAT "
                             f"{vdsat:.3g} V) is no white-plus-1/f^ef spectrum: white {white:.3g} A^2/Hz, "
                             f"fit off by {miss:.3g}")
        for name, value in (("id_w", current / grid.width), ("gm_id", gm / current), ("vdsat", vdsat),
                            ("gamma", white / (4 * K_BOLTZMANN * kelvin * gm)),
                            ("flicker", flicker / gm ** 2 * grid.width * l), ("ef", ef)):
            out[name][index] = value
    if not seen.all():
        raise TableError(f"{source}: {int((~seen).sum())} of {seen.size} points missing")
    logged = values.read(log, ["noise_rows"], source=f"{source} (log)")["noise_rows"]
    if logged != seen.size:
        raise TableError(f"{source}: the log counts {logged:g} points, the grid needs {seen.size}")
    return out


def table_arrays(device, corner, grid, data):
    return {"format": np.array(FORMAT), "generator": np.array(GENERATOR), "device": np.array(device),
            "model": np.array(kit.MODELS[device]), "corner": np.array(corner), "temp_c": np.array(grid.temp),
            "width": np.array(grid.width), "lengths": np.array(grid.lengths), "vds": np.array(grid.vds),
            "vgs": np.array(grid.vgs), **{name: data[name] for name in ARRAYS}}


def path(folder, device, corner):
    return Path(folder) / f"noise_{device}_{corner}.npz"


def build(out, devices=tuple(kit.MODELS), corners=kit.CORNERS, grid=Grid(), jobs=2, runs=None):
    """Runs the characterization, `jobs` ngspice processes at a time, and writes the tables; nothing is written
    unless every run and parse passes."""
    if int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    runs = Path(runs) if runs is not None else Path(out) / "runs"
    pairs = [(device, corner) for corner in corners for device in devices]
    tables, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(jobs)) as pool:
        futures = {pool.submit(runner.run, render(*pair, grid), runs / f"noise_{pair[0]}_{pair[1]}"): pair
                   for pair in pairs}
        for future in concurrent.futures.as_completed(futures):
            pair = futures[future]
            try:
                data = parse(future.result(), pair[0], grid, source=str(runs / f"noise_{pair[0]}_{pair[1]}"))
                tables[pair] = table_arrays(*pair, grid, data)
            except (runner.RunError, TableError, values.ParseError) as error:
                failures[pair] = error
    if failures:
        first = failures[next(pair for pair in pairs if pair in failures)]
        more = f" ({len(failures) - 1} more run(s) failed)" if len(failures) > 1 else ""
        raise type(first)(f"{first}{more}") from first
    Path(out).mkdir(parents=True, exist_ok=True)
    written = {}
    for pair in pairs:
        np.savez(path(out, *pair), **tables[pair])
        written[pair] = path(out, *pair)
    return written


def load(folder, device, corner):
    where = path(folder, device, corner)
    if not where.is_file():
        raise TableError(f"{where}: no such noise table (build it with `python -m klamdacsizer.gmid.noise`)")
    try:
        with np.load(where, allow_pickle=False) as npz:
            arrays = {key: npz[key] for key in npz.files}
    except Exception as error:  # a garbled npz raises any of several types
        raise TableError(f"{where}: not a readable noise table ({type(error).__name__}: {error})") from error
    return NoiseTable(arrays, source=str(where), device=device, corner=corner)


class NoiseTable:
    """Thermal factor S_id / (4 k T gm) and input-referred flicker S_vg f^ef W L (V^2 um^2) of one device type at
    one corner, over L, |VDS| and gm/ID, from saturated points only."""

    def __init__(self, arrays, source="a noise table", device=None, corner=None):
        self.source = source
        need = ("format", "device", "corner", "temp_c", "width", "lengths", "vds", "vgs") + ARRAYS
        if missing := [key for key in need if key not in arrays]:
            raise TableError(f"{source}: no {', '.join(missing)}")
        if int(arrays["format"]) != FORMAT:
            raise TableError(f"{source}: format {int(arrays['format'])}, this reader reads {FORMAT}")
        self.device, self.corner = str(arrays["device"]), str(arrays["corner"])
        if device is not None and self.device != device or corner is not None and self.corner != corner:
            raise TableError(f"{source}: holds {self.device} at {self.corner}, not {device} at {corner}")
        self.temp_c, self.width = float(arrays["temp_c"]), float(arrays["width"])
        self.lengths = tuple(float(x) for x in arrays["lengths"])
        self.vds = tuple(float(x) for x in arrays["vds"])
        shape = (len(self.lengths), len(self.vds), len(arrays["vgs"]))
        self.data = {}
        for name in ARRAYS:
            array = np.asarray(arrays[name], float)
            if array.shape != shape:
                raise TableError(f"{source}: {name} has shape {array.shape}, the grids make {shape}")
            self.data[name] = array
        valid = np.isfinite(self.data["gamma"])
        for name in ARRAYS:
            if np.any(np.isfinite(self.data[name]) != valid):
                raise TableError(f"{source}: {name} is not defined at the same points as the thermal factor")
            if np.any(self.data[name][valid] <= 0):
                raise TableError(f"{source}: {name} is not positive everywhere it is defined")
        if not valid.any():
            raise TableError(f"{source}: no saturated point")

    def __repr__(self):
        return f"NoiseTable({self.device} {self.corner}, L {self.lengths} um, from {self.source})"

    def _at_vds(self, k, j, gm_id, l, vds):
        ratio = self.data["gm_id"][k, j]
        keep = np.isfinite(ratio)
        ratio = ratio[keep]
        # past the peak of gm/ID, where it falls with VGS
        start = int(np.argmax(ratio))
        ratio = ratio[start:]
        if len(ratio) < 2 or not ratio[-1] <= gm_id <= ratio[0]:
            span = f"{ratio[-1]:.3g} to {ratio[0]:.3g}" if len(ratio) else "none"
            raise OutOfTable(f"{self.source}: gm/ID = {gm_id:g} 1/V at L = {l:g} um, |VDS| = {self.vds[j]:g} V is "
                             f"outside the saturated points' {span} 1/V (asked at |VDS| = {vds:g} V)")
        order = np.argsort(ratio)
        return {name: float(np.interp(gm_id, ratio[order], self.data[name][k, j][keep][start:][order]))
                for name in ("gamma", "flicker", "ef", "vdsat", "id_w")}

    def at(self, gm_id, l, vds):
        """{gamma, flicker, ef, vdsat, id_w} at a gm/ID (1/V), L (um, one of the table's) and |VDS| (V), linear in
        VDS between the grid's points; outside the grid is an error."""
        try:
            k = next(index for index, length in enumerate(self.lengths) if abs(length - l) <= 1e-6)
        except StopIteration:
            raise OutOfTable(f"{self.source}: L = {l:g} um is not one of the noise table's lengths "
                             f"{', '.join(f'{x:g}' for x in self.lengths)} um") from None
        if not self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9:
            raise OutOfTable(f"{self.source}: |VDS| = {vds:g} V is outside the noise table's {self.vds[0]:g} to "
                             f"{self.vds[-1]:g} V")
        j = min(int(np.searchsorted(self.vds, vds, side="right")) - 1, len(self.vds) - 2)
        j = max(j, 0)
        t = 0.0 if len(self.vds) == 1 else min(max((vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j]), 0.0), 1.0)
        if t == 0.0 or len(self.vds) == 1:
            return self._at_vds(k, j, gm_id, l, vds)
        # A device near the edge of saturation may lie between a VDS row whose saturated points don't reach its
        # gm/ID and one whose do: it takes the row that does, as the noise moves little with VDS in saturation.
        rows = []
        for row in (j, j + 1):
            try:
                rows.append(self._at_vds(k, row, gm_id, l, vds))
            except OutOfTable as error:
                rows.append(error)
        low, high = rows
        if isinstance(low, OutOfTable) and isinstance(high, OutOfTable):
            raise high
        if isinstance(low, OutOfTable):
            return high
        if isinstance(high, OutOfTable):
            return low
        return {name: (1 - t) * low[name] + t * high[name] for name in low}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.gmid.noise",
                                     description="Builds the noise tables, by default of every device and corner.")
    parser.add_argument("--out", required=True, help="folder for noise_{device}_{corner}.npz")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--runs", help="folder for the run folders (default OUT/runs)")
    parser.add_argument("--devices", nargs="+", default=list(kit.MODELS), choices=list(kit.MODELS))
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    grid = Grid()
    parser.add_argument("--lengths", nargs="+", type=float, default=list(grid.lengths), help="L values, um")
    parser.add_argument("--vds", nargs="+", type=float, default=list(grid.vds), help="|VDS| values, V")
    parser.add_argument("--vgs-step", type=float, default=grid.vgs_step, help="|VGS| step, V")
    parser.add_argument("--width", type=float, default=grid.width, help="finger width, um")
    parser.add_argument("--temp", type=float, default=grid.temp, help="temperature of the sweeps, C")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        grid = Grid(lengths=tuple(args.lengths), vds=tuple(args.vds), vgs_step=args.vgs_step, width=args.width,
                    temp=args.temp)
        written = build(args.out, args.devices, args.corners, grid, args.jobs, args.runs)
    except (runner.RunError, TableError, values.ParseError, ValueError) as error:
        print(f"gmid.noise: {error}", file=sys.stderr)
        return 1
    for where in written.values():
        print(f"gmid.noise: wrote {where}")
    print(f"gmid.noise: {len(written)} tables, {len(grid.lengths)} L x {len(grid.vds)} VDS x {len(grid.vgs)} VGS "
          f"each, in {time.monotonic() - start:.1f} s with {args.jobs} processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
