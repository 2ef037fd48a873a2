import math
import re
from pathlib import Path

import jinja2

from .. import kit, netlist, predict, spice

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
_ENV.globals["instances"] = netlist.instances

# deck and the bench of its conditions
DECKS = {"ota_gain.sp": "ota_gain", "ota_openloop.sp": "ota_gain", "loopgain.sp": "loopgain",
         "current.sp": "current", "common_mode.sp": "common_mode", "settling.sp": "settling",
         "conversions.sp": "conversions",
         "offset.sp": "offset",
         "noise.sp": "noise_bench",
         "trnoise.sp": "trnoise"}

# Bench conditions are rendered from the prediction file, so a deck and the file agree to the last digit, and
# the tolerance only absorbs the round trip through decimal text.
REL_TOL = 1e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_PREFIX = {1.0: "", 1e-3: "m", 1e-6: "u", 1e-9: "n", 1e-12: "p", 1e-15: "f"}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


class DeckError(ValueError):
    """A deck whose bench conditions are missing, garbled or not the prediction file's."""


def spice_number(text):
    """The value of a SPICE number with its scale suffix (1.7u, 800f, 2meg, 1.65)."""
    match = _NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def spice_text(value, unit):
    """A condition in the unit its name ends in, as SPICE text: 0.5 in ua is 0.5u."""
    scale = predict.CONDITION_UNITS[unit]
    return f"{value:.12g}{_PREFIX[scale]}"


def deck_parameters(text):
    """{name (lower case): [value text of each .param that sets it, in order]}."""
    try:
        lines = spice.logical_lines(text)
    except spice.SpiceError as error:
        raise DeckError(str(error)) from None
    found = {}
    for _, line in lines:
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param":
            continue
        body = words[1] if len(words) > 1 else ""
        for name, value in _ASSIGNMENT.findall(body):
            found.setdefault(name.lower(), []).append(value)
    return found


def mismatches(text, wanted, rel=REL_TOL):
    """Each way the deck's .params differ from wanted ({parameter: SI value}); empty when they agree. Every .param
    that sets a wanted parameter is checked, relative to the wanted value with no absolute floor."""
    found = deck_parameters(text)
    problems = []
    for name, want in wanted.items():
        if name.lower() not in found:
            problems.append(f"no .param {name}")
            continue
        for value in found[name.lower()]:
            try:
                got = spice_number(value)
            except ValueError:
                problems.append(f".param {name}={value} is not a number")
                continue
            if abs(got - want) > rel * abs(want):
                problems.append(f".param {name}={value} is {got:.6g}, the prediction file's is {want:.6g}")
    return problems


def check(text, data, bench, source="the deck"):
    """Raise DeckError unless the deck runs with the bench's conditions of the prediction file."""
    problems = mismatches(text, predict.parameters(data, bench))
    if problems:
        raise DeckError(f"{source}: its conditions are not those of [{bench}.conditions]: " + "; ".join(problems))


def render(deck, data, cell, spec, corner="tt", command="make views"):
    """The deck's text with the bench's conditions of the prediction data; cell is the device under test."""
    bench = DECKS[deck]
    params = []
    for name, value in predict.conditions(data, bench).items():
        parameter, _ = predict.condition_parameter(name)
        params.append((parameter, spice_text(value, name.rpartition("_")[2])))
    return _ENV.get_template(f"{deck}.j2").render(
        bench=bench, deck=deck.removesuffix(".sp"), cell=cell, spec=spec, command=command, params=params,
        library=kit.library_line(corner), models=kit.MODELS, data=data)
