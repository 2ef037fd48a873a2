import math
import re
from pathlib import Path

import numpy as np
import pytest

from klamdacsizer.behav import BehaviourError, linearity, pipeline, spectrum
from klamdacsizer.behav import __main__ as command
from klamdacsizer.sizing import plan

CASES = Path(__file__).parent / "cases" / "behav"
BITS = 13
HALF = 2 ** (BITS - 1)
SAMPLES = 4096
CYCLES = 127
LONG = 2 ** 16


def quantize(values, bits=BITS, transitions=None):
    """Codes of an ideal quantizer whose code c covers [c, c + 1), or of the given upper transitions."""
    top = 2 ** bits - 1
    if transitions is None:
        return np.clip(np.floor(values), 0, top).astype(np.int64)
    return np.searchsorted(transitions, values, side="right").astype(np.int64)


def sine_codes(amplitude_dbfs, samples=SAMPLES, cycles=CYCLES, bits=BITS, transitions=None):
    half = 2 ** (bits - 1)
    return quantize(spectrum.coherent_sine(samples, cycles, amplitude_dbfs, half, offset=half), bits, transitions)


def figures(text):
    return {match[1]: match[2] for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ideal quantizer through the FFT

@pytest.mark.parametrize("amplitude_dbfs, enob", [(0.0, 13.00), (-0.1, 12.98)])
def test_ideal_quantizer_enob(amplitude_dbfs, enob):
    found = spectrum.analyse(sine_codes(amplitude_dbfs, samples=LONG), CYCLES, HALF, amplitude_dbfs)
    assert found.enob_bits == pytest.approx(enob, abs=0.01)
    assert found.enob_bits == pytest.approx((found.sndr_db - 1.76) / 6.02)
    assert found.amplitude_dbfs == amplitude_dbfs
    assert found.signal_dbfs == pytest.approx(amplitude_dbfs, abs=0.01)


@pytest.mark.parametrize("amplitude_dbfs", [0.0, -0.1])
def test_short_record_reads_low(amplitude_dbfs):
    # A 4096-sample record holds too few independent quantization errors to read 13.00 bit to 0.01 bit.
    found = spectrum.analyse(sine_codes(amplitude_dbfs), CYCLES, HALF, amplitude_dbfs)
    assert found.enob_bits == pytest.approx(12.96, abs=0.01)


def test_nominal_pipeline_is_the_ideal_quantizer():
    stage = pipeline.Stage()
    assert stage.output_bits == BITS
    assert stage.full_scale_v == pytest.approx(8 / 8.5 * 2.0)
    sine = spectrum.coherent_sine(SAMPLES, CYCLES, -0.1, stage.full_scale_v)
    assert np.array_equal(stage.convert(sine, seed=1), quantize(sine / stage.lsb_v + HALF))


def test_pipeline_noise_against_the_plan():
    spec_noise_uvrms = 120.0
    stage = pipeline.Stage(noise_vrms=spec_noise_uvrms * 1e-6)
    sine = spectrum.coherent_sine(SAMPLES, CYCLES, 0.0, stage.full_scale_v)
    found = spectrum.analyse(stage.convert(sine, seed=7), CYCLES, HALF, 0.0)
    expected = plan.enob_bits(stage.full_scale_v, spec_noise_uvrms,
                              plan.quantization_uvrms(stage.vref_v, stage.backend_bits, stage.gain))
    assert expected == pytest.approx(12.57, abs=0.01)
    assert found.enob_bits == pytest.approx(expected, abs=0.05)


def test_noise_follows_the_seed():
    stage = pipeline.Stage(noise_vrms=120e-6)
    sine = spectrum.coherent_sine(SAMPLES, CYCLES, -1.0, stage.full_scale_v)
    assert np.array_equal(stage.convert(sine, seed=3), stage.convert(sine, seed=3))
    assert not np.array_equal(stage.convert(sine, seed=3), stage.convert(sine, seed=4))


# record limits

def test_record_limits():
    spectrum.check_record(4096, 127)
    with pytest.raises(BehaviourError, match="at least 4096"):
        spectrum.check_record(4095, 127)
    with pytest.raises(BehaviourError, match="prime"):
        spectrum.check_record(4096, 129)
    with pytest.raises(BehaviourError, match="share a factor"):
        spectrum.check_record(4096, 2)
    with pytest.raises(BehaviourError, match="share a factor"):
        spectrum.check_record(4099 * 3, 4099)
    with pytest.raises(BehaviourError, match="Nyquist"):
        spectrum.check_record(4099, 2053)
    with pytest.raises(BehaviourError, match="whole number"):
        spectrum.check_record(4096.0, 127)


def test_amplitude_limit():
    assert np.max(np.abs(spectrum.coherent_sine(SAMPLES, CYCLES, 0.0, 1.0))) == pytest.approx(1.0)
    with pytest.raises(BehaviourError, match="above full scale"):
        spectrum.coherent_sine(SAMPLES, CYCLES, 0.01, 1.0)
    with pytest.raises(BehaviourError, match="above full scale"):
        spectrum.analyse(sine_codes(-1.0), CYCLES, HALF, 0.01)
    with pytest.raises(BehaviourError, match="finite"):
        spectrum.analyse(sine_codes(-1.0), CYCLES, HALF, float("nan"))


def test_garbled_record_fails():
    codes = sine_codes(-1.0).astype(float)
    with pytest.raises(BehaviourError, match="at least"):
        spectrum.analyse(codes[:-1], CYCLES, HALF, -1.0)
    codes[10] = np.nan
    with pytest.raises(BehaviourError, match="finite"):
        spectrum.analyse(codes, CYCLES, HALF, -1.0)
    with pytest.raises(BehaviourError, match="one-dimensional"):
        spectrum.analyse(sine_codes(-1.0).reshape(64, 64), CYCLES, HALF, -1.0)


# harmonics and spurs

def tones(extra):
    """A -1 dBFS sine at CYCLES with extra tones {bin: dBc}, quantized to 13 bits."""
    index = np.arange(SAMPLES)
    amplitude = HALF * 10 ** (-1 / 20)
    values = HALF + amplitude * np.sin(2 * np.pi * CYCLES * index / SAMPLES)
    for where, dbc in extra.items():
        values += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * where * index / SAMPLES + 0.3)
    return quantize(values)


