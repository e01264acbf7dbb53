# ---------------------------------------------------------------------------
# zero_word.py  whole circuit with a zero word, then the trimmed word
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.ngspice import SimulationError, run
from spantick.period import MeasurementError
from spantick.search import ROOT, Corner, deck

# The checks and the circuit are those of zero_word.sp. A run that a hand-off
# stops with "timestep too small" is repeated as a separate ngspice run with
# shorter step limits, as the ring runs of the trim search are.
STEP_LIMITS = ["20u", "5u", "2u"]
# measures whose failure is itself a failed check of the deck
MAY_FAIL = ["start1", "start2", "start3", "start4", "start5", "load_rise", "arrival", "ready_after",
            "load_early", "ready_early"]
FIGURES = ["failures", "checks", "default_period_ms", "zero_word_period_ms", "word_period_ms",
           "word_after_start_ms", "load_delay_us"]


def body(step):
    text = (ROOT / "benches/zero_word.sp").read_text().splitlines()[1:]
    text = [line for line in text if not re.match(r"\s*\.include\s+(spice|build)/", line, re.I)]
    text = "\n".join(text)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    text = text.replace(".include benches/ring_start.inc", f".include {ROOT / 'benches/ring_start.inc'}")
    if "tran 10u 60m 0 50u" not in text:
        raise MeasurementError("zero_word.sp has no transient line of the expected form")
    return text.replace("tran 10u 60m 0 50u", f"tran 10u 60m 0 {step}")


def measure():
    corner = Corner.from_environment()
    for retries, step in enumerate(STEP_LIMITS):
        name = "zero_word" if retries == 0 else f"zero_word_retry{retries}"
        try:
            result = run(deck(corner, "zero word, then the trimmed word", body(step)), corner.workdir, name,
                         may_fail=MAY_FAIL)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or retries == len(STEP_LIMITS) - 1:
                raise
            print(f"{name}: stopped, repeated with a {STEP_LIMITS[retries + 1]} step limit", file=sys.stderr)
    missing = [figure for figure in FIGURES if figure not in result.values]
    if missing:
        raise MeasurementError(f"zero_word run printed no {', '.join(missing)}")
    figures = {figure: result.values[figure] for figure in FIGURES}
    if "steady_word_period_ms" in result.values:
        figures["steady_word_period_ms"] = result.values["steady_word_period_ms"]
    figures["retries"] = retries
    return figures


if __name__ == "__main__":
    bench.main(measure)
