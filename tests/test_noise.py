import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from klamdacsizer import kit
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.gmid import noise as noise_tables
from klamdacsizer.sizing import noise, ota
from klamdacsizer.sizing import plan as stage

CASES = Path(__file__).parent / "cases" / "noise"
TABLES = Path(__file__).parent.parent / "build" / "gmid"
CASE_GRID = noise_tables.Grid(lengths=(1.0, 2.0), vds=(0.5, 1.0), vgs_step=0.1)


def with_values(**changes):
    base = spec_module.load()
    values = dict(base.values)
    for name, value in changes.items():
        values[name.replace("__", ".")] = value
    return spec_module.Spec(base.path, values)


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


@pytest.fixture(scope="module")
def default(tables):
    return ota.design(spec_module.load(), tables)


# the split against a hand sum

def test_split_by_hand():
    # sqrt(120^2 - 85^2 - 15^2) = sqrt(14400 - 7225 - 225) = sqrt(6950) = 83.367 uV
    split = noise.split(spec_module.load())
    assert (split.budget_uvrms, split.ktc_uvrms, split.switch_uvrms) == (120.0, 85.0, 15.0)
    assert split.ota_uvrms == pytest.approx(83.367, abs=1e-3)


@pytest.mark.parametrize("sampled, fails", [(119.05, False), (119.06, True)])
def test_split_just_past_the_budget(sampled, fails):
    # 120^2 - 15^2 = 14175, whose root is 119.0588 uV: just above it nothing is left for the OTA.
    spec = with_values(noise__sampled_uvrms=sampled)
    if fails:
        with pytest.raises(noise.NoiseBudgetError, match="noise.sampled_uvrms"):
            noise.split(spec)
    else:
        assert noise.split(spec).ota_uvrms > 0


def test_total_is_the_root_sum_square_of_the_parts(default):
    result, _ = default
    for corner, p in result.noise.items():
        hand = math.sqrt(p.ktc_uvrms ** 2 + p.ota_thermal_uvrms ** 2 + p.ota_flicker_uvrms ** 2 + p.switch_uvrms ** 2)
        assert p.total_uvrms == pytest.approx(hand, rel=1e-12)
        thermal = math.sqrt(sum(p.ota.thermal_uvrms[name] ** 2 for name in ("M1", "M3", "M9")))
        assert p.ota_thermal_uvrms == pytest.approx(thermal, rel=1e-12)
        assert p.total_uvrms <= spec_module.load()["noise.budget_uvrms"]
        assert math.hypot(p.ota_thermal_uvrms, p.ota_flicker_uvrms) <= result.noise_split.ota_uvrms


def test_default_noise_against_the_core_in_ngspice(default):
    # ngspice .noise of the core in the phi2 loop with ideal capacitors (Cu 72 fF, 510 fF + Cu a side), tt, from
    # 48.8 Hz: 59.80 uV thermal (3.8 uV of it from the cascodes, which the prediction leaves out) and 27.99 uV
    # flicker at the stage input.
    p = default[0].noise["tt"]
    assert p.ota_thermal_uvrms == pytest.approx(59.80, rel=0.05)
    assert p.ota_flicker_uvrms == pytest.approx(27.99, rel=0.10)


# the bands by hand

def test_thermal_band_is_pi_over_two_of_the_pole():
    assert noise.thermal_band(1e6, 0.0) == pytest.approx(math.pi / 2 * 1e6, rel=1e-12)


def test_flicker_band_of_one_over_f_by_hand():
    # For ef = 1 the integral from f0 of 1 / (f (1 + f^2 / fc^2)) is ln(1 + fc^2 / f0^2) / 2.
    fc, f0 = 0.9e6, 200e3 / 4096
    assert noise.flicker_band(fc, f0, 1.0) == pytest.approx(math.log(1 + fc ** 2 / f0 ** 2) / 2, rel=1e-3)


def test_switch_noise_by_hand():
    # 2 sides * 4 kT * 16.4 kOhm * (15 (1/2)^2 + 1/2) * pi/2 * 0.9 MHz / 8.5^2 = (6.65 uV)^2
    plan = stage.stage_plan(spec_module.load())
    kt = stage.K_BOLTZMANN * 300.15
    hand = math.sqrt(2 * 4 * kt * 16.4e3 * 4.25 * math.pi / 2 * 0.9e6) / 8.5 * 1e6
    assert noise.switch_noise_uvrms(16.4e3, plan, 0.9e6, 27.0) == pytest.approx(hand, rel=1e-9)


# the noise tables

def test_fit_recovers_a_white_and_flicker_spectrum():
    f = np.array(CASE_GRID.frequencies)
    white, flicker, ef, miss = noise_tables.fit(f, 1e-24 + 3e-19 / f ** 0.89)
    assert (white, flicker, ef) == (pytest.approx(1e-24, rel=1e-3), pytest.approx(3e-19, rel=1e-3),
                                    pytest.approx(0.89))
    assert miss < 1e-3


def test_a_spectrum_that_is_no_fit_fails():
    f = np.array(CASE_GRID.frequencies)
    assert noise_tables.fit(f, 1e-24 * (1 + (f > 1e4) * 3))[3] > noise_tables.FIT_TOLERANCE
    assert noise_tables.fit(f, -np.ones_like(f))[3] == math.inf


