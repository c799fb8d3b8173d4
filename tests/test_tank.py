import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tank  # noqa: E402


class Bank:
    """Ends of every code of a made-up bank: 40 MHz steps, wider ones at 15 and 29, and a range that can shrink."""

    def __init__(self, range_slope=0.0):
        self.low, self.high = {}, {}
        level = 6.0e9
        for code in tank.CODES:
            self.low[code] = level
            self.high[code] = level + 100e6 - range_slope * code
            level -= {15: 44e6, 29: 42e6}.get(code, 40e6)
        self.runs = []

    def overlaps(self):
        return {pair: tank.overlap(self.low, self.high, pair)[0] for pair in tank.CODES[:-1]}

    def run(self, kind, wanted):
        self.runs.append(sorted(wanted))

    def __call__(self, mode, code, volts, read=tank.READ):
        return self.low[code] if volts == tank.LIMITS[0] else self.high[code]


def test_overlap_known_answer():
    low, high = {0: 10.0, 1: 8.0}, {0: 12.0, 1: 10.5}
    share, reach = tank.overlap(low, high, 0)
    assert share == pytest.approx(100 * 0.5 / 1.75)
    assert reach == pytest.approx(2.5 / 1.75)


def search(truth):
    screened = Bank().overlaps()
    return tank.search_pairs(truth, "64", screened, {min(screened, key=screened.get), 0, 30})


def test_search_stops_when_the_screen_and_transient_agree():
    truth = Bank()
    measured = search(truth)
    assert sorted(measured) == [0, 15, 30]
    assert measured[15][0] == pytest.approx(100 * 56 / 44)


@pytest.mark.parametrize("range_slope", [0.3e6, 0.5e6])
def test_search_follows_the_offset_to_the_least_pair(range_slope):
    truth = Bank(range_slope)
    overlaps = truth.overlaps()
    measured = search(truth)
    least = min(overlaps, key=overlaps.get)
    assert least in measured
    assert min(value for value, _ in measured.values()) == pytest.approx(overlaps[least])
    assert len(measured) < 8


def test_search_is_bounded_by_counts():
    truth = Bank(3e6)
    measured = search(truth)
    assert len(truth.runs) <= tank.ROUNDS
    assert set(measured) <= set(tank.CODES[:-1])


def test_points_deck_starts_every_run_afresh():
    deck = tank.points_deck("50", 7, [0.2, 0.5, 1.0], tank.READ)
    lines = deck.splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter vc dc")]
    assert len(alters) == 3
    assert all(lines[index - 1] == "reset" for index in alters)
    assert deck.count(f"td={tank.READ}n") == 6
    assert "print freq_0500" in deck
    assert "vband0 band0 0 {vdd}" in deck and "vband3 band3 0 0" in deck


def test_labels_keep_the_millivolt():
    assert tank.label(0.185) == "freq_0185"
    assert tank.label(1.0) == "freq_1000"
