import dataclasses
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


@pytest.mark.parametrize("amplitude_dbfs, above, deviation", [(0.0, -0.0016, 0.0132), (-0.1, -0.0022, 0.0133),
                                                               (-0.5, 0.0024, 0.0092)])
def test_short_record_over_phases(amplitude_dbfs, above, deviation):
    enob = command.ideal_enob_over_phases(BITS, SAMPLES, CYCLES, amplitude_dbfs, phases=200, seed=1)
    assert enob.size == 200
    assert enob.mean() - (BITS + amplitude_dbfs / 6.02) == pytest.approx(above, abs=0.001)
    assert enob.std(ddof=1) == pytest.approx(deviation, abs=0.002)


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
    transitions = planted_code_widths(bits, {WIDE: 1.5, NARROW: 0.5})
    sine = spectrum.coherent_sine(samples, cycles, -0.1, half, offset=half)
    found = linearity.sine_histogram(quantize(sine, bits, transitions), bits)
    tolerance = 0.05
    assert found.dnl(WIDE) == pytest.approx(0.5, abs=tolerance)
    assert found.dnl(NARROW) == pytest.approx(-0.5, abs=tolerance)
    assert (found.dnl_max_code, found.dnl_min_code) == (WIDE, NARROW)
    others = np.delete(found.dnl_lsb, [WIDE - found.first_code, NARROW - found.first_code])
    assert np.max(np.abs(others)) < tolerance
    assert found.inl(WIDE + 1) - found.inl(WIDE) == pytest.approx(0.5, abs=tolerance)
    assert found.inl(NARROW + 1) - found.inl(NARROW) == pytest.approx(-0.5, abs=tolerance)


def sine_record(gain=1.0, offset=0.0, transitions=None, amplitude_dbfs=-0.5):
    """A 13-bit record of 2^20 samples: a sine whose amplitude is gain times the stated one, about HALF + offset."""
    sine = spectrum.coherent_sine(2 ** 20, 4099, amplitude_dbfs, HALF)
    return quantize(HALF + offset + gain * sine, BITS, transitions)


def fitted_truth(transitions, first, last):
    """DNL and INL of the judged codes from the quantizer's own transitions, against the line fitted to them."""
    lower = np.concatenate(([-np.inf], transitions))[first:last + 2]
    ideal = np.arange(first, last + 2)
    slope, intercept = np.polyfit(lower, ideal, 1)
    levels = slope * lower + intercept
    return np.diff(levels) - 1, levels[:-1] - ideal[:-1]


@pytest.mark.parametrize("gain, offset", [(0.995, 0.0), (0.995, 3.3), (1.005, -7.7)])
def test_sine_histogram_fits_a_gain_error(gain, offset):
    found = linearity.sine_histogram(sine_record(gain, offset), BITS)
    assert found.amplitude_lsb == pytest.approx(gain * HALF * 10 ** (-0.5 / 20), abs=0.01)
    assert found.offset_lsb == pytest.approx(HALF + offset, abs=0.01)
    assert found.missing_codes == ()
    assert found.dnl_peak_lsb < 0.03
    assert found.inl_peak_lsb < 0.015


def test_sine_histogram_reads_a_shifted_missing_code():
    # Code 3000 is missing and every code above it sits one LSB lower, so the top code takes the lost width.
    missing = 3000
    widths = np.ones(2 ** BITS)
    widths[missing] = 0.0
    transitions = np.cumsum(widths)[:-1]
    found = linearity.sine_histogram(sine_record(transitions=transitions), BITS)
    assert found.missing_codes == (missing,)
    assert (found.dnl_min_lsb, found.dnl_min_code) == (-1.0, missing)
    assert found.inl(missing + 1) - found.inl(missing) == pytest.approx(-1.0, abs=1e-9)
    dnl, inl = fitted_truth(transitions, found.first_code, found.last_code)
    assert np.max(np.abs(found.dnl_lsb - dnl)) < 0.03
    assert np.max(np.abs(found.inl_lsb - inl)) < 0.015
    assert found.inl_max_lsb == pytest.approx(inl.max(), abs=0.015)
    assert found.inl_min_lsb == pytest.approx(inl.min(), abs=0.015)
    assert inl.max() == pytest.approx(0.44, abs=0.01)
    assert inl.min() == pytest.approx(-0.56, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.25, 1.5), (1.5, 1.25)])
def test_sine_histogram_greatest_and_least_in_both_orders(first, second):
    codes = {2000: first, 5000: second, 3000: 2 - first, 6000: 2 - second}
    transitions = np.cumsum([codes.get(code, 1.0) for code in range(2 ** BITS)])[:-1]
    found = linearity.sine_histogram(sine_record(transitions=transitions), BITS)
    assert found.dnl_max_code == (2000 if first > second else 5000)
    assert found.dnl_max_lsb == pytest.approx(0.5, abs=0.03)
    assert found.dnl_min_code == (3000 if first > second else 6000)
    assert found.dnl_min_lsb == pytest.approx(-0.5, abs=0.03)


