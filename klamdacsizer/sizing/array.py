import dataclasses
import math
import re
from pathlib import Path

from .. import kit
from ..kit import KitError, pdk_root
from ..benches import spice_number
from . import plan as stage
from .ota import SizingError

GRID_UM = 0.01
MODEL_NAME = "sky130_fd_pr__cap_mim_m3_1"
# The kit's ngspice folder holds the area and perimeter model of the unit; the combined library, which the decks
# simulate, holds an area-only model with its own edge bias. Both are read, and the unit is drawn from the first.
NGSPICE_FOLDER = Path("sky130A") / "libs.tech" / "ngspice"
COMBINED_FOLDER = Path("sky130A") / "libs.tech" / "combined"
REFERENCE_MODEL = Path("sky130A") / "libs.ref" / "sky130_fd_pr" / "spice" / f"{MODEL_NAME}.model.spice"
EDGE_MODEL = "sky130_fd_pr__model__r+c.model.spice"
# capm.1 of the kit's rule manual
CAPM_MIN_UM = 1.0

_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s;]+)")


@dataclasses.dataclass(frozen=True)
class CapacitorModel:
    """The unit's model at one corner, from the kit's ngspice folder: C = camimc wc lc + cpmimc 2 (wc + lc), with
    wc = w + m3_dw + tol_m3, and the mismatch sigma = pelgrom / sqrt(wc lc)."""

    corner: str
    camimc_f_um2: float
    cpmimc_f_um: float
    m3_dw_um: float
    tol_m3_um: float
    pelgrom_pct_um: float
    files: tuple

    def drawn_to_electrical_um(self, drawn_um):
        return drawn_um + self.m3_dw_um + self.tol_m3_um

    def capacitance_f(self, w_um, l_um):
        wc, lc = self.drawn_to_electrical_um(w_um), self.drawn_to_electrical_um(l_um)
        return self.camimc_f_um2 * wc * lc + self.cpmimc_f_um * 2 * (wc + lc)

    def sigma_pct(self, w_um, l_um):
        wc, lc = self.drawn_to_electrical_um(w_um), self.drawn_to_electrical_um(l_um)
        return self.pelgrom_pct_um / math.sqrt(wc * lc)


@dataclasses.dataclass(frozen=True)
class SimulatedModel:
    """The unit's model at one corner in the combined library: C = ca (w + dw) (l + dw)."""

    corner: str
    ca_f_um2: float
    dw_um: float
    pelgrom_pct_um: float
    files: tuple

    def capacitance_f(self, w_um, l_um):
        return self.ca_f_um2 * (w_um + self.dw_um) * (l_um + self.dw_um)

    def sigma_pct(self, w_um, l_um):
        return self.pelgrom_pct_um / math.sqrt((w_um + self.dw_um) * (l_um + self.dw_um))


# kit files

def _params(lines):
    """{name (lower case): value text} of every .param line."""
    found = {}
    for _, line in lines:
        words = line.split(None, 1)
        if words and words[0].lower() == ".param" and len(words) > 1:
            for name, value in _PARAM.findall(words[1]):
                found[name.lower()] = value
    return found


def _number(text, name, source):
    try:
        return spice_number(text)
    except ValueError:
        raise KitError(f"{source}: {name} = {text!r} is not a plain number") from None


def _corner_includes(library, corner):
    """The files that `.lib corner` of library includes, in order."""
    inside, found = False, []
    for _, line in kit.read_lines(library):
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1] == corner
        elif head == ".endl":
            if inside:
                return found
            inside = False
        elif inside and head == ".include" and len(words) > 1:
            found.append(library.parent / words[1].strip("\"'"))
    raise KitError(f"{library}: no section .lib {corner}")


def _corner_params(library, corner, wanted):
    values, sources = {}, {}
    for path in _corner_includes(library, corner):
        if not path.is_file():
            continue
        for name, value in _params(kit.read_lines(path)).items():
            if name in wanted:
                values[name], sources[name] = value, path
    if missing := [name for name in wanted if name not in values]:
        raise KitError(f"{library} .lib {corner}: no {', '.join(missing)} in the files it includes")
    return values, sources


