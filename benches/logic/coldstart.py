"""Cold start of the logic around the loop model: from EN rising to a phase error under 20 ps."""

import json
import math
from pathlib import Path

import numpy as np

BOUND_S = 20e-12
TAIL_CYCLES = 100
PERIOD_S = 10e-9


class Undecided(RuntimeError):
    pass


def settled_cycle(errors, bound=BOUND_S, tail=TAIL_CYCLES):
    """First cycle from which |error| stays under bound to the end of the run.

    A missing error (None or NaN, no pulse closed in that cycle) counts as outside.
    Fewer than tail cycles after that cycle cannot decide, and raise.
    """
    values = np.array([math.nan if value is None else value for value in errors], dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise Undecided("no phase errors to decide on")
    outside = np.nonzero(~(np.abs(values) < bound))[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if values.size - first < tail:
        raise Undecided(f"the error is under {bound * 1e12:g} ps for only the last {values.size - first} "
                        f"of {values.size} cycles, fewer than {tail}")
    return first


def cold_start_us(errors, enable_cycle, bound=BOUND_S, tail=TAIL_CYCLES):
    """Microseconds from the reference edge that samples EN to the first settled cycle."""
    if enable_cycle < 0 or enable_cycle >= len(errors):
        raise Undecided(f"enable cycle {enable_cycle} lies outside the run of {len(errors)} cycles")
    return settled_cycle(errors[enable_cycle:], bound, tail) * PERIOD_S * 1e6


def cold_start(case_path, run_dir, rtl_dir=None):
    """Run the RTL from enable around the plant of one case file, in Icarus through cocotb.

    Returns cold_start_us, the band and trim the logic chose, whether the run locked and
    passed the bench's other checks (locked and passed alike) with what they found, the
    CPU time, and a trace with per cycle STATUS.STATE, BAND, TRIM, LOCK, VCTRL and phase
    error from EN rising. A run that fails, never locks or cannot decide raises.
    """
    from benches.logic import runner

    results = runner.simulate(run_dir, [case_path], ["cold_start"], rtl_dir=rtl_dir)
    if len(results) != 1:
        raise Undecided(f"the cold start gave {len(results)} results")
    result = results[0]
    if result.get("error"):
        raise Undecided(f"the cold start could not run: {result['error']}")
    figures = result["figures"]
    if "cold_start_us" not in figures or "trace_file" not in figures:
        raise Undecided(f"the cold start did not settle: {'; '.join(result['problems'])}")
    trace = json.loads((Path(run_dir) / figures["trace_file"]).read_text())
    return {"cold_start_us": figures["cold_start_us"], "band": figures["band"], "trim": figures["trim"],
            "locked": result["passed"], "passed": result["passed"], "problems": result["problems"],
            "cpu_s": result["cpu_s"], "trace": trace}
