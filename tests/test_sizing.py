import dataclasses
import math
import re
from pathlib import Path

import pytest

from klamdacsizer import kit
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import ota
from klamdacsizer.sizing import plan as stage

CASES = Path(__file__).parent / "cases" / "gmid"
# The search cases need every corner and length, which only the full tables of make gmid hold.
TABLES = Path(__file__).parent.parent / "build" / "gmid"


@pytest.fixture(scope="module")
def tt():
    return {"nfet": lookup.load(CASES, "nfet", "tt"), "pfet": lookup.load(CASES, "pfet", "tt")}


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


def with_values(**changes):
    """The default specification with fields changed, each given as section__key."""
    base = spec_module.load()
    values = dict(base.values)
    for name, value in changes.items():
        key = name.replace("__", ".")
        assert key in values
        values[key] = value
    return spec_module.Spec(base.path, values)


_designs = {}


def design(spec, tables, choices=ota.Choices(), search=ota.SEARCH):
    """ota.design, once for each specification and choice; a SizingError is kept and raised again."""
    key = (tuple(sorted(spec.values.items())), choices, search)
    if key not in _designs:
        try:
            _designs[key] = ota.design(spec, tables, choices, search)
        except ota.SizingError as error:
            _designs[key] = error
    found = _designs[key]
    if isinstance(found, ota.SizingError):
        raise found
    return found


def refusal(spec, tables, choices=ota.Choices(), search=ota.SEARCH):
    with pytest.raises(ota.SizingError) as error:
        design(spec, tables, choices, search)
    return error.value


# The cases just inside and just past a limit search two lengths, for speed; the limit's logic is the same.
SHORT = dataclasses.replace(ota.SEARCH, lengths=(1.0, 2.0, 8.0))


# hand calculations

def test_ktc_capacitor_by_hand():
    # 2 k T / v^2 at 27 C and 100 uV: 2 * 1.380649e-23 * 300.15 / 1e-8 = 0.8288 pF; sqrt(2 k T / 833 fF) = 99.75 uV,
    # and 101.2 uV with 24.8 fF on the summing node: sqrt(2 k T 857.8 fF) / 833 fF.
    assert stage.ktc_cs(100.0, 27.0) == pytest.approx(0.8288e-12, rel=1e-3)
    assert stage.ktc_noise_uvrms(833e-15, 27.0) == pytest.approx(99.75, rel=1e-3)
    assert stage.ktc_noise_uvrms(833e-15, 27.0, 24.8e-15) == pytest.approx(101.2, rel=1e-3)
    # 85 uV with the 80 fF estimate: Cs = (kT + sqrt(kT^2 + 2 kT Cp v^2)) / v^2 = (4.1441e-21 + 4.6866e-21) /
    # 7.225e-9 = 1.2222 pF; 17 units: 71.9 fF -> 72 fF, 1224 fF a side, 84.93 uV.
    plan = stage.stage_plan(spec_module.load())
    assert stage.ktc_cs(85.0, 27.0, 80e-15) == pytest.approx(1.2222e-12, rel=1e-3)
    assert plan.dac_units == 15
    assert plan.cu_f == pytest.approx(72e-15, rel=1e-9)
    assert plan.cs_f == pytest.approx(17 * 72e-15, rel=1e-9)
    assert plan.cf_f == pytest.approx(2 * 72e-15, rel=1e-9)
    assert plan.gain == pytest.approx(8.5)
    assert stage.ktc_noise_uvrms(plan.cs_f, 27.0, 80e-15) == pytest.approx(84.93, rel=1e-3)


@pytest.mark.parametrize("sampled, cu_ff", [(85.0, 72), (84.9, 73)])
def test_unit_capacitor_rounds_up_just_past_a_whole_ff(sampled, cu_ff):
    # 85 uV needs 71.9 fF; 84.9 uV needs 72.1 fF, which rounds up to 73 fF.
    plan = stage.stage_plan(with_values(noise__sampled_uvrms=sampled))
    assert plan.cu_f == pytest.approx(cu_ff * 1e-15, rel=1e-9)


def test_gbw_by_hand():
    plan = stage.stage_plan(spec_module.load())
    # tau: (2.2 us - 0.44 us) / ln(1 / (0.0005 * 2)) = 1.76 us / 6.9078 = 0.25479 us
    assert plan.tau_s == pytest.approx(1.76e-6 / math.log(1000), rel=1e-6)
    cp = 25e-15
    beta = 144e-15 / (1224e-15 + 25e-15)
    assert stage.feedback_factor(plan, cp) == pytest.approx(beta, rel=1e-9)
    assert stage.gbw_hz(plan, cp) == pytest.approx(1 / (2 * math.pi * beta * 0.25479e-6), rel=1e-4)
    # Load a side: back end 500 fF, CMFB 72 fF, OTA output 30 fF, and Cf (144 fF) in series with the rest.
    assert stage.load_f(plan, cp, 30e-15) == pytest.approx((500 + 72 + 30 + (1 - beta) * 144) * 1e-15, rel=1e-9)


