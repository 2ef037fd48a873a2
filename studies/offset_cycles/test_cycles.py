import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402
from klamdacsizer import benches, offset, predict, spice  # noqa: E402

DATA = predict.read(study.ROOT / "views" / "mdac.predict.toml")
CELL = type("Cell", (), {"name": offset.CELL})
BENCH = benches.render("offset.sp", DATA, CELL, "the prediction file", "tt")
LOG = "bisection_steps = 12\nraw_k1_mv = -7.984375\nraw_k8_mv = 0.109375\nraw_k15_mv = -0.859375\n"


def lines(text):
    return [line for _, line in spice.logical_lines(text)]


def test_clocks_repeat_every_period():
    text = lines(study.cycled(BENCH, DATA, 3))
    assert ".param period=5u phi1=2.4u" in text
    assert "vp1 p1 0 pulse({vdd} 0 {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})" in text
    assert sum(line.split()[0] in study.CLOCKS for line in text) == len(study.CLOCKS)
    assert not any("pwl" in line for line in text)


@pytest.mark.parametrize("periods, read", [(1, "2.676e-06"), (3, "1.2676e-05")])
def test_each_decision_is_read_in_the_last_period(periods, read):
    text = lines(study.cycled(BENCH, DATA, periods))
    assert [line.split("at=")[1] for line in text if line.startswith("meas tran")] == [read] * 3
    assert [line for line in text if line.startswith("tran ")] == [f"tran 10n {float(read) + 2e-9:.12g}"]


def test_circuit_and_bisection_stay_the_bench_s():
    def kept(text):
        return [line for line in lines(text) if line.split()[0] not in study.CLOCKS
                and not line.startswith(("tran ", "meas tran", ".param period"))]
    assert kept(study.cycled(BENCH, DATA, 3)) == kept(BENCH)


@pytest.mark.parametrize("periods", [0, 1.5, -2])
def test_periods_are_a_whole_number_of_one_at_least(periods):
    with pytest.raises(study.StudyError, match="periods"):
        study.cycled(BENCH, DATA, periods)


@pytest.mark.parametrize("old, new, message", [
    ("* clocks\n", "* clock sources\n", "0 clock blocks"),
    ("vlat lat 0", "vlatch lat 0", "clock block holds"),
    ("  tran 10n 3.08e-07\n", "  tran 10n 3.08e-07\n  tran 10n 3.08e-07\n", "transients"),
    ("  tran 10n 3.08e-07\n", "  tran 10n 3.1e-07\n", "transients"),
    ("find v(dout8) at=3.06e-07", "find v(dout8) at=3.07e-07", "reads its decisions"),
    ("  meas tran d15 find v(dout15) at=3.06e-07\n", "", "reads its decisions"),
])
def test_garbled_bench_deck_fails(old, new, message):
    assert BENCH.count(old) == 1
    with pytest.raises(study.StudyError, match=message):
        study.cycled(BENCH.replace(old, new), DATA, 3)


def test_timing_unlike_the_bench_s_fails():
    data = copy.deepcopy(DATA)
    data["timing"]["lat_end_ns"] = 260.0
    with pytest.raises(study.StudyError, match="lat_end_ns"):
        study.cycled(BENCH, data, 3)
    del data["timing"]
    with pytest.raises(study.StudyError, match=r"\[timing\]"):
        study.cycled(BENCH, data, 3)


def test_offsets_of_a_run():
    assert study.raw_offsets(LOG, 64.0, 12, "log") == {1: -7.984375, 8: 0.109375, 15: -0.859375}


def test_offset_in_the_outermost_cell_fails():
    cell = 2 * 64.0 / 2 ** 12
    inside = LOG.replace("-7.984375", f"{-(64.0 - cell)}")
    assert study.raw_offsets(inside, 64.0, 12, "log")[1] == -(64.0 - cell)
    with pytest.raises(study.StudyError, match="edge"):
        study.raw_offsets(LOG.replace("-7.984375", f"{-(64.0 - cell) - 1e-6}"), 64.0, 12, "log")
    with pytest.raises(study.StudyError, match="edge"):
        study.raw_offsets(LOG.replace("0.109375", f"{64.0 - cell + 1e-6}"), 64.0, 12, "log")


