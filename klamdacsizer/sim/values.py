import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")


class ParseError(ValueError):
    """A line that should hold a figure and does not."""


def read(text, wanted, source="the log"):
    """{name: float} of each wanted name from its last 'name = number' line. A missing name, a line without one
    finite number, or 'name = failed' from a failed measure is an error, never a zero."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, word = match[1].lower(), match[2].rstrip(",")
        if not re.fullmatch(NUMBER, word):
            raise ParseError(f"{source}: the line for {name} holds no number: {line.strip()[:120]!r}")
        value = float(word)
        if not math.isfinite(value):
            raise ParseError(f"{source}: {name} is not finite: {line.strip()[:120]!r}")
        found[name] = value
    if missing := [name for name in wanted if name not in found]:
        raise ParseError(f"{source}: no value for {', '.join(missing)}")
    return found
