from .layout import tech

NAME = "sky130A"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C = 27.0

# The combined library loads several times faster in ngspice than libs.tech/ngspice's.
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

W_MIN_UM = tech.RULES["difftap.2"].value


def library_line(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    return f".lib {LIBRARY} {corner}"

