import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402
from klamdacsizer.sim import values  # noqa: E402

BENCH = "".join(f".param {name}={value}\n" for name, value in (
    ("vdd", "3.3"), ("ibias", "0.5u"), ("vcm", "1.65"), ("vrefp", "2.65"), ("vrefn", "0.65"), ("vid", "0.1"),
    ("cload", "500f"), ("period", "5u"), ("phi1", "2.4u"), ("decision", "0.3u"), ("phi2", "2.2u"), ("gap", "0.1u"),
    ("edge", "1n"), ("p1e_lead", "10n"), ("lat_delay", "100n"), ("lat_end", "270n")))


def test_conditions_come_from_the_bench():
    conditions = study.bench_conditions(BENCH)
    assert conditions["ibias"] == "0.5u" and conditions["period"] == "5u"
    assert list(conditions) == list(study.CONDITIONS)


@pytest.mark.parametrize("text", [BENCH.replace(".param vcm=1.65\n", ""), BENCH + ".param vcm=1.7\n",
                                  BENCH.replace("vcm=1.65", "vcm=abc")])
def test_conditions_missing_twice_or_garbled_fail(text):
    with pytest.raises(study.StudyError):
        study.bench_conditions(text)


def test_each_period_is_read_1_ns_before_p2_falls():
    ends = study.period_ends_us(study.bench_conditions(BENCH), 3)
    assert ends == pytest.approx([4.899, 9.899, 14.899])


def test_the_deck_holds_no_cmfb_start():
    text = study.deck("ss", study.bench_conditions(BENCH), 3)
    assert "sky130.lib.spice ss" in text
    assert ".ic" not in text and "xdut.cmfb" not in text
    assert "vvdd vdd 0 pwl(0 0 {ramp} {vdd})" in text and ".param ramp=1u" in text
    assert text.count("meas tran vocm_") == 3


@pytest.mark.parametrize("errors, count", [
    ([-1600.0, -530.0, -180.0, -60.0, -20.0, -10.0, -5.0], 6),
    ([-1600.0, -530.0, -180.0, -60.0, -20.0, -10.001, -5.0], 7),
    ([300.0, -9.0, 10.5, 4.0], 4),
    ([5.0, 4.0], 1),
])
def test_periods_to_the_limit(errors, count):
    assert study.periods_to_limit(errors) == count


@pytest.mark.parametrize("errors", [[-100.0, -20.0, -10.001], [-10.001], [5.0, 11.0]])
def test_periods_to_the_limit_not_reached(errors):
    assert study.periods_to_limit(errors) is None


def test_ratios_of_successive_errors():
    assert study.ratios([-900.0, -300.0, 60.0]) == pytest.approx([1 / 3, -0.2])
    assert study.ratios([-900.0, 0.0, 1.0]) == pytest.approx([0.0])


def test_step_ratios_leave_the_steady_offset_out():
    errors = [4.4 + 900.0 * (1 / 3) ** n for n in range(5)]
    assert study.step_ratios(errors) == pytest.approx([1 / 3] * 3)
    assert study.step_ratios([-900.0, 4.0, 4.0, 5.0]) == pytest.approx([0.0])


def test_errors_are_read_in_period_order():
    log = "error_2_mv = -3.0e+02\nerror_1_mv = -9.0e+02\nerror_3_mv = -1.0e+02\n"
    assert study.errors_mv(log, 3, "log") == [-900.0, -300.0, -100.0]


@pytest.mark.parametrize("log", ["error_1_mv = -9.0e+02\n", "error_1_mv = -9.0e+02\nerror_2_mv = failed\n",
                                 "error_1_mv = -9.0e+02\nerror_2_mv = nan\n"])
def test_errors_missing_or_garbled_fail(log):
    with pytest.raises(values.ParseError):
        study.errors_mv(log, 2, "log")