def test_enob_limit_by_hand():
    # Step at the input 2 * 2 V / 1024 / 8.5 = 459.6 uV, / sqrt(12) = 132.7 uV. Full scale 8/8.5 * 2 V = 1.882 V
    # peak: 1.3309 V rms over sqrt(132.7^2 + 120^2) = 178.9 uV is 77.43 dB, (77.43 - 1.76) / 6.02 = 12.57 bit.
    plan = stage.stage_plan(spec_module.load())
    assert plan.quantization_uvrms == pytest.approx(132.66, abs=0.01)
    assert plan.full_scale_v == pytest.approx(8 / 8.5 * 2.0)
    assert plan.enob_limit_bits == pytest.approx(12.57, abs=0.005)
    # Vref = 1 V: 0.6655 V rms over sqrt(66.3^2 + 120^2) = 137.1 uV, 11.95 bit.
    quantization = stage.quantization_uvrms(1.0, 10, 8.5)
    assert stage.enob_bits(8 / 8.5, 120.0, quantization) == pytest.approx(11.95, abs=0.005)
    # The ideal 13-bit quantizer alone gives 13.00 bit.
    assert stage.enob_bits(plan.full_scale_v, 0.0, plan.quantization_uvrms) == pytest.approx(13.0, abs=1e-9)


def test_enob_follows_backend_bits_and_noise():
    plan = stage.stage_plan(spec_module.load())
    assert stage.stage_plan(with_values(converter__backend_bits=12)).enob_limit_bits > plan.enob_limit_bits
    assert stage.stage_plan(with_values(noise__budget_uvrms=150.0)).enob_limit_bits < plan.enob_limit_bits


def test_pair_gm_into_the_load_by_hand(tt):
    plan = stage.stage_plan(spec_module.load())
    choices = dataclasses.replace(ota.Choices(), l_pair=1.0)  # the case tables hold L = 1 and 4 um
    gbw, cp = 7.0e6, 25e-15
    current, pair, cgg = ota._pair_size(tt["nfet"], plan, choices, gbw, cp, 1.65, 0.5)
    c_load = stage.load_f(plan, cp, choices.cout_f)
    gm1 = 2 * math.pi * gbw * c_load  # about 29 uS
    assert current * choices.gm_id_pair == pytest.approx(gm1, rel=1e-9)
    point = tt["nfet"].at_gmid(gm_id=choices.gm_id_pair, l=1.0, vds=1.65, vsb=0.5, w=pair.w_finger_um)
    assert pair.w_total_um == pytest.approx(current / point["id_w"], rel=0.02)
    assert pair.fingers % 2 == 0
    assert pair.l_um == choices.l_pair
    assert cgg == pytest.approx(point["cgg_w"] * current / point["id_w"], rel=0.02)


def op(table, current, fingers, length, vds, vsb):
    return ota._op(table, current, ota.DeviceSize(w_finger_um=2.0, l_um=length, fingers=fingers), vds, vsb)


@pytest.fixture(scope="module")
def hand_ops(tt):
    n, p = tt["nfet"], tt["pfet"]
    return {
        "M1": op(n, 1.75e-6, 4, 1.0, 1.65, 0.5),
        "M3": op(p, 4.0e-6, 10, 4.0, 0.5, 0.0),
        "M5": op(p, 2.25e-6, 4, 1.0, 1.0, 0.5),
        "M7": op(n, 2.25e-6, 2, 1.0, 1.0, 0.5),
        "M9": op(n, 2.25e-6, 2, 4.0, 0.5, 0.0),
    }


