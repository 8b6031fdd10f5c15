"""sec_tsff8_1: time-shifted-output flip-flop (paper Fig. 4), delay elements of 8 inverters.  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_tsff


def build():
    return build_tsff("sec_tsff8_1", 8)
