# ---------------------------------------------------------------------------
# test_logic_bench.py  logic bench checks on known edges
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from spantick.logic import DEFAULT_CODE, Edges, codes_in_use, judge, valid
from spantick.period import MeasurementError

FASTER   = (200, 180)
SLOWER   = (96, 112)
ZERO     = (0, 0)
PTAT_LOW = (63, 200)
CTAT_LOW = (200, 63)

SCHEDULE  = [FASTER, PTAT_LOW, ZERO, CTAT_LOW, SLOWER, FASTER]
REFERENCE = {DEFAULT_CODE: 10e-3, FASTER: 6.8e-3, SLOWER: 12.4e-3}
FIRST     = 10.06e-3
RELEASE   = 100e-6
DELAY     = 3e-9
WINDOW    = 10e-6


class Run:
    """Edges of a sequencer that does what trim_seq must do."""

    def __init__(self, schedule=SCHEDULE):
        codes = codes_in_use(schedule)
        self.periods = [FIRST] + [REFERENCE[code] for code in codes[1:]]
        self.starts = RELEASE + np.cumsum(self.periods)
        self.ends = self.starts + np.array(self.periods[1:] + self.periods[-1:]) / 9
        self.changes = [(0.0, schedule[0])] + [(start + 0.5 * period, word) for start, period, word
                                               in zip(self.starts, self.periods[1:], schedule[1:])]
        self.load_rising, self.load_falling = [], []
        self.ready_rising, self.ready_falling = [], []
        ready = False
        for start, end, word in zip(self.starts, self.ends, schedule):
            if valid(word):
                self.load_rising.append(start + DELAY)
                self.load_falling.append(end + DELAY)
            if valid(word) != ready:
                (self.ready_rising if valid(word) else self.ready_falling).append(start + DELAY)
                ready = valid(word)

    def ready_level(self, moment):
        rises = sum(edge < moment for edge in self.ready_rising)
        falls = sum(edge < moment for edge in self.ready_falling)
        return rises > falls

    def judge(self, tick=None, ready_level=None, reference=REFERENCE, first=FIRST, count=len(SCHEDULE)):
        if tick is None:
            tick = Edges(np.array(self.starts), np.array(self.ends))
        load = Edges(np.array(self.load_rising), np.array(self.load_falling))
        ready = Edges(np.array(self.ready_rising), np.array(self.ready_falling))
        return judge(RELEASE, tick, load, ready, ready_level or self.ready_level, self.changes, count,
                     reference, first, WINDOW, 0.01)


# ---------------------------------------------------------------------------
# Known edges
# ---------------------------------------------------------------------------

def test_floor():
    assert valid((64, 64)) and valid(FASTER) and valid(SLOWER)
    assert not valid(ZERO) and not valid(PTAT_LOW) and not valid(CTAT_LOW)


def test_codes_keep_the_present_one_below_the_floor():
    assert codes_in_use(SCHEDULE) == [DEFAULT_CODE, FASTER, FASTER, FASTER, FASTER, SLOWER, FASTER]


def test_a_correct_sequencer_passes():
    verdict = Run().judge()
    assert verdict.tally.failed == []
    assert verdict.loads == 3
    assert verdict.tally.checks > 40
    assert verdict.load_delay == pytest.approx(DELAY)
    assert verdict.period_error_pct == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------------------
# Faults are caught
# ---------------------------------------------------------------------------

def test_load_at_the_end_of_stage_1_is_caught():
    run = Run()
    run.load_rising = [edge - DELAY + (end - start) for edge, start, end
                       in zip(run.load_rising, run.starts[[0, 4, 5]], run.ends[[0, 4, 5]])]
    verdict = run.judge()
    assert verdict.tally.failures >= 6
    assert any("not within" in line for line in verdict.tally.failed)


def test_load_in_the_first_period_is_caught():
    run = Run()
    run.load_rising.insert(0, RELEASE + 1e-3)
    run.load_falling.insert(0, RELEASE + 1.1e-3)
    failed = run.judge().tally.failed
    assert "load rises in the first period after por_b" in failed


def test_a_word_below_the_floor_that_loads_is_caught():
    run = Run()
    run.load_rising.insert(1, run.starts[2] + DELAY)
    run.load_falling.insert(1, run.ends[2] + DELAY)
    failed = run.judge().tally.failed
    assert any("stage-1 start 3" in line and "load rises 1 times" in line for line in failed)


def test_ready_that_stays_low_after_a_load_is_caught():
    run = Run()
    run.ready_rising, run.ready_falling = [], []
    failed = run.judge().tally.failed
    assert any("ready rises 0" in line for line in failed)


def test_ready_between_the_rails_is_caught():
    run = Run()
    verdict = run.judge(ready_level=lambda moment: None)
    assert verdict.tally.failures == 7


def test_a_period_that_keeps_the_old_code_is_caught():
    run = Run()
    wrong = dict(REFERENCE)
    wrong[SLOWER] = REFERENCE[FASTER] * 0.8
    failed = run.judge(reference=wrong).tally.failed
    assert any("period 6 is" in line for line in failed)
    assert any("moves the wrong way" in line for line in failed)


def test_a_pin_change_inside_stage_1_is_caught():
    run = Run()
    run.changes[2] = (run.starts[1] + 0.5 * (run.ends[1] - run.starts[1]), run.changes[2][1])
    failed = run.judge().tally.failed
    assert any("inside stage 1" in line for line in failed)


def test_a_first_period_at_another_code_is_caught():
    failed = Run().judge(first=REFERENCE[FASTER]).tally.failed
    assert any("period 1 is" in line for line in failed)


# ---------------------------------------------------------------------------
# Missing input fails
# ---------------------------------------------------------------------------

def test_a_missing_stage_1_start_raises():
    run = Run()
    tick = Edges(np.array(run.starts[:-1]), np.array(run.ends[:-1]))
    with pytest.raises(MeasurementError, match="rising tick edges"):
        run.judge(tick=tick)


def test_a_missing_stage_1_end_raises():
    run = Run()
    tick = Edges(np.array(run.starts), np.delete(run.ends, 2))
    with pytest.raises(MeasurementError, match="falling tick edges"):
        run.judge(tick=tick)


def test_a_missing_reference_period_raises():
    reference = {code: period for code, period in REFERENCE.items() if code != SLOWER}
    with pytest.raises(MeasurementError, match="no reference period"):
        Run().judge(reference=reference)