def capacitor_model(corner, root=None):
    """The unit's model at corner from the kit's ngspice folder: camimc and cpmimc from the corner's r+c '__lin'
    file, tol_m3 from its other r+c file, m3_dw from the r+c model file and the Pelgrom figure from the AGAUSS term
    of the subcircuit."""
    kit.library_line(corner)
    root = pdk_root(root)
    folder = root / NGSPICE_FOLDER
    values, sources = _corner_params(folder / "sky130.lib.spice", corner, ("camimc", "cpmimc", "tol_m3"))
    edge_file = folder / EDGE_MODEL
    edge = _params(kit.read_lines(edge_file))
    if "m3_dw" not in edge:
        raise KitError(f"{edge_file}: no m3_dw")
    model_file = root / REFERENCE_MODEL
    body = " ".join(line for _, line in kit.read_lines(model_file)).replace(" ", "").lower()
    # The area and perimeter terms are checked as written, so a kit that models the unit otherwise is refused.
    for term in ("wc='w+m3_dw*1e6+tol_m3*1e6'", "lc='l+m3_dw*1e6+tol_m3*1e6'", "carea='camimc*(wc)*(lc)'",
                 "cperim='cpmimc*((wc)+(lc))*2'"):
        if term not in body:
            raise KitError(f"{model_file}: the model does not hold {term!r}; the unit's size is solved for that form")
    match = re.search(r"agauss\(0,([\d.e+-]+),([\d.e+-]+)\)\*([\d.e+-]+)\*([\d.e+-]+)\*\(carea\+cperim\)"
                      r"/sqrt\(wc\*lc\*mf\)", body)
    if not match:
        raise KitError(f"{model_file}: no AGAUSS mismatch term of the form AGAUSS(0,a,n)*k1*k2*(carea + cperim)"
                       f"/sqrt(wc*lc*mf)")
    spread, count, k1, k2 = (float(group) for group in match.groups())
    files = tuple(str(path.relative_to(root)) for path in
                  (sources["camimc"], sources["tol_m3"], edge_file, model_file))
    return CapacitorModel(
        corner=corner,
        camimc_f_um2=_number(values["camimc"], "camimc", sources["camimc"]),
        cpmimc_f_um=_number(values["cpmimc"], "cpmimc", sources["cpmimc"]),
        m3_dw_um=_number(edge["m3_dw"], "m3_dw", edge_file) * 1e6,
        tol_m3_um=_number(values["tol_m3"], "tol_m3", sources["tol_m3"]) * 1e6,
        pelgrom_pct_um=spread / count * k1 * k2 * 100, files=files)


