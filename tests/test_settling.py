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
from klamdacsizer.sizing import ota, settling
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
    at = settling.corner_figures(plan, p, conversions, 2.2e-6, 0.002, 3.3)
    assert at.tau_us == pytest.approx(1 / (2 * math.pi * 0.85e6) * 1e6)
    assert at.load_ff == pytest.approx(30e-6 * 0.1145 / (2 * math.pi * 0.85e6) * 1e15)
    assert set(at.cases) == {"up", "down", "cal_up", "cal_down"}
    assert at.worst("settling_time_us")[0] == "cal_up"
    assert at.cases["cal_up"].settling_time_us > at.cases["up"].settling_time_us


def test_output_slews_away_from_the_coming_residue_in_the_slot():
    # 5 V/us for 0.3 us: 1.5 V, inside a rail of 2.7 V either way
    assert settling.held_v(-0.9, 0.9, 5e6, 0.3e-6, 2.7) == pytest.approx(-2.4)
    assert settling.held_v(0.9, -0.9, 5e6, 0.3e-6, 2.7) == pytest.approx(2.4)
    # just past the rail it stops there
    assert settling.held_v(-2.0, 2.0, 5e6, 0.3e-6, 2.7) == pytest.approx(-2.7)
    assert settling.held_v(2.0, -2.0, 5e6, 0.3e-6, 2.7) == pytest.approx(2.7)
    # an output already beyond the rail is not pulled back
    assert settling.held_v(-2.0, 2.0, 5e6, 0.3e-6, 1.8) == pytest.approx(-2.0)
    assert settling.held_v(-0.9, 0.9, 5e6, 0.0, 2.7) == pytest.approx(-0.9)


def test_slot_slewing_lengthens_the_settling(plan):
    conversions = settling.sequence(plan)
    held = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, 3.3)
    slewed = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, 3.3, slot_s=0.3e-6)
    assert slewed.cases["down"].start_v == pytest.approx(0.35 * VREF + 0.3e-6 * held.slew_current_ua * 2e-6
                                                         / (held.load_ff * 1e-15))
    assert slewed.cases["up"].start_v == pytest.approx(-(3.3 - 0.6))
    assert slewed.cases["cal_up"].start_v == pytest.approx(-(3.3 - 0.6))
    for name in held.cases:
        assert slewed.cases[name].settling_time_us > held.cases[name].settling_time_us
    assert slewed.tau_us == held.tau_us


@pytest.mark.parametrize("tail_a, cascode_a, want", [(3.5e-6, 2.25e-6, 1.75e-6), (5.0e-6, 2.0e-6, 2.0e-6)])
def test_slew_current_is_the_smaller_branch(plan, tail_a, cascode_a, want):
    at = settling.corner_figures(plan, prediction(tail_a=tail_a, cascode_a=cascode_a), settling.sequence(plan),
                                 2.2e-6, 0.002, 3.3)
    assert at.slew_current_ua == pytest.approx(want * 1e6)


def test_summing_node_capacitance_slows_the_loop(plan):
    conversions = settling.sequence(plan)
    base = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, 3.3)
    more = settling.corner_figures(plan, prediction(), conversions, 2.2e-6, 0.002, 3.3, summing_extra_f=20e-15)
    assert more.beta < base.beta
    assert more.tau_us > base.tau_us


@pytest.fixture(scope="module")
def designed():
    spec = spec_module.load()
    tables = {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")}
              for corner in kit.CORNERS}
    design, _ = ota.design(spec, tables)
    return design, settling.size(spec, tables, design)


def test_every_corner_and_the_quarter_pair_are_predicted(designed):
    design, found = designed
    for corner in kit.CORNERS:
        figures = found.figures(corner)
        quarter = found.quarter_figures(corner)
        assert quarter["tau_us"] > 1.2 * figures["tau_us"]
        assert quarter["error_pct_fs"] > figures["error_pct_fs"]
        p = design.predictions[corner]
        assert figures["tau_us"] == pytest.approx(1e6 / (2 * math.pi * p.loop_crossover_hz), rel=0.01)
        assert all(isinstance(value, float) for value in figures.values())
    with pytest.raises(KeyError):
        found.figures("nokit")
