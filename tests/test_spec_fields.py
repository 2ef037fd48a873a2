import dataclasses
import math
from pathlib import Path

import pytest

from klamdacsizer import kit, views
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import ota, stage

TABLES = Path(__file__).parent.parent / "build" / "gmid"
PHASES = ("timing.phi1_us", "timing.decision_us", "timing.phi2_us", "timing.gap_us")

PROBES = {
    "converter.backend_bits": 12,
    "converter.rate_sps": 250e3,
    "supply.vdd_v": 3.6,
    "supply.current_budget_ua": 5.0,
    "supply.temp_c": 85.0,
    "noise.budget_uvrms": 150.0,
    "noise.sampled_uvrms": 90.0,
    "capacitor.unit_sigma_pct": 0.5,
    "load.backend_ff": 1000.0,
    "timing.phi1_us": 2.9,
    "timing.decision_us": 0.4,
    "timing.phi2_us": 2.6,
    "timing.gap_us": 0.2,
    "accuracy.settling_error_pct_fs": 0.01,
    "accuracy.ota_gain_min_db": 80.0,
    "accuracy.gain_margin_db": 20.0,
}

WITHOUT_EFFECT = {}

REFUSED = {
    "load.backend_ff": "a limit: 1000 fF of back-end load takes the stage to 25.1 uA at fs, past the budget",
    "supply.vdd_v": "the tables' VDS and VGS sweeps end at 3.3 V",
    "accuracy.ota_gain_min_db": "a limit: 80 dB at the output extremes of a +-Vref residue is out of the core's reach",
    "converter.rate_sps": "only checked: the four phases must fill its period",
    "supply.current_budget_ua": "a limit: 5 uA is below what the OTA alone draws",
    "supply.temp_c": "the tables are swept at 27 C only",
}

# A refusal by a limit that the probe pushes past names that limit, not the probed field.
NAMED_BY = {"load.backend_ff": "supply.current_budget_ua"}

FIXED = {
    "converter.stage_bits": "the generator draws a 4-bit stage only",
}


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


def write(path, data):
    lines = []
    for section, body in data.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {value!r}" for key, value in body.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def default_data():
    data, values = {}, spec_module.load()
    for field in spec_module.FIELDS:
        data.setdefault(field.section, {})[field.key] = values[field.name]
    return data


def probed(tmp_path, name, value):
    """The default specification's data with one field moved, and converter.rate_sps following a phase."""
    data = default_data()
    section, key = name.split(".")
    data[section][key] = value
    # A phase moved alone is refused by the period check, which shows nothing of its own use.
    if name in PHASES:
        data["converter"]["rate_sps"] = 1e6 / sum(data["timing"][phase.split(".")[1]] for phase in PHASES)
    return write(tmp_path / "spec.toml", data)


def flat(data, prefix=""):
    found = {}
    for key, value in data.items():
        if isinstance(value, dict):
            found |= flat(value, f"{prefix}{key}.")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            found[f"{prefix}{key}"] = value
    return found


def figures(result):
    """Every number of the prediction file but the specification's own values, and every OTA size, flat."""
    data = views.predictions(result, result.spec, "spec.toml")
    del data["spec"]
    found = flat(data)
    for name, size in result.ota_sizes.devices.items():
        for field, value in dataclasses.asdict(size).items():
            found[f"{name}.{field}"] = value
    return found


@pytest.fixture(scope="module")
def default(tables):
    return figures(stage.design(spec_module.load(), tables))


def outcome(path, tables, default, name):
    """'refused', 'changes' or 'none'. A refusal that does not name the field is a failure of its own."""
    try:
        result = stage.design(spec_module.load(path), tables)
    except (spec_module.SpecError, ota.SizingError) as error:
        named = NAMED_BY.get(name, name)
        assert named in str(error), f"{name} refused without {named} being named: {error}"
        return "refused"
    moved = figures(result)
    same = moved.keys() == default.keys() and all(
        math.isclose(moved[key], default[key], rel_tol=1e-9, abs_tol=0.0) for key in default)
    return "none" if same else "changes"


def expected(name):
    if name in WITHOUT_EFFECT:
        return "none"
    return "refused" if name in REFUSED else "changes"


MOVABLE = [field.name for field in spec_module.FIELDS if field.low < field.high]


def test_every_field_is_probed_or_fixed():
    assert set(PROBES) == set(MOVABLE)
    assert set(FIXED) == {field.name for field in spec_module.FIELDS if field.low == field.high}
    assert set(WITHOUT_EFFECT) | set(REFUSED) <= set(PROBES)
    assert not set(WITHOUT_EFFECT) & set(REFUSED)


@pytest.mark.parametrize("name", MOVABLE)
def test_probe_lies_within_the_range(name):
    field = next(field for field in spec_module.FIELDS if field.name == name)
    assert field.low <= PROBES[name] <= field.high
    assert PROBES[name] != spec_module.load()[name]


@pytest.mark.parametrize("name", MOVABLE)
def test_field_is_used_or_listed(tmp_path, tables, default, name):
    path = probed(tmp_path, name, PROBES[name])
    assert outcome(path, tables, default, name) == expected(name)


@pytest.mark.parametrize("name", sorted(FIXED))
def test_fixed_field_refuses_any_other_value(tmp_path, name):
    field = next(field for field in spec_module.FIELDS if field.name == name)
    for value in (field.low - 1, field.high + 1):
        with pytest.raises(spec_module.SpecError, match=name):
            spec_module.load(probed(tmp_path, name, value))


@pytest.mark.parametrize("name", PHASES)
def test_phase_alone_is_refused_by_the_period(tmp_path, name):
    data = default_data()
    section, key = name.split(".")
    data[section][key] += 0.1
    with pytest.raises(spec_module.SpecError, match=name):
        spec_module.load(write(tmp_path / "spec.toml", data))
