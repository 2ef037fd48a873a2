"""Conversions of the whole stage at DC inputs: each code and residue against 8.5 Vid - (k - 7.5) Vref, and the
seconds a conversion takes with one thread."""
import argparse
import sys
import time
from pathlib import Path

import jinja2

from klamdacsizer import kit, netlist
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sim import runner, values
from klamdacsizer.sizing import array, cmfb, comparator, logic, ota, switches, timing

HERE = Path(__file__).parent
INPUTS_V = (0.05, 0.7, -0.5)
RESIDUE_SHARE = 0.03      # a residue within this share of Vref of its ideal value passes
VREFP, VREFN, VCM = 2.65, 0.65, 1.65


def thermometer(vid, vref):
    return sum(1 for k in range(1, 16) if vid > (k - 8) * vref / 8.5)


def cells(spec, tables):
    design, sizes = ota.design(spec, tables)
    clock = timing.timing(spec)
    switch_set = switches.size(spec, tables, design.plan.cu_f, design.cp_f, timing=clock)
    units = array.size(spec, tables)
    comparators = comparator.size(spec, tables, units.w_um, units.l_um)
    found = cmfb.design(spec, tables, design, sizes, output_switch=switch_set.switches["cmfb_output"])
    gates = logic.design(spec, tables, found, switches=logic.from_switch_set(switch_set))
    source = "specs/mdac_sky130.toml"
    return clock, design, {
        "mdac_ota": netlist.render(design.cell, source=source),
        "mdac_array": netlist.render_template("mdac_array", source=source, **units.context()),
        "mdac_comparator": netlist.render_template("mdac_comparator", source=source, **comparators.context()),
        "mdac_stage": netlist.render_template(
            "mdac_stage", source=source, models=kit.MODELS, dac_units=units.dac_units,
            feedback_units=units.feedback_units, switches=gates.switches, logic=gates.context(),
            cmfb=found.context(), clocks=logic.CLOCKS, capacitor=array.MODEL_NAME,
            ladder=comparators.ladder.context()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="build/studies/stage/smoke")
    parser.add_argument("--step-ns", type=float, default=5.0)
    args = parser.parse_args(argv)
    spec = spec_module.load()
    tables = {corner: {kind: lookup.load(args.tables, kind, corner) for kind in ("nfet", "pfet")}
              for corner in kit.CORNERS}
    clock, design, texts = cells(spec, tables)
    folder = Path(args.out) / args.corner
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / "cells" / f"{name}.spice").write_text(text)
    template = jinja2.Template((HERE / "smoke.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    deck = template.render(library=kit.library_line(args.corner), corner=args.corner, inputs=INPUTS_V, t=clock,
                           vdd=spec["supply.vdd_v"], ibias=f"{design.currents['ibias'] * 1e6:g}u", vcm=VCM,
                           vrefp=VREFP, vrefn=VREFN, cload=f"{spec['load.backend_ff']:g}f", step_ns=args.step_ns)
    started = time.monotonic()
    log = runner.run(deck, folder)
    seconds = time.monotonic() - started
    names = ["vocm_op_v"] + [f"residue{n}_v" for n in range(1, len(INPUTS_V) + 1)]
    names += [f"dout{n}_{k}_v" for n in range(1, len(INPUTS_V) + 1) for k in range(1, 16)]
    found = values.read(log, names, str(folder / runner.LOG))
    vref = VREFP - VREFN
    misses = 0
    print(f"vocm_op_v = {found['vocm_op_v']:.6g}")
    for n, vid in enumerate(INPUTS_V, 1):
        code = sum(1 for k in range(1, 16) if found[f"dout{n}_{k}_v"] > spec["supply.vdd_v"] / 2)
        want_code = thermometer(vid, vref)
        ideal = 8.5 * vid - (code - 7.5) * vref
        error = (found[f"residue{n}_v"] - ideal) / vref * 100
        misses += code != want_code or abs(error) > RESIDUE_SHARE * 100
        print(f"conversion{n}_code = {code}")
        print(f"conversion{n}_code_expected = {want_code}")
        print(f"conversion{n}_residue_v = {found[f'residue{n}_v']:.6g}")
        print(f"conversion{n}_residue_error_pct_vref = {error:.4g}")
    print(f"seconds_per_conversion = {seconds / len(INPUTS_V):.4g}")
    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