def test_dc_gain_against_gm_ro_by_hand(tt, hand_ops):
    n, p = tt["nfet"], tt["pfet"]

    # By hand, from the table's own figures at 2 um fingers: ro = 1 / (gds/ID * ID), gm = gm/ID * ID; the cascodes
    # boost by (gm + gmbs) ro; A = gm1 * (R_up || R_down).
    def figure(table, current, width, length, vds, vsb):
        point = table.at_current(id_w=current / width, l=length, vds=vds, vsb=vsb, w=2.0)
        return point["gm_id"] * current, 1 / (point["gds_id"] * current), point["gmbs_id"] * current

    gm1, ro1, _ = figure(n, 1.75e-6, 8.0, 1.0, 1.65, 0.5)
    _, ro3, _ = figure(p, 4.0e-6, 20.0, 4.0, 0.5, 0.0)
    gm5, ro5, gmbs5 = figure(p, 2.25e-6, 8.0, 1.0, 1.0, 0.5)
    gm7, ro7, gmbs7 = figure(n, 2.25e-6, 4.0, 1.0, 1.0, 0.5)
    _, ro9, _ = figure(n, 2.25e-6, 4.0, 4.0, 0.5, 0.0)
    r_up = (gm5 + gmbs5) * ro5 * (ro3 * ro1 / (ro3 + ro1))
    r_down = (gm7 + gmbs7) * ro7 * ro9
    hand = gm1 * r_up * r_down / (r_up + r_down)
    # The code adds the plain ro terms (a few per cent); a factor of 2 is far outside 10 %.
    assert ota.dc_gain(hand_ops) == pytest.approx(hand, rel=0.10)
    assert 20 * math.log10(hand) > 60


def scaled(ops, name, factor):
    changed = dict(ops)
    changed[name] = dataclasses.replace(ops[name], gds=ops[name].gds * factor)
    return changed


def test_gain_sensitivity_by_hand(hand_ops):
    # A cascoded output resistance goes as gm ro^2, so all five gds scaled together scale the gain by 1 / k^2: the
    # sensitivities add up to -2, less the plain ro terms' share.
    sensitivity = ota.gain_sensitivity(hand_ops)
    assert set(sensitivity) == {"M1", "M3", "M5", "M7", "M9"}
    assert all(value < 0 for value in sensitivity.values())
    assert sum(sensitivity.values()) == pytest.approx(-2.0, abs=0.1)


@pytest.mark.parametrize("worse, better", [(("M7", "M9"), ("M3", "M5")), (("M3", "M5"), ("M7", "M9"))])
def test_limiting_device_in_both_orders(hand_ops, worse, better):
    # A tenfold gds on one side's devices puts the device that limits on that side, whichever side it is.
    ops = hand_ops
    for name in worse:
        ops = scaled(ops, name, 10.0)
    for name in better:
        ops = scaled(ops, name, 0.1)
    name, sensitivity = ota.limiting_device(ops)
    assert name in worse
    assert all(sensitivity < ota.gain_sensitivity(ops)[other] for other in better)


def test_ugf_of_the_bench_by_hand():
    plan = stage.stage_plan(spec_module.load())
    cp = 25e-15
    # The bench load is the stage's phi2 load outside the OTA: 500 + 72 + (1 - beta) 144 fF.
    beta = 144 / (1224 + 25)
    assert ota.bench_load_f(plan, cp) == pytest.approx((500 + 72 + (1 - beta) * 144) * 1e-15, rel=1e-9)


def test_pair_width_copy_cuts_only_the_pair():
    size = ota.DeviceSize
    pair = size(w_finger_um=2.0, l_um=1.0, fingers=4)
    sizes = ota.Sizes({"M1": pair, "M2": pair, "M0": size(w_finger_um=0.5, l_um=2.0, fingers=7)},
                      0.5e-6, 1.75e-6, 4e-6, 2.25e-6)
    quarter = ota.with_pair_width(sizes, 0.25)
    assert quarter.devices["M1"] == size(w_finger_um=0.5, l_um=1.0, fingers=4)
    assert quarter.devices["M2"] == size(w_finger_um=0.5, l_um=1.0, fingers=4)
    assert quarter.devices["M0"] == size(w_finger_um=0.5, l_um=2.0, fingers=7)
    assert sizes.devices["M1"] == size(w_finger_um=2.0, l_um=1.0, fingers=4)


# temperature

def test_tables_at_another_temperature_are_refused(tt):
    spec = with_values(supply__temp_c=125.0)
    with pytest.raises(ota.SizingError) as error:
        ota.design(spec, {"tt": tt})
    message = str(error.value)
    assert "supply.temp_c" in message and "125 C" in message and "27 C" in message and "--temp 125" in message
    assert error.value.limit == "supply.temp_c"


@pytest.mark.parametrize("temp_c", [27.0 - 1e-3, 27.0 + 1e-3])
def test_temperature_just_past_the_tables_is_refused(tt, temp_c):
    with pytest.raises(ota.SizingError, match="supply.temp_c"):
        ota.check_temperature(with_values(supply__temp_c=temp_c), {"tt": tt})