@pytest.mark.parametrize("first, second", [(0.4, 0.25), (0.25, 0.4)])
def test_sine_histogram_inl_greatest_in_both_orders(first, second):
    # Each pair of codes raises the INL by its value between them, 2001 to 2500 and 5001 to 5500.
    codes = {2000: 1 + first, 2500: 1 - first, 5000: 1 + second, 5500: 1 - second}
    transitions = np.cumsum([codes.get(code, 1.0) for code in range(2 ** BITS)])[:-1]
    found = linearity.sine_histogram(sine_record(transitions=transitions), BITS)
    higher = 2001 if first > second else 5001
    assert higher <= found.inl_max_code <= higher + 499
    dnl, inl = fitted_truth(transitions, found.first_code, found.last_code)
    assert found.inl_max_lsb == pytest.approx(inl.max(), abs=0.015)


def test_sine_histogram_hits_limit():
    bits, samples, cycles = 10, 2 ** 15, 1021
    half = 2 ** (bits - 1)
    codes = quantize(spectrum.coherent_sine(samples, cycles, -0.1, half, offset=half), bits)
    least = samples / (math.pi * half * 10 ** (-0.1 / 20))
    assert least == pytest.approx(20.6, abs=0.1)
    found = linearity.sine_histogram(codes, bits)
    assert found.least_expected_hits == pytest.approx(least, rel=0.01)
    with pytest.raises(BehaviourError, match="too short"):
        linearity.sine_histogram(codes[: samples - 1024], bits)


def test_garbled_histogram_input_fails():
    bits = 8
    codes = quantize(ramp(bits), bits)
    with pytest.raises(BehaviourError, match="outside 0 to 255"):
        linearity.ramp_histogram(codes + 1, bits)
    with pytest.raises(BehaviourError, match="whole codes"):
        linearity.ramp_histogram(codes + 0.5, bits)
    with pytest.raises(BehaviourError, match="both end codes"):
        linearity.ramp_histogram(codes[codes > 0], bits)
    with pytest.raises(BehaviourError, match="whole codes"):
        linearity.sine_histogram(codes + 0.5, bits)
    with pytest.raises(BehaviourError, match="fewer than two codes"):
        linearity.sine_histogram(np.full(4096, 100), bits)
    with pytest.raises(BehaviourError, match="fewer than two codes"):
        linearity.sine_histogram(np.tile([100, 101, 102], 2000), bits)
    with pytest.raises(BehaviourError, match="code 1 has no hits"):
        linearity.sine_histogram(np.tile([0, 255], 2048), bits)


@pytest.mark.parametrize("stray, empty", [(0, 1), (255, 254)])
def test_sine_histogram_refuses_a_stray_code(stray, empty):
    codes = sine_codes(-1.0, bits=8, samples=2 ** 16, cycles=1021)
    assert linearity.sine_histogram(codes, 8).missing_codes == ()
    codes[5] = stray
    with pytest.raises(BehaviourError, match=f"judged end code {empty} has no hits"):
        linearity.sine_histogram(codes, 8)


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


def test_stage_from_units():
    nominal = pipeline.Stage.from_units([1.0] * 17)
    assert nominal.gain == 8.5
    assert nominal.err_v == pytest.approx([0.0] * 16, abs=1e-15)
    assert nominal.exact_weights_lsb() == pytest.approx([512.0] * 15)

    # Unit 4 is 1 % large and the feedback pair 0.5 % small: H_4 = 2 C_4 / (Cf1 + Cf2) Vref.
    units = [1.0] * 15 + [0.995, 0.995]
    units[3] = 1.01
    stage = pipeline.Stage.from_units(units)
    assert stage.gain == pytest.approx((14 + 1.01 + 2 * 0.995) / (2 * 0.995))
    heights = stage.exact_weights_lsb()
    assert heights[3] == pytest.approx(512 * 1.01 / 0.995)
    assert heights[0] == heights[14] == pytest.approx(512 / 0.995)


def test_exact_heights_make_a_straight_line():
    rng = np.random.default_rng(5)
    stage = pipeline.Stage.from_units(1 + 0.002 * rng.standard_normal(17))
    stage = dataclasses.replace(stage, weights_lsb=stage.exact_weights_lsb(), fraction_bits=16)
    record = np.linspace(-0.98, 0.98, 200001) * stage.full_scale_v
    output = stage.convert(record, seed=1) / 2 ** 16
    residual = output - np.polyval(np.polyfit(record, output, 1), record)
    assert np.max(np.abs(residual)) < 0.52

    nominal = dataclasses.replace(stage, weights_lsb=None, fraction_bits=16)
    output = nominal.convert(record, seed=1) / 2 ** 16
    residual = output - np.polyval(np.polyfit(record, output, 1), record)
    assert np.max(np.abs(residual)) > 1.0


