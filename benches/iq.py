#!/usr/bin/env python3
"""Quadrature bench"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import deckfile, edges, quadrature, spicerun, tank_frequency, tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

DECK = "iq_tank"
COIL = (ROOT / "spice" / "coil.spice").resolve()

# Lock band, fine code and fine gain of the loop bench at each corner, all taken at 5 ps steps
LOCK_CODES = {"tt": (15, 1058), "slow": (8, 819), "fast": (24, 1051)}
FINE_GAIN_HZ = {"tt": 55.13e3, "slow": 50.30e3, "fast": 58.95e3}
FINE_TOP = 2 ** tuning.FINE_BITS - 1
TARGET_HZ = tank_frequency.TARGET_HZ
# Start-up kick at each corner's lock codes and temperature: the tank's settled differential peak in a
# 20 ns nominal run of this deck, and the trim of the pulse charge, which overshot the peak by 2.4, 3.0 and
# 1.8 % at tt, slow and fast in the nominal runs it was set on, when the tail did not yet follow absolute
# temperature. tt at 125 C, for the mismatch study at the hot end (make iq-samples), takes tt's trim.
KICK = {("tt", 25): (0.512, 0.976), ("slow", 125): (0.401, 0.971), ("fast", -40): (0.850, 0.982),
        ("tt", 125): (0.451, 0.976)}
COIL_HENRY = 0.8e-9
PULSE = 21e-12

# 5 ps gives 100 steps of a 2 GHz cycle. The crossings are interpolated between steps, and at this
# step that error beats with the tank by about 0.02 degree from edge to edge. Halving the step moved
# iq_error_deg by 0.021 and 0.003 degree in two samples at tt (doc/iq.md).
STEP = 5e-12
# Settling took 0.5 to 2.0 ns over ten samples at slow, so 10.5 ns leaves a cycle of I to spare
# beyond the 16 measured.
STOP = 10.5e-9
CYCLES = 16
# A cycle of I counts as settled once the swing of the tank, I and Q in it and in every later cycle
# lies within 1 % of their swing in the run's last cycle. An edge still settling can only raise the
# worst error, never hide it.
SETTLED = 0.01
RATIO_TOLERANCE = 1e-4
# Yield the cores to the loop's and blocks' chains of runs when signoff runs every bench at once
NICENESS = 10
MISMATCH_KINDS = ("mos", "hbt", "res", "cap")

SAVED = ["v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]


def progress(message):
    print(f"iq: {message}", file=sys.stderr, flush=True)


def settings():
    found = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
    if not COIL.is_file():
        raise BenchError(f"coil model {COIL} is missing")
    corner = found["SIGNOFF_CORNER"]
    if corner not in LOCK_CODES:
        raise BenchError(f"no lock codes for corner {corner}")
    found["codes"] = LOCK_CODES[corner]
    found["fine_gain"] = FINE_GAIN_HZ[corner]
    where = (corner, round(found["temp"]))
    if where not in KICK:
        raise BenchError(f"no settled tank peak for {corner} at {found['temp']:g} C")
    peak, trim = KICK[where]
    found["kick"] = trim * peak / ((2 * np.pi * TARGET_HZ) ** 2 * COIL_HENRY * PULSE)
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    header = Path(found["SIGNOFF_HEADER"]).read_text()
    found["mismatch"] = sorted(set(spicerun.MISMATCH.findall(header)))

    # Refuse a sample that draws no mismatch for a kind of device in the divider or the tank
    lacking = [kind for kind in MISMATCH_KINDS if not any(name.startswith(kind) for name in found["mismatch"])]
    if found["seed"] and lacking:
        raise BenchError(f"sample {found['seed']} has no mismatch section for {', '.join(lacking)} in its header")
    return found


# Deck

def deck(config, codes):
    coarse, fine = codes
    values = {"coarse": coarse, "fine": fine, "kick": f"{config['kick']:.4g}", "step": STEP, "stop": STOP}
    return deckfile.fill(DECK, config, values, title=f"coarse {coarse}, fine {fine}")


# Measurement

def waveforms(config, done, folder=None):
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.log)}
    if not temps or any(abs(value - config["temp"]) > 0.01 for value in temps):
        raise BenchError(f"the run was at {sorted(temps)} C, not {config['temp']:g} C")
    data = read_raw((folder or config["work"]) / "iq.raw")
    missing = [name for name in ["time"] + SAVED if name not in data]
    if missing:
        raise BenchError(f"iq.raw lacks {', '.join(missing)}")
    if data["time"][-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the run stopped at {data['time'][-1]:.4g} s")
    return data


def settled_tank(data):
    """Start of the settled window and the tank's frequency over it."""
    t = data["time"]
    tank = data["v(outp)"] - data["v(outn)"]
    clock_i = data["v(ip)"] - data["v(in)"]
    clock_q = data["v(qp)"] - data["v(qn)"]
    bounds = edges.crossings(t, clock_i)
    start = quadrature.settled_from(t, [tank, clock_i, clock_q], bounds, SETTLED)
    return start, tuning.frequency(t, tank, start=start)