def _leading_number(text, name, source):
    """The nominal value of a combined-library parameter such as {2e-15+corner_factor*0.0} + ..."""
    match = re.match(r"\{?\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text.strip(), re.IGNORECASE)
    if not match:
        raise KitError(f"{source}: {name} = {text!r} does not start with a number")
    return float(match[1])


def simulated_model(corner, root=None):
    """The unit's model at corner in the combined library that the decks load."""
    kit.library_line(corner)
    root = pdk_root(root)
    folder = root / COMBINED_FOLDER
    library = folder / "sky130.lib.spice"
    values, sources = {}, {}
    for path in _corner_includes(library, corner):
        if path.is_file():
            for name, value in _params(kit.read_lines(path)).items():
                if name in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim"):
                    values[name], sources[name] = value, path
    global_file = folder / "continuous" / "models_global.spice"
    if "sw_mm_cmim" not in values and global_file.is_file():
        for _, line in kit.read_lines(global_file):
            for name, value in _PARAM.findall(line):
                if name.lower() == "sw_mm_cmim":
                    values["sw_mm_cmim"], sources["sw_mm_cmim"] = value, global_file
    if missing := [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim") if name not in values]:
        raise KitError(f"{library} .lib {corner}: no {', '.join(missing)}")
    files = tuple(sorted({str(path.relative_to(root)) for path in sources.values()}))
    return SimulatedModel(
        corner=corner,
        ca_f_um2=_leading_number(values["sw_cap_mim_ca"], "sw_cap_mim_ca", sources["sw_cap_mim_ca"]),
        dw_um=_leading_number(values["sw_cap_mim_dw"], "sw_cap_mim_dw", sources["sw_cap_mim_dw"]) * 1e6,
        pelgrom_pct_um=_leading_number(values["sw_mm_cmim"], "sw_mm_cmim", sources["sw_mm_cmim"]) * 100,
        files=files)


# sizing

def unit_side_um(model, cu_f):
    """The square unit's drawn side on the grid whose capacitance is nearest cu_f."""
    a, b = model.camimc_f_um2, 4 * model.cpmimc_f_um
    electrical = (-b + math.sqrt(b * b + 4 * a * cu_f)) / (2 * a)
    exact = electrical - model.m3_dw_um - model.tol_m3_um
    low = math.floor(exact / GRID_UM + 1e-9) * GRID_UM
    side = min((low, low + GRID_UM), key=lambda s: abs(model.capacitance_f(s, s) - cu_f))
    return round(side, 2)


def step_sigma_pct(unit_sigma_pct, feedback_units=stage.FEEDBACK_UNITS):
    """Relative sigma of H_i = 2 C_i / (Cf1 + Cf2) Vref with independent units: C_i and the feedback sum add."""
    return unit_sigma_pct * math.sqrt(1 + 1 / feedback_units)


def expected_largest(count, steps=4000, top=8.0):
    """E[max |z|] of count independent standard normal samples, in sigma: the integral of 1 - P(|z| < x)^count."""
    dx = top / steps
    return sum((1 - math.erf((k + 0.5) * dx / math.sqrt(2)) ** count) * dx for k in range(steps))


@dataclasses.dataclass(frozen=True)
class Placement:
    """The unit grid: an active core of rows x columns and a full ring of dummy units around it."""

    rows: int
    columns: int
    active: int

    @property
    def total_rows(self):
        return self.rows + 2

    @property
    def total_columns(self):
        return self.columns + 2

    @property
    def core_dummies(self):
        return self.rows * self.columns - self.active

    @property
    def ring_dummies(self):
        return self.total_rows * self.total_columns - self.rows * self.columns

    @property
    def dummies(self):
        return self.core_dummies + self.ring_dummies


def placement(active):
    """The squarest core of even rows and columns that holds the active units, so the two sides mirror about both
    axes; the fewest spare cells first."""
    best = None
    for rows in range(2, active + 2, 2):
        for columns in range(rows, active + 2, 2):
            if rows * columns < active:
                continue
            key = (rows * columns - active, columns - rows)
            if best is None or key < best[0]:
                best = (key, Placement(rows, columns, active))
            break
    return best[1]


@dataclasses.dataclass(frozen=True)
class ArrayCorner:
    cu_f: float           # one unit, the ngspice folder's model
    cu_simulated_f: float  # one unit, the combined library's model
    cs_f: float           # every unit of a side
    cf_f: float           # Cf1 + Cf2


@dataclasses.dataclass(frozen=True)
class ArrayDesign:
    cu_target_f: float
    w_um: float
    l_um: float
    dac_units: int
    feedback_units: int
    placement: Placement
    unit_sigma_pct: float      # the specification's
    kit_sigma_pct: float       # the kit's AGAUSS term in the ngspice folder, at this size
    kit_simulated_sigma_pct: float  # the combined library's mismatch term, at this size
    kit_pelgrom_pct_um: float
    step_sigma_pct: float      # sigma of H_i / H_i from unit_sigma_pct
    step_3sigma_pct: float
    step_largest_pct: float    # the expected largest of the 15 deviations
    corners: dict              # corner: ArrayCorner
    model_files: tuple

    @property
    def units(self):
        return self.dac_units + self.feedback_units

    def figures(self, corner):
        if corner not in self.corners:
            raise KeyError(f"the array has no figures at corner {corner!r}")
        at = self.corners[corner]
        return {"cu_ff": at.cu_f * 1e15, "cu_simulated_ff": at.cu_simulated_f * 1e15, "cs_ff": at.cs_f * 1e15,
                "cf_ff": at.cf_f * 1e15, "gain": at.cs_f / at.cf_f}

    def table(self):
        p = self.placement
        return {"cu_target_ff": self.cu_target_f * 1e15, "w_um": self.w_um, "l_um": self.l_um,
                "units_per_side": self.units, "dac_units": self.dac_units, "feedback_units": self.feedback_units,
                "rows": p.total_rows, "columns": p.total_columns, "core_rows": p.rows, "core_columns": p.columns,
                "dummies": p.dummies, "ring_dummies": p.ring_dummies, "core_dummies": p.core_dummies,
                "unit_sigma_pct": self.unit_sigma_pct, "kit_sigma_pct": self.kit_sigma_pct,
                "kit_simulated_sigma_pct": self.kit_simulated_sigma_pct,
                "kit_pelgrom_pct_um": self.kit_pelgrom_pct_um, "step_sigma_pct": self.step_sigma_pct,
                "step_3sigma_pct": self.step_3sigma_pct, "step_largest_pct": self.step_largest_pct,
                "model_files": list(self.model_files)}

    def context(self):
        """The template's names: sizes, unit counts and the dummy count."""
        return {"w_um": self.w_um, "l_um": self.l_um, "dac_units": self.dac_units,
                "feedback_units": self.feedback_units, "dummies": self.placement.dummies, "model": MODEL_NAME}


def size(spec, tables=None, cu_f=None, corners=kit.CORNERS, root=None):
    """The capacitor array for a unit of cu_f (the stage plan's when not given) at every corner."""
    plan = stage.stage_plan(spec)
    cu_f = plan.cu_f if cu_f is None else cu_f
    if not (isinstance(cu_f, (int, float)) and math.isfinite(cu_f) and cu_f > 0):
        raise SizingError(f"the unit capacitor {cu_f!r} is not a positive capacitance", "stage.cu_ff", cu_f)
    models = {corner: capacitor_model(corner, root) for corner in corners}
    simulated = {corner: simulated_model(corner, root) for corner in corners}
    tt = models.get("tt", models[corners[0]])
    side = unit_side_um(tt, cu_f)
    if side < CAPM_MIN_UM:
        raise SizingError(f"a unit of {cu_f * 1e15:.3g} fF is {side:g} um wide, under the kit's capm minimum of "
                          f"{CAPM_MIN_UM:g} um", "stage.cu_ff", side)
    units = plan.dac_units + stage.FEEDBACK_UNITS
    figures = {}
    for corner in corners:
        cu = models[corner].capacitance_f(side, side)
        figures[corner] = ArrayCorner(cu_f=cu, cu_simulated_f=simulated[corner].capacitance_f(side, side),
                                      cs_f=units * cu, cf_f=stage.FEEDBACK_UNITS * cu)
    sigma = spec["capacitor.unit_sigma_pct"]
    step = step_sigma_pct(sigma)
    sim_tt = simulated.get("tt", simulated[corners[0]])
    files = tuple(sorted({name for model in (*models.values(), *simulated.values()) for name in model.files}))
    return ArrayDesign(cu_target_f=cu_f, w_um=side, l_um=side, dac_units=plan.dac_units,
                       feedback_units=stage.FEEDBACK_UNITS, placement=placement(2 * units), unit_sigma_pct=sigma,
                       kit_sigma_pct=tt.sigma_pct(side, side), kit_simulated_sigma_pct=sim_tt.sigma_pct(side, side),
                       kit_pelgrom_pct_um=tt.pelgrom_pct_um, step_sigma_pct=step, step_3sigma_pct=3 * step,
                       step_largest_pct=expected_largest(plan.dac_units) * step, corners=figures, model_files=files)
