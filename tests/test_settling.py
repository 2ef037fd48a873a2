import dataclasses
import math
import re
import types
from pathlib import Path

import pytest

from klamdacsizer import benches, kit, predict
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.post import settling as post
from klamdacsizer.post.ota_gain import PostError
from klamdacsizer.sim import values
from klamdacsizer.sizing import cmfb, ota, settling, switches, timing
from klamdacsizer.sizing import plan as stage

# One run of the deck at tt on a stand-in stage (the OTA and array cells with ideal switches, comparators and a
# continuous CMFB); each case edits a copy.
CASES = Path(__file__).parent / "cases" / "settling"
RUN_LOG = (CASES / "standin_tt.run.log").read_text()
DECK = (CASES / "standin_tt.run.sp").read_text()
PREDICTION = CASES / "predict.toml"
TABLES = Path(__file__).parent.parent / "build" / "gmid"
VREF = 2.0
VCM = 1.65
STAGE_PORTS = (["vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "vcm", "ibias", "p1", "p1e", "p2", "lat", "cal"]
               + [f"dcal{k}" for k in range(1, 16)] + [f"dout{k}" for k in range(1, 16)] + ["vdd", "vss"])


def judge(run_log=RUN_LOG, deck=DECK, data=None, corner="tt"):
    return post.judge(run_log, deck, data if data is not None else predict.read(PREDICTION), corner)


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match[1]] = match[2]
    return found


def logged(name, text=RUN_LOG):
    return values.read(text, [name])[name]


def with_value(name, value, text=RUN_LOG):
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return changed


