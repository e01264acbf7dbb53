# ---------------------------------------------------------------------------
# logic.py  self-checks of the logic bench on measured edges
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .period import MeasurementError, crossings

FLOOR        = 64
DEFAULT_CODE = (128, 128)


def valid(word):
    """A word (ptat, ctat) is loaded only with both codes at the floor or above."""
    return min(word) >= FLOOR


def codes_in_use(schedule):
    """Code of every period, from the first after por_b to the one after the last word.

    schedule[k] is the word on the pins at the (k + 1)-th start of stage 1.
    """
    codes = [DEFAULT_CODE]
    for word in schedule:
        codes.append(word if valid(word) else codes[-1])
    return codes


def ready_levels(schedule):
    """Level of ready in every period, as codes_in_use counts them."""
    return [False] + [valid(word) for word in schedule]


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray

    @classmethod
    def of(cls, time, value, level):
        return cls(crossings(time, value, level, "rising"), crossings(time, value, level, "falling"))


@dataclass
class Tally:
    checks: int = 0
    failed: list = field(default_factory=list)

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failed.append(what)

    @property
    def failures(self):
        return len(self.failed)


@dataclass
class Verdict:
    tally: Tally
    loads: int
    period_error_pct: float
    load_delay: float


def within(times, start, length):
    times = np.asarray(times)
    return times[(times >= start) & (times <= start + length)]


def between(times, start, end):
    times = np.asarray(times)
    return times[(times > start) & (times < end)]


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def word_at(changes, moment):
    """Word on the pins at a moment, from (time, word) changes in time order."""
    words = [word for time, word in changes if time < moment]
    if not words:
        raise MeasurementError(f"no word on the pins before {moment * 1e3:.4f} ms")
    return words[-1]


def judge(release, tick, load, ready, ready_level, changes, count, reference, first, window, tolerance):
    """Count the failed checks of one run of the logic bench.

    release is the time at which por_b rises, tick, load and ready are the
    Edges of the three nets, and ready_level(t) returns True, False or None
    (neither rail) for ready at time t. changes holds the (time, word) pin
    changes, and the first count stage-1 starts after por_b are judged by the
    word on the pins at each. reference maps each code to the model's own
    period at that code, and first is the model's own time from por_b to its
    first stage-1 start at the default code. A stage-1 start that is missing raises
    MeasurementError, because a check that cannot be made is never a pass.
    """
    # stage-1 starts and ends after por_b
    starts = tick.rising[tick.rising > release]
    if len(starts) < count + 1:
        raise MeasurementError(f"{len(starts)} rising tick edges after por_b, need {count + 1}")
    ends = []
    for index, start in enumerate(starts[:count]):
        found = between(tick.falling, start, starts[index + 1])
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} falling tick edges after stage-1 start {index + 1} "
                                   f"at {start * 1e3:.4f} ms, need 1")
        ends.append(found[0])
    marks = np.concatenate(([release], starts[:count + 1]))

    schedule = [word_at(changes, start) for start in starts[:count]]
    codes = codes_in_use(schedule)
    levels = ready_levels(schedule)
    for code in set(codes):
        if code not in reference:
            raise MeasurementError(f"no reference period for code {code}")

    tally = Tally()
    delays = []

    # the pins change outside stage 1
    for time, word in changes[1:]:
        inside = [index for index, (start, end) in enumerate(zip(starts, ends))
                  if start - window <= time <= end + window]
        tally.check(not inside, f"the pins change to {word[0]}/{word[1]} at {time * 1e3:.4f} ms, "
                                f"inside stage 1, so the run lost step with the model's periods")

    # load rises only at a stage-1 start
    for edge in load.rising:
        near = within(starts, edge - window, window)
        tally.check(len(near) == 1, f"load rises at {edge * 1e3:.4f} ms, not within {window * 1e6:g} us "
                                    f"after a stage-1 start")

    # first period at the power-on default code
    tally.check(len(between(load.rising, release, starts[0])) == 0, "load rises in the first period after por_b")
    tally.check(len(between(ready.rising, release, starts[0])) == 0, "ready rises in the first period after por_b")

    # every stage-1 start of the schedule
    for index, word in enumerate(schedule):
        start, end, following = starts[index], ends[index], starts[index + 1]
        name = f"stage-1 start {index + 1} ({start * 1e3:.4f} ms, word {word[0]}/{word[1]})"

        rises = within(load.rising, start, window)
        falls = between(load.falling, start, following)
        expected = 1 if valid(word) else 0
        tally.check(len(rises) == expected, f"{name}: load rises {len(rises)} times, expected {expected}")
        tally.check(len(falls) == expected, f"{name}: load falls {len(falls)} times, expected {expected}")
        if expected and len(rises) == 1 and len(falls) == 1:
            delays.append(rises[0] - start)
            tally.check(0 <= falls[0] - end <= window,
                        f"{name}: load falls {(falls[0] - end) * 1e6:.3g} us after the end of stage 1")

        before, after = levels[index], levels[index + 1]
        ready_rises = len(within(ready.rising, start, window))
        ready_falls = len(within(ready.falling, start, window))
        tally.check(ready_rises == int(after and not before) and ready_falls == int(before and not after),
                    f"{name}: ready rises {ready_rises} and falls {ready_falls} times, "
                    f"expected a change from {int(before)} to {int(after)}")

    # ready changes nowhere else, and sits at a rail in every period
    for edge in np.concatenate((ready.rising, ready.falling)):
        if edge > release:
            near = within(starts, edge - window, window)
            tally.check(len(near) == 1, f"ready changes at {edge * 1e3:.4f} ms, not at a stage-1 start")
    for index, level in enumerate(levels):
        middle = 0.5 * (marks[index] + marks[index + 1])
        found = ready_level(middle)
        tally.check(found is not None and bool(found) == level,
                    f"ready is {found} in period {index + 1}, expected {level}")

    # period of every code in use, and its direction at every change
    periods = np.diff(marks)
    errors = []
    for index, (code, period) in enumerate(zip(codes, periods)):
        model = first if index == 0 else reference[code]
        error = period / model - 1
        errors.append(abs(error))
        tally.check(abs(error) <= tolerance,
                    f"period {index + 1} is {period * 1e3:.4f} ms, the model gives "
                    f"{model * 1e3:.4f} ms at code {code[0]}/{code[1]}")
        if index > 0 and code != codes[index - 1]:
            expected = np.sign(reference[code] - reference[codes[index - 1]])
            tally.check(np.sign(period - periods[index - 1]) == expected,
                        f"period {index + 1} moves the wrong way after code {code[0]}/{code[1]} was loaded")

    return Verdict(tally, len(load.rising), 100 * max(errors), max(delays, default=0.0))
