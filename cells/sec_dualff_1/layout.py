"""sec_dualff_1: soft-error-tolerant flip-flop using duplication (paper Fig. 1).  Drawn by secells.draw.capstone."""
from secells.draw.capstone import build_dualff


def build():
    return build_dualff("sec_dualff_1")
