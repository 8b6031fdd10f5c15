"""sec_wpff8_1: wide-pulse-detecting flip-flop (paper Fig. 6, XOR of Fig. 7), delay elements of 8 inverters.  Drawn by secells.compose."""
from secells.compose import build_wpff


def build():
    return build_wpff("sec_wpff8_1", 8)
