import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np

from . import BehaviourError

STAGE_BITS = 4
CODES = 2 ** STAGE_BITS
THRESHOLDS = CODES - 1
NOMINAL_GAIN = 8.5
FEEDBACK_UNITS = 2
MAX_FRACTION_BITS = 16
CONVERSION_TABLES = ("after_reference", "reference_after")


def _number(value, where):
    # TOML's bool is an int in Python, and neither it nor a string counts as a number here.
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BehaviourError(f"{where} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BehaviourError(f"{where} = {value!r} is not finite")
    return value


def _numbers(values, count, where):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
        raise BehaviourError(f"{where} must be a sequence of {count} numbers, not {values!r}")
    if len(values) != count:
        raise BehaviourError(f"{where} has {len(values)} entries, not {count}")
    return tuple(_number(value, f"{where}[{index}]") for index, value in enumerate(values))


def _code_key(key, where):
    if isinstance(key, bool):
        raise BehaviourError(f"{where}: the key {key!r} is not a code")
    if isinstance(key, (int, np.integer)):
        code = int(key)
    elif isinstance(key, str) and key.strip().isdigit():
        code = int(key)
    else:
        raise BehaviourError(f"{where}: the key {key!r} is not a code 0 to {CODES - 1}")
    if not 0 <= code < CODES:
        raise BehaviourError(f"{where}: code {code} is outside 0 to {CODES - 1}")
    return code


def _errors_by_code(table, where):
    if not isinstance(table, dict):
        raise BehaviourError(f"{where} must be a table of code = residue error in V, not {table!r}")
    errors = {}
    for key, value in table.items():
        code = _code_key(key, where)
        if code in errors:
            raise BehaviourError(f"{where}: code {code} is given twice")
        errors[code] = _number(value, f"{where}.{key}")
    if missing := [code for code in range(CODES) if code not in errors]:
        raise BehaviourError(f"{where}: codes {missing} are missing; every code 0 to {CODES - 1} is needed")
    return tuple(errors[code] for code in range(CODES))


def read_conversions(path):
    """The normal-mode conversion table of a TOML file, as a dict for Stage.from_normal_mode."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BehaviourError(f"{path}: no such conversion table") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BehaviourError(f"{path}: not readable as TOML: {error}") from None


def normal_mode_errors(normal_mode_conversions, where="conversions"):
    """Per-code residue errors and the error each code leaves on the conversion after it, in V.

    normal_mode_conversions holds reference_code = k0 and two tables of code = residue error in V, measured
    against 8.5 Vid - (k - 7.5) Vref: after_reference (code k converted right after k0) and reference_after
    (k0 converted right after code k). A corner name may label it."""
    if not isinstance(normal_mode_conversions, dict):
        raise BehaviourError(f"{where} must be a table, not {normal_mode_conversions!r}")
    known = {"reference_code", *CONVERSION_TABLES}
    if unknown := sorted(set(normal_mode_conversions) - known - {"corner"}):
        raise BehaviourError(f"{where}: unknown entries {unknown}; expected {sorted(known)} and a corner")
    if missing := sorted(known - set(normal_mode_conversions)):
        raise BehaviourError(f"{where}: {missing} missing")
    if not isinstance(normal_mode_conversions.get("corner", ""), str):
        raise BehaviourError(f"{where}.corner = {normal_mode_conversions['corner']!r} is not a name")
    reference = normal_mode_conversions["reference_code"]
    if isinstance(reference, bool) or not isinstance(reference, (int, np.integer)) or not 0 <= reference < CODES:
        raise BehaviourError(f"{where}.reference_code = {reference!r} is not a code 0 to {CODES - 1}")
    after_reference = _errors_by_code(normal_mode_conversions["after_reference"], f"{where}.after_reference")
    reference_after = _errors_by_code(normal_mode_conversions["reference_after"], f"{where}.reference_after")
    memory = tuple(error - reference_after[reference] for error in reference_after)
    return after_reference, memory


@dataclasses.dataclass(frozen=True)
class Stage:
    """The first stage in front of an ideal back end. Residue of thermometer code k after code p:
    Vod = G (Vid + noise - (k - 7.5) Vref / 8.5) + err_v[k] + memory_v[p]; threshold k at (k - 8) Vref / 8.5 +
    offset_v[k - 1]. Output code: table_k + back-end code, table_k = weights_lsb[0] + .. + weights_lsb[k - 1]
    rounded to fraction_bits bits below the output LSB, which the output word keeps."""

    vref_v: float = 2.0
    gain: float = NOMINAL_GAIN
    err_v: tuple = (0.0,) * CODES
    offset_v: tuple = (0.0,) * THRESHOLDS
    memory_v: tuple = (0.0,) * CODES
    noise_vrms: float = 0.0
    backend_bits: int = 10
    weights_lsb: tuple | None = None
    fraction_bits: int = 0

    def __post_init__(self):
        for name in ("vref_v", "gain"):
            if _number(getattr(self, name), name) <= 0:
                raise BehaviourError(f"{name} = {getattr(self, name)!r} must be above zero")
        if _number(self.noise_vrms, "noise_vrms") < 0:
            raise BehaviourError(f"noise_vrms = {self.noise_vrms!r} must not be negative")
        if isinstance(self.backend_bits, bool) or not isinstance(self.backend_bits, int) \
                or not 2 <= self.backend_bits <= 20:
            raise BehaviourError(f"backend_bits = {self.backend_bits!r} must be a whole number 2 to 20")
        if isinstance(self.fraction_bits, bool) or not isinstance(self.fraction_bits, (int, np.integer)) \
                or not 0 <= self.fraction_bits <= MAX_FRACTION_BITS:
            raise BehaviourError(f"fraction_bits = {self.fraction_bits!r} must be a whole number 0 to "
                                 f"{MAX_FRACTION_BITS}")
        object.__setattr__(self, "err_v", _numbers(self.err_v, CODES, "err_v"))
        object.__setattr__(self, "offset_v", _numbers(self.offset_v, THRESHOLDS, "offset_v"))
        object.__setattr__(self, "memory_v", _numbers(self.memory_v, CODES, "memory_v"))
        if self.weights_lsb is None:
            object.__setattr__(self, "weights_lsb", (float(self.nominal_weight_lsb),) * THRESHOLDS)
        weights = _numbers(self.weights_lsb, THRESHOLDS, "weights_lsb")
        if min(weights) <= 0:
            raise BehaviourError(f"weights_lsb must all be above zero, not {weights}")
        object.__setattr__(self, "weights_lsb", weights)

    @classmethod
    def from_normal_mode(cls, normal_mode_conversions, **fields):
        """A stage whose err_v and memory_v are read from normal-mode conversions (a dict, or a TOML file's
        path); see normal_mode_errors for the table."""
        where = "conversions"
        if isinstance(normal_mode_conversions, (str, Path)):
            where = str(normal_mode_conversions)
            normal_mode_conversions = read_conversions(normal_mode_conversions)
        for name in ("err_v", "memory_v"):
            if name in fields:
                raise BehaviourError(f"{name} comes from the conversions and can't be given as well")
        err_v, memory_v = normal_mode_errors(normal_mode_conversions, where)
        return cls(err_v=err_v, memory_v=memory_v, **fields)

    @classmethod
    def from_units(cls, units, **fields):
        """A stage whose gain and err_v follow from its 17 unit capacitors, relative to their nominal value: the
        15 DAC units, of which code k sets the first k to +Vref and the rest to -Vref, then the two feedback
        units. All 17 sample the input. The correction table keeps its nominal weights unless weights_lsb is
        given."""
        units = np.asarray(_numbers(units, THRESHOLDS + FEEDBACK_UNITS, "units"))
        if units.min() <= 0:
            raise BehaviourError(f"units must all be above zero, not {tuple(units)}")
        for name in ("gain", "err_v"):
            if name in fields:
                raise BehaviourError(f"{name} comes from the units and can't be given as well")
        dac = units[:THRESHOLDS]
        feedback = units[THRESHOLDS:].sum()
        gain = units.sum() / feedback
        vref = _number(fields.get("vref_v", cls.vref_v), "vref_v")
        raised = np.concatenate(([0.0], np.cumsum(dac)))
        subtracted = (2 * raised - dac.sum()) / feedback * vref
        err_v = gain * (np.arange(CODES) - THRESHOLDS / 2) * vref / NOMINAL_GAIN - subtracted
        return cls(gain=float(gain), err_v=tuple(float(error) for error in err_v), **fields)

    @property
    def nominal_weight_lsb(self):
        return 2 ** (self.backend_bits - 1)

    @property
    def backend_lsb_v(self):
        return 2 * self.vref_v / 2 ** self.backend_bits

    @property
    def output_bits(self):
        return STAGE_BITS + self.backend_bits - 1

    @property
    def word_bits(self):
        """Bits of the output word, the output code and the fraction bits the table keeps."""
        return self.output_bits + self.fraction_bits

    @property
    def lsb_v(self):
        """Input-referred step of the output code, the back end's step over the nominal gain."""
        return self.backend_lsb_v / NOMINAL_GAIN

    @property
    def full_scale_v(self):
        """Peak differential input of a full-scale sine, (8 / 8.5) Vref."""
        return 2 ** (self.output_bits - 1) * self.lsb_v

    def thresholds_v(self):
        levels = (np.arange(1, CODES) - CODES / 2) * self.vref_v / NOMINAL_GAIN
        return levels + np.asarray(self.offset_v)

    def correction_table_lsb(self):
        """What code k adds to the back-end code, k = 0..15, in back-end LSB."""
        return np.concatenate(([0.0], np.cumsum(self.weights_lsb)))

    def exact_weights_lsb(self):
        """The step heights that join the corrected transfer at each threshold, from gain and err_v, in back-end
        LSB. memory_v is left out, since no table can correct it."""
        steps = self.gain * self.vref_v / NOMINAL_GAIN - np.diff(np.asarray(self.err_v))
        return tuple(float(step) for step in steps / self.backend_lsb_v)

    def output_table_lsb(self):
        """What code k adds to the back-end code in the output word, in output LSB: the correction table centred
        on the output range, as the nominal table is, and rounded to fraction_bits bits."""
        table = self.correction_table_lsb()
        centre = (table[-1] + 2 ** self.backend_bits) / 2 - 2 ** (self.output_bits - 1)
        scale = 2 ** self.fraction_bits
        return np.rint((table - centre) * scale) / scale

    def stage_codes(self, vid_v):
        vid = np.asarray(vid_v, dtype=float)
        return np.sum(vid[..., None] > self.thresholds_v(), axis=-1)

    def residues_v(self, vid_v, codes, noise_v=0.0):
        vid = np.asarray(vid_v, dtype=float)
        codes = np.asarray(codes)
        # The record is taken as periodic, so the first conversion follows the last one: a coherent record is
        # then in its steady state from the first sample.
        previous = np.roll(codes, 1) if codes.ndim else codes
        dac = (codes - (CODES - 1) / 2) * self.vref_v / NOMINAL_GAIN
        return (self.gain * (vid + noise_v - dac) + np.asarray(self.err_v)[codes]
                + np.asarray(self.memory_v)[previous])

    def backend_codes(self, residues_v):
        top = 2 ** self.backend_bits - 1
        codes = np.floor(np.asarray(residues_v) / self.backend_lsb_v) + 2 ** (self.backend_bits - 1)
        return np.clip(codes, 0, top).astype(np.int64)

    def convert(self, vid_v, seed):
        """Output words, 0 to 2^word_bits - 1, of the differential inputs vid_v, in steps of 2^-fraction_bits
        output LSB; the noise is drawn from numpy's default_rng(seed)."""
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
            raise BehaviourError(f"seed = {seed!r} must be a whole number")
        vid = np.asarray(vid_v, dtype=float)
        if vid.ndim != 1 or not np.all(np.isfinite(vid)):
            raise BehaviourError("the inputs must be a one-dimensional record of finite voltages")
        noise = np.random.default_rng(seed).normal(0.0, self.noise_vrms, vid.shape) if self.noise_vrms else 0.0
        codes = self.stage_codes(vid)
        backend = self.backend_codes(self.residues_v(vid, codes, noise))

        scale = 2 ** self.fraction_bits
        output = np.rint((self.output_table_lsb()[codes] + backend) * scale)
        return np.clip(output, 0, 2 ** self.word_bits - 1).astype(np.int64)
