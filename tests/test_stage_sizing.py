import copy
import dataclasses
import os
import re
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from klamdacsizer import cli, kit, views
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.gmid import noise as noise_tables
from klamdacsizer.sizing import noise, ota, settling, stage
from klamdacsizer.sizing import plan as stage_plan

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = Path(__file__).parent / "cases" / "variants"
NOISE_CASES = Path(__file__).parent / "cases" / "noise"
# The variants need every corner and length, which only the full tables of make gmid hold.
TABLES = ROOT / "build" / "gmid"
# The searches just inside and just past a limit take two lengths, for speed; the limit's logic is the same.
SHORT = dataclasses.replace(ota.SEARCH, lengths=(1.0, 8.0))
SHARES = ("OTA signal branches (VDD)", "OTA bias branches (VDD)", "ibias pin", "CMFB replica (VDD)",
          "logic (VDD, dynamic)", "15 comparators (VDD, dynamic)", "ladder (vrefp)", "DAC charge (vrefp)")


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


def with_values(base=None, **changes):
    """A specification with fields changed, each given as section__key."""
    base = base or spec_module.load()
    values = dict(base.values)
    for name, value in changes.items():
        key = name.replace("__", ".")
        assert key in values
        values[key] = value
    return spec_module.Spec(base.path, values)


_found = {}


def sized(spec, tables, search=None):
    """stage.design, or ota.design where a search is given, once for each specification; a SizingError is kept and
    raised again."""
    key = (tuple(sorted(spec.values.items())), search)
    if key not in _found:
        try:
            _found[key] = stage.design(spec, tables) if search is None else ota.design(spec, tables, search=search)
        except ota.SizingError as error:
            _found[key] = error
    if isinstance(_found[key], ota.SizingError):
        raise _found[key]
    return _found[key]


def refusal(spec, tables, search=None):
    with pytest.raises(ota.SizingError) as error:
        sized(spec, tables, search)
    return error.value


def keeps_the_specification(found, spec):
    for corner in found.corners:
        assert found.current(corner)["total_ua"] <= spec["supply.current_budget_ua"]
        assert found.noise(corner)["total_uvrms"] <= spec["noise.budget_uvrms"]
        figures = found.settling.figures(corner)
        assert figures["error_pct_fs"] <= spec["accuracy.settling_error_pct_fs"]
        assert figures["settling_time_us"] < spec["timing.phi2_us"]
        p = found.ota.predictions[corner]
        assert p.pm_loop_deg >= found.ota.choices.pm_loop_min_deg
        assert p.dc_gain_db >= spec["accuracy.ota_gain_min_db"] + spec["accuracy.gain_margin_db"]
        assert p.gain_extreme_db >= spec["accuracy.ota_gain_min_db"]


# half rate

def test_half_rate_sizes_with_bench_lengths_from_its_timing(tables):
    spec = spec_module.load(VARIANTS / "half_rate.toml")
    assert spec.period_us == pytest.approx(10.0)
    found = sized(spec, tables)
    keeps_the_specification(found, spec)
    assert found.settling.conditions["long_phi2_us"] == pytest.approx(6.0)
    assert found.settling.conditions["phi2_us"] == pytest.approx(4.4)
    run = views.current_run(found.timing.period_us)
    assert (run["start_us"], run["measured_us"]) == pytest.approx((10.0, 20.0))


def test_default_bench_lengths_stay():
    assert views.current_run(5.0) == {"release_ns": 5.0, "start_us": 5.0, "measured_us": 10.0, "step_ns": 50.0}
    plan = stage_plan.stage_plan(spec_module.load())
    design = types.SimpleNamespace(currents={"ibias": 0.5e-6})
    assert settling.bench_conditions(spec_module.load(), plan, design)["long_phi2_us"] == 3.0


def test_long_phi2_ratio_just_past_one_fails():
    spec = spec_module.load()
    plan = stage_plan.stage_plan(spec)
    design = types.SimpleNamespace(currents={"ibias": 0.5e-6})
    found = settling.bench_conditions(spec, plan, design, settling.Choices(long_phi2_ratio=1.001))
    assert found["long_phi2_us"] == pytest.approx(2.2022)
    with pytest.raises(ota.SizingError) as error:
        settling.bench_conditions(spec, plan, design, settling.Choices(long_phi2_ratio=1.0))
    assert error.value.limit == "Choices.long_phi2_ratio" and "timing.phi2_us = 2.2 us" in str(error.value)


# the noise search

def test_noise_budget_of_90_uv_raises_the_unit_and_sizes(tables):
    spec = spec_module.load(VARIANTS / "noise_90uv.toml")
    found = sized(spec, tables)
    keeps_the_specification(found, spec)
    planned = stage_plan.stage_plan(spec).cu_f
    assert found.plan.cu_f > planned
    assert round(found.plan.cu_f / stage_plan.CU_STEP_F) * stage_plan.CU_STEP_F == pytest.approx(found.plan.cu_f)
    assert found.array.corners["tt"].cu_f == pytest.approx(found.plan.cu_f, rel=0.01)
    assert found.cmfb.table()["cc_ff"] == pytest.approx(found.plan.cu_f * 1e15, rel=0.01)
    split = found.ota.noise_split
    assert split.ktc_uvrms == pytest.approx(max(found.noise(c)["ktc_uvrms"] for c in found.corners))
    assert split.ota_uvrms ** 2 + split.ktc_uvrms ** 2 + split.switch_uvrms ** 2 == pytest.approx(90.0 ** 2)
    # the default's unit and currents with the same budget for the current
    default = sized(spec_module.load(), tables)
    assert found.ota.currents["pair"] > default.ota.currents["pair"]


