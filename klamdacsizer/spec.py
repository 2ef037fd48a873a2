import dataclasses
import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "specs" / "mdac_sky130.toml"


class SpecError(ValueError):
    """A specification that can't be used."""


@dataclasses.dataclass(frozen=True)
class Field:
    section: str
    key: str
    kind: type
    low: float
    high: float
    about: str

    @property
    def name(self):
        return f"{self.section}.{self.key}"


# Bounds are inclusive. The generator draws a 4-bit stage (15 DAC units and two feedback units a side) only.
FIELDS = (
    Field("converter", "stage_bits", int, 4, 4, "bits of the first stage; the array and sub-ADC are drawn for 4"),
    Field("converter", "backend_bits", int, 6, 14, "bits of the behavioural back end"),
    Field("converter", "rate_sps", float, 1e3, 1e6, "conversion rate, S/s; the four phases fill its period"),
    Field("supply", "vdd_v", float, 3.0, 3.6, "supply, V; the plan's references and VCM are set for 3.3 V"),
    Field("supply", "current_budget_ua", float, 5.0, 200.0, "current of the whole stage, uA"),
    Field("supply", "temp_c", float, -40.0, 125.0, "temperature, degrees C; the gm/ID tables are swept at it"),
    Field("noise", "budget_uvrms", float, 10.0, 1000.0, "input-referred noise, uV rms"),
    Field("noise", "sampled_uvrms", float, 5.0, 1000.0, "sampled kT/C share, uV rms"),
    Field("capacitor", "unit_sigma_pct", float, 0.001, 5.0, "unit capacitor mismatch, % (1 sigma)"),
    Field("load", "backend_ff", float, 0.0, 5000.0, "back-end input capacitance per side, fF"),
    Field("timing", "phi1_us", float, 0.1, 1000.0, "sample phase, us"),
    Field("timing", "decision_us", float, 0.01, 100.0, "comparator decision and DAC set-up, us"),
    Field("timing", "phi2_us", float, 0.1, 1000.0, "amplify phase, us"),
    Field("timing", "gap_us", float, 0.0, 100.0, "non-overlap gap, us"),
    Field("accuracy", "settling_error_pct_fs", float, 0.001, 1.0, "settling error at the end of phi2, % FS"),
    Field("accuracy", "ota_gain_min_db", float, 40.0, 100.0, "OTA DC gain, dB"),
    Field("accuracy", "gain_margin_db", float, 0.0, 20.0, "sizing margin on the OTA gain, dB"),
)


@dataclasses.dataclass(frozen=True)
class Spec:
    path: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]

    @property
    def period_us(self):
        return 1e6 / self.values["converter.rate_sps"]


def _value(field, raw, where):
    # TOML's bool is an int in Python, and neither it nor a string counts as a number here.
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise SpecError(f"{where}: {field.name} = {raw!r} is not a number ({field.about})")
    if field.kind is int and (not isinstance(raw, int)):
        raise SpecError(f"{where}: {field.name} = {raw!r} must be a whole number ({field.about})")
    value = field.kind(raw)
    if not math.isfinite(value):
        raise SpecError(f"{where}: {field.name} = {raw!r} is not finite")
    if not field.low <= value <= field.high:
        raise SpecError(f"{where}: {field.name} = {value:g} is outside {field.low:g} to {field.high:g} ({field.about})")
    return value


def load(path=DEFAULT):
    """The checked specification. Raises SpecError naming the field and the file."""
    path = Path(path)
    where = str(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{where}: no such specification file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{where}: not readable as TOML: {error}") from None
    known = {field.section: set() for field in FIELDS}
    for field in FIELDS:
        known[field.section].add(field.key)
    for section, body in data.items():
        if section not in known:
            raise SpecError(f"{where}: unknown section [{section}]")
        if not isinstance(body, dict):
            raise SpecError(f"{where}: {section} must be a table [{section}]")
        for key in body:
            if key not in known[section]:
                raise SpecError(f"{where}: unknown field {section}.{key}")
    values = {}
    for field in FIELDS:
        body = data.get(field.section, {})
        if field.key not in body:
            raise SpecError(f"{where}: {field.name} is missing ({field.about})")
        values[field.name] = _value(field, body[field.key], where)
    if values["noise.sampled_uvrms"] >= values["noise.budget_uvrms"]:
        raise SpecError(f"{where}: noise.sampled_uvrms = {values['noise.sampled_uvrms']:g} must be below "
                        f"noise.budget_uvrms = {values['noise.budget_uvrms']:g}: the amplify phase needs its share")
    phases = sum(values[f"timing.{key}"] for key in ("phi1_us", "decision_us", "phi2_us", "gap_us"))
    period = 1e6 / values["converter.rate_sps"]
    if abs(phases - period) > 1e-6 * period:
        raise SpecError(f"{where}: timing.phi1_us + timing.decision_us + timing.phi2_us + timing.gap_us = "
                        f"{phases:g} us, but converter.rate_sps = {values['converter.rate_sps']:g} gives a period "
                        f"of {period:g} us")
    return Spec(where, values)
