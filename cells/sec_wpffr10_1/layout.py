"""sec_wpffr10_1: sec_wpff10_1 (paper Fig. 6/7, delay elements of 10 inverters) with an active-low
asynchronous RESET_B (issue 16).  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_wpff


def build():
    return build_wpff("sec_wpffr10_1", 10, reset=True)
