import dataclasses
import math

import numpy as np

from . import BehaviourError

# Each judged code must expect at least this many hits, so one hit moves its DNL by 0.05 LSB at most.
MIN_HITS = 20


@dataclasses.dataclass(frozen=True)
class Linearity:
    """DNL and INL in LSB of codes first_code..last_code. INL of a code is taken at its lower transition, against
    the line through the end points, so a code of DNL d steps the INL of the code after it by d."""

    method: str
    first_code: int
    last_code: int
    dnl_max_lsb: float
    dnl_max_code: int
    dnl_min_lsb: float
    dnl_min_code: int
    inl_max_lsb: float
    inl_max_code: int
    inl_min_lsb: float
    inl_min_code: int
    missing_codes: tuple
    least_expected_hits: float
    dnl_lsb: np.ndarray = dataclasses.field(repr=False, compare=False)
    inl_lsb: np.ndarray = dataclasses.field(repr=False, compare=False)

    @property
    def dnl_peak_lsb(self):
        return max(self.dnl_max_lsb, -self.dnl_min_lsb)

    @property
    def inl_peak_lsb(self):
        return max(self.inl_max_lsb, -self.inl_min_lsb)

    def dnl(self, code):
        return float(self.dnl_lsb[code - self.first_code])

    def inl(self, code):
        return float(self.inl_lsb[code - self.first_code])

    def figures(self):
        return {"dnl_max_lsb": self.dnl_max_lsb, "dnl_min_lsb": self.dnl_min_lsb, "dnl_peak_lsb": self.dnl_peak_lsb,
                "inl_max_lsb": self.inl_max_lsb, "inl_min_lsb": self.inl_min_lsb, "inl_peak_lsb": self.inl_peak_lsb,
                "missing_codes": len(self.missing_codes)}


def _histogram(codes, bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 1 <= bits <= 24:
        raise BehaviourError(f"bits = {bits!r} must be a whole number 1 to 24")
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise BehaviourError("the record must be a one-dimensional array of codes")
    if not np.issubdtype(record.dtype, np.integer):
        if not np.issubdtype(record.dtype, np.floating) or not np.all(np.isfinite(record)) \
                or np.any(record != np.round(record)):
            raise BehaviourError("the record holds values that are not whole codes")
        record = record.astype(np.int64)
    top = 2 ** bits - 1
    if record.min() < 0 or record.max() > top:
        raise BehaviourError(f"the record holds codes outside 0 to {top}: {record.min()} to {record.max()}")
    return np.bincount(record, minlength=top + 1)


def _linearity(method, hits, expected, first, last):
    if last - first < 1:
        raise BehaviourError(f"{method} histogram: fewer than two codes between the end codes")
    judged = slice(first, last + 1)
    hits = hits[judged].astype(float)
    expected = expected[judged]
    least = float(expected.min() * hits.sum() / expected.sum())
    if least < MIN_HITS:
        raise BehaviourError(f"{method} histogram: the least likely judged code expects {least:.1f} hits, below "
                             f"{MIN_HITS}; the record is too short for its resolution")

    dnl = hits / expected * (expected.sum() / hits.sum()) - 1
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    inl = edges[:-1] - edges[-1] * np.arange(dnl.size) / dnl.size
    codes = np.arange(first, last + 1)
    return Linearity(method=method, first_code=int(first), last_code=int(last),
                     dnl_max_lsb=float(dnl.max()), dnl_max_code=int(codes[np.argmax(dnl)]),
                     dnl_min_lsb=float(dnl.min()), dnl_min_code=int(codes[np.argmin(dnl)]),
                     inl_max_lsb=float(inl.max()), inl_max_code=int(codes[np.argmax(inl)]),
                     inl_min_lsb=float(inl.min()), inl_min_code=int(codes[np.argmin(inl)]),
                     missing_codes=tuple(int(code) for code in codes[hits == 0]), least_expected_hits=least,
                     dnl_lsb=dnl, inl_lsb=inl)


def ramp_histogram(codes, bits):
    """DNL and INL from a ramp that overdrives both ends; the end codes 0 and 2^bits - 1 are dropped."""
    hits = _histogram(codes, bits)
    top = hits.size - 1
    if hits[0] == 0 or hits[top] == 0:
        raise BehaviourError(f"ramp histogram: the ramp must reach both end codes, 0 and {top}, so that every "
                             f"code between them is judged")
    return _linearity("ramp", hits, np.ones(hits.size), 1, top - 1)


def sine_histogram(codes, bits, amplitude_lsb, offset_lsb):
    """DNL and INL from the code density of a sine against the arcsine density of the stated amplitude and offset,
    in LSB on the scale where code c covers [c, c + 1). Codes the sine covers only in part and the end codes
    0 and 2^bits - 1 are dropped."""
    hits = _histogram(codes, bits)
    top = hits.size - 1
    for name, value in (("amplitude_lsb", amplitude_lsb), ("offset_lsb", offset_lsb)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise BehaviourError(f"{name} = {value!r} is not a finite number")
    if not amplitude_lsb > 0:
        raise BehaviourError(f"amplitude_lsb = {amplitude_lsb!r} must be above zero")

    edges = np.arange(top + 2, dtype=float)
    phase = np.arcsin(np.clip((edges - offset_lsb) / amplitude_lsb, -1.0, 1.0))
    expected = np.diff(phase) / np.pi
    first = max(1, math.ceil(offset_lsb - amplitude_lsb))
    last = min(top - 1, math.floor(offset_lsb + amplitude_lsb) - 1)
    outside = np.concatenate((hits[:first], hits[last + 1:])).sum() if last >= first else hits.sum()
    if outside > 0.5 * hits.sum():
        raise BehaviourError(f"sine histogram: {outside} of {hits.sum()} hits fall outside the codes that a sine "
                             f"of {amplitude_lsb:g} LSB about {offset_lsb:g} LSB covers whole; the stated amplitude "
                             f"or offset is wrong")
    return _linearity("sine", hits, expected, first, last)
