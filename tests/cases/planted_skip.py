"""Planted: one test that skips and one that xfails; the session must fail (tests/test_figures.py)."""
import pytest


def test_planted_skip():
    pytest.skip("planted")


@pytest.mark.xfail(reason="planted")
def test_planted_xfail():
    assert False
