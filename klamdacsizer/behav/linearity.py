import dataclasses

import numpy as np

from . import BehaviourError

# Each judged code must expect at least this many hits, so one hit moves its DNL by 0.05 LSB at most.
MIN_HITS = 20


@dataclasses.dataclass(frozen=True)
class Linearity:
    """DNL and INL in LSB of codes first_code..last_code. INL of a code is taken at its lower transition, so a
    code of DNL d steps the INL of the code after it by d. A ramp histogram takes INL against the line through the
    end points, a sine histogram against the line fitted to the transitions; the latter also gives the amplitude
    and offset it fitted, in LSB on the scale where code c covers [c, c + 1)."""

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
    amplitude_lsb: float | None = None
    offset_lsb: float | None = None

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
        found = {"dnl_max_lsb": self.dnl_max_lsb, "dnl_min_lsb": self.dnl_min_lsb, "dnl_peak_lsb": self.dnl_peak_lsb,
                 "inl_max_lsb": self.inl_max_lsb, "inl_min_lsb": self.inl_min_lsb, "inl_peak_lsb": self.inl_peak_lsb,
                 "missing_codes": len(self.missing_codes)}
        if self.amplitude_lsb is not None:
            found.update(sine_amplitude_lsb=self.amplitude_lsb, sine_offset_lsb=self.offset_lsb)
        return found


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


def _check_hits(method, least):
    if least < MIN_HITS:
        raise BehaviourError(f"{method} histogram: the least likely judged code expects {least:.1f} hits, below "
                             f"{MIN_HITS}; the record is too short for its resolution")


def _linearity(method, hits, dnl, inl, first, last, least, **fit):
    codes = np.arange(first, last + 1)
    judged = hits[first:last + 1]
    return Linearity(method=method, first_code=int(first), last_code=int(last),
                     dnl_max_lsb=float(dnl.max()), dnl_max_code=int(codes[np.argmax(dnl)]),
                     dnl_min_lsb=float(dnl.min()), dnl_min_code=int(codes[np.argmin(dnl)]),
                     inl_max_lsb=float(inl.max()), inl_max_code=int(codes[np.argmax(inl)]),
                     inl_min_lsb=float(inl.min()), inl_min_code=int(codes[np.argmin(inl)]),
                     missing_codes=tuple(int(code) for code in codes[judged == 0]), least_expected_hits=float(least),
                     dnl_lsb=dnl, inl_lsb=inl, **fit)


def ramp_histogram(codes, bits):
    """DNL and INL from a ramp that overdrives both ends; the end codes 0 and 2^bits - 1 are dropped."""
    hits = _histogram(codes, bits)
    top = hits.size - 1
    if hits[0] == 0 or hits[top] == 0:
        raise BehaviourError(f"ramp histogram: the ramp must reach both end codes, 0 and {top}, so that every "
                             f"code between them is judged")
    if top < 3:
        raise BehaviourError("ramp histogram: fewer than two codes between the end codes")
    judged = hits[1:top].astype(float)
    least = judged.mean()
    _check_hits("ramp", least)
    dnl = judged / least - 1
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    inl = edges[:-1] - edges[-1] * np.arange(dnl.size) / dnl.size
    return _linearity("ramp", hits, dnl, inl, 1, top - 1, least)


def sine_histogram(codes, bits):
    """DNL and INL from the cumulative histogram of a sine whose amplitude and offset are fitted from the record.

    The codes judged lie between the lowest and the highest code hit, and between 0 and 2^bits - 1. The fraction
    C of samples below a transition places it at offset - amplitude cos(pi C), and amplitude and offset are the
    least-squares fit of these levels to the ideal ones, whatever the record's stated amplitude."""
    hits = _histogram(codes, bits)
    top = hits.size - 1
    hit = np.flatnonzero(hits)
    first = max(1, int(hit[0]) + 1)
    last = min(top - 1, int(hit[-1]) - 1)
    if last - first < 1:
        raise BehaviourError("sine histogram: fewer than two codes between the end codes")

    # A stray code apart from the sine would place the end transition there and read every code in between as
    # missing, so an empty first or last judged code is refused rather than judged.
    if hits[first] == 0 or hits[last] == 0:
        empty = first if hits[first] == 0 else last
        raise BehaviourError(f"sine histogram: judged end code {empty} has no hits; the record's end codes lie "
                             f"apart from the rest, so its amplitude and offset can't be fitted")

    # fitted transitions
    below = np.concatenate(([0], np.cumsum(hits)))[first:last + 2] / hits.sum()
    levels = -np.cos(np.pi * below)
    ideal = np.arange(first, last + 2, dtype=float)
    (amplitude, offset), *_ = np.linalg.lstsq(np.column_stack((levels, np.ones(levels.size))), ideal, rcond=None)
    transitions = offset + amplitude * levels
    dnl = np.diff(transitions) - 1
    inl = transitions[:-1] - ideal[:-1]

    # expected hits of each judged code with ideal transitions
    phase = np.arcsin(np.clip((ideal - offset) / amplitude, -1.0, 1.0))
    least = float((hits.sum() * np.diff(phase) / np.pi).min())
    _check_hits("sine", least)
    return _linearity("sine", hits, dnl, inl, first, last, least, amplitude_lsb=float(amplitude),
                      offset_lsb=float(offset))
