"""sec_tsff6_1: time-shifted-output flip-flop (paper Fig. 4), delay elements of 6 inverters.  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_tsff


def build():
    return build_tsff("sec_tsff6_1", 6)
