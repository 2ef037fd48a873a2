import os
from pathlib import Path

from . import spice
from .layout import tech

NAME = "sky130A"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C = 27.0

# The combined library loads several times faster in ngspice than libs.tech/ngspice's.
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

W_MIN_UM = tech.RULES["difftap.2"].value


class KitError(ValueError):
    """A kit file that is missing, can't be read or does not hold what is read from it."""


def library_line(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    return f".lib {LIBRARY} {corner}"


def pdk_root(root=None):
    """The kit's root folder, root or $PDK_ROOT, as an absolute path."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's models and parameters are read from its files")
    return Path(root).absolute()


def read_lines(path, root=None):
    """(line number, text) of each SPICE line of a kit file, with '+' continuations joined and comments dropped. A
    relative path is found under the kit's root."""
    path = Path(path)
    if not path.is_absolute():
        path = pdk_root(root) / path
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: can't be read: {error.strerror or error}") from None
    try:
        return spice.logical_lines(text, str(path))
    except spice.SpiceError as error:
        raise KitError(str(error)) from None
