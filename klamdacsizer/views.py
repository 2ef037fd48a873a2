import dataclasses
import json
import os
import tempfile
import types
from pathlib import Path

from . import benches, kit, netlist, predict
from . import offset as offset_bench
from . import spec as spec_module
from .gmid import lookup
from .sizing import conversions as conversions_module
from .sizing import noise, ota, stage

GENERATOR = "klamdacsizer.views (make views) from {spec}"
BUILD = Path("build")
OTHER_SPECS = BUILD / "specs"


class ViewError(ValueError):
    """A specification, table or design that stops the views; nothing is written."""


def _tables(folder):
    try:
        return {corner: {kind: lookup.load(folder, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}
    except lookup.TableError as error:
        hint = "" if "make gmid" in str(error) else " (make gmid builds the tables)"
        raise ViewError(f"{error}{hint}") from None


STAGE_CELL = types.SimpleNamespace(name="mdac_stage", ports=stage.PORTS)
SIGNIFICANT = 5  # digits kept in the prediction file, so that a rebuild on another machine writes the same text


def _rounded(data):
    if isinstance(data, dict):
        return {key: _rounded(value) for key, value in data.items()}
    if isinstance(data, float):
        return float(f"{data:.{SIGNIFICANT}g}")
    return data


def _is_default(path):
    return Path(path).resolve() == spec_module.DEFAULT.resolve()


def shown(path):
    """A specification's path relative to the project, the working folder; the embedded one's from the package's."""
    path = Path(path).resolve()
    root = spec_module.DEFAULT.parent.parent if _is_default(path) else Path.cwd()
    try:
        return path.relative_to(root.resolve()).as_posix()
    except ValueError:
        raise ViewError(f"{path}: the specification lies outside the project ({Path.cwd()}), so the views "
                        f"can't name it; copy it into the project") from None


def folder(spec_path):
    """Where the views of a specification go when no folder is given."""
    if _is_default(spec_path):
        return BUILD
    name = Path(shown(spec_path))
    return OTHER_SPECS / (name.with_suffix("") if name.suffix == ".toml" else name)


# The current bench converts a fixed input a little off zero, so the comparators split and the DAC draws charge. The
# first period is a warm-up: the operating point leaves each comparator's output latch at its metastable point,
# drawing current from VDD until the first strobe. The next two periods are measured.
CURRENT_VID_V = 0.1
CURRENT_RELTOL = 1e-3

# The settling outputs are read on the 5 ns grid of tstep_ns, between the solver's time points. At reltol 1e-4 the
# output when p2 rises, after the OTA has run open loop through the decision slot, moved by up to 65 mV and the
# settling time by 0.7 %. A 50 ns ceiling moved the fitted tau by 0.7 %.
SETTLING_SOLVER = {"reltol": 3e-5, "ceiling_ns": 20.0}


def current_run(period_us):
    return {"release_ns": 5.0, "start_us": period_us, "measured_us": 2 * period_us, "step_ns": 50.0}


# The common-mode bench runs the current bench's stage and input until the output common mode at the end of p2 has
# settled. At reltol 1e-5 the solver's own scatter from one period to the next, up to 0.12 mV, hid the settling
# (studies/common_mode_settings).
COMMON_MODE_RELTOL = 3e-6
COMMON_MODE_PERIODS = 6


def common_mode_run(period_us):
    return {"release_ns": 5.0, "stop_us": COMMON_MODE_PERIODS * period_us, "step_ns": 50.0}


def _corner_tables(corners, figures):
    return {corner: figures(corner) for corner in corners}


def predictions(stage_design, spec, name):
    """The prediction file's data: the specification, the stage plan, each part's sizes and figures, and each
    bench's conditions and figures."""
    design = stage_design.ota

    def figures(p):
        return {"dc_gain_db": p.dc_gain_db, "dc_gain_vv": p.dc_gain_vv, "ugf_hz": p.ugf_hz, "pm_deg": p.pm_deg,
                "current_ua": p.current_ua, "swing_v": p.swing_hi_v - p.swing_lo_v, "swing_lo_v": p.swing_lo_v,
                "swing_hi_v": p.swing_hi_v, "vds_margin_v": p.vds_margin_v, "cmfb_v": p.cmfb_v, "gm1_us": p.gm1_s * 1e6,
                "current_signal_ua": p.current_signal_ua, "current_bias_ua": p.current_bias_ua,
                "current_ibias_ua": p.current_ibias_ua, "beta": p.beta, "loop_crossover_hz": p.loop_crossover_hz,
                "pm_loop_deg": p.pm_loop_deg, "gain_peak_vv": p.gain_peak_vv, "gain_extreme_db": p.gain_extreme_db,
                "gain_side_lo_vv": p.gain_side_lo_vv, "gain_side_hi_vv": p.gain_side_hi_vv,
                "swing_bounded": p.swing_bounded}

    values = {"file": name}
    for key, value in spec.values.items():
        section, _, field = key.partition(".")
        values.setdefault(section, {})[field] = value
    plan = design.plan
    corners = stage_design.corners
    vdd = spec["supply.vdd_v"]
    references = {"vcm_v": plan.vcm_v, "vrefp_v": plan.vcm_v + plan.vref_v / 2, "vrefn_v": plan.vcm_v - plan.vref_v / 2}
    ota_gain = {
        "cell": design.cell.name,
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "ota_gain"],
        "signal_path": list(design.cell.signal_path),
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6),
                       "cload_ff": round(design.cload_f * 1e15, 1), "vcm_v": plan.vcm_v},
        "compared": {"dc_gain_db": "dB", "ugf_hz": "Hz", "pm_deg": "deg", "current_ua": "uA"},
        **{corner: figures(p) for corner, p in design.predictions.items()},
    }
    switch_set = stage_design.switches
    ron = {key: switch_set.switches[key].corners["tt"].ron_ohm for key in ("dac_p", "dac_n", "feedback")}
    loopgain = {
        "cell": design.cell.name,
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "loopgain"],
        "signal_path": list(design.cell.signal_path),
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6), **references,
                       "cload_ff": spec["load.backend_ff"],
                       "csense_ff": round(stage_design.array.corners["tt"].cu_f * 1e15, 2),
                       "ron_dac_p_ohm": round(ron["dac_p"]), "ron_dac_n_ohm": round(ron["dac_n"]),
                       "ron_feedback_ohm": round(ron["feedback"])},
        "compared": {"crossover_hz": "Hz", "pm_deg": "deg"},
        **_corner_tables(corners, stage_design.loop),
    }
    current = {
        "cell": "mdac_stage",
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "current"],
        "signal_path": list(design.cell.signal_path),
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6), **references,
                       "vid_v": CURRENT_VID_V, "cload_ff": spec["load.backend_ff"],
                       **stage_design.timing.conditions(), **current_run(stage_design.timing.period_us)},
        "reltol": CURRENT_RELTOL,
        "compared": {"total_ua": "uA", "vdd_ua": "uA", "ibias_ua": "uA", "vrefp_ua": "uA"},
        **_corner_tables(corners, stage_design.current),
    }
    common_mode = {
        "cell": "mdac_stage",
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "common_mode"],
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6), **references,
                       "vid_v": CURRENT_VID_V, "cload_ff": spec["load.backend_ff"],
                       **stage_design.timing.conditions(), **common_mode_run(stage_design.timing.period_us)},
        "reltol": COMMON_MODE_RELTOL,
        "compared": {"cm_error_mv": "mV", "cm_error_p1_mv": "mV"},
        "sources": {"cm_error_mv": "cmfb.cm_error_mv", "cm_error_p1_mv": "cmfb.cm_error_p1_mv"},
        **_corner_tables(corners, lambda corner: {name: stage_design.cmfb.figures(corner)[name]
                                                  for name in ("cm_error_mv", "cm_error_p1_mv")}),
    }
    settling_design = stage_design.settling
    settling = {
        "cell": "mdac_stage",
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "settling"],
        "signal_path": list(design.cell.signal_path),
        **settling_design.table(),
        **SETTLING_SOLVER,
        "conditions": settling_design.conditions,
        "compared": {"settling_time_us": "us", "tau_us": "us", "error_pct_fs": "%"},
        **_corner_tables(corners, settling_design.figures),
    }
    conversions_design = conversions_module.design(spec, design)
    conversions = {
        "cell": "mdac_stage",
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "conversions"],
        "signal_path": list(design.cell.signal_path),
        **conversions_design.table(),
        "conditions": conversions_design.conditions,
    }
    noise_bench = {
        "cell": design.cell.name,
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "noise_bench"],
        "signal_path": list(design.cell.signal_path),
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6), **references,
                       "cload_ff": spec["load.backend_ff"],
                       "csense_ff": round(stage_design.array.corners["tt"].cu_f * 1e15, 2),
                       **noise.bench_conditions(spec)},
        "compared": noise.BENCH_COMPARED,
        **_corner_tables(corners, lambda corner: noise.bench_figures(stage_design.noise(corner))),
    }
    trnoise_parts = stage_design.noise(noise.TRNOISE_CORNER)
    trnoise = {
        "cell": design.cell.name,
        "decks": [f"benches/{deck}" for deck, bench in benches.DECKS.items() if bench == "trnoise"],
        "signal_path": list(design.cell.signal_path),
        "source_corner": noise.TRNOISE_CORNER,
        "alpha": noise.trnoise_source(trnoise_parts, noise.TRNOISE_STEP_NS * 1e-9)[2],
        "conditions": {"vdd_v": vdd, "ibias_ua": round(design.currents["ibias"] * 1e6, 6), **references,
                       "cload_ff": spec["load.backend_ff"],
                       "csense_ff": round(stage_design.array.corners["tt"].cu_f * 1e15, 2),
                       **noise.trnoise_conditions(trnoise_parts)},
    }
    switch_tables = {"summary": _corner_tables(corners, switch_set.figures)}
    for key, one in switch_set.switches.items():
        switch_tables[key] = {"about": one.about, **one.sizes(), **_corner_tables(corners, one.figures)}
    return {"spec": values, **_rounded({
        "stage": {"cu_ff": plan.cu_f * 1e15, "cs_ff": plan.cs_f * 1e15, "cf_ff": plan.cf_f * 1e15, "gain": plan.gain,
                  "vref_v": plan.vref_v, "tau_us": plan.tau_s * 1e6, "cp_ff": design.cp_f * 1e15,
                  "gbw_target_hz": design.gbw_target_hz, "full_scale_v": plan.full_scale_v,
                  "quantization_uvrms": plan.quantization_uvrms, "enob_limit_bits": plan.enob_limit_bits},
        "timing": stage_design.timing.conditions(),
        "ota": {"i_pair_ua": design.currents["pair"] * 1e6, "i_source_ua": design.currents["source"] * 1e6,
                "i_cascode_ua": design.currents["cascode"] * 1e6},
        "noise": {**dataclasses.asdict(design.noise_split), "lowest_bin_hz": noise.lowest_bin_hz(spec),
                  **_corner_tables(corners, stage_design.noise)},
        "array": {**stage_design.array.table(), **_corner_tables(corners, stage_design.array.figures)},
        "switches": switch_tables,
        "comparator": {**stage_design.comparator.table(), **_corner_tables(corners, stage_design.comparator.figures)},
        "ladder": {**stage_design.comparator.ladder.table(),
                   **_corner_tables(corners, stage_design.comparator.ladder.figures)},
        "cmfb": {**stage_design.cmfb.table(), **_corner_tables(corners, stage_design.cmfb.figures)},
        "logic": {**stage_design.logic.table(), **_corner_tables(corners, stage_design.logic.figures)},
        "ota_gain": ota_gain,
        "ota_pair_quarter": ({corner: figures(p) for corner, p in design.quarter.items()} if design.quarter
                             else {"not_predicted": design.quarter_reason}),
        "loopgain": loopgain,
        "current": current,
        "common_mode": common_mode,
        "settling": settling,
        "offset": offset_bench.table(stage_design),
        "noise_bench": noise_bench,
        "trnoise": trnoise,
        "conversions": conversions,
        "ota_pair_quarter_settling": (_corner_tables(tuple(design.quarter), settling_design.quarter_figures)
                                      if design.quarter else {"not_predicted": design.quarter_reason}),
    })}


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


