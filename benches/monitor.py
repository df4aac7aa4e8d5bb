#!/usr/bin/env python3
"""Quadrature monitor bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import cores, edges, monitor, quadrature, spicerun  # noqa: E402
from aegquadclock.loaded_tank import BIAS_FIXTURE, pin_loads, stdcell_include  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

COIL = (ROOT / "spice" / "coil.spice").resolve()

# Settled differential peak of the loaded tank at each corner's lock codes (iq bench)
TANK_PEAK = {"tt": 0.449, "slow": 0.250, "fast": 0.951}
TANK_HZ = 4.0e9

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
ENABLE_AT = 0.1e-9
STOP = 14e-9
# Two windows of four cycles of I at the end: the XOR level must agree between them
WINDOW_CYCLES = 4
SETTLED_V = 0.2e-3

COMPARE_STEP = 10e-12
CLOCK_EDGE = 2e-9
COMPARE_STOP = 6e-9
SAMPLE_AT = 5.5e-9

SAVED = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(xp)"]


def progress(message):
    print(f"monitor: {message}", file=sys.stderr, flush=True)


def settings():
    found = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
    if not COIL.is_file():
        raise BenchError(f"coil model {COIL} is missing")
    if found["SIGNOFF_CORNER"] not in TANK_PEAK or found["SIGNOFF_CORNER"] not in SIDES:
        raise BenchError(f"no tank swing for corner {found['SIGNOFF_CORNER']}")
    found["amplitude"] = TANK_PEAK[found["SIGNOFF_CORNER"]] / 2
    return found


def common(config):
    return f""".include "{config['SIGNOFF_HEADER']}"
.include "{config['SIGNOFF_NETLIST']}"
{stdcell_include(config['SIGNOFF_NETLIST'])}
.options method=trap noopiter

* supplies
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

{BIAS_FIXTURE}"""


# XOR run on the drawn divider

def xor_deck(config, clock, side, enabled=True):
    if side > 0:
        skew_caps = "\n".join(f"xskew_{clock}{leg} {clock}{leg} 0 cap_cmim w={side:g}u l={side:g}u m=1"
                               for leg in ("p", "n"))
    else:
        skew_caps = "* no skew capacitor at this point"
    enable_source = (f"vmon_en mon_en 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 50e-12:g} {{vdd}})" if enabled
                     else "vmon_en mon_en 0 0")
    return f"""* monitor XOR on the drawn divider, {side:g} um skew capacitors on both legs of {clock.upper()}
{common(config)}
.include "{COIL}"

* tank replica at 4.0 GHz with the corner's swing, tuned with the corner's cap_cmim
.param fin={TANK_HZ:g} amp={config['amplitude']:.4g}
.param capk='cap_carea/1.5e-15'
.param omega='2*3.14159265*fin'
.param ctank='1/(omega*omega*0.4e-9) - 60e-15'
.param side='sqrt(ctank/(1.5e-15*capk))'
.param rtank='omega*omega*0.64e-18/2'
xcoil tank_p tank_n vcc coil
xctp tank_p 0 cap_cmim w={{side*1e-6}} l={{side*1e-6}} m=1
xctn tank_n 0 cap_cmim w={{side*1e-6}} l={{side*1e-6}} m=1
idrv tank_n tank_p sin(0 {{2*amp/rtank}} {{fin}} 0 0 0)

* drawn divider, its wires, buffers, converters and pin loads
xdivider tank_p tank_n ip in qp qn div_p div_n dummy_p dummy_n vbn vcc 0 quadrature_divider
xwip ip 0 cparasitic C=15f
xwin in 0 cparasitic C=15f
xwqp qp 0 cparasitic C=15f
xwqn qn 0 cparasitic C=15f
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
{pin_loads()}
xc2c div_p div_n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1

* skew capacitors
{skew_caps}

* monitor XOR pair with its follower, enabled just after the start
{enable_source}
xenable mon_en vbn vbm en_hv vcc vdd 0 mon_enable
xfront ip in qp qn xp xn vbm en_hv vcc 0 mon_front
xfilter xp filtered vbm en_hv vcc 0 mon_filter

{spicerun.transient_control(STEP, STOP, SAVED, "xor.raw")}"""


def xor_figures(data):
    """Skew of Q from the crossings and the XOR level over the last cycles, checked for settling."""
    missing = [name for name in ["time"] + SAVED if name not in data]
    if missing:
        raise BenchError(f"xor run lacks {', '.join(missing)}")
    t = data["time"]
    if t[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the XOR run stopped at {t[-1]:.4g} s")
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
    return skew, later, found


# Comparator decision at a tap

def compare_deck(config, level, code):
    taps = "\n".join(f"vtap{bit} tap{bit} 0 {config['vdd'] if code >> bit & 1 else 0:g}" for bit in range(6))
    return f"""* monitor comparator at tap {code}, XOR level {level:.6f} V
{common(config)}

