"""sec_swpff10_1: sec_wpff10_1 (paper Fig. 6/7, delay elements of 10 inverters) with a scan mux per
data copy (issue 16).  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_wpff


def build():
    return build_wpff("sec_swpff10_1", 10, scan=True)
