#!/usr/bin/env python3
"""Quadrature monitor bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import (cores, deckfile, edges, monitor, quadrature, spicerun, start_state,  # noqa: E402
                          tank_frequency, tuning)
from aegquadclock.loaded_tank import stdcell_include  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

COIL = (ROOT / "spice" / "coil.spice").resolve()
START_FILES = deckfile.DECKS

# Settled differential peak of the loaded tank at each corner's lock codes (iq bench)
TANK_PEAK = {"tt": 0.512, "slow": 0.401, "fast": 0.850}

# Skew capacitors, sides in um (1.5 fF/um^2 nominal). A cap_cmim on one leg of Q delays Q by at most
# 7.0 degrees at tt (384 fF) and by less beyond, so each point loads both legs of Q (Q late) or both
# legs of I (Q early) with equal capacitors, which also leaves the duty cycles alone. The skew grows
# with the capacitance and falls with the tank's swing, so the fast corner needs larger sides to
# reach 8 degrees (about 0.16, 0.29 and 0.074 degree per um^2 at tt, slow and fast).
SIDES = {"tt": (3.8, 5.6, 7.6), "slow": (3.8, 5.6, 7.6), "fast": (5.5, 8.2, 11.0)}


def sweep(corner):
    sides = SIDES[corner]
    return ([("i", side) for side in reversed(sides)] + [("q", 0.0)] + [("q", side) for side in sides])


STEP = 5e-12
# The monitor starts on, from the start state, but the tank replica's swing builds up from rest with
# a time constant near 0.7 ns, and at fast the points with the largest skew capacitors still drift
# by 0.04 mV a ns at 6 ns, as their XOR transistors warm to their own dissipation.
XOR_STOP = 10e-9
# Two windows of four cycles of I at the end: the XOR level must agree between them
WINDOW_CYCLES = 4
SETTLED_V = 0.2e-3
# The start state comes from a run this long with the monitor on and no skew capacitor. Besides the
# thermal nodes it holds the signal's filter. Holding the divider's clock bias as well stopped the
# operating point at tt.
START_RUN = 30e-9
SLOW_NODES = ["filtered"]

SAVED = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(xp)", "v(tank_p)", "v(tank_n)"]
MISSING_NODE = re.compile(r"IC on non-existent node\s*-\s*(\S+)")


class Point(NamedTuple):
    skew: float
    code: int
    cpu: float
    tank_hz: float
    drift: float


def progress(message):
    print(f"monitor: {message}", file=sys.stderr, flush=True)


def settings():
    found = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
    if not COIL.is_file():
        raise BenchError(f"coil model {COIL} is missing")
    corner = found["SIGNOFF_CORNER"]
    if corner not in TANK_PEAK or corner not in SIDES:
        raise BenchError(f"no tank swing for corner {corner}")
    found["amplitude"] = TANK_PEAK[corner] / 2
    found["start_file"] = START_FILES / f"monitor_start_{corner}.sp"
    return found


# XOR run on the drawn divider

def skew_capacitors(clock, side):
    if side <= 0:
        return "* no skew capacitor at this point"
    return "\n".join(f"xskew_{clock}{leg} {clock}{leg} 0 cap_cmim w={side:g}u l={side:g}u m=1" for leg in ("p", "n"))


def xor_deck(config, clock, side, enabled=True, stop=XOR_STOP, saved=SAVED, start=True):
    if start and not config["start_file"].is_file():
        raise BenchError(f"start state {config['start_file']} is missing")
    blocks = {"cells": stdcell_include(config["SIGNOFF_NETLIST"]), "skew": skew_capacitors(clock, side),
              "start state": f'.include "{config["start_file"]}"' if start else "",
              "outputs": f"save {' '.join(saved)}"}
    if not start:
        blocks["solver"] = ".options method=trap noopiter"

    # Turn the monitor on after the operating point when no start state holds the thermal nodes
    values = {"fin": tank_frequency.TARGET_HZ, "amp": f"{config['amplitude']:.4g}", "step": STEP, "stop": stop,
              "enabled_first": int(enabled and start), "enabled_then": int(enabled)}
    title = f"{side:g} um on both legs of {clock.upper()}, monitor {'enabled' if enabled else 'off'}"
    return deckfile.fill("monitor_xor", config, values, blocks, title=title)


def xor_waveforms(config, folder, done, stop=XOR_STOP):
    stale = MISSING_NODE.findall(done.log)
    if stale:
        raise BenchError(f"the start state names {len(stale)} nodes that the netlist lacks, such as {stale[0]}")
    data = read_raw(folder / "xor.raw")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the XOR run stopped at {data['time'][-1]:.4g} s")
    return data


def replica(data, start, stop=None):
    """Frequency of the tank replica that clocks the divider, held within 0.2 % of 4.0 GHz, and its drift."""
    for name in ("v(tank_p)", "v(tank_n)"):
        if name not in data:
            raise BenchError(f"the XOR run lacks {name}")
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    try:
        tank_hz = tuning.frequency(data["time"], tank, start=start)
        tank_frequency.check(tank_hz)
        drift = tank_frequency.window_drift(data["time"], tank, start, stop)
    except ValueError as error:
        raise BenchError(f"tank replica: {error}") from None
    return tank_hz, drift


def xor_figures(data):
    """Skew of Q from the crossings and the XOR level over the last cycles, checked for settling."""
    missing = [name for name in ["time"] + SAVED if name not in data]
    if missing:
        raise BenchError(f"xor run lacks {', '.join(missing)}")
    t = data["time"]
    rising = edges.crossings(t, data["v(ip)"], direction="rising", negative=data["v(in)"])
    if rising.size < 2 * WINDOW_CYCLES + 2:
        raise BenchError(f"only {rising.size} rising edges of I")
    bounds = rising[-(2 * WINDOW_CYCLES + 1):]
    earlier = monitor.window_mean(t, data["v(xp)"], bounds[0], bounds[WINDOW_CYCLES])
    later = monitor.window_mean(t, data["v(xp)"], bounds[WINDOW_CYCLES], bounds[-1])
    if abs(later - earlier) > SETTLED_V:
        raise BenchError(f"the XOR level moved {1e3 * (later - earlier):+.3f} mV between the last two windows")
    found = quadrature.quadrature(t, data["v(ip)"], data["v(in)"], data["v(qp)"], data["v(qn)"],
                                  start=bounds[WINDOW_CYCLES] - 1e-12, minimum_cycles=WINDOW_CYCLES)
    skew = monitor.skew_degrees(found.rising_error_deg, found.falling_error_deg)
    return skew, later, found, replica(data, bounds[0], bounds[-1])


# Comparator decisions of the search

def decide_deck(config, level):
    blocks = {"cells": stdcell_include(config["SIGNOFF_NETLIST"])}
    values = {"level": f"{level:.7f}", "bits": monitor.BITS}
    return deckfile.fill("monitor_decide", config, values, blocks, title=f"XOR level {level:.6f} V")


def point(config, index, clock, side):
    folder = config["work"] / f"point{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "xor.raw").unlink(missing_ok=True)
    done = spicerun.run(folder, "xor", xor_deck(config, clock, side), raws=["xor.raw"])
    try:
        skew, level, found, (tank_hz, drift) = xor_figures(xor_waveforms(config, folder, done))
    except (ValueError, BenchError) as error:
        raise BenchError(f"point {index}: {error}") from None

    # Search the code with the XOR level held
    searched = spicerun.run(folder, "decide", decide_deck(config, level))
    try:
        code, tried = monitor.replay_search(searched.log, config["vdd"])
    except ValueError as error:
        raise BenchError(f"point {index}: {error}") from None
    steps = " ".join(f"{tap}:{value}" for tap, value in tried.items())
    progress(f"point {index} ({side:g} um on each leg of {clock.upper()}): skew {skew:+.3f} deg "
             f"(rising {found.rising_error_deg.mean():+.3f}, falling {found.falling_error_deg.mean():+.3f}), "
             f"XOR level {level:.5f} V, search {steps}, code {code} = {monitor.code_degrees(code):+.1f} deg, "
             f"CPU {done.cpu:.1f} s XOR and {searched.cpu:.1f} s search")
    progress(f"point {index}: tank replica {tank_hz / 1e9:.5f} GHz, {tank_frequency.drift_text(drift)}")
    return Point(skew, code, done.cpu + searched.cpu, tank_hz, drift)


# Start state and loading check

def write_start_state(config):
    """Run the middle point long from the operating point and keep the thermal nodes and the filter."""
    progress(f"start state: {START_RUN * 1e9:g} ns from the operating point, no skew capacitor")
    folder = config["work"] / "start"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "xor.raw").unlink(missing_ok=True)
    done = spicerun.run(folder, "xor", xor_deck(config, "q", 0.0, stop=START_RUN, saved=["all"], start=False),
                        raws=["xor.raw"])
    data = xor_waveforms(config, folder, done, START_RUN)
    bounds = edges.crossings(data["time"], data["v(ip)"], direction="rising", negative=data["v(in)"])
    bounds = bounds[bounds >= 4e-9]
    if bounds.size < 2:
        raise BenchError("the start state's run holds too few cycles of I after 4 ns")
    tank_hz, drift = replica(data, bounds[0], bounds[-1])
    progress(f"start state: tank replica {tank_hz / 1e9:.5f} GHz, {tank_frequency.drift_text(drift)}")
    values = start_state.settled_start(data, bounds, SLOW_NODES)
    corner = config["SIGNOFF_CORNER"]
    config["start_file"].write_text(
        f"* Start state of the monitor bench's XOR run at {corner}\n"
        f"* Thermal nodes and the signal's filter at their settled values with the divider running and\n"
        f"* the monitor on, from {START_RUN * 1e9:g} ns with no skew capacitor (MONITOR_START_STATE=1)\n"
        f"{start_state.ic_lines(values)}\n")
    progress(f"start state: {len(values)} nodes written to {config['start_file'].name}, {done.cpu:.1f} s CPU")
    return done.cpu


def load_check():
    """I/Q figures with the monitor held off and with it enabled, no skew capacitor, nothing else changed."""
    config = settings()
    for enabled in (False, True):
        folder = config["work"] / ("enabled" if enabled else "off")
        folder.mkdir(parents=True, exist_ok=True)
        done = spicerun.run(folder, "xor", xor_deck(config, "q", 0.0, enabled), raws=["xor.raw"])
        skew, level, found, (tank_hz, drift) = xor_figures(xor_waveforms(config, folder, done))
        progress(f"monitor {'enabled' if enabled else 'off'}: iq_error_deg {found.iq_error_deg:.4f}, "
                 f"skew {skew:+.4f} deg, duty {found.duty_min_pct:.3f} to {found.duty_max_pct:.3f} %, "
                 f"XOR level {level:.5f} V, tank replica {tank_hz / 1e9:.5f} GHz, {tank_frequency.drift_text(drift)}")


def main():
    if sys.argv[1:] == ["--load-check"]:
        load_check()
        return
    began = time.process_time()
    config = settings()
    points = sweep(config["SIGNOFF_CORNER"])
    progress(f"corner {config['SIGNOFF_CORNER']}, {config['temp']:g} C, vdd {config['vdd']:g} V, "
             f"tank peak {2 * config['amplitude']:.3f} V, {len(points)} skew points")
    spent = write_start_state(config) if os.environ.get("MONITOR_START_STATE") == "1" else 0.0
    workers = max(1, min(len(points), cores.count()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: point(config, item[0], *item[1]), enumerate(points)))
    skews = [result.skew for result in results]
    error, worst = monitor.worst_error([result.code for result in results], skews)
    tank_hz = max((result.tank_hz for result in results), key=lambda value: abs(value - tank_frequency.TARGET_HZ))
    drift = max((result.drift for result in results), key=abs)
    cpu = spent + sum(result.cpu for result in results) + time.process_time() - began
    progress(f"skew swept {min(skews):+.2f} to {max(skews):+.2f} deg, worst error {error:.3f} deg at point {worst}")
    progress(f"CPU {cpu:.0f} s in all")
    if min(skews) > -8 or max(skews) < 8:
        raise BenchError(f"the sweep reached {min(skews):+.2f} to {max(skews):+.2f} deg, not 8 degrees either way")
    spicerun.print_figures({"error_deg": error, "skew_min_deg": min(skews), "skew_max_deg": max(skews),
                            "tank_ghz": tank_hz / 1e9, "tank_drift_ppm": drift, "cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"monitor: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