def measure(data):
    """Tank frequency and the quadrature figures after settling."""
    start, tank_hz = settled_tank(data)
    result = quadrature.quadrature(data["time"], data["v(ip)"], data["v(in)"], data["v(qp)"], data["v(qn)"],
                                   start, CYCLES)
    return start, tank_hz, result


def drift(data, start):
    """The tank's drift over the settled window, in ppm a reference cycle."""
    try:
        return tank_frequency.window_drift(data["time"], data["v(outp)"] - data["v(outn)"], start)
    except ValueError as error:
        raise BenchError(f"the tank's drift: {error}") from None


def retune(config, codes, tank_hz):
    """Codes whose fine part moves the tank to 4.0 GHz at the loop bench's fine gain."""
    coarse, fine = codes
    try:
        return coarse, tank_frequency.retuned_fine(fine, tank_hz, config["fine_gain"], FINE_TOP)
    except ValueError as error:
        raise BenchError(f"no retune: {error}") from None


def judge(tank_hz, result):
    """Refuse a run whose tank is off 4.0 GHz, or whose I is not half the tank."""
    try:
        tank_frequency.check(tank_hz)
    except ValueError as error:
        raise BenchError(str(error)) from None
    ratio = result.period * tank_hz
    if abs(ratio - 2) > RATIO_TOLERANCE:
        raise BenchError(f"the tank runs at {ratio:.4f} times I, not 2")


def simulate(config, codes, folder):
    """Run the loaded oscillator at codes in folder; its Run, waveforms, tank frequency and drift."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "iq.raw").unlink(missing_ok=True)
    progress(f"coarse {codes[0]}, fine {codes[1]}, {STOP * 1e9:g} ns at {STEP * 1e12:g} ps steps")
    done = spicerun.run(folder, "iq", deck(config, codes), raws=["iq.raw"])
    solver = re.search(r"Using (\S+) as Direct Linear Solver", done.log)
    progress(f"ngspice done: {done.cpu:.1f} s CPU, {done.wall:.0f} s wall, {done.points} time points, "
             f"{solver.group(1) if solver else 'unknown'} solver")
    data = waveforms(config, done, folder)
    try:
        start, tank_hz = settled_tank(data)
    except ValueError as error:
        raise BenchError(f"measurement failed: {error}") from None
    ppm = drift(data, start)
    progress(f"tank {tank_hz / 1e9:.5f} GHz ({(tank_hz / TARGET_HZ - 1) * 1e6:+.0f} ppm) at fine {codes[1]}, "
             f"{tank_frequency.drift_text(ppm)}")
    return done, data, tank_hz, ppm


def main():
    os.nice(NICENESS)
    began = time.process_time()
    config = settings()
    mismatch = f"sample {config['seed']}, mismatch in {', '.join(config['mismatch'])}" if config["seed"] else "nominal"
    progress(f"corner {config['SIGNOFF_CORNER']}, {config['temp']:g} C, vdd {config['vdd']:g} V, {mismatch}")

    # Run the loaded oscillator at the lock codes
    codes = config["codes"]
    done, data, tank_hz, ppm = simulate(config, codes, config["work"])
    spent = done.cpu

    # Retune a tank that mismatch moved off 4.0 GHz, as the loop would, and judge the retuned run
    if not tank_frequency.within(tank_hz):
        codes = retune(config, codes, tank_hz)
        progress(f"fine code {config['codes'][1]} leaves the tank beyond {tank_frequency.TOLERANCE * 1e6:.0f} ppm, "
                 f"so the run is repeated at fine {codes[1]} ({config['fine_gain'] / 1e3:.2f} kHz a code)")
        done, data, tank_hz, ppm = simulate(config, codes, config["work"] / "retuned")
        spent += done.cpu

    # Measure after settling
    try:
        start, tank_hz, result = measure(data)
    except ValueError as error:
        raise BenchError(f"measurement failed: {error}") from None
    progress(f"simulated {start * 1e9:.2f} ns before the settled window, then {result.cycles} cycles of I "
             f"({result.cycles * result.period * 1e9:.2f} ns) measured")
    progress(f"tank {tank_hz / 1e9:.5f} GHz ({(tank_hz - TARGET_HZ) / 1e6:+.2f} MHz), I {1e-9 / result.period:.5f} GHz")
    judge(tank_hz, result)
    progress("edge errors rising (deg): " + " ".join(f"{value:+.3f}" for value in result.rising_error_deg))
    progress("edge errors falling (deg): " + " ".join(f"{value:+.3f}" for value in result.falling_error_deg))
    progress(f"duty of I {100 * result.duty_i.min():.3f} to {100 * result.duty_i.max():.3f} %, "
             f"of Q {100 * result.duty_q.min():.3f} to {100 * result.duty_q.max():.3f} %")
    cpu = spent + time.process_time() - began
    progress(f"CPU {cpu:.1f} s in all")

    figures = {"iq_error_deg": result.iq_error_deg, "duty_min_pct": result.duty_min_pct,
               "duty_max_pct": result.duty_max_pct, "tank_ghz": tank_hz / 1e9, "fine_code": codes[1],
               "tank_drift_ppm": ppm, "cpu_s": cpu}
    spicerun.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"iq: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
