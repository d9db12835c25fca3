import pytest

from fidal.measure.bisect import EXPANSIONS, RESOLUTION, BracketError, bisect, search

PS = 1e-12


class Threshold:
    def __init__(self, value):
        self.value = value
        self.calls = []

    def __call__(self, offset):
        self.calls.append(offset)
        return offset >= self.value


def test_bisect_brackets_threshold():
    passes = Threshold(123.4567 * PS)
    relaxed, tight = bisect(passes, 1000 * PS, 0.0)
    assert passes.value <= relaxed <= passes.value + RESOLUTION
    assert tight < passes.value
    assert relaxed - tight <= RESOLUTION


def test_bisect_one_step_just_past_resolution():
    passes = Threshold(0.1 * PS)
    bisect(passes, 1.01 * RESOLUTION, 0.0)
    assert len(passes.calls) == 3


def test_bisect_no_step_within_resolution():
    passes = Threshold(0.1 * PS)
    assert bisect(passes, 0.99 * RESOLUTION, 0.0) == (0.99 * RESOLUTION, 0.0)
    assert len(passes.calls) == 2


def test_bisect_relaxed_fails():
    with pytest.raises(BracketError):
        bisect(Threshold(50 * PS), 40 * PS, 0.0)


def test_bisect_tight_passes():
    with pytest.raises(BracketError):
        bisect(Threshold(50 * PS), 100 * PS, 60 * PS)


@pytest.mark.parametrize("relaxed, tight", [(10 * PS, 10 * PS), (10 * PS, 20 * PS)])
def test_bisect_relaxed_not_above_tight(relaxed, tight):
    with pytest.raises(BracketError):
        bisect(Threshold(15 * PS), relaxed, tight)


@pytest.mark.parametrize("answer", [90 * PS, -70 * PS])
def test_search_far_from_seed(answer):
    passes = Threshold(answer)
    relaxed, tight = search(passes, 0.0, 1 * PS, -1000 * PS, 1000 * PS)
    assert answer <= relaxed <= answer + RESOLUTION
    assert tight < answer


def test_search_answer_in_last_widening():
    passes = Threshold(200 * PS)
    relaxed, _ = search(passes, 0.0, 1 * PS, -1000 * PS, 1000 * PS)
    assert 200 * PS <= relaxed <= 200 * PS + RESOLUTION


def test_search_nothing_passes():
    with pytest.raises(BracketError):
        search(Threshold(2000 * PS), 0.0, 10 * PS, -100 * PS, 1000 * PS)


def test_search_floor_passes():
    with pytest.raises(BracketError):
        search(Threshold(-2000 * PS), 0.0, 10 * PS, -100 * PS, 1000 * PS)
    low = -100 * PS
    assert search(Threshold(-2000 * PS), 0.0, 10 * PS, low, 1000 * PS, floor_passes=True) == (low, low)


def test_search_empty_range():
    with pytest.raises(BracketError):
        search(Threshold(0.0), 0.0, 1 * PS, 10 * PS, 10 * PS)


def test_search_calls_bounded():
    passes = Threshold(-37.3 * PS)
    search(passes, 40 * PS, 2 * PS, -1000 * PS, 1000 * PS)
    assert len(passes.calls) == len(set(passes.calls))
    assert len(passes.calls) <= 2 * EXPANSIONS + 16
