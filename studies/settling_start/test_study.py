import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECK = (ROOT / "benches" / "settling.sp").read_text()


def test_deck_takes_the_corner_the_cells_and_the_waveform():
    text = study.deck(DECK, Path("/cells"), "ss")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in text
    assert text.count(".include /cells/mdac_") == 4
    assert "../cells" not in text
    assert text.index("wrdata wave.txt v(voutp) v(voutn)") < text.index("set chained_plot = $curplot")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("sky130.lib.spice tt", "sky130.lib.spice ss"),
    lambda text: text.replace(".include ../cells/mdac_array.spice\n", ""),
    lambda text: text.replace("set chained_plot = $curplot", ""),
])
def test_deck_that_is_not_the_bench_fails(change):
    with pytest.raises(study.StudyError):
        study.deck(change(DECK), Path("/cells"), "tt")


def test_starts_stretch_after_each_measured_conversion():
    conditions = {"period_us": 3.1, "long_phi2_us": 3.0, "phi2_us": 2.2}
    found = study.starts({"measured": [0, 1, 1, 0]}, conditions)
    assert found == pytest.approx([0.0, 3.1e-6, 7.0e-6, 10.9e-6])


def test_edges_read_the_output_and_the_summing_nodes(tmp_path):
    # outputs ramp at 1 V/us apart from 0 at t = 0, summing nodes 10 mV apart throughout
    lines = []
    for k in range(0, 41):
        t = k * 0.1e-6
        values = (1.65 + t * 1e6 / 2, 1.65 - t * 1e6 / 2, 1.655, 1.645)
        lines.append(" ".join(f"{t:.6e} {v:.9e}" for v in values))
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    conditions = {"phi1_us": 0.5, "decision_us": 0.3, "gap_us": 0.1}
    found = study.edges(tmp_path / "wave.txt", 1.0e-6, conditions)
    assert found["phi1_start_v"] == pytest.approx(1.0)
    assert found["phi1_end_v"] == pytest.approx(1.5)
    assert found["start_v"] == pytest.approx(1.8)
    assert found["gap_input_mv"] == pytest.approx(10.0)
    assert found["decision_input_mv"] == pytest.approx(10.0)
