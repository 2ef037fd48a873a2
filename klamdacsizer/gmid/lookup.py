from pathlib import Path

import numpy as np

FORMAT = 2
PRIMARY = ("id_w", "gm_w", "gds_w", "gmbs_w", "cgg_w", "vth", "vdsat")
POSITIVE = ("id_w", "gm_w", "gds_w", "cgg_w")
KEYS = ("id_w", "gm_id", "gds_id", "gmbs_id", "cgg_w", "vgs", "vth", "vdsat", "gm_gds")
_EPS = 1e-9


class TableError(ValueError):
    """A table file that is missing, garbled, or not the table that was asked for."""


class OutOfTable(ValueError):
    """A look-up outside the table: an L not in it, a w, VDS, VSB, VGS, current or gm/ID outside its range."""


def load(folder, device, corner):
    """The Table of one device type ('nfet' or 'pfet') at one corner from folder/{device}_{corner}.npz."""
    path = Path(folder) / f"{device}_{corner}.npz"
    if not path.is_file():
        raise TableError(f"{path}: no such gm/ID table (build it with `python -m klamdacsizer.gmid`)")
    try:
        with np.load(path, allow_pickle=False) as npz:
            arrays = {key: npz[key] for key in npz.files}
    except Exception as error:  # a garbled npz raises any of several types
        raise TableError(f"{path}: not a readable gm/ID table ({type(error).__name__}: {error})") from error
    return Table(arrays, source=str(path), device=device, corner=corner)


def _bracket(grid, x, name, unit="V"):
    """(index, fraction) of x in an increasing grid, for linear interpolation; outside the grid is an error."""
    lo, hi = grid[0], grid[-1]
    if not (lo - _EPS <= x <= hi + _EPS):
        raise OutOfTable(f"{name} = {x:g} {unit} is outside the table's {lo:g} to {hi:g} {unit}")
    if len(grid) == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(grid, x, side="right") - 1, 0, len(grid) - 2))
    return i, float(np.clip((x - grid[i]) / (grid[i + 1] - grid[i]), 0.0, 1.0))


def branch_start(ratio):
    """Index of the VGS point from which gm/ID never rises again up to the largest VGS."""
    # The branch starts after the last rise. Below it lie weak inversion and, for the nfet at L >= 1.5 um (tt, VDS
    # 1 V, VSB 0 V), a rise of gm/ID toward VGS = 0 below 1 nA/um. The branch there starts at VGS 0.75 V, at 7 to
    # 45 nA/um.
    rising = np.nonzero(np.diff(ratio) > 0)[0]
    return int(rising[-1]) + 1 if len(rising) else 0


def _blend(low, high, fraction):
    if fraction == 0.0:
        return low
    if fraction == 1.0:
        return high
    return (1 - fraction) * low + fraction * high


