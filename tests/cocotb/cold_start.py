"""Cold start of the logic around the plant"""

import os
import time

import cocotb

from aegquadclock import plant


@cocotb.test()
async def cold_start(dut):
    settings = plant.load_settings()
    fit = plant.fit_from_json(settings["fit"])
    harness = plant.Harness(dut, plant.Plant(fit))
    await harness.start()

    runs = []
    for run in settings["runs"]:
        begun = time.process_time()
        lock_us, plant_ = await plant.cold_start_run(harness, fit, run["seed"], run["reference_hz"])
        shown = "never" if lock_us is None else f"{lock_us:.1f} us"
        print(f"cold start seed {run['seed']} at {32 * run['reference_hz'] / 1e9:.4f} GHz: lock {shown}, "
              f"coarse {int(harness.last['coarse'])}, fine {int(harness.last['fine'])} "
              f"({time.process_time() - begun:.1f} s)", flush=True)
        if os.environ.get("AEGQUADCLOCK_TRACE"):
            print(harness.trace_text(), flush=True)
        runs.append({**run, "lock_us": lock_us})

    plant.save_results({"runs": runs})
