class SpiceError(ValueError):
    """SPICE text whose lines can't be read."""


def logical_lines(text, source="the deck"):
    """(line number, text) of each SPICE line with its '+' continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SpiceError(f"{source}:{number}: a continuation line with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined
