import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "review2"))
import cases  # noqa: E402  the study's own module, beside its decks
from klamdacsizer.sim import values


def test_codes_and_residues_of_the_plan():
    assert cases.code(-1.0) == 3
    assert cases.code(1.0) == 12
    assert cases.residue(1.0, 12) == pytest.approx(-0.5)
    assert cases.residue(1.0, 3) == pytest.approx(17.5)
    th15 = cases.thresholds()[14]
    assert th15 == pytest.approx(7 * 2.0 / 8.5)
    assert cases.code(th15 + 1e-9) == 15
    assert cases.code(th15 - 1e-9) == 14


@pytest.mark.parametrize("k", [-1, 16])
def test_residue_rejects_a_code_outside_the_thermometer(k):
    with pytest.raises(ValueError):
        cases.residue(0.0, k)


def test_enob_of_the_ideal_pipeline_is_thirteen_bits():
    vin = cases.sine(67)
    assert cases.enob(cases.pipeline(vin), 67) == pytest.approx(13.0, abs=0.05)


def test_enob_falls_by_one_bit_with_twice_the_noise_amplitude():
    rng = np.random.default_rng(7)
    n, cycles = 4096, 67
    tone = np.sin(2 * np.pi * cycles * np.arange(n) / n)
    noise = rng.standard_normal(n)
    low = cases.enob(tone + 1e-3 * noise, cycles)
    high = cases.enob(tone + 2e-3 * noise, cycles)
    assert low - high == pytest.approx(1.0, abs=0.02)


def test_enob_rejects_a_tone_outside_the_record():
    with pytest.raises(ValueError):
        cases.enob(np.zeros(4096), 2048)


def test_sine_must_be_coherent():
    with pytest.raises(ValueError):
        cases.sine(64)


def test_injection_follows_the_line_of_unit_8():
    step = cases.C_COUPLE * cases.VDD / cases.CF
    assert cases.injection(8, 7) == pytest.approx(-step)
    assert cases.injection(7, 8) == pytest.approx(step)
    assert cases.injection(12, 9) == 0.0


def test_tau_from_two_errors():
    assert cases.tau_from(1.0, math.exp(-2.0)) == pytest.approx(0.5e-6)
    with pytest.raises(ValueError):
        cases.tau_from(1e-3, 2e-3)  # growing
    with pytest.raises(ValueError):
        cases.tau_from(1e-3, -1e-4)  # sign change


def case3_log(w_same_end=1e-3, w_opp_end=4e-3, drop=None, garble=None):
    """A synthetic case-3 log: residue 1 V, errors in volts at the end of p2."""
    lines = []
    for name in cases.case3_names():
        what, ota, hist = name.split("_")
        value = {"fin": 1.0, "held": 0.95, "mid": 0.01, "end": 1e-4}[what]
        if name == "end_w_same":
            value = w_same_end
        if name == "end_w_opp":
            value = w_opp_end
        if name == drop:
            continue
        lines.append(f"{name} = {'x1.0' if name == garble else value}")
    return "\n".join(lines)


def test_case3_figures_from_a_log():
    out = cases.case3(case3_log())
    assert out["case3_w_same_err_pct_fs"] == pytest.approx(0.025)
    assert out["case3_w_opp_err_pct_fs"] == pytest.approx(0.1)
    assert out["case3_n_tau_us"] == pytest.approx(1.0 / math.log(100))
    assert out["case3_holds"] == 1


def test_case3_holds_only_while_the_same_history_passes():
    # 0.05 %FS of 4 V is 2 mV: just under and just past the limit.
    assert cases.case3(case3_log(w_same_end=1.99e-3))["case3_holds"] == 1
    assert cases.case3(case3_log(w_same_end=2.01e-3))["case3_holds"] == 0
    assert cases.case3(case3_log(w_opp_end=1.99e-3, w_same_end=1e-4))["case3_holds"] == 0


def test_case3_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(values.ParseError):
        cases.case3(case3_log(drop="fin_n_oppr"))
    with pytest.raises(values.ParseError):
        cases.case3(case3_log(garble="end_n_opp"))
    with pytest.raises(values.ParseError):
        cases.case3("")


def case5_log(err3_100n=0.02, err31_100n=-0.02, drop=None):
    lines = []
    for name in cases.case5_names():
        # tap 3 decays tenfold from 100 ns to 200 ns in both ladders with the whole capacitor on the tap
        value = {"err3_200n_r1g": err3_100n / 10, "err3_100n_r2g": 0.002, "err3_200n_r2g": 0.0002}.get(name, 0.0)
        if name == "err3_100n_r1g":
            value = err3_100n
        if name == "err31_100n_r1g":
            value = err31_100n
        if name != drop:
            lines.append(f"{name} = {value}")
    return "\n".join(lines)


def test_case5_threshold_shift_in_both_orders():
    out = cases.case5(case5_log(err3_100n=0.02, err31_100n=-0.01))
    assert out["case5_r1g_100n_threshold15_shift_mv"] == pytest.approx(-30.0)
    assert out["case5_r1g_100n_threshold1_shift_mv"] == pytest.approx(30.0)
    out = cases.case5(case5_log(err3_100n=-0.01, err31_100n=0.02))
    assert out["case5_r1g_100n_threshold15_shift_mv"] == pytest.approx(30.0)


def test_case5_tau_from_the_tap_error():
    out = cases.case5(case5_log(err3_100n=0.02))
    assert out["case5_r1g_tau_ns"] == pytest.approx(100 / math.log(10))
    assert out["case5_r2g_tau_ns"] == pytest.approx(100 / math.log(10))


def test_case5_holds_just_past_the_offset_limit():
    assert cases.case5(case5_log(err3_100n=0.0151, err31_100n=-0.0151))["case5_holds"] == 1
    assert cases.case5(case5_log(err3_100n=0.0149, err31_100n=-0.0149))["case5_holds"] == 0


def test_case5_fails_on_a_missing_figure():
    with pytest.raises(values.ParseError):
        cases.case5(case5_log(drop="err17_300n_r2f"))


def test_main_fails_without_a_log(tmp_path):
    with pytest.raises(SystemExit) as raised:
        cases.main(["case3", str(tmp_path / "missing.log")])
    assert raised.value.code != 0
    garbled = tmp_path / "garbled.log"
    garbled.write_text("fin_n_zero = nan\n")
    with pytest.raises(SystemExit) as raised:
        cases.main(["case3", str(garbled)])
    assert raised.value.code != 0
    with pytest.raises(SystemExit):
        cases.main(["case4"])