def test_noise_search_off_keeps_the_share_refusal(tables):
    spec = spec_module.load(VARIANTS / "noise_90uv.toml")
    error = refusal(spec, tables, dataclasses.replace(SHORT, unit_capacitor_max_f=0.0))
    assert error.limit == "noise.budget_uvrms" and "leaves the OTA" in str(error)


def test_noise_out_of_reach_names_the_best_total_and_its_current(tables):
    error = refusal(with_values(noise__budget_uvrms=90.0, supply__current_budget_ua=13.0), tables, SHORT)
    message = str(error)
    assert error.limit == "noise.budget_uvrms"
    assert error.best > 90.0 and error.current_ua <= 13.0
    assert f"the quietest total found is {error.best:.2f} uV" in message
    assert f"the OTA takes {error.current_ua:.3f} uA from VDD and IBIAS" in message
    assert re.search(r"with a unit of \d+ fF \(kT/C \d+\.\d+ uV, OTA thermal \d+\.\d+ uV, flicker \d+\.\d+ uV, "
                     r"switches' share 15 uV\)", message)


def test_noise_budget_just_above_the_best_passes_and_just_below_fails(tables):
    best = refusal(with_values(noise__budget_uvrms=90.0, supply__current_budget_ua=13.0), tables, SHORT).best
    result, _ = sized(with_values(noise__budget_uvrms=best + 0.01, supply__current_budget_ua=13.0), tables, SHORT)
    assert result.plan.cu_f > stage_plan.stage_plan(spec_module.load()).cu_f
    for p in result.noise.values():
        assert ota._total_noise(p, result.noise_split) <= best + 0.01
    assert max(p.current_ua for p in result.predictions.values()) <= 13.0
    error = refusal(with_values(noise__budget_uvrms=best - 0.01, supply__current_budget_ua=13.0), tables, SHORT)
    assert error.limit == "noise.budget_uvrms" and error.best == pytest.approx(best)


def _trial(totals):
    parts = {corner: noise.NoisePrediction(ktc, 40.0, 20.0, 5.0, None) for corner, ktc in totals.items()}
    return ota.Trial(sizes=None, predictions={}, lc=1.0, ls=1.0, noise=parts)


@pytest.mark.parametrize("values", [{"tt": 60.0, "ss": 70.0}, {"tt": 70.0, "ss": 60.0}])
def test_noisiest_total_in_both_orders(values):
    split = noise.Split(90.0, 85.0, 15.0, 25.0)
    corner, p = ota._noisiest_total(_trial(values), split)
    assert values[corner] == 70.0
    assert ota._total_noise(p, split) == pytest.approx((70.0 ** 2 + 40.0 ** 2 + 20.0 ** 2 + 15.0 ** 2) ** 0.5)


# the current budget

def _shares(message):
    found = {}
    for name in SHARES:
        match = re.search(re.escape(name) + r" (\d+\.\d+) uA", message)
        assert match, name
        found[name] = float(match[1])
    return found


def test_budget_below_the_ota_alone_names_the_stage_floor(tables):
    error = refusal(with_values(supply__current_budget_ua=5.0), tables)
    message = str(error)
    assert error.limit == "supply.current_budget_ua"
    assert f"supply.current_budget_ua = 5 uA is below the stage's floor of {error.best:.3f} uA" in message
    shares = _shares(message)
    assert sum(shares.values()) == pytest.approx(error.best, abs=0.01)
    ota_alone = sum(shares[name] for name in SHARES[:3])
    assert error.best > ota_alone + 3.0


def test_budget_just_below_the_floor_fails_and_just_above_passes(tables):
    floor = refusal(with_values(supply__current_budget_ua=5.0), tables).best
    error = refusal(with_values(supply__current_budget_ua=floor - 1e-3), tables)
    assert error.limit == "supply.current_budget_ua" and error.best == pytest.approx(floor)
    assert "the stage's floor" in str(error)
    found = sized(with_values(supply__current_budget_ua=floor + 1e-3), tables)
    assert max(found.current(corner)["total_ua"] for corner in found.corners) == pytest.approx(floor)