def test_case_log_parses_to_the_case_table():
    log = (CASES / "noise_nfet_tt_ngspice.log").read_text()
    parsed = noise_tables.parse(log, "nfet", CASE_GRID)
    table = noise_tables.load(CASES, "nfet", "tt")
    np.testing.assert_allclose(parsed["flicker"], table.data["flicker"], rtol=1e-12, equal_nan=True)


@pytest.mark.parametrize("garble", ["drop", "word", "rows"])
def test_garbled_logs_fail(garble):
    lines = (CASES / "noise_nfet_tt_ngspice.log").read_text().splitlines()
    points = [i for i, line in enumerate(lines) if line.startswith("noise_point")]
    if garble == "drop":
        del lines[points[5]]
    elif garble == "word":
        lines[points[5]] = lines[points[5]].replace("noise_point 1 ", "noise_point one ")
    else:
        lines = [line for line in lines if not line.startswith("noise_rows")]
    with pytest.raises((lookup.TableError, ValueError)):
        noise_tables.parse("\n".join(lines), "nfet", CASE_GRID)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(lookup.TableError, match="no such noise table"):
        noise_tables.load(tmp_path, "nfet", "tt")
    (tmp_path / "noise_nfet_tt.npz").write_bytes(b"not a table")
    with pytest.raises(lookup.TableError, match="not a readable"):
        noise_tables.load(tmp_path, "nfet", "tt")
    with np.load(CASES / "noise_nfet_tt.npz") as npz:
        arrays = dict(npz)
    arrays["gamma"] = -arrays["gamma"]
    with pytest.raises(lookup.TableError, match="not positive"):
        noise_tables.NoiseTable(arrays)


def test_sizing_without_noise_tables_fails(tables, tmp_path):
    with pytest.raises(ota.SizingError, match="noise tables") as error:
        ota.load_noise_tables(tables, tmp_path)
    assert error.value.limit == "noise tables"


def test_lookups_outside_the_table_fail():
    table = noise_tables.load(CASES, "nfet", "tt")
    with pytest.raises(lookup.OutOfTable, match="L = 3 um"):
        table.at(gm_id=10.0, l=3.0, vds=1.0)
    with pytest.raises(lookup.OutOfTable, match="VDS"):
        table.at(gm_id=10.0, l=1.0, vds=1.2)
    with pytest.raises(lookup.OutOfTable, match="gm/ID = 30"):
        table.at(gm_id=30.0, l=1.0, vds=1.0)


def test_flicker_scales_as_one_over_w():
    # One point, L = 1 um, VDS 1 V, VGS 1.0 V: S_vg W L of a 4 um finger within 3 % of a 2 um one.
    narrow = noise_tables.load(CASES, "nfet", "tt")
    wide = noise_tables.load(CASES / "w4", "nfet", "tt")
    index = list(np.round(np.arange(0.5, 2.51, 0.1), 6)).index(1.0)
    assert wide.data["flicker"][0, 0, index] == pytest.approx(narrow.data["flicker"][0, 1, index], rel=0.03)


def test_nfet_thermal_factor_is_positive_where_saturated():
    table = noise_tables.load(CASES, "nfet", "tt")
    valid = np.isfinite(table.data["gamma"])
    assert valid.any() and np.all(table.data["gamma"][valid] > 0)


# worst of and the noise check

def _trial(values):
    parts = {corner: noise.NoisePrediction(80.0, thermal, 20.0, 5.0, None) for corner, thermal in values.items()}
    return ota.Trial(sizes=None, predictions={}, lc=1.0, ls=1.0, noise=parts)


@pytest.mark.parametrize("values", [{"tt": 50.0, "ss": 60.0}, {"tt": 60.0, "ss": 50.0}])
def test_noisiest_corner_in_both_orders(values):
    corner, _ = _trial(values).noisiest()
    assert values[corner] == 60.0


def test_noise_share_just_past_the_quietest_fails(tables):
    short = dataclasses.replace(ota.SEARCH, lengths=(1.0, 8.0), unit_capacitor_max_f=0.0)
    spec = spec_module.load()

    def switch_for(share):
        return math.sqrt(120.0 ** 2 - 85.0 ** 2 - share ** 2)

    with pytest.raises(ota.SizingError) as error:
        ota.design(spec, tables, search=short, noise_choices=noise.NoiseChoices(switch_uvrms=switch_for(30.0)))
    assert error.value.limit == "noise.budget_uvrms"
    best = error.value.best
    result, _ = ota.design(spec, tables, search=short,
                           noise_choices=noise.NoiseChoices(switch_uvrms=switch_for(best + 0.01)))
    assert max(math.hypot(p.ota_thermal_uvrms, p.ota_flicker_uvrms) for p in result.noise.values()) <= best + 0.01
    with pytest.raises(ota.SizingError) as error:
        ota.design(spec, tables, search=short, noise_choices=noise.NoiseChoices(switch_uvrms=switch_for(best - 0.01)))
    assert error.value.limit == "noise.budget_uvrms" and error.value.best == pytest.approx(best)