def test_third_harmonic_folds_into_the_first_zone():
    cycles = 1601
    bins = spectrum.harmonic_bins(SAMPLES, cycles)
    assert bins[3] == 3 * cycles - SAMPLES
    assert bins[2] == SAMPLES - 2 * cycles
    assert all(0 < where <= SAMPLES // 2 for where in bins.values())
    index = np.arange(SAMPLES)
    amplitude = HALF * 10 ** (-1 / 20)
    values = HALF + amplitude * (np.sin(2 * np.pi * cycles * index / SAMPLES)
                                 + 10 ** (-80 / 20) * np.sin(2 * np.pi * 3 * cycles * index / SAMPLES))
    found = spectrum.analyse(quantize(values), cycles, HALF, -1.0)
    assert found.thd_db == pytest.approx(-80.0, abs=0.2)
    assert found.spur_bin == bins[3]


def test_harmonics_on_dc_or_the_signal_are_skipped():
    # A record that shares a factor with its cycle count is refused elsewhere; here only the folding is looked at.
    bins = spectrum.harmonic_bins(16, 4, harmonics=(2, 3, 4, 5))
    assert bins == {2: 8}


@pytest.mark.parametrize("first, second", [(-60.0, -75.0), (-75.0, -60.0)])
def test_sfdr_takes_the_largest_spur(first, second):
    found = spectrum.analyse(tones({500: first, 900: second}), CYCLES, HALF, -1.0)
    larger = 500 if first > second else 900
    assert found.spur_bin == larger
    assert found.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert found.thd_db < -90.0
    quantization = 10 ** (-(6.02 * BITS + 1.76 - 1.0) / 10)
    assert found.snr_db == pytest.approx(-10 * math.log10(10 ** -6 + 10 ** -7.5 + quantization), abs=0.1)


def test_spectrum_plot(tmp_path):
    found = spectrum.analyse(sine_codes(-1.0), CYCLES, HALF, -1.0)
    path = spectrum.plot(found, tmp_path / "spectrum.svg", rate_hz=200e3)
    assert path.read_text().lstrip().startswith("<?xml")


# DNL and INL

WIDE, NARROW = 300, 700


def planted_code_widths(bits, widths):
    """Upper transitions of a quantizer whose codes in widths are that wide; the widths add up to as many codes."""
    assert sum(width - 1 for width in widths.values()) == 0
    sizes = np.ones(2 ** bits)
    for code, width in widths.items():
        sizes[code] = width
    return np.cumsum(sizes)[:-1]


def ramp(bits, per_code=64, overdrive=4):
    top = 2 ** bits
    return (np.arange(-overdrive * per_code, (top + overdrive) * per_code) + 0.5) / per_code


def test_ramp_finds_the_planted_step_exactly():
    bits = 10
    transitions = planted_code_widths(bits, {WIDE: 1.5, NARROW: 0.5})
    found = linearity.ramp_histogram(quantize(ramp(bits), bits, transitions), bits)
    assert (found.first_code, found.last_code) == (1, 2 ** bits - 2)
    assert found.dnl(WIDE) == 0.5
    assert found.dnl(NARROW) == -0.5
    assert (found.dnl_max_lsb, found.dnl_max_code) == (0.5, WIDE)
    assert (found.dnl_min_lsb, found.dnl_min_code) == (-0.5, NARROW)
    assert found.inl(WIDE) == 0.0
    assert found.inl(WIDE + 1) == 0.5
    assert found.inl(NARROW) == 0.5
    assert found.inl(NARROW + 1) == 0.0
    assert np.count_nonzero(found.dnl_lsb) == 2
    assert found.missing_codes == ()


@pytest.mark.parametrize("first, second", [(1.25, 1.5), (1.5, 1.25)])
def test_dnl_greatest_and_least_in_both_orders(first, second):
    bits = 8
    transitions = planted_code_widths(bits, {40: first, 90: second, 120: 2 - first, 160: 2 - second})
    found = linearity.ramp_histogram(quantize(ramp(bits), bits, transitions), bits)
    assert found.dnl_max_code == (40 if first > second else 90)
    assert found.dnl_max_lsb == 0.5
    assert found.dnl_min_code == (120 if first > second else 160)
    assert found.dnl_min_lsb == -0.5
    assert (found.inl_max_lsb, found.inl_max_code) == (0.75, 91)


@pytest.mark.parametrize("rise, fall", [(0.5, 0.25), (0.25, 0.5)])
def test_inl_greatest_and_least_in_both_orders(rise, fall):
    bits = 8
    widths = {40: 1 + rise, 60: 1 - rise, 100: 1 - fall, 130: 1 + fall}
    found = linearity.ramp_histogram(quantize(ramp(bits), bits, planted_code_widths(bits, widths)), bits)
    assert (found.inl_max_lsb, found.inl_max_code) == (rise, 41)
    assert (found.inl_min_lsb, found.inl_min_code) == (-fall, 101)
    assert found.inl_peak_lsb == max(rise, fall)
    assert found.dnl_peak_lsb == max(rise, fall)


def test_missing_code_reads_minus_one():
    bits = 8
    transitions = planted_code_widths(bits, {77: 0.0, 78: 2.0})
    found = linearity.ramp_histogram(quantize(ramp(bits), bits, transitions), bits)
    assert found.missing_codes == (77,)
    assert found.dnl(77) == -1.0
    assert (found.dnl_min_lsb, found.dnl_min_code) == (-1.0, 77)


def test_ramp_hits_limit():
    bits = 8
    at_limit = quantize(ramp(bits, per_code=linearity.MIN_HITS), bits)
    assert linearity.ramp_histogram(at_limit, bits).least_expected_hits == linearity.MIN_HITS
    with pytest.raises(BehaviourError, match="too short"):
        linearity.ramp_histogram(quantize(ramp(bits, per_code=linearity.MIN_HITS - 1), bits), bits)


def test_sine_histogram_finds_the_planted_step():
    bits, samples, cycles = 10, 2 ** 20, 4099
    half = 2 ** (bits - 1)
    amplitude = half * 10 ** (-0.1 / 20)
    transitions = planted_code_widths(bits, {WIDE: 1.5, NARROW: 0.5})
    sine = spectrum.coherent_sine(samples, cycles, -0.1, half, offset=half)
    found = linearity.sine_histogram(quantize(sine, bits, transitions), bits, amplitude, half)
    tolerance = 0.05
    assert found.dnl(WIDE) == pytest.approx(0.5, abs=tolerance)
    assert found.dnl(NARROW) == pytest.approx(-0.5, abs=tolerance)
    assert (found.dnl_max_code, found.dnl_min_code) == (WIDE, NARROW)
    others = np.delete(found.dnl_lsb, [WIDE - found.first_code, NARROW - found.first_code])
    assert np.max(np.abs(others)) < tolerance
    assert found.inl(WIDE + 1) - found.inl(WIDE) == pytest.approx(0.5, abs=tolerance)
    assert found.inl(NARROW + 1) - found.inl(NARROW) == pytest.approx(-0.5, abs=tolerance)


def test_sine_histogram_hits_limit():
    bits, samples, cycles = 10, 2 ** 15, 1021
    half = 2 ** (bits - 1)
    codes = quantize(spectrum.coherent_sine(samples, cycles, -0.1, half, offset=half), bits)
    least = samples / (math.pi * half * 10 ** (-0.1 / 20))
    assert least == pytest.approx(20.6, abs=0.1)
    found = linearity.sine_histogram(codes, bits, half * 10 ** (-0.1 / 20), half)
    assert found.least_expected_hits == pytest.approx(least, rel=0.01)
    with pytest.raises(BehaviourError, match="too short"):
        linearity.sine_histogram(codes[: samples - 1024], bits, half * 10 ** (-0.1 / 20), half)


def test_garbled_histogram_input_fails():
    bits = 8
    codes = quantize(ramp(bits), bits)
    with pytest.raises(BehaviourError, match="outside 0 to 255"):
        linearity.ramp_histogram(codes + 1, bits)
    with pytest.raises(BehaviourError, match="whole codes"):
        linearity.ramp_histogram(codes + 0.5, bits)
    with pytest.raises(BehaviourError, match="both end codes"):
        linearity.ramp_histogram(codes[codes > 0], bits)
    with pytest.raises(BehaviourError, match="stated amplitude"):
        linearity.sine_histogram(sine_codes(-0.1, bits=bits, samples=2 ** 16, cycles=1021), bits, 1.9, 128)
    with pytest.raises(BehaviourError, match="finite"):
        linearity.sine_histogram(codes, bits, float("nan"), 128)


# stage model

def test_gain_error_shows_as_a_sawtooth():
    stage = pipeline.Stage(gain=8.5 * 0.99)
    record = ramp(BITS, per_code=32) * stage.lsb_v - stage.full_scale_v
    found = linearity.ramp_histogram(stage.convert(record, seed=1), BITS)
    missing = np.array(found.missing_codes)
    groups = np.split(missing, np.flatnonzero(np.diff(missing) > 1) + 1)
    assert len(groups) == 15
    assert [float(np.mean(group)) for group in groups] == pytest.approx([512 * k - 0.5 for k in range(1, 16)], abs=1)
    assert all(len(group) == 4 for group in groups)
    # the INL climbs across each stage code and drops by the 5.12 LSB gap at its end
    drops = [found.inl(512 * k + 6) - found.inl(512 * k - 6) for k in range(1, 16)]
    assert drops == pytest.approx([-0.01 * 512] * 15, abs=0.1)

    # The corrected span is 1 % short of the output range, so the ramp overdrives further.
    calibrated = pipeline.Stage(gain=8.5 * 0.99, weights_lsb=(512 * 0.99,) * 15)
    record = ramp(BITS, per_code=32, overdrive=64) * stage.lsb_v - stage.full_scale_v
    corrected = linearity.ramp_histogram(calibrated.convert(record, seed=1), BITS)
    assert corrected.missing_codes == ()
    assert max(corrected.inl_max_lsb, -corrected.inl_min_lsb) < 1.0


def test_offsets_inside_the_redundancy_leave_the_codes():
    vref = 2.0
    offsets = [0.0] * 15
    offsets[0], offsets[7], offsets[14] = -0.95 * vref / 17, 0.95 * vref / 17, 0.95 * vref / 17
    sine = spectrum.coherent_sine(SAMPLES, CYCLES, -0.1, pipeline.Stage().full_scale_v)
    nominal = pipeline.Stage().convert(sine, seed=1)
    assert np.array_equal(pipeline.Stage(offset_v=offsets).convert(sine, seed=1), nominal)
    offsets[7] = 1.2 * vref / 17
    assert not np.array_equal(pipeline.Stage(offset_v=offsets).convert(sine, seed=1), nominal)


def test_threshold_levels():
    stage = pipeline.Stage(offset_v=[0.001 * k for k in range(1, 16)])
    assert stage.thresholds_v()[0] == pytest.approx(-7 * 2.0 / 8.5 + 0.001)
    assert stage.thresholds_v()[14] == pytest.approx(7 * 2.0 / 8.5 + 0.015)
    assert list(stage.stage_codes(np.array([-2.0, 0.0075, 0.0085, 2.0]))) == [0, 7, 8, 15]


def test_stage_from_normal_mode_conversions():
    stage = pipeline.Stage.from_normal_mode(CASES / "normal_mode.toml")
    lsb = pipeline.Stage().backend_lsb_v
    assert stage.err_v[5] == 2 * lsb
    assert stage.err_v[12] == -lsb
    assert stage.err_v[8] == lsb / 2
    assert stage.memory_v[3] == lsb
    assert stage.memory_v[5] == -lsb / 2
    assert stage.memory_v[8] == 0.0

    # Each input sits 0.6 back-end LSB above the middle of its code; code 5 after 5 gains 2 - 0.5 LSB, code 5
    # after 3 gains 2 + 1 LSB, and code 3 after 5 loses 0.5 LSB.
    nominal = pipeline.Stage()
    inside_five = np.full(8, -2.5 * 2.0 / 8.5 + 0.6 * nominal.lsb_v)
    assert list(stage.convert(inside_five, seed=1) - nominal.convert(inside_five, seed=1)) == [2] * 8
    after_three = np.array([-4.5, -2.5, -4.5, -2.5]) * 2.0 / 8.5 + 0.6 * nominal.lsb_v
    assert list(stage.convert(after_three, seed=1) - nominal.convert(after_three, seed=1)) == [0, 3, 0, 3]


def test_stage_from_a_conversion_dict():
    table = {"reference_code": 8, "after_reference": {k: 0.0 for k in range(16)},
             "reference_after": {str(k): 0.0 for k in range(16)}}
    assert pipeline.Stage.from_normal_mode(table, vref_v=1.5).vref_v == 1.5
    with pytest.raises(BehaviourError, match="comes from the conversions"):
        pipeline.Stage.from_normal_mode(table, err_v=(0.0,) * 16)
    table["corner"] = 27
    with pytest.raises(BehaviourError, match="not a name"):
        pipeline.Stage.from_normal_mode(table)
    table["corner"] = "tt"
    table["reltol"] = 1e-3
    with pytest.raises(BehaviourError, match="unknown entries"):
        pipeline.Stage.from_normal_mode(table)
    del table["reltol"]
    table["reference_code"] = 16
    with pytest.raises(BehaviourError, match="reference_code"):
        pipeline.Stage.from_normal_mode(table)


@pytest.mark.parametrize("name, message", [
    ("normal_mode_missing_code.toml", r"codes \[12\] are missing"),
    ("normal_mode_garbled.toml", "not a number"),
    ("no_such_table.toml", "no such conversion table"),
])
def test_bad_conversion_table_fails(name, message):
    with pytest.raises(BehaviourError, match=message):
        pipeline.Stage.from_normal_mode(CASES / name)


def test_unreadable_or_incomplete_conversion_table_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("reference_code = 8\n[after_reference\n")
    with pytest.raises(BehaviourError, match="not readable as TOML"):
        pipeline.Stage.from_normal_mode(path)
    path.write_text("reference_code = 8\n[after_reference]\n" + "".join(f"{k} = 0.0\n" for k in range(16)))
    with pytest.raises(BehaviourError, match="reference_after"):
        pipeline.Stage.from_normal_mode(path)
    path.write_text(path.read_text() + "16 = 0.0\n[reference_after]\n"
                    + "".join(f"{k} = 0.0\n" for k in range(16)))
    with pytest.raises(BehaviourError, match="code 16 is outside"):
        pipeline.Stage.from_normal_mode(path)


@pytest.mark.parametrize("fields, message", [
    ({"err_v": (0.0,) * 15}, "15 entries, not 16"),
    ({"offset_v": (0.0,) * 16}, "16 entries, not 15"),
    ({"weights_lsb": (512.0,) * 14 + (0.0,)}, "above zero"),
    ({"gain": 0.0}, "above zero"),
    ({"noise_vrms": -1e-6}, "negative"),
    ({"vref_v": "2 V"}, "not a number"),
    ({"err_v": (float("nan"),) * 16}, "not finite"),
])
def test_bad_stage_fails(fields, message):
    with pytest.raises(BehaviourError, match=message):
        pipeline.Stage(**fields)


def test_convert_needs_a_seed():
    with pytest.raises(BehaviourError, match="seed"):
        pipeline.Stage().convert(np.zeros(4), seed=None)


# commands

def test_reference_command(capsys):
    assert command.main(["reference"]) == 0
    printed = figures(capsys.readouterr().out)
    for name, value in command.REFERENCE.items():
        assert float(printed[f"reference_{name}"]) == value
        assert math.isfinite(float(printed[name]))
    assert float(printed["gain_error_pct"]) == command.REFERENCE_GAIN_ERROR_PCT
    assert float(printed["enob_bits"]) < 12.5


def test_fft_command(tmp_path, capsys):
    assert command.main(["fft", "--out", str(tmp_path), "--histogram-samples", str(2 ** 19)]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["noise_uvrms"]) == 120.0
    assert float(printed["enob_bits"]) == pytest.approx(12.57 - 0.5 / 6.02, abs=0.05)
    assert Path(printed["plot"]).stat().st_size > 0


def test_fft_command_refuses_a_short_record(tmp_path, capsys):
    assert command.main(["fft", "--out", str(tmp_path), "--samples", "4095"]) == 1
    assert "at least 4096" in capsys.readouterr().err
