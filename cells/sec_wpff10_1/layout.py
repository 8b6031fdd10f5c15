"""sec_wpff10_1: wide-pulse-detecting flip-flop (paper Fig. 6, XOR of Fig. 7), delay elements of 10 inverters.  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_wpff


def build():
    return build_wpff("sec_wpff10_1", 10)