def test_current_refusal_names_the_raised_unit(tables):
    spec = spec_module.load(VARIANTS / "noise_90uv.toml")
    found = sized(spec, tables)
    floor = max(found.current(corner)["total_ua"] for corner in found.corners)
    tight = dataclasses.replace(found, spec=with_values(spec, supply__current_budget_ua=floor - 1e-3))
    with pytest.raises(ota.SizingError) as error:
        stage.check_current(tight)
    planned = stage_plan.stage_plan(spec).cu_f * 1e15
    assert f"raised from {planned:g} to {found.plan.cu_f * 1e15:g} fF for noise.budget_uvrms = 90 uV" in \
        str(error.value)
    assert error.value.best == pytest.approx(floor)
    stage.check_current(dataclasses.replace(found, spec=with_values(spec, supply__current_budget_ua=floor + 1e-3)))


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_current_refusal_takes_the_worst_corner_in_both_orders(tables, order):
    found = sized(spec_module.load(), tables)
    totals = {corner: found.current(corner)["total_ua"] for corner in found.corners}
    reordered = {corner: found.ota.predictions[corner] for corner in order}
    narrow = dataclasses.replace(found, ota=dataclasses.replace(found.ota, predictions=reordered))
    worst = max(order, key=totals.get)
    with pytest.raises(ota.SizingError, match=f"the stage's floor of {totals[worst]:.3f} uA at {worst}"):
        stage.check_current(dataclasses.replace(narrow, spec=with_values(supply__current_budget_ua=5.0)))


# temperature

def test_temperature_the_tables_do_not_hold_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    spec = (VARIANTS / "temperature_85c.toml").relative_to(ROOT)
    assert cli.main(["views", "--spec", str(spec), "--tables", str(TABLES), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert "supply.temp_c = 85 C" in message and "swept at 27 C" in message
    assert "make views TEMP=85" in message and "build/gmid_85C" in message
    assert "--temp 85" in message
    assert not out.exists()


def _at_temperature(table, temp_c):
    moved = copy.copy(table)
    moved.temp_c = temp_c
    return moved


def test_noise_tables_at_another_temperature_are_refused():
    spec = with_values(supply__temp_c=85.0)
    gmid = {"tt": {kind: _at_temperature(lookup.load(TABLES, kind, "tt"), 85.0) for kind in ("nfet", "pfet")}}
    swept = {"tt": {kind: noise_tables.load(NOISE_CASES, kind, "tt") for kind in ("nfet", "pfet")}}
    assert swept["tt"]["nfet"].temp_c == 27.0
    with pytest.raises(ota.SizingError) as error:
        ota.design(spec, gmid, noise_tables=swept)
    message = str(error.value)
    assert error.value.limit == "supply.temp_c" and error.value.best == 27.0
    assert "the noise table nfet tt is swept at 27 C" in message and "make views TEMP=85" in message


@pytest.mark.parametrize("temp_c", [27.0 - 1e-3, 27.0 + 1e-3])
def test_noise_tables_just_past_the_temperature_are_refused(temp_c):
    swept = {"tt": {"nfet": _at_temperature(noise_tables.load(NOISE_CASES, "nfet", "tt"), temp_c)}}
    with pytest.raises(ota.SizingError, match="noise table"):
        ota.check_temperature(spec_module.load(), swept, "noise")
    ota.check_temperature(spec_module.load(), {"tt": {"nfet": noise_tables.load(NOISE_CASES, "nfet", "tt")}}, "noise")


def test_noise_table_without_its_temperature_fails():
    with np.load(NOISE_CASES / "noise_nfet_tt.npz") as npz:
        arrays = {key: npz[key] for key in npz.files if key != "temp_c"}
    with pytest.raises(lookup.TableError, match="temp_c"):
        noise_tables.NoiseTable(arrays)


def test_noise_sweep_takes_a_temperature(monkeypatch, tmp_path):
    grids = []
    monkeypatch.setattr(noise_tables, "build", lambda out, devices, corners, grid, jobs, runs: grids.append(grid) or {})
    assert noise_tables.main(["--out", str(tmp_path), "--temp", "85"]) == 0
    assert grids[0].temp == 85.0
    assert "temp 85" in noise_tables.render("nfet", "tt", grids[0])


def make_dry(*arguments, environment=None):
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(environment or {})})


def test_make_views_at_a_temperature_sweeps_a_folder_of_its_own():
    run = make_dry("views", "TEMP=85")
    assert run.returncode == 0, run.stderr
    assert "-m klamdacsizer.gmid --out build/gmid_85C --temp=85" in run.stdout
    assert "-m klamdacsizer.gmid.noise --out build/gmid_85C --temp=85" in run.stdout
    assert "views --spec specs/mdac_sky130.toml --tables build/gmid_85C" in run.stdout
    assert "--out build/gmid " not in run.stdout


def test_make_views_takes_a_tables_folder():
    run = make_dry("views", "TABLES=build/elsewhere")
    assert run.returncode == 0, run.stderr
    assert "--tables build/elsewhere" in run.stdout and "klamdacsizer.gmid" not in run.stdout
    assert "cp build/views" not in make_dry("TABLES=build/elsewhere").stdout


def test_make_takes_no_temperature_from_the_environment():
    run = make_dry("views", environment={"TEMP": "/tmp"})
    assert run.returncode == 0, run.stderr
    assert "--tables build/gmid\n" in run.stdout and "gmid_" not in run.stdout


def test_make_refuses_a_folder_and_a_temperature():
    run = make_dry("views", "TABLES=build/elsewhere", "TEMP=85")
    assert run.returncode != 0 and "not both" in run.stderr
