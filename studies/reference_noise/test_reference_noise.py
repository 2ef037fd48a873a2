import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402
from klamdacsizer import spice  # noqa: E402

DECK = study.DECK.read_text()


def dac(text):
    """{resistor: (net, resistance name)} of the DAC switches of a deck."""
    lines = [line for _, line in spice.logical_lines(text)]
    nets = {line.split()[0]: line.split()[2] for line in lines if line.startswith("rdac")}
    ohms = {line.split()[1]: line.split()[3] for line in lines if line.startswith("alter rdac")}
    return {name: (nets[name], ohms[name]) for name in nets}


@pytest.mark.parametrize("code", [0, 8, 15])
def test_units_below_the_code_are_high(code):
    found = dac(study.variant(DECK, "tt", code, 48.8))
    for unit in range(1, 16):
        high = unit <= code
        assert found[f"rdacp{unit}"] == (("vrefp", "ron_dac_p_ohm") if high else ("vrefn", "ron_dac_n_ohm"))
        assert found[f"rdacn{unit}"] == (("vrefn", "ron_dac_n_ohm") if high else ("vrefp", "ron_dac_p_ohm"))


def test_the_bench_s_code_is_the_bench():
    assert dac(study.variant(DECK, "tt", 8, 0.0)) == dac(DECK)


def test_reference_noise_is_differential_only():
    lines = [line for _, line in spice.logical_lines(study.variant(DECK, "ss", 15, 48.8))]
    assert "erefp vrefp vrefp_source reference_noise 0 0.5" in lines
    assert "erefn vrefn vrefn_source reference_noise 0 -0.5" in lines
    assert "rreference_noise reference_noise 0 143667" in lines
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in lines
    quiet = [line for _, line in spice.logical_lines(study.variant(DECK, "tt", 15, 0.0))]
    assert "rreference_noise reference_noise 0 1000 noisy=0" in quiet


def test_resistor_gives_the_density():
    ohms = study.resistance(48.8)
    assert math.sqrt(4 * study.BOLTZMANN * 300.15 * ohms) == pytest.approx(48.8e-9, rel=1e-12)


def test_weights_of_the_codes():
    assert study.weight(0) == study.weight(15) == pytest.approx(15 / 17)
    assert study.weight(8) == study.weight(7) == pytest.approx(1 / 17)


@pytest.mark.parametrize("code, density", [(-1, 48.8), (16, 48.8), (15, -1.0)])
def test_code_or_density_out_of_range_fails(code, density):
    with pytest.raises(study.StudyError):
        study.variant(DECK, "tt", code, density)


@pytest.mark.parametrize("old, new", [("rdacp12 bp12 vrefn 1k", "rdacp12 bp12 vrefp 1k"),
                                      ("alter rdacn3 = ron_dac_n_ohm\n", ""),
                                      ("vvrefn vrefn 0 {vrefn}", "vvrefn vrefn 0 0.65"),
                                      ("amplify loop at code 8", "amplify loop")])
def test_garbled_deck_fails(old, new):
    assert DECK.count(old) == 1
    with pytest.raises(study.StudyError, match="the noise deck holds 0"):
        study.variant(DECK.replace(old, new), "tt", 15, 48.8)


@pytest.mark.parametrize("quiet, noisy", [(67.0, 67.0), (67.0, 66.9), (0.0, 10.0)])
def test_reference_part_must_add_noise(quiet, noisy):
    with pytest.raises(study.StudyError, match="is not above"):
        study.reference_part(quiet, noisy, "run")


def test_reference_part_and_its_limit():
    part = study.reference_part(60.0, 100.0, "run")
    assert part == pytest.approx(80.0)
    assert study.limit(0.0, 60.0, part, 50.0, budget=100.0) == pytest.approx(50.0)
    assert study.limit(0.0, 60.0, part / 2, 50.0, budget=100.0) == pytest.approx(100.0)


@pytest.mark.parametrize("phi1, phi2", [(120.0, 0.0), (0.0, 120.0), (90.0, 80.0)])
def test_stage_at_or_past_the_budget_leaves_no_room(phi1, phi2):
    with pytest.raises(study.StudyError, match="no room"):
        study.limit(phi1, phi2, 10.0, 50.0, 120.0)


def test_amplify_integral_may_stop_early():
    lines = [line for _, line in spice.logical_lines(study.variant(DECK, "tt", 15, 48.8, stop_hz=1e7))]
    assert "noise v(outp, outn) vvinp dec 10 48.828 10000000" in lines
    assert "noise v(chargep, chargen) vvinp dec 10 1 100000000000" in lines


@pytest.mark.parametrize("stop", [48.828, 10.0])
def test_amplify_integral_stopping_at_its_start_fails(stop):
    with pytest.raises(study.StudyError, match="amplify sweeps"):
        study.variant(DECK, "tt", 15, 48.8, stop_hz=stop)
