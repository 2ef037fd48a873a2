import math
import tomllib
from pathlib import Path

from . import benches
from .sizing import ladder as ladders

BENCH = "offset"
CELL = "mdac_comparator"
THRESHOLDS = (1, 8, 15)

SHIFT_FILE = Path(__file__).resolve().parent.parent / "views" / "ladder_shift.toml"
SHIFT_COMMAND = "make -C studies/stage_thresholds shift"

# The operating point charges the input capacitors through the ideal sources, so the sample phase is cut to start_ns
# before p1e falls. From p1e's fall to lat's fall every edge keeps the stage's timing.
RUN = {"start_ns": 20.0, "step_ns": 10.0, "window_mv": 64.0}
BISECTION_STEPS = 12
# The floating latch-side plates keep each time point's residual error, and with mismatch the two sides no longer
# cancel: at reltol 3e-5 or 1e-4 a sample's offset moved by up to 0.2 mV.
OPTIONS = "reltol=1e-5"


class ShiftError(ValueError):
    """A ladder shift file that is missing, garbled or lacks a corner or threshold."""


def read_shift(path=SHIFT_FILE, corners=None):
    """{corner: {k: shift in mV}} of the loaded-ladder shift file, for thresholds 1, 8 and 15."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ShiftError(f"{path}: no ladder shift file ({SHIFT_COMMAND} writes it)") from None
    except OSError as error:
        raise ShiftError(f"{path}: can't be read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{path}: not TOML: {error}") from None
    found = {}
    for corner in corners if corners is not None else [name for name, v in data.items() if isinstance(v, dict)]:
        table = data.get(corner)
        if not isinstance(table, dict):
            raise ShiftError(f"{path}: no [{corner}] table")
        found[corner] = {}
        for k in THRESHOLDS:
            value = table.get(f"k{k}_mv")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ShiftError(f"{path} [{corner}]: k{k}_mv = {value!r} is not a finite number")
            found[corner][k] = float(value)
    if not found:
        raise ShiftError(f"{path}: no corner table")
    return found


def conditions(spec, plan, timing):
    """The deck's conditions, each name ending in its unit."""
    return {"vdd_v": spec["supply.vdd_v"], "vcm_v": plan.vcm_v, "vrefp_v": plan.vcm_v + plan.vref_v / 2,
            "vrefn_v": plan.vcm_v - plan.vref_v / 2, "edge_ns": timing.edge_ns, "p1e_lead_ns": timing.p1e_lead_ns,
            "lat_delay_ns": timing.lat_delay_ns, "lat_end_ns": timing.lat_end_ns, **RUN}


def table(stage_design, shifts=SHIFT_FILE):
    """The [offset] bench table: conditions, the bisection, the statistic of each compared figure over the samples,
    and at each corner the comparator's predicted sigma, mean and worst offset and the ladder shift of each
    threshold. shifts is the shift file, or None for a table without the shifts."""
    corners = stage_design.corners
    if shifts is not None:
        shifts = read_shift(shifts, corners)
    found = {
        "cell": CELL,
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == BENCH],
        "thresholds": list(THRESHOLDS),
        "taps": [list(ladders.comparator_taps(k)) for k in THRESHOLDS],
        "bisection_steps": BISECTION_STEPS,
        "copies": 1,
        "options": OPTIONS,
        "conditions": conditions(stage_design.spec, stage_design.plan, stage_design.timing),
        "compared": {**{f"k{k}_over_pred": "V/V" for k in THRESHOLDS}, **{f"k{k}_worst_mv": "mV" for k in THRESHOLDS}},
        "statistics": {**{f"k{k}_over_pred": {"statistic": "sigma", "of": f"k{k}_over_pred"} for k in THRESHOLDS},
                       **{f"k{k}_worst_mv": {"statistic": "worst", "of": f"k{k}_mv"} for k in THRESHOLDS}},
        "sources": {f"k{k}_worst_mv": f"comparator.k{k}_worst_mv" for k in THRESHOLDS},
    }
    for corner in corners:
        figures = stage_design.comparator.figures(corner)
        at = {}
        for k in THRESHOLDS:
            at[f"k{k}_sigma_mv"] = figures[f"k{k}_sigma_mv"]
            at[f"k{k}_mean_mv"] = figures[f"k{k}_mean_mv"]
            if shifts is not None:
                at[f"k{k}_shift_mv"] = shifts[corner][k]
            # The sigma of each sample's offset over the predicted sigma is 1.
            at[f"k{k}_over_pred"] = 1.0
            at[f"k{k}_worst_mv"] = figures[f"k{k}_worst_mv"]
        found[corner] = at
    return found
