from dataclasses import replace
from pathlib import Path

import pytest
from conftest import load_bench

from dubtank.inductor.geometry import Spiral
from dubtank.pending import read_pending

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    return load_bench("jenei_greenhouse")


@pytest.fixture(scope="module")
def points(bench, stack):
    return bench.evaluate(stack.t_tm2)


def test_every_miss_is_listed(bench, points):
    assert bench.judge(points, read_pending()) == []
    assert len(points) == 24


def test_report_is_current(bench, points, stack):
    assert (ROOT / "doc" / "jenei_greenhouse.md").read_text() == bench.report(points, stack.t_tm2)


# LIMIT

def point(bench, jenei, greenhouse=1e-9):
    return bench.Point(Spiral("square", n=2, w=10, s=5, d_in=100), jenei, greenhouse)


@pytest.mark.parametrize("jenei, missed", [(0.9001e-9, False), (0.8999e-9, True), (1.0999e-9, False), (1.1001e-9, True)])
def test_limit_in_both_senses(bench, jenei, missed):
    assert (point(bench, jenei).key in bench.misses([point(bench, jenei)])) is missed


# PENDING LIST

def test_miss_without_row_is_a_problem(bench):
    failing = point(bench, 0.8e-9)
    assert bench.judge([failing], {}) == [f"{failing.key} is not listed in signoff/pending: {failing.figure()}"]
    assert bench.judge([failing], {failing.key: "listed"}) == []


def test_row_that_passes_or_left_the_grid_is_a_problem(bench):
    passing = point(bench, 0.95e-9)
    gone = replace(passing, spiral=Spiral("octagon", n=2, w=10, s=5, d_in=100))
    assert bench.judge([passing], {passing.key: "listed", "unbuilt:other": "x"}) == [
        f"{passing.key} is listed in signoff/pending but now passes"]
    assert bench.judge([passing], {gone.key: "listed"}) == [
        f"{gone.key} is listed in signoff/pending but is not in the grid"]