def test_fraction_bits_of_a_whole_table():
    stage = pipeline.Stage(fraction_bits=3)
    assert (stage.output_bits, stage.word_bits) == (13, 16)
    sine = spectrum.coherent_sine(SAMPLES, CYCLES, -0.1, stage.full_scale_v)
    assert np.array_equal(stage.convert(sine, seed=1), 8 * pipeline.Stage().convert(sine, seed=1))


@pytest.mark.parametrize("bits", [0, 1, 3, 16])
def test_table_keeps_its_fraction_bits(bits):
    stage = pipeline.Stage(weights_lsb=(509.44,) * 15, fraction_bits=bits)
    exact = stage.correction_table_lsb() - (15 * 509.44 + 1024) / 2 + 4096
    kept = stage.output_table_lsb()
    assert np.array_equal(kept * 2 ** bits, np.rint(kept * 2 ** bits))
    assert np.max(np.abs(kept - exact)) <= 2 ** -(bits + 1)
    if bits < 16:
        assert np.max(np.abs(kept - exact)) > 2 ** -(bits + 3)


@pytest.mark.parametrize("units, fields, message", [
    ([1.0] * 16, {}, "16 entries, not 17"),
    ([1.0] * 16 + [0.0], {}, "above zero"),
    ([1.0] * 17, {"gain": 8.5}, "comes from the units"),
    ([1.0] * 17, {"err_v": (0.0,) * 16}, "comes from the units"),
])
def test_bad_units_fail(units, fields, message):
    with pytest.raises(BehaviourError, match=message):
        pipeline.Stage.from_units(units, **fields)


@pytest.mark.parametrize("fields, message", [
    ({"fraction_bits": -1}, "fraction_bits"),
    ({"fraction_bits": 17}, "fraction_bits"),
    ({"fraction_bits": 2.0}, "fraction_bits"),
    ({"fraction_bits": True}, "fraction_bits"),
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


def test_phases_command(capsys):
    assert command.main(["phases"]) == 0
    printed = figures(capsys.readouterr().out)
    assert (printed["bits"], printed["phases"]) == ("13", "200")
    assert float(printed["enob_above_ideal_bits"]) == pytest.approx(0.0024, abs=0.001)
    assert command.main(["phases", "--phases", "2"]) == 0
    capsys.readouterr()
    assert command.main(["phases", "--phases", "1"]) == 1
    assert "at least two phases" in capsys.readouterr().err
    assert command.main(["phases", "--bits", "1"]) == 1
    assert "bits = 1" in capsys.readouterr().err


def test_fraction_bits_command(capsys):
    assert command.main(["fraction-bits"]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["noise_uvrms"]) == 120.0
    assert (printed["first_seed"], printed["draws"]) == ("1", "20")
    kept = [*command.FRACTION_BITS, pipeline.MAX_FRACTION_BITS]
    mean = [float(printed[f"f{bits}_enob_mean_bits"]) for bits in kept]
    assert all(later >= earlier - 0.0005 for earlier, later in zip(mean, mean[1:]))
    assert float(printed["f0_cost_mean_bits"]) == pytest.approx(0.297, abs=0.0005)
    assert float(printed["f0_cost_least_bits"]) == pytest.approx(0.169, abs=0.0005)
    assert float(printed["f0_cost_greatest_bits"]) == pytest.approx(0.423, abs=0.0005)
    assert float(printed["f1_cost_mean_bits"]) == pytest.approx(0.073, abs=0.0005)
    assert float(printed["f3_cost_greatest_bits"]) < 0.011


def test_fraction_bits_command_refuses_no_draws(capsys):
    assert command.main(["fraction-bits", "--draws", "0"]) == 1
    assert "at least one draw" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    rows = command.spread(np.array([[12.0, 12.5], [12.3, 12.4]])[::order])
    assert (rows[0]["enob_least_bits"], rows[0]["enob_greatest_bits"]) == (12.0, 12.3)
    assert rows[0]["cost_least_bits"] == pytest.approx(0.1)
    assert rows[0]["cost_greatest_bits"] == pytest.approx(0.5)
    assert rows[1]["cost_mean_bits"] == 0.0


def test_spread_refuses_a_garbled_table():
    with pytest.raises(BehaviourError, match="finite table"):
        command.spread([[12.0, float("nan")]])
    with pytest.raises(BehaviourError, match="finite table"):
        command.spread([12.0, 12.5])
