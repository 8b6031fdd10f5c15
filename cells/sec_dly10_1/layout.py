"""sec_dly10_1: delay element of 10 inverters in series (Lab 3), X = A.  Drawn by secells.delayline."""
from secells.delayline import build_delay


def build():
    return build_delay("sec_dly10_1", 10)
