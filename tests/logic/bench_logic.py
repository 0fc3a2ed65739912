# ==============================================================================
# bench_logic.py -- cocotb entry of the logic bench
# ==============================================================================

import json
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cases import Result, all_cases
from scivane import params as loop_params


def selected(cases):
    names = os.environ.get("LOGIC_CASES", "")
    if not names:
        return cases
    wanted = names.split(",")
    chosen = [case for case in cases if case[0] in wanted]
    missing = set(wanted) - {case[0] for case in chosen}
    if missing:
        raise ValueError(f"unknown cases {sorted(missing)}")
    return chosen


@cocotb.test()
async def logic_bench(dut):
    params = loop_params.load(os.environ["LOGIC_PARAMS"])
    output = Path(os.environ["LOGIC_RESULTS"])
    rows, unknown = [], 0
    chosen = selected(all_cases())
    for name, function, arguments in chosen:
        started = time.process_time()
        try:
            result, loop = await function(dut, params, *arguments)
            unknown += loop.unknown
            if loop.bad_fine:
                result.misses.append(f"{loop.bad_fine} cycles with a fine code that is not a thermometer")
        except Exception as failure:
            result = Result(name)
            result.misses.append(f"crashed: {failure!r}")
            dut._log.error(traceback.format_exc())
        rows.append({"name": name, "passed": not result.misses, "misses": result.misses,
                     "figures": result.figures, "cpu_s": round(time.process_time() - started, 2)})
        dut._log.info(f"{name}: {'pass' if not result.misses else 'MISS ' + '; '.join(result.misses)} "
                      f"{result.figures}")
    output.write_text(json.dumps({"selected": [case[0] for case in chosen], "cases": rows,
                                  "unknown_outputs": unknown}, indent=1) + "\n")