def test_temperature_of_the_tables_passes(tt):
    ota.check_temperature(spec_module.load(), {"tt": tt})


# the default design

@pytest.fixture(scope="module")
def default(tables):
    return design(spec_module.load(), tables)


def test_default_design_keeps_every_limit(default):
    result, _ = default
    spec = spec_module.load()
    for p in result.predictions.values():
        assert p.dc_gain_db >= spec["accuracy.ota_gain_min_db"] + spec["accuracy.gain_margin_db"]
        assert p.pm_loop_deg >= result.choices.pm_loop_min_deg
        assert p.current_ua <= spec["supply.current_budget_ua"]
        assert p.vds_margin_v > result.choices.min_margin_v
        assert 0 < p.pm_deg < 90


def test_current_shares_at_each_corner(default):
    result, sizes = default
    nominal = 2 * sizes.i_src_a + (3 + result.choices.nbias_fingers) * sizes.ibias_a
    for p in result.predictions.values():
        assert p.current_signal_ua + p.current_bias_ua + p.current_ibias_ua == pytest.approx(p.current_ua, rel=1e-12)
        assert p.current_ibias_ua == pytest.approx(sizes.ibias_a * 1e6)
        # Each mirror at its own VDS: a few per cent from the ratio of fingers, never a factor.
        assert p.current_ua == pytest.approx(nominal * 1e6, rel=0.05)
        assert p.current_ua != pytest.approx(nominal * 1e6, rel=1e-6)


def test_loop_crosses_at_beta_times_the_gbw(default):
    # The phi2 loop gain is beta gm1 / (s C): it crosses near beta times the bench's unity-gain frequency, which
    # sees nearly the same load, and keeps more phase there.
    result, _ = default
    for p in result.predictions.values():
        assert p.beta == pytest.approx(144 / (1224 + result.cp_f * 1e15), rel=0.02)
        # The bench's unity feedback puts the pair's gate (about 70 fF at L = 2 um) on the output as well.
        assert p.loop_crossover_hz == pytest.approx(p.beta * p.ugf_hz, rel=0.15)
        assert p.pm_loop_deg > p.pm_deg


def test_unsettled_operating_point_fails(default, tables):
    result, sizes = default
    spec = spec_module.load()
    search = dataclasses.replace(ota.SEARCH, sweeps=1)
    with pytest.raises(ota.NotSettled, match="Search.sweeps = 1 "):
        ota.predict(spec, tables["tt"], sizes, result.choices, result.plan, result.cp_f, "tt", search)


# current budget

def test_budget_below_the_ota_alone(tables):
    error = refusal(with_values(supply__current_budget_ua=5.0), tables)
    message = str(error)
    assert error.limit == "supply.current_budget_ua"
    assert "supply.current_budget_ua = 5 uA" in message
    for part in ("signal branches", "bias branches", "ibias pin"):
        assert re.search(part + r" \d+\.\d+ uA", message)
    assert f"{error.best:.3f} uA" in message


def test_budget_below_the_faster_ota(tables):
    error = refusal(with_values(supply__current_budget_ua=12.0, accuracy__settling_error_pct_fs=0.01), tables)
    assert "supply.current_budget_ua = 12 uA" in str(error)
    assert error.best > 12.0


def test_budget_just_above_the_total_passes_and_just_below_fails(tables):
    least = refusal(with_values(supply__current_budget_ua=5.0), tables, search=SHORT).best
    result, _ = design(with_values(supply__current_budget_ua=least + 1e-3), tables, search=SHORT)
    assert max(p.current_ua for p in result.predictions.values()) <= least + 1e-3
    error = refusal(with_values(supply__current_budget_ua=least - 1e-3), tables, search=SHORT)
    assert error.limit == "supply.current_budget_ua"
    assert error.best == pytest.approx(least)


# gain

def test_gain_out_of_reach_names_fields_gain_and_device(tables):
    error = refusal(with_values(accuracy__ota_gain_min_db=87.0), tables)
    message = str(error)
    assert error.limit == "accuracy.ota_gain_min_db"
    assert "accuracy.ota_gain_min_db = 87 dB" in message and "accuracy.gain_margin_db = 6 dB" in message
    assert "need 93 dB" in message
    assert f"{error.best:.2f} dB" in message and error.best < 93.0
    device = r"M(1|3|5|7|9) \((input pair|[np]fet (source|cascode|sink)), L = \d+ um"
    assert re.search("limited by the gds of " + device, message)


