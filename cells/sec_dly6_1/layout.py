"""sec_dly6_1: delay element of 6 inverters in series (Lab 3), X = A.  Drawn by secells.draw.delayline."""
from secells.draw.delayline import build_delay


def build():
    return build_delay("sec_dly6_1", 6)
