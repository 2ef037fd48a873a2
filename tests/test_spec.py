import re
import tomllib

import pytest

from klamdacsizer import spec


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    return repr(value) if isinstance(value, str) else str(value)


def write(tmp_path, data):
    lines = []
    for section, body in data.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in body.items()]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def default_data():
    return tomllib.loads(spec.DEFAULT.read_text())


def test_default_reads():
    loaded = spec.load()
    assert loaded.period_us == pytest.approx(5.0)
    assert loaded["converter.stage_bits"] == 4


def just_past(field, side):
    if field.kind is int:
        return field.low - 1 if side == "low" else field.high + 1
    bound = field.low if side == "low" else field.high
    step = max(abs(bound) * 1e-6, 1e-9)
    return bound - step if side == "low" else bound + step


NAMES = [field.name for field in spec.FIELDS]


@pytest.mark.parametrize("field", spec.FIELDS, ids=NAMES)
def test_missing_field_names_field_and_file(tmp_path, field):
    data = default_data()
    del data[field.section][field.key]
    path = write(tmp_path, data)
    with pytest.raises(spec.SpecError, match=re.escape(field.name)) as error:
        spec.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("field", spec.FIELDS, ids=NAMES)
def test_garbled_field(tmp_path, field):
    data = default_data()
    data[field.section][field.key] = "3.3V"
    path = write(tmp_path, data)
    with pytest.raises(spec.SpecError, match=re.escape(field.name)):
        spec.load(path)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("field", spec.FIELDS, ids=NAMES)
def test_just_past_each_limit(tmp_path, field, side):
    data = default_data()
    data[field.section][field.key] = just_past(field, side)
    path = write(tmp_path, data)
    with pytest.raises(spec.SpecError, match=re.escape(field.name)):
        spec.load(path)


def test_whole_number_field_refuses_fraction(tmp_path):
    data = default_data()
    data["converter"]["backend_bits"] = 10.5
    with pytest.raises(spec.SpecError, match="converter.backend_bits"):
        spec.load(write(tmp_path, data))


def test_boolean_is_no_number(tmp_path):
    data = default_data()
    data["supply"]["vdd_v"] = True
    with pytest.raises(spec.SpecError, match="supply.vdd_v"):
        spec.load(write(tmp_path, data))


def test_unknown_field_and_section(tmp_path):
    data = default_data()
    data["supply"]["vdd_volts"] = 3.3
    with pytest.raises(spec.SpecError, match="supply.vdd_volts"):
        spec.load(write(tmp_path, data))
    data = default_data()
    data["supplies"] = {"vdd_v": 3.3}
    with pytest.raises(spec.SpecError, match="supplies"):
        spec.load(write(tmp_path, data))


@pytest.mark.parametrize("section, key, value", [("timing", "gap_us", 0.2), ("timing", "phi2_us", 2.1),
                                                 ("converter", "rate_sps", 250e3), ("converter", "rate_sps", 150e3)])
def test_phases_must_fill_the_period(tmp_path, section, key, value):
    data = default_data()
    data[section][key] = value
    with pytest.raises(spec.SpecError, match="period") as error:
        spec.load(write(tmp_path, data))
    for name in ("converter.rate_sps", "timing.phi1_us", "timing.decision_us", "timing.phi2_us", "timing.gap_us"):
        assert name in str(error.value)


@pytest.mark.parametrize("rate_sps", [200e3 * (1 + 2e-6), 200e3 * (1 - 2e-6)])
def test_period_just_past_its_tolerance(tmp_path, rate_sps):
    data = default_data()
    data["converter"]["rate_sps"] = rate_sps
    with pytest.raises(spec.SpecError, match="converter.rate_sps"):
        spec.load(write(tmp_path, data))


@pytest.mark.parametrize("rate_sps", [200e3 * (1 + 5e-7), 200e3 * (1 - 5e-7)])
def test_period_just_inside_its_tolerance(tmp_path, rate_sps):
    data = default_data()
    data["converter"]["rate_sps"] = rate_sps
    assert spec.load(write(tmp_path, data))["converter.rate_sps"] == pytest.approx(rate_sps)


def test_sampled_noise_below_budget(tmp_path):
    data = default_data()
    data["noise"]["sampled_uvrms"] = 120.0
    with pytest.raises(spec.SpecError, match="noise.sampled_uvrms"):
        spec.load(write(tmp_path, data))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(spec.SpecError, match="no such"):
        spec.load(tmp_path / "absent.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[converter\nstage_bits = 4\n")
    with pytest.raises(spec.SpecError, match="TOML"):
        spec.load(bad)