def test_gain_floor_just_below_the_best_passes_and_just_above_fails(tables):
    best = refusal(with_values(accuracy__ota_gain_min_db=100.0), tables, search=SHORT).best
    margin = spec_module.load()["accuracy.gain_margin_db"]
    result, _ = design(with_values(accuracy__ota_gain_min_db=best - margin - 0.01), tables, search=SHORT)
    assert min(p.dc_gain_db for p in result.predictions.values()) >= best - 0.01
    error = refusal(with_values(accuracy__ota_gain_min_db=best - margin + 0.01), tables, search=SHORT)
    assert error.limit == "accuracy.ota_gain_min_db"
    assert error.best == pytest.approx(best)


# phase margin of the phi2 loop

@pytest.mark.parametrize("settling", [0.05, 0.01])
def test_high_gain_keeps_the_loop_floor_and_predicts_the_bench_pm(tables, settling):
    result, _ = design(with_values(accuracy__ota_gain_min_db=74.0, accuracy__settling_error_pct_fs=settling), tables)
    for p in result.predictions.values():
        assert p.pm_loop_deg >= result.choices.pm_loop_min_deg
        assert 0 < p.pm_deg < p.pm_loop_deg
        assert p.dc_gain_db >= 80.0
        assert p.gain_extreme_db >= 74.0


def test_pm_floor_just_below_the_design_passes(default, tables):
    result, sizes = default
    least = min(p.pm_loop_deg for p in result.predictions.values())
    choices = dataclasses.replace(ota.Choices(), pm_loop_min_deg=least - 0.01)
    again, same = design(spec_module.load(), tables, choices)
    assert same == sizes


def test_pm_floor_just_above_the_best_fails(tables):
    floor = dataclasses.replace(ota.Choices(), pm_loop_min_deg=90.0)
    best = refusal(spec_module.load(), tables, floor, SHORT).best
    choices = dataclasses.replace(ota.Choices(), pm_loop_min_deg=best + 0.01)
    error = refusal(spec_module.load(), tables, choices, SHORT)
    assert error.limit == "Choices.pm_loop_min_deg"
    assert error.best == pytest.approx(best)
    assert f"Choices.pm_loop_min_deg = {best + 0.01:g} deg" in str(error)
    assert f"{best:.2f} deg" in str(error)
    choices = dataclasses.replace(ota.Choices(), pm_loop_min_deg=best - 0.01)
    result, _ = design(spec_module.load(), tables, choices, SHORT)
    assert min(p.pm_loop_deg for p in result.predictions.values()) >= best - 0.01


# gain over the output swing

def test_default_keeps_the_gain_at_the_swing_extremes(default):
    result, _ = default
    for p in result.predictions.values():
        assert p.gain_extreme_db >= spec_module.load()["accuracy.ota_gain_min_db"]
        assert p.gain_extreme_vv < p.gain_peak_vv
        assert p.gain_extreme_vv == pytest.approx((p.gain_side_lo_vv + p.gain_side_hi_vv) / 2, rel=1e-12)
        assert p.swing_lo_v < 1.65 < p.swing_hi_v
        assert p.swing_lo_v + p.swing_hi_v == pytest.approx(3.3, abs=1e-9)


def test_swing_gain_just_below_the_best_passes_and_just_above_fails(tables):
    # With no margin on the peak, the gain at VCM -+ Vref/2 is the limit that binds.
    error = refusal(with_values(accuracy__ota_gain_min_db=80.0, accuracy__gain_margin_db=0.0), tables, search=SHORT)
    assert error.limit == "accuracy.ota_gain_min_db" and "VCM -+ Vref/2" in str(error)
    best = error.best
    result, _ = design(with_values(accuracy__ota_gain_min_db=best - 0.01, accuracy__gain_margin_db=0.0), tables,
                       search=SHORT)
    assert min(p.gain_extreme_db for p in result.predictions.values()) >= best - 0.01
    error = refusal(with_values(accuracy__ota_gain_min_db=best + 0.01, accuracy__gain_margin_db=0.0), tables,
                    search=SHORT)
    assert "VCM -+ Vref/2" in str(error) and error.best == pytest.approx(best)


def test_matched_devices_have_two_fingers_and_the_reference_is_not_one(default):
    result, sizes = default
    for name in ("M1", "M3", "M5", "M7", "M9", "MB1", "MB2", "MB3", "MB4"):
        assert sizes.devices[name].fingers >= 2, name
    fold = sizes.devices["M3"].fingers / sizes.devices["M0"].fingers
    assert fold >= result.choices.fold_ratio
    assert (fold - 1) / (fold - 0.5) > 0.3
