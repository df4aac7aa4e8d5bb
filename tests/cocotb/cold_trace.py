"""Cold start of the logic around the plant, traced"""

import math

import cocotb

from aegquadclock import plant


@cocotb.test()
async def cold_trace(dut):
    settings = plant.load_settings()
    fit = plant.fit_from_json(settings["fit"])
    run = settings["run"]
    harness = plant.Harness(dut, plant.Plant(fit))
    await harness.start()
    plant_ = plant.Plant(fit, seed=run["seed"], reference_hz=run["reference_hz"])
    await harness.reset(plant_)

    # Record every cycle until some time after lock
    cycles, lock_cycle = [], None
    for _ in range(settings["limit"]):
        outputs = await harness.step()
        error = plant_.phase_error if plant_.running else math.nan
        cycles.append([harness.cycle, int(outputs["coarse"]), int(outputs["fine"]), error])
        if lock_cycle is None and int(outputs["locked"]) == 1:
            lock_cycle = harness.cycle
        if lock_cycle is not None and harness.cycle >= lock_cycle + settings["after_lock"]:
            break
    print(f"cold trace seed {run['seed']} at {32 * run['reference_hz'] / 1e9:.4f} GHz: "
          f"{'no lock' if lock_cycle is None else f'lock at cycle {lock_cycle}'}", flush=True)
    plant.save_results({"cycles": [[value if value == value else None for value in row] for row in cycles],
                        "steps": harness.trace, "lock_cycle": lock_cycle})