* XOR level held at the value the XOR run settled to
vxp xp 0 {level:.7f}

* tap and enable at the logic's levels
{taps}
ven mon_en 0 {{vdd}}

* reference clock through a kit buffer, one rising edge
vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_EDGE:g} 50p 50p 10n 20n)
xclock ref_clk clock_source vdd 0 sg13g2_buf_1
xenable mon_en vbn vbm en_hv vcc vdd 0 mon_enable
xdecide xp ref_clk mon_en tap0 tap1 tap2 tap3 tap4 tap5 decision vbm en_hv vcc vdd 0 mon_decide
xdecision_load decision 0 cap_cmim w=2.65u l=2.65u m=1

{spicerun.transient_control(COMPARE_STEP, COMPARE_STOP, ["v(decision)", "v(ref_clk)"], "compare.raw")}"""


def decision(config, folder, level, code):
    folder.mkdir(parents=True, exist_ok=True)
    done = spicerun.run(folder, f"tap{code}", compare_deck(config, level, code), raws=["compare.raw"])
    data = read_raw(folder / "compare.raw")
    (folder / "compare.raw").unlink()
    if "v(decision)" not in data:
        raise BenchError(f"tap {code}: no decision saved")
    value = monitor.logic_level(data["time"], data["v(decision)"], SAMPLE_AT, config["vdd"])
    return value, done.cpu


def point(config, index, clock, side):
    folder = config["work"] / f"point{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "xor.raw").unlink(missing_ok=True)
    done = spicerun.run(folder, "xor", xor_deck(config, clock, side), raws=["xor.raw"])
    try:
        skew, level, found = xor_figures(read_raw(folder / "xor.raw"))
    except ValueError as error:
        raise BenchError(f"point {index}: {error}") from None
    cpu = done.cpu
    decisions = {}

    def decide(code):
        nonlocal cpu
        value, spent = decision(config, folder, level, code)
        cpu += spent
        decisions[code] = value
        return value

    code = monitor.search(decide)
    steps = " ".join(f"{tap}:{value}" for tap, value in decisions.items())
    progress(f"point {index} ({side:g} um on each leg of {clock.upper()}): skew {skew:+.3f} deg (rising {found.rising_error_deg.mean():+.3f}, "
             f"falling {found.falling_error_deg.mean():+.3f}), XOR level {level:.5f} V, search {steps}, "
             f"code {code} = {monitor.code_degrees(code):+.1f} deg")
    return skew, code, cpu


def load_check():
    """I/Q figures with the monitor held off and with it enabled, no skew capacitor, nothing else changed."""
    config = settings()
    for enabled in (False, True):
        folder = config["work"] / ("enabled" if enabled else "off")
        folder.mkdir(parents=True, exist_ok=True)
        spicerun.run(folder, "xor", xor_deck(config, "q", 0.0, enabled), raws=["xor.raw"])
        skew, level, found = xor_figures(read_raw(folder / "xor.raw"))
        progress(f"monitor {'enabled' if enabled else 'off'}: iq_error_deg {found.iq_error_deg:.4f}, "
                 f"skew {skew:+.4f} deg, duty {found.duty_min_pct:.3f} to {found.duty_max_pct:.3f} %, "
                 f"XOR level {level:.5f} V")


def main():
    if sys.argv[1:] == ["--load-check"]:
        load_check()
        return
    began = time.process_time()
    config = settings()
    points = sweep(config["SIGNOFF_CORNER"])
    progress(f"corner {config['SIGNOFF_CORNER']}, {config['temp']:g} C, vdd {config['vdd']:g} V, "
             f"tank peak {2 * config['amplitude']:.3f} V, {len(points)} skew points")
    workers = max(1, min(len(points), cores.count()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: point(config, item[0], *item[1]), enumerate(points)))
    skews = [skew for skew, _, _ in results]
    codes = [code for _, code, _ in results]
    error, worst = monitor.worst_error(codes, skews)
    cpu = sum(spent for _, _, spent in results) + time.process_time() - began
    progress(f"skew swept {min(skews):+.2f} to {max(skews):+.2f} deg, worst error {error:.3f} deg at point {worst}")
    progress(f"CPU {cpu:.0f} s in all")
    if min(skews) > -8 or max(skews) < 8:
        raise BenchError(f"the sweep reached {min(skews):+.2f} to {max(skews):+.2f} deg, not 8 degrees either way")
    spicerun.print_figures({"error_deg": error, "skew_min_deg": min(skews), "skew_max_deg": max(skews),
                            "cpu_s": cpu})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"monitor: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
