"""Every generated view of the stage, from one specification: sizes, netlists, prediction file, GDS.

Everything is computed first and written last, so a bad input of any kind writes nothing.
"""

import os
import tempfile
from pathlib import Path

from . import kit, netlist, predict
from . import spec as spec_module
from .gmid import lookup
from .sizing import ota

GENERATOR = "klamdacsizer.views (make views) from {spec}"


class ViewError(ValueError):
    """A specification, table or design that stops the views; nothing is written."""


def _tables(folder):
    try:
        return {corner: {kind: lookup.load(folder, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}
    except lookup.TableError as error:
        raise ViewError(f"{error} (make gmid builds the tables)") from None


SIGNIFICANT = 5  # digits kept in the prediction file, so that a rebuild on another machine writes the same text


def _rounded(data):
    if isinstance(data, dict):
        return {key: _rounded(value) for key, value in data.items()}
    if isinstance(data, float):
        return float(f"{data:.{SIGNIFICANT}g}")
    return data


def shown(path):
    """A path as the project names it: relative to the working folder where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return path.name


def predictions(design):
    """The prediction file's data: the ota_gain bench's conditions and figures at every corner, and DR12's copy."""

    def figures(p):
        return {"dc_gain_db": p.dc_gain_db, "dc_gain_vv": p.dc_gain_vv, "ugf_hz": p.ugf_hz, "pm_deg": p.pm_deg,
                "current_ua": p.current_ua, "swing_v": p.swing_hi_v - p.swing_lo_v, "swing_lo_v": p.swing_lo_v,
                "swing_hi_v": p.swing_hi_v, "vds_margin_v": p.vds_margin_v, "cmfb_v": p.cmfb_v, "gm1_us": p.gm1_s * 1e6}

    plan = design.plan
    return _rounded({
        "stage": {"cu_ff": plan.cu_f * 1e15, "cs_ff": plan.cs_f * 1e15, "cf_ff": plan.cf_f * 1e15, "gain": plan.gain,
                  "vref_v": plan.vref_v, "tau_us": plan.tau_s * 1e6, "cp_ff": design.cp_f * 1e15,
                  "gbw_target_hz": design.gbw_target_hz},
        "ota": {"ibias_ua": round(design.currents["ibias"] * 1e6, 6), "cload_ff": round(design.cload_f * 1e15, 1),
                "vcm_v": plan.vcm_v, "signal_path": list(design.cell.signal_path),
                "i_pair_ua": design.currents["pair"] * 1e6, "i_source_ua": design.currents["source"] * 1e6,
                "i_cascode_ua": design.currents["cascode"] * 1e6},
        "ota_gain": {corner: figures(p) for corner, p in design.predictions.items()},
        "ota_pair_quarter": {corner: figures(p) for corner, p in design.quarter.items()},
    })


def _write_atomic(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=path.suffix)
    os.close(handle)
    if isinstance(data, bytes):
        Path(temporary).write_bytes(data)
    else:
        Path(temporary).write_text(data)
    os.replace(temporary, path)
    return path


def build(spec_path, tables_folder, out):
    """Size the OTA and write its views under out. Returns the written paths."""
    from .layout import ota as ota_layout
    from .layout.primitives import LayoutError
    from .layout.router import RoutingError

    try:
        spec = spec_module.load(spec_path)
    except spec_module.SpecError as error:
        raise ViewError(str(error)) from None
    tables = _tables(tables_folder)
    try:
        design, sizes = ota.design(spec, tables)
    except (ota.SizingError, lookup.OutOfTable) as error:
        raise ViewError(f"{spec_path}: {error}") from None
    cell = design.cell
    generator = GENERATOR.format(spec=shown(spec_path))
    texts = {
        Path(out) / "views" / "cells" / f"{cell.name}.spice": netlist.render(cell, source=shown(spec_path)),
        Path(out) / "views" / "views" / "mdac.predict.toml": predict.dumps(predictions(design), generator),
        Path(out) / "sizing" / f"{cell.name}.json": cell.to_json() + "\n",
    }
    try:
        drawn = ota_layout.build(cell)
    except (LayoutError, RoutingError) as error:
        raise ViewError(f"layout of {cell.name}: {error}") from None
    gds = Path(out) / "gds" / f"{cell.name}.gds"
    with tempfile.TemporaryDirectory() as folder:
        drawn.layout.write(str(Path(folder) / "cell.gds"))
        texts[gds] = (Path(folder) / "cell.gds").read_bytes()
    return [_write_atomic(path, data) for path, data in texts.items()]