class Table:
    """One device type at one corner. Grids: widths, lengths (um), vsb, vds, vgs (V); arrays [W, L, VSB, VDS, VGS]."""

    def __init__(self, arrays, source="a table", device=None, corner=None):
        self.source = source
        if "format" not in arrays:
            raise TableError(f"{source}: no format")
        if int(arrays["format"]) != FORMAT:
            raise TableError(f"{source}: format {int(arrays['format'])}, this reader reads {FORMAT}; rebuild the "
                             f"tables with make gmid")
        need = ("device", "corner", "nf", "temp_c", "widths", "lengths", "vgs", "vds", "vsb") + PRIMARY
        if missing := [key for key in need if key not in arrays]:
            raise TableError(f"{source}: no {', '.join(missing)}")
        self.device, self.corner = str(arrays["device"]), str(arrays["corner"])
        if device is not None and self.device != device or corner is not None and self.corner != corner:
            raise TableError(f"{source}: holds {self.device} at {self.corner}, not {device} at {corner}")
        self.nf, self.temp_c = int(arrays["nf"]), float(arrays["temp_c"])
        self.grid = {}
        for name in ("widths", "lengths", "vsb", "vds", "vgs"):
            grid = np.asarray(arrays[name], dtype=float)
            if grid.ndim != 1 or len(grid) < 1 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise TableError(f"{source}: the {name} grid is not an increasing list of numbers")
            self.grid[name] = grid
        if self.grid["widths"][0] <= 0:
            raise TableError(f"{source}: a finger width is not positive")
        if len(self.grid["vgs"]) < 2:
            raise TableError(f"{source}: the VGS grid has fewer than 2 points")
        shape = tuple(len(self.grid[name]) for name in ("widths", "lengths", "vsb", "vds", "vgs"))
        self.data = {}
        self._slabs = {}
        for key in PRIMARY:
            array = np.asarray(arrays[key])
            if array.shape != shape or array.dtype.kind != "f":
                raise TableError(f"{source}: {key} has shape {array.shape} ({array.dtype}), the grids make {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{source}: {key} holds a value that is not finite")
            self.data[key] = array
        for key in POSITIVE:
            if not np.all(self.data[key] > 0):
                raise TableError(f"{source}: {key} is not positive everywhere")
        self.widths = tuple(float(w) for w in self.grid["widths"])
        self.lengths = tuple(float(l) for l in self.grid["lengths"])
        self.vgs, self.vds, self.vsb = (tuple(float(x) for x in self.grid[n]) for n in ("vgs", "vds", "vsb"))

    def __repr__(self):
        return (f"Table({self.device} {self.corner}, w {self.widths} um, L {self.lengths} um, from {self.source})")

    def _length_index(self, l):
        for index, length in enumerate(self.lengths):
            if abs(l - length) <= 1e-6:
                return index
        raise OutOfTable(f"{self.source}: L = {l:g} um is not one of the table's lengths "
                         f"{', '.join(f'{x:g}' for x in self.lengths)} um")

    def _width(self, w):
        """(index, fraction in 1/w) of a finger width between two swept ones."""
        try:
            index, _ = _bracket(self.grid["widths"], w, "w", "um")
        except OutOfTable as error:
            raise OutOfTable(f"{self.source}: {error}") from None
        if len(self.widths) == 1:
            return 0, 0.0
        w0, w1 = self.widths[index], self.widths[index + 1]
        return index, float(np.clip((1 / w - 1 / w0) / (1 / w1 - 1 / w0), 0.0, 1.0))

    def _curves(self, l, vds, vsb, w):
        """{primary: values over the VGS grid} at (l, vds, vsb, w), between the neighbouring grid points."""
        k = self._length_index(l)
        m, tm = self._width(w)
        try:
            i, ti = _bracket(self.grid["vsb"], vsb, "VSB")
            j, tj = _bracket(self.grid["vds"], vds, "VDS")
        except OutOfTable as error:
            raise OutOfTable(f"{self.source}: {error}") from None
        i1, j1 = min(i + 1, len(self.vsb) - 1), min(j + 1, len(self.vds) - 1)
        m1 = min(m + 1, len(self.widths) - 1)
        # The positive values are interpolated in their logarithm across VSB, VDS and 1/w, the others linearly. The
        # threshold moves about linearly with VSB and with 1/w inside one of the kit's w bins, and the current
        # exponentially with it below strong inversion. Linear in VSB read the input pair's current 25 % high at its
        # bias.
        curves = {}
        for key in self.data:
            logarithm = key in POSITIVE

            def slab(width):
                a = self._slab(key, width, k, logarithm)
                return _blend(_blend(a[i, j], a[i, j1], tj), _blend(a[i1, j], a[i1, j1], tj), ti)

            value = slab(m) if tm == 0.0 else _blend(slab(m), slab(m1), tm)
            curves[key] = np.exp(value) if logarithm else value
        return curves

    def _slab(self, key, width, length, logarithm):
        """[VSB, VDS, VGS] of one key at one swept width and length, as float64 (logarithm for the positive
        ones), kept once made: the tables are stored in single precision."""
        name = (key, width, length)
        if name not in self._slabs:
            values = self.data[key][width, length].astype(float)
            self._slabs[name] = np.log(values) if logarithm else values
        return self._slabs[name]

    def _point(self, curves, index, t):
        """The operating point at fraction t of the VGS segment from grid point index to index + 1: id_w (A/um)
        and cgg_w (F/um) per um of total width, the ratios in 1/V, the voltages in V, the pfet's in magnitudes."""
        def at(values):
            if t == 0.0:
                return float(values[index])
            return float(values[index] + t * (values[index + 1] - values[index]))
        p = {key: at(values) for key, values in curves.items()}
        p["vgs"] = at(self.grid["vgs"])
        # ratios of the interpolated values
        return {
            "id_w": p["id_w"], "gm_id": p["gm_w"] / p["id_w"], "gds_id": p["gds_w"] / p["id_w"],
            "gmbs_id": p["gmbs_w"] / p["id_w"], "cgg_w": p["cgg_w"], "vgs": p["vgs"], "vth": p["vth"],
            "vdsat": p["vdsat"], "gm_gds": p["gm_w"] / p["gds_w"],
        }

    def _where(self, l, vds, vsb, w):
        return f"{self.device} {self.corner}, w = {w:g} um, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"

    def at_vgs(self, vgs, l, vds, vsb=0.0, *, w):
        """The operating point at a gate-source voltage (magnitude for the pfet), in V; w is the finger width, um."""
        curves = self._curves(l, vds, vsb, w)
        try:
            index, t = _bracket(self.grid["vgs"], vgs, "VGS")
        except OutOfTable as error:
            raise OutOfTable(f"{self.source}: {error} ({self._where(l, vds, vsb, w)})") from None
        return self._point(curves, index, t)

    def at_current(self, id_w, l, vds, vsb=0.0, *, w):
        """The operating point at a drain current density id_w, in A/um of total width; w is the finger width."""
        curves = self._curves(l, vds, vsb, w)
        current = curves["id_w"]
        if np.any(np.diff(current) <= 0):
            raise TableError(f"{self.source}: id does not rise with VGS everywhere ({self._where(l, vds, vsb, w)})")
        if not (current[0] <= id_w <= current[-1]):
            raise OutOfTable(f"{self.source}: id_w = {id_w:.4g} A/um is outside the table's {current[0]:.4g} to "
                             f"{current[-1]:.4g} A/um ({self._where(l, vds, vsb, w)})")
        index = int(np.clip(np.searchsorted(current, id_w, side="right") - 1, 0, len(current) - 2))
        t = (id_w - current[index]) / (current[index + 1] - current[index])
        return self._point(curves, index, float(np.clip(t, 0.0, 1.0)))

    def at_gmid(self, gm_id, l, vds, vsb=0.0, *, w):
        """The operating point at a gm/ID (1/V) on the branch where gm/ID falls with VGS; w is the finger width."""
        curves = self._curves(l, vds, vsb, w)
        gm, current = curves["gm_w"], curves["id_w"]
        ratio = gm / current
        top = branch_start(ratio)
        if gm_id > ratio[top]:
            raise OutOfTable(f"{self.source}: gm/ID = {gm_id:g} 1/V is above the table's largest, "
                             f"{ratio[top]:.4g} 1/V at VGS = {self.vgs[top]:g} V, on the branch where gm/ID falls "
                             f"with VGS ({self._where(l, vds, vsb, w)})")
        if gm_id < ratio[-1]:
            raise OutOfTable(f"{self.source}: gm/ID = {gm_id:g} 1/V is below the table's smallest on its branch, "
                             f"{ratio[-1]:.4g} 1/V at VGS = {self.vgs[-1]:g} V ({self._where(l, vds, vsb, w)})")
        if gm_id == ratio[top]:
            return self._point(curves, top, 0.0)
        # first segment reaching the target
        index = top + int(np.argmax(ratio[top + 1:] <= gm_id))
        g0, g1, i0, i1 = gm[index], gm[index + 1], current[index], current[index + 1]
        # gm and id are linear in t along the segment, so t solves (g0 + t dg) / (i0 + t di) = gm_id.
        denominator = (g1 - g0) - gm_id * (i1 - i0)
        t = 0.0 if denominator == 0 else (gm_id * i0 - g0) / denominator
        return self._point(curves, index, float(np.clip(t, 0.0, 1.0)))
