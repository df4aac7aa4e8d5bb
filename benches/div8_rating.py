#!/usr/bin/env python3
"""div8 rating and edge bench"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (CORNERS, DECKS, NETLISTS, REFERENCE, BenchError, corner_deck, raw_margin,  # noqa: E402
                       run_ngspice, values)

WORK = ROOT / "build" / "div8_rating"
START = 5e-9
FIGURES = ["div8_ratio", "div8_idd_ua", "div8_clk_fb_ps", "div8_clk_fbb_ps", "div8_fb_fbb_skew_ps",
           "div8_fbb_fb_skew_ps", "div8_cross_skew_ps"]

# Clock to output delays and skews of both edges of fb, measured after the deck's own figures
EDGES = """
* clock to fb and fbb on both fb edges
meas tran fbrise when v(fb)=$&half rise=1 from=24n
meas tran fbbfall when v(fbb)=$&half fall=1 from=24n
meas tran fbfall when v(fb)=$&half fall=1 from=24n
meas tran fbbrise when v(fbb)=$&half rise=1 from=24n
let before = fbrise - 0.9n
meas tran clkrise when v(clk)=$&half rise=1 from=$&before
let before = fbfall - 0.9n
meas tran clkrise2 when v(clk)=$&half rise=1 from=$&before
let clkfb = (fbrise - clkrise)*1e12
let clkfbb = (fbbfall - clkrise)*1e12
let skewrise = (fbbfall - fbrise)*1e12
let skewfall = (fbbrise - fbfall)*1e12
echo div8_clk_fb_ps = "$&clkfb"
echo div8_clk_fbb_ps = "$&clkfbb"
echo div8_fb_fbb_skew_ps = "$&skewrise"
echo div8_fbb_fb_skew_ps = "$&skewfall"
set filetype=binary
write div8_rating.raw all
"""


def progress(message):
    print(f"div8_rating: {message}", file=sys.stderr, flush=True)


def rating_deck(corner, netlist):
    """The cmos_c2c deck at a corner, with div8 taken from netlist and the edge figures added."""
    text = corner_deck(DECKS / "cmos_c2c.sp", corner)
    include = re.compile(r'^\.include\s+"[^"]*/div8\.spice"\s*$', re.IGNORECASE | re.MULTILINE)
    if len(include.findall(text)) != 1:
        raise BenchError("cmos_c2c.sp does not include div8.spice exactly once")
    text = include.sub(f'.include "{Path(netlist).resolve()}"', text)
    if text.count("\n.endc") != 1:
        raise BenchError("cmos_c2c.sp has no single .endc")
    return text.replace("\n.endc", EDGES.rstrip() + "\n.endc")


def run(corner_name, netlist, label):
    known = {**CORNERS, **REFERENCE}
    corner = known[corner_name]
    folder = WORK / f"{label}_{corner_name}"
    progress(f"{label} at {corner_name} in {folder}")
    text = rating_deck(corner, netlist)
    log, seconds = run_ngspice(folder, "div8_rating.sp", text, corner.temp)
    found = values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"deck printed no {', '.join(missing)}")
    margin = raw_margin(folder, text, "div8_rating.raw", ["xdiv"], START)
    result = {name: found[name] for name in FIGURES}
    result.update(div8_rating_margin_v=margin.margin_v, worst=f"{margin.device} {margin.pair} {margin.volts:.3f} V",
                  corner=corner_name, label=label, netlist=str(netlist), seconds=round(seconds))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    progress(f"{label} at {corner_name} done in {seconds:.0f} s")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted({**CORNERS, **REFERENCE}))
    parser.add_argument("--netlist", default=str(NETLISTS / "div8.spice"), help="div8 netlist to place")
    parser.add_argument("--label", default="div8", help="name of the run folder")
    arguments = parser.parse_args()
    if not Path(arguments.netlist).is_file():
        progress(f"netlist {arguments.netlist} is missing")
        return 2
    try:
        result = run(arguments.corner, arguments.netlist, arguments.label)
    except (BenchError, OSError, ValueError, KeyError) as error:
        progress(f"failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0 if result["div8_rating_margin_v"] >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