def _gds(drawn, libname):
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = libname
    with tempfile.TemporaryDirectory() as scratch:
        drawn.layout.write(str(Path(scratch) / "cell.gds"), options)
        return (Path(scratch) / "cell.gds").read_bytes()


def build(spec_path, tables_folder, out=None):
    """Sizes the OTA and writes its views under out, by default folder(spec_path); returns the written paths.
    Everything is computed before the first file is written, so a bad input of any kind writes nothing."""
    from .layout import ota as ota_layout
    from .layout.primitives import LayoutError
    from .layout.router import RoutingError

    try:
        spec = spec_module.load(spec_path)
    except spec_module.SpecError as error:
        raise ViewError(str(error)) from None
    out = folder(spec_path) if out is None else Path(out)
    tables = _tables(tables_folder)
    try:
        stage_design = stage.design(spec, tables)
    except (ota.SizingError, lookup.OutOfTable) as error:
        raise ViewError(f"{spec_path}: {error}") from None
    design, sizes = stage_design.ota, stage_design.ota_sizes
    cell = design.cell
    source = shown(spec_path)
    generator = GENERATOR.format(spec=source)
    cells = Path(out) / "views" / "cells"
    texts = {
        cells / f"{cell.name}.spice": netlist.render(cell, source=source),
        cells / "mdac_array.spice": netlist.render_template("mdac_array", source=source,
                                                            **stage_design.array.context()),
    }
    texts[cells / "mdac_comparator.spice"] = netlist.render_template("mdac_comparator", source=source,
                                                                      **stage_design.comparator.context())
    texts[cells / "mdac_stage.spice"] = netlist.render_template("mdac_stage", source=source, **stage.context(stage_design))
    try:
        data = predictions(stage_design, spec, source)
    except offset_bench.ShiftError as error:
        raise ViewError(str(error)) from None
    texts[Path(out) / "views" / "views" / "mdac.predict.toml"] = predict.dumps(data, generator)
    for deck, bench in benches.DECKS.items():
        if bench in data:
            dut = cell if data[bench].get("cell") == cell.name else STAGE_CELL
            texts[Path(out) / "views" / "benches" / deck] = benches.render(deck, data, dut, source)
    record = {"spec": source, **json.loads(cell.to_json())}
    texts[Path(out) / "sizing" / f"{cell.name}.json"] = json.dumps(record, indent=1) + "\n"
    try:
        drawn = ota_layout.build(cell)
    except (LayoutError, RoutingError) as error:
        raise ViewError(f"layout of {cell.name}: {error}") from None
    texts[Path(out) / "gds" / f"{cell.name}.gds"] = _gds(drawn, generator)
    return [_write_atomic(path, content) for path, content in texts.items()]