def scaled_samples(name, factor, text=RUN_LOG):
    """The log with every error sample of one conversion multiplied by factor."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.strip() == f"settling: samples {name} begin":
            inside = True
        elif line.strip() == f"settling: samples {name} end":
            inside = False
        elif inside and line.startswith("sample "):
            _, time, error = line.split()
            line = f"sample {time} {float(error) * factor:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# the post script on a run

def test_good_run_prints_settling_time_tau_and_prediction_error():
    lines = judge()
    found = figures(lines)
    assert set(found) == {"settling_time_us", "tau_us", "pred_err_pct"}
    data = predict.read(PREDICTION)
    want = predict.figures(data, "settling", "tt", ["settling_time_us", "tau_us"])
    errors = [abs(float(found[name]) / want[name] - 1) * 100 for name in want]
    assert float(found["pred_err_pct"]) == pytest.approx(max(errors), rel=1e-4)
    assert 0.1 < float(found["tau_us"]) < 0.3
    assert 0.5 < float(found["settling_time_us"]) < 2.2


def test_error_at_the_end_of_phi2_is_compared_on_its_own_line():
    lines = judge()
    data = predict.read(PREDICTION)
    predicted = data["settling"]["tt"]["error_pct_fs"]
    measured = max(logged(f"{name}_error_pct_fs") for name in ("up", "down", "cal_up", "cal_down"))
    line = next(line for line in lines if line.startswith("settling: error at the end of phi2"))
    assert f"{measured:.4g} % FS against {predicted:.4g} % FS predicted" in line
    assert f"{abs(measured / predicted - 1) * 100:.2f} % off" in line
    # ten times the predicted error moves that comparison, not pred_err_pct
    data["settling"]["tt"]["error_pct_fs"] = 10 * predicted
    moved = judge(data=data)
    assert figures(moved)["pred_err_pct"] == figures(lines)["pred_err_pct"]
    assert f"{abs(measured / predicted / 10 - 1) * 100:.2f} % off" in "\n".join(moved)


def test_each_case_prints_its_predicted_start():
    data = predict.read(PREDICTION)
    lines = judge()
    for name in ("up", "down", "cal_up", "cal_down"):
        want = f"({data['settling']['tt'][f'{name}_start_v']:.4f} V predicted)"
        assert any(line.startswith(f"settling: {name}: output") and want in line for line in lines)


@pytest.mark.parametrize("figure", ["tau_us", "settling_time_us", "error_pct_fs"])
def test_prediction_that_compares_too_little_fails(figure):
    data = predict.read(PREDICTION)
    del data["settling"]["compared"][figure]
    with pytest.raises(PostError, match=f"does not name {figure}"):
        judge(data=data)


def test_prediction_without_a_case_start_fails():
    data = predict.read(PREDICTION)
    del data["settling"]["tt"]["cal_down_start_v"]
    with pytest.raises(predict.PredictionError, match="cal_down_start_v"):
        judge(data=data)


def test_wrong_code_voids():
    lines = judge(with_value("up_code", "1.100000e+01"))
    assert figures(lines) == {name: "failed" for name in post.FIGURES}
    assert any("conversion up decided code 11, not 12" in line for line in lines)


def test_code_that_is_not_whole_fails():
    with pytest.raises(PostError, match="up_code"):
        judge(with_value("up_code", "1.150000e+01"))


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_residue_just_past_5_percent_of_vref_voids(sign):
    lines = judge(with_value("cal_up_settled_v", f"{2.0 + sign * 0.1001:.7e}"))
    assert figures(lines)["error_pct_fs"] == "failed"
    assert any("conversion cal_up settled at" in line and "limit 100 mV" in line for line in lines)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_residue_just_inside_5_percent_of_vref_passes(sign):
    found = figures(judge(with_value("cal_up_settled_v", f"{2.0 + sign * 0.0999:.7e}")))
    assert "failed" not in found.values()


def test_normal_residue_a_code_off_voids():
    # a late latch or a wrong sense puts the DAC one code off: 2 Vref away
    lines = judge(with_value("down_settled_v", f"{-0.9 + VREF:.7e}"))
    assert figures(lines)["tau_us"] == "failed"


def test_common_mode_start_just_past_10mv_voids():
    start = logged("vocm_start_v")
    assert figures(judge(with_value("vocm_first_v", f"{start + 0.0101:.7e}")))["pred_err_pct"] == "failed"
    assert "failed" not in figures(judge(with_value("vocm_first_v", f"{start - 0.0099:.7e}"))).values()


def test_common_mode_just_past_50mv_from_vcm_voids():
    lines = judge(with_value("lead_vocm_v", f"{VCM - 0.0502:.7e}"))
    assert figures(lines)["settling_time_us"] == "failed"
    assert "failed" not in figures(judge(with_value("lead_vocm_v", f"{VCM - 0.0498:.7e}"))).values()


def test_missing_figure_fails():
    text = re.sub(r"^cal_down_settled_v = .*\n", "", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match="cal_down_settled_v"):
        judge(text)


def test_garbled_figure_fails():
    with pytest.raises(values.ParseError, match="up_settled_v"):
        judge(with_value("up_settled_v", "8.98x-01"))


def test_failed_figure_of_the_deck_fails():
    with pytest.raises(values.ParseError, match="up_error_pct_fs"):
        judge(with_value("up_error_pct_fs", "failed"))


def test_garbled_sample_fails():
    text = re.sub(r"^sample (\S+) (\S+)$", r"sample \1 \2x", RUN_LOG, count=1, flags=re.M)
    with pytest.raises(PostError, match="not two numbers"):
        judge(text)


def test_missing_sample_block_fails():
    text = RUN_LOG.replace("settling: samples cal_down end", "")
    with pytest.raises(PostError, match="samples of cal_down"):
        judge(text)


def test_deck_with_other_conditions_fails():
    deck = re.sub(r"^\.param long_phi2=.*$", ".param long_phi2=6u", DECK, flags=re.M)
    with pytest.raises(benches.DeckError, match="long_phi2"):
        judge(deck=deck)


def test_corner_not_predicted_fails():
    with pytest.raises(predict.PredictionError, match="settling.ss"):
        data = predict.read(PREDICTION)
        del data["settling"]["ss"]
        judge(data=data, corner="ss")


def test_prediction_without_the_settling_limit_fails():
    data = predict.read(PREDICTION)
    del data["spec"]["accuracy"]["settling_error_pct_fs"]
    with pytest.raises(PostError, match="settling_error_pct_fs"):
        judge(data=data)


def test_prediction_with_unequal_sequence_lists_fails():
    data = predict.read(PREDICTION)
    data["settling"]["residue_v"] = data["settling"]["residue_v"][:-1]
    with pytest.raises(PostError, match="not all 6 long"):
        judge(data=data)


@pytest.mark.parametrize("worse", ["up", "cal_down"])
def test_worst_case_sets_the_figures(worse):
    # A conversion whose error is 100 times larger takes tau ln 100 longer to settle.
    base = {name: post.tail(samples, 0.002, 0.02, 0.0004) for name, samples in
            post.read_samples(RUN_LOG, ["up", "down", "cal_up", "cal_down"]).items()}
    found = figures(judge(scaled_samples(worse, 100.0)))
    want = base[worse].settling_time_s + base[worse].tau_s * math.log(100)
    assert float(found["settling_time_us"]) == pytest.approx(want * 1e6, rel=1e-2)


# the pick of the worst

def test_worst_in_both_orders():
    assert post.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert post.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert post.worst({"a": 3.0, "b": -4.0}) == ("a", 3.0)
    assert post.worst({"a": 2.0, "b": 2.0}) == ("a", 2.0)
    with pytest.raises(PostError):
        post.worst({})


# the tau fit and the settling time

def exponential(tau, start=-3.0, step=10e-9, length=2.2e-6):
    return [(n * step, start * math.exp(-n * step / tau)) for n in range(round(length / step) + 1)]


@pytest.mark.parametrize("tau", [0.12e-6, 0.2e-6, 0.35e-6])
def test_tau_fit_of_an_exponential(tau):
    found, count, first, last = post.fit_tau(exponential(tau), 0.02, 0.0004)
    assert found == pytest.approx(tau, rel=0.01)
    assert count >= post.MIN_FIT_SAMPLES
    assert 0.0004 <= last < first < 0.02


def test_tau_fit_after_slewing():
    # slewing at 5 V/us, then the tanh loop of the prediction
    tau, linear = 0.18e-6, 5e6 * 0.18e-6
    points = [(n * 10e-9, settling.error_after(n * 10e-9, 3.5, tau, linear)) for n in range(221)]
    found, *_ = post.fit_tau(points, 0.02, 0.0004)
    assert found == pytest.approx(tau, rel=0.01)
    limit = 0.002
    assert post.settling_time(points, limit, found) == pytest.approx(
        settling.time_to(limit, 3.5, tau, linear), abs=0.5e-9)


def test_tau_fit_with_too_few_samples_fails():
    with pytest.raises(PostError, match="fewer than"):
        post.fit_tau(exponential(0.2e-6, step=100e-9), 0.02, 0.0004)


def test_tau_fit_of_a_ringing_tail_fails():
    points = [(t, e * math.cos(2 * math.pi * t / 0.4e-6)) for t, e in exponential(0.2e-6)]
    with pytest.raises(PostError, match="changes sign|fewer than"):
        post.fit_tau(points, 0.02, 0.0004)


def test_settling_time_interpolates_in_the_logarithm():
    tau = 0.2e-6
    want = tau * math.log(3.0 / 0.002)
    assert post.settling_time(exponential(tau), 0.002, tau) == pytest.approx(want, abs=1e-12)


def test_settling_time_past_the_last_sample_is_carried_on_by_tau():
    tau = 0.5e-6
    want = tau * math.log(3.0 / 0.002)
    assert want > 2.2e-6
    assert post.settling_time(exponential(tau), 0.002, tau) == pytest.approx(want, rel=1e-9)


# the deck

def test_deck_renders_as_the_run_case():
    cell = types.SimpleNamespace(name="mdac_stage", ports=STAGE_PORTS)
    text = benches.render("settling.sp", predict.read(PREDICTION), cell, "specs/mdac_sky130.toml", "tt")
    assert text == DECK
    benches.check(text, predict.read(PREDICTION), "settling")


def test_deck_stretches_the_measured_amplify_phases_only():
    data = predict.read(PREDICTION)
    measured = dict(zip(data["settling"]["conversions"], data["settling"]["measured"]))
    for k, name in enumerate(data["settling"]["conversions"], 1):
        assert (f"{{s{k}+phi1+decision+long_phi2}}" in DECK) == bool(measured[name])
        assert (f"{{s{k}+phi1+decision+phi2}}" in DECK) == (not measured[name])


# the prediction

def prediction(gm1=30e-6, beta=0.1145, crossover=0.85e6, pm=90.0, tail_a=3.5e-6, cascode_a=2.25e-6):
    """An OTA prediction with the fields that the settling reads: each output stops 0.3 V from its supply."""
    ops = {"M0": types.SimpleNamespace(id_a=tail_a), "M5": types.SimpleNamespace(id_a=cascode_a, vdsat=0.15),
           "M3": types.SimpleNamespace(vdsat=0.15), "M7": types.SimpleNamespace(vdsat=0.15),
           "M9": types.SimpleNamespace(vdsat=0.15)}
    return types.SimpleNamespace(gm1_s=gm1, beta=beta, loop_crossover_hz=crossover, pm_loop_deg=pm, ops=ops)


@pytest.fixture(scope="module")
def plan():
    return stage.stage_plan(spec_module.load())


def test_sequence_follows_the_opposite_extreme(plan):
    conversions = settling.sequence(plan)
    assert [c.name for c in conversions] == ["lead", "cal_up", "cal_down", "up", "down"]
    residues = {c.name: c.residue_v for c in conversions}
    assert residues["up"] == pytest.approx(0.35 * VREF)
    assert residues["down"] == pytest.approx(-0.35 * VREF)
    assert residues["cal_up"] == pytest.approx(VREF)
    assert residues["cal_down"] == pytest.approx(-VREF)
    for before, conversion in zip(conversions, conversions[1:]):
        if conversion.measured:
            assert before.residue_v * conversion.residue_v < 0
            assert abs(before.comparator_code - conversion.comparator_code) >= 3
    cal = {c.name: (c.code, c.comparator_code) for c in conversions if c.cal}
    assert cal == {"lead": (1, 0), "cal_up": (14, 15), "cal_down": (1, 0)}
    assert {c.name: c.vid_v for c in conversions}["cal_up"] == pytest.approx(7.5 * VREF / 8.5)


def test_threshold_margin_limits(plan):
    settling.sequence(plan, settling.Choices(threshold_margin=0.499))
    with pytest.raises(ota.SizingError) as error:
        settling.sequence(plan, settling.Choices(threshold_margin=0.5))
    assert error.value.limit == "Choices.threshold_margin"


def test_long_phi2_must_exceed_phi2(plan):
    design = types.SimpleNamespace(currents={"ibias": 0.5e-6})
    spec = spec_module.load()
    settling.bench_conditions(spec, plan, design, settling.Choices(long_phi2_us=2.21))
    with pytest.raises(ota.SizingError) as error:
        settling.bench_conditions(spec, plan, design, settling.Choices(long_phi2_us=2.2))
    assert error.value.limit == "Choices.long_phi2_us"


def test_tau_of_one_pole_is_that_of_the_crossover():
    assert settling.closed_loop_tau_s(1e6, 90.0) == pytest.approx(1 / (2 * math.pi * 1e6))


def test_tau_with_a_second_pole():
    # PM 76 deg puts the second pole at 4 crossovers: the closed-loop poles meet at twice the crossover
    wc = 2 * math.pi * 1e6
    assert settling.closed_loop_tau_s(1e6, 90 - math.degrees(math.atan(0.25))) == pytest.approx(1 / (2 * wc))
    # complex poles decay with half the second pole
    assert settling.closed_loop_tau_s(1e6, 45.0) == pytest.approx(2 / wc)


def test_error_after_and_time_to_agree():
    tau, linear = 0.2e-6, 1.0
    for step in (0.5, 3.5, 40.0):
        t = settling.time_to(0.002, step, tau, linear)
        assert settling.error_after(t, step, tau, linear) == pytest.approx(0.002, rel=1e-9)
    # well inside the linear range, the tanh loop is one exponential
    assert settling.error_after(1e-6, 0.01, tau, linear) == pytest.approx(0.01 * math.exp(-5), rel=1e-4)
    assert settling.time_to(0.002, 0.001, tau, linear) == 0.0


def test_initial_error_of_the_cal_step():
    # held at -Vref, input +7.5 Vref / 8.5, target +Vref: the load keeps its charge, Cf brings the input's
    load, cf, beta = 579e-15, 98e-15, 0.1145
    want = (load * (-2.0 - 2.0) + cf * (7.5 * 2 / 8.5 - 2.0)) / (load + cf * (1 - beta))
    assert settling.initial_error_v(-2.0, 7.5 * 2 / 8.5, 2.0, load, cf, beta) == pytest.approx(want)
    assert want == pytest.approx(-3.513, abs=1e-3)


def test_corner_figures_of_one_pole(plan):
    p = prediction()
    conversions = settling.sequence(plan)
    at = settling.corner_figures(plan, p, conversions, 2.2e-6, 0.002)
    assert at.tau_us == pytest.approx(1 / (2 * math.pi * 0.85e6) * 1e6)
    assert at.load_ff == pytest.approx(30e-6 * 0.1145 / (2 * math.pi * 0.85e6) * 1e15)
    assert set(at.cases) == {"up", "down", "cal_up", "cal_down"}
    assert at.worst("settling_time_us")[0] == "cal_up"
    assert at.cases["cal_up"].settling_time_us > at.cases["up"].settling_time_us


def flat_stacks(source_a=5.25e-6, sink_a=3.25e-6, edge_v=0.0):
    """Stacks that carry their bias currents, except within edge_v of either supply, where the sink or the source
    falls linearly to zero."""
    voltages = tuple(3.3 * k / 330 for k in range(331))

    def share(v):
        return min(1.0, v / edge_v) if edge_v else 1.0

    return settling.Stacks(voltages, tuple(source_a * share(3.3 - v) for v in voltages),
                           tuple(sink_a * share(v) for v in voltages))


def test_summing_step_of_charges_on_floating_plates():
    # without plate capacitance the whole charge ends on the summing node's own capacitance
    assert settling.summing_step_v([1e-15] * 17, [0.0] * 17, 72e-15, 80e-15) == pytest.approx(17e-15 / 80e-15)
    # each plate's own capacitance keeps part of its charge and loads the node through its unit
    cb, cu, cp = 4e-15, 72e-15, 80e-15
    want = 17 * 1e-15 * cu / (cb + cu) / (cp + 17 * cb * cu / (cb + cu))
    assert settling.summing_step_v([1e-15] * 17, [cb] * 17, cu, cp) == pytest.approx(want)
    assert want < 17e-15 / cp
    with pytest.raises(ValueError, match="16 charges for 17 plates"):
        settling.summing_step_v([1e-15] * 16, [cb] * 17, cu, cp)


def test_kick_of_the_plates_jump_to_the_input():
    assert settling.kick_v([0.65] * 17, 2.65, 72e-15, 80e-15) == pytest.approx(
        17 * 72e-15 * 2.0 / (17 * 72e-15 + 80e-15))
    assert settling.kick_v([0.65, 2.65], 1.65, 72e-15, 80e-15) == pytest.approx(0.0)


def test_stacks_interpolate_and_hold_at_the_ends():
    found = settling.Stacks((0.0, 1.0, 2.0), (6e-6, 4e-6, 0.0), (0.0, 2e-6, 2e-6))
    assert found.at(0.5) == pytest.approx((5e-6, 1e-6))
    assert found.at(1.0) == pytest.approx((4e-6, 2e-6))
    assert found.at(-0.1) == (6e-6, 0.0)
    assert found.at(2.1) == (0.0, 2e-6)


def drift(vd, drive, duration_s, stacks=None, steps=200):
    return settling.drift_v(vd, lambda t: drive, duration_s, 500e-15, 4e-6, 36e-6, stacks or flat_stacks(), 1.65, steps)


def test_drift_without_drive_holds_the_output():
    assert drift(-1.2, 0.0, 0.3e-6) == pytest.approx(-1.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_in_the_pairs_linear_range_follows_gm(sign):
    # 1 mV: each output takes gm1 / 2 of it, so the difference moves at gm1 x 1 mV / C
    assert drift(0.0, sign * 1e-3, 10e-9) == pytest.approx(-sign * 36e-6 * 1e-3 / 500e-15 * 10e-9, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_a_steered_pair_is_the_slew_rate(sign):
    # the whole tail on one side: each output moves at half the tail over its capacitance
    assert drift(0.0, sign * 2.0, 0.1e-6) == pytest.approx(-sign * 4e-6 / 500e-15 * 0.1e-6, rel=1e-6)


def test_drift_of_a_steered_pair_with_a_small_cascode_current():
    # 1.25 uA in each cascode: the falling output moves at that, the rising one at half the tail
    found = drift(0.0, 2.0, 0.1e-6, flat_stacks(1.25e-6 + 2e-6, 1.25e-6))
    assert found == pytest.approx(-(1.25e-6 + 2e-6) / 500e-15 * 0.1e-6, rel=1e-6)


def test_drift_stops_where_the_stacks_carry_the_current():
    # The stacks fall linearly within 0.4 V of the supplies. With the tail steered whole the falling output's
    # cascode carries 1.25 uA, which its sink carries at 0.4 x 1.25 / 3.25 V, and the rising output's source
    # carries its sink's 3.25 uA at 3.3 - 0.4 x 3.25 / 5.25 V.
    found = drift(0.0, 2.0, 20e-6, flat_stacks(edge_v=0.4), steps=4000)
    assert found == pytest.approx(0.4 * 1.25 / 3.25 - (3.3 - 0.4 * 3.25 / 5.25), abs=1e-3)
    assert drift(0.0, -2.0, 20e-6, flat_stacks(edge_v=0.4), steps=4000) == pytest.approx(-found, abs=1e-9)


def stub_loop(charges=None, top_tau_s=15e-9, refresh_f=144e-15, stacks=None):
    charges = charges or {}
    return settling.OpenLoop(charge=lambda name, v: charges.get(name, 0.0), dac_plate_f=2e-15, feedback_plate_f=2.5e-15,
                             top_switch_f=1e-15, top_tau_s=top_tau_s, refresh_f=refresh_f,
                             stacks=stacks or flat_stacks(), gap_s=0.1e-6, phi1_s=0.5e-6, decision_s=0.3e-6,
                             steps=200, kick_taus=12.0)


def phases(plan, loop, name="cal_up"):
    conversions = settling.sequence(plan)
    index = [c.name for c in conversions].index(name)
    return settling.phases(loop, plan, conversions[index - 1], conversions[index], 3.5e-6, 30e-6, 580e-15, 90e-15)


def test_phases_without_charge_or_kick_share_the_output_with_the_refresh_capacitors(plan):
    found = phases(plan, stub_loop(top_tau_s=1e-15))
    assert found.gap_input_v == 0.0
    assert found.decision_input_v == 0.0
    assert found.phi1_start_v == pytest.approx(-2.0)
    assert found.phi1_end_v == pytest.approx(-2.0 * 580 / (580 + 144))
    assert found.start_v == pytest.approx(found.phi1_end_v)


def test_phases_gap_input_follows_the_dac_code(plan):
    # cal_up follows lead, DAC code 1: on the p side 14 plates leave vrefn, on the n side 14 leave vrefp
    charges = {"dac_p": 0.6e-15, "dac_n": -0.7e-15}
    found = phases(plan, stub_loop(charges, top_tau_s=1e-15))
    plates_f = [2e-15] * 15 + [2.5e-15] * 2
    want = (settling.summing_step_v([0.6e-15] + [-0.7e-15] * 14 + [0.0] * 2, plates_f, plan.cu_f, 90e-15)
            - settling.summing_step_v([-0.7e-15] + [0.6e-15] * 14 + [0.0] * 2, plates_f, plan.cu_f, 90e-15))
    assert found.gap_input_v == pytest.approx(want)
    assert found.gap_input_v < 0
    # sump below sumn raises voutp: the output moves back from -Vref
    assert -2.0 < found.phi1_start_v < -1.0


def test_phases_decision_input_follows_the_sampling_charge(plan):
    found = phases(plan, stub_loop({"sample": 0.5e-15}, top_tau_s=1e-15))
    assert found.decision_input_v == 0.0
    assert found.start_v == pytest.approx(found.phi1_end_v)

    def signal(name, v):
        return 1e-15 * (v - 1.65) if name == "sample" else 0.0

    loop = dataclasses.replace(stub_loop(top_tau_s=1e-15), charge=signal)
    found = phases(plan, loop)
    assert found.decision_input_v > 0
    assert found.start_v < found.phi1_end_v


def test_phases_kick_moves_the_output_against_the_input(plan):
    # cal_up: the plates jump up on the p side and down on the n side, so voutp falls while the node settles
    quick = phases(plan, stub_loop(top_tau_s=1e-15))
    kicked = phases(plan, stub_loop(top_tau_s=15e-9))
    assert kicked.phi1_end_v < quick.phi1_end_v - 0.1


def test_open_loop_moves_the_start_and_lengthens_the_cal_settling(plan):
    conversions = settling.sequence(plan)
    held = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002)
    loop = dataclasses.replace(stub_loop(top_tau_s=1e-15), charge=lambda name, v: 1e-15 * (v - 1.65)
                               if name == "sample" else 0.0)
    moved = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, loop=loop)
    assert held.cases["cal_up"].start_v == pytest.approx(-2.0)
    assert held.cases["up"].start_v == pytest.approx(-2.0)
    assert held.cases["down"].start_v == pytest.approx(0.35 * VREF)
    assert moved.cases["cal_up"].start_v < -2.0
    assert moved.cases["cal_down"].start_v > 2.0
    assert moved.cases["cal_up"].settling_time_us > held.cases["cal_up"].settling_time_us
    assert moved.tau_us == held.tau_us


@pytest.mark.parametrize("tail_a, cascode_a, want", [(3.5e-6, 2.25e-6, 1.75e-6), (5.0e-6, 2.0e-6, 2.0e-6)])
def test_slew_current_is_the_smaller_branch(plan, tail_a, cascode_a, want):
    at = settling.corner_figures(plan, prediction(tail_a=tail_a, cascode_a=cascode_a), settling.sequence(plan),
                                 2.2e-6, 0.002)
    assert at.slew_current_ua == pytest.approx(want * 1e6)


def test_summing_node_capacitance_slows_the_loop(plan):
    conversions = settling.sequence(plan)
    base = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002)
    more = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, summing_extra_f=20e-15)
    assert more.beta < base.beta
    assert more.tau_us > base.tau_us


@pytest.fixture(scope="module")
def designed():
    spec = spec_module.load()
    tables = {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")}
              for corner in kit.CORNERS}
    design, sizes = ota.design(spec, tables)
    crossover = {corner: p.loop_crossover_hz for corner, p in design.predictions.items()}
    switch_set = switches.size(spec, tables, design.plan.cu_f, design.cp_f, crossover, timing.timing(spec))
    refresh = cmfb.design(spec, tables, design, sizes, output_switch=switch_set.switches["cmfb_output"]).refresh_f
    return types.SimpleNamespace(
        design=design, sizes=sizes, tables=tables, held=settling.size(spec, tables, design),
        moving=settling.size(spec, tables, design, switch_set=switch_set, refresh_f=refresh, sizes=sizes))


def test_every_corner_and_the_quarter_pair_are_predicted(designed):
    for found in (designed.held, designed.moving):
        for corner in kit.CORNERS:
            figures = found.figures(corner)
            quarter = found.quarter_figures(corner)
            assert quarter["tau_us"] > 1.2 * figures["tau_us"]
            assert quarter["error_pct_fs"] > figures["error_pct_fs"]
            p = designed.design.predictions[corner]
            assert figures["tau_us"] == pytest.approx(1e6 / (2 * math.pi * p.loop_crossover_hz), rel=0.01)
            assert all(isinstance(value, float) for value in figures.values())
        with pytest.raises(KeyError):
            found.figures("nokit")


def test_stacks_of_the_sized_ota(designed):
    ops = designed.design.predictions["tt"].ops
    found = settling.stacks(designed.tables["tt"], designed.sizes.devices, ops, 3.3, 67)
    source, sink = found.at(1.65)
    assert source == pytest.approx(ops["M3"].id_a, rel=1e-9)
    assert sink == pytest.approx(ops["M9"].id_a, rel=1e-9)
    assert found.at(0.0)[1] == 0.0
    assert found.at(3.3)[0] == 0.0
    assert all(a >= b for a, b in zip(found.source_a, found.source_a[1:]))
    assert all(a <= b for a, b in zip(found.sink_a, found.sink_a[1:]))


def test_open_loop_of_the_sized_stage(designed):
    for corner in kit.CORNERS:
        held, moving = designed.held.corners[corner].cases, designed.moving.corners[corner].cases
        up, down = moving["cal_up"], moving["cal_down"]
        # the p2 switches' charge turns the output back from -Vref in the gap, the sampling switches' charge
        # drives it past -Vref in the decision slot, and it stays inside the supplies
        assert -2.0 < up.phi1_start_v < -1.0
        assert -3.3 < up.start_v < -2.0
        assert down.start_v == pytest.approx(-up.start_v, abs=1e-9)
        assert down.gap_input_mv == pytest.approx(-up.gap_input_mv, abs=1e-9)
        assert up.error_pct_fs > held["cal_up"].error_pct_fs