@pytest.mark.parametrize("log, message", [
    (LOG.replace("raw_k8_mv = 0.109375\n", ""), "no value for raw_k8_mv"),
    (LOG.replace("0.109375", "failed"), "holds no number"),
    (LOG.replace("= 12", "= 11"), "bisection_steps"),
    (LOG + "Error: no such vector d8\n", "error line"),
    ("", "no value"),
])
def test_garbled_or_missing_log_fails(log, message):
    with pytest.raises(study.StudyError, match=message):
        study.raw_offsets(log, 64.0, 12, "log")


def test_differences_of_the_pairs():
    mean, sigma, worst = study.differences([(1.0, 1.5), (2.0, 2.0), (-1.0, -1.5)])
    assert mean == pytest.approx(0.0) and sigma == pytest.approx(0.5)
    assert worst == 0.5


@pytest.mark.parametrize("pairs, worst", [([(0.0, 1.0), (0.0, -1.5)], -1.5), ([(0.0, -1.0), (0.0, 1.5)], 1.5),
                                          ([(0.0, -1.5), (0.0, 1.0)], -1.5), ([(0.0, 1.5), (0.0, -1.0)], 1.5)])
def test_worst_difference_is_the_largest_in_magnitude(pairs, worst):
    assert study.differences(pairs)[2] == worst


def test_one_pair_has_no_sigma():
    with pytest.raises(study.StudyError, match="two at least"):
        study.differences([(0.0, 1.0)])


def test_earlier_periods_take_their_own_input():
    text = lines(study.cycled(BENCH, DATA, 3, earlier_mv=-100.0))
    assert "vinp8 vinp8_trial 0 {vcm}" in text and "vinn8 vinn8_trial 0 {vcm}" in text
    assert "vearlierp8 vinp8 vinp8_trial pwl(0 -0.05 1e-05 -0.05 1.0001e-05 0)" in text
    assert "vearliern8 vinn8 vinn8_trial pwl(0 0.05 1e-05 0.05 1.0001e-05 0)" in text
    assert sum(line.startswith("vearlier") for line in text) == 2 * len(offset.THRESHOLDS)
    assert "alter vinp8 dc = $&inp" in text


@pytest.mark.parametrize("periods, earlier", [(1, 100.0), (3, float("nan")), (3, float("inf"))])
def test_earlier_input_needs_an_earlier_period_and_a_value(periods, earlier):
    with pytest.raises(study.StudyError, match="earlier input"):
        study.cycled(BENCH, DATA, periods, earlier_mv=earlier)


def test_earlier_input_of_a_deck_without_its_sources_fails():
    with pytest.raises(study.StudyError, match="input sources vinn15"):
        study.cycled(BENCH.replace("vinn15 vinn15 0 {vcm}", "vinn15 vinn15 0 1.65"), DATA, 3, earlier_mv=100.0)


def test_variant_names():
    assert study.variant_name(3) == "periods3"
    assert study.variant_name(3, 100.0) == "periods3_earlier+100mv"
    assert study.variant_name(2, -50.0) == "periods2_earlier-50mv"


def test_finished_log_of_another_variant(tmp_path):
    where = tmp_path / "periods2" / "tt" / "seed0003"
    where.mkdir(parents=True)
    (where / "run.log").write_text(LOG)
    assert study.finished_log(tmp_path, "periods2", "tt", 3) == LOG
    with pytest.raises(study.StudyError, match="no finished run"):
        study.finished_log(tmp_path, "periods2", "tt", 4)
    with pytest.raises(study.StudyError, match="no finished run"):
        study.finished_log(tmp_path, "periods2", "sf", 3)
