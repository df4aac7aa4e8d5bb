#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock.ratings import read_deck, worst_margin  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
DECKS = ROOT / "benches" / "decks"
NETLISTS = ROOT / "build" / "netlist"
WORK = ROOT / "build" / "crossings"
WORKERS = 2


@dataclass(frozen=True)
class Corner:
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    vcc: float
    temp: float


CORNERS = {
    "slow_cold": Corner("ss", "wcs", "wcs", "wcs", 1.14, 2.375, -40),
    "fast_hot_low": Corner("ff", "bcs", "bcs", "bcs", 1.14, 2.375, 125),
    "ss_bcs_passives": Corner("ss", "bcs", "bcs", "wcs", 1.2, 2.5, 25),
    "ff_wcs_passives": Corner("ff", "wcs", "wcs", "bcs", 1.2, 2.5, 25),
}
REFERENCE = {
    "tt": Corner("tt", "typ", "typ", "typ", 1.2, 2.5, 25),
    "slow": Corner("ss", "wcs", "wcs", "wcs", 1.14, 2.375, 125),
    "fast": Corner("ff", "bcs", "bcs", "bcs", 1.26, 2.625, -40),
}
CROSSINGS = list(CORNERS)

# cap_cmim factor of each capacitor corner, for decks that keep a tank replica tuned
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


# Corner files

def header(corner):
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{dio}"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".param vcc={corner.vcc:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {MODELS} {STDCELLS} {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_deck(path, corner):
    """A block deck with its own corner lines replaced by the crossing's and its includes made absolute."""
    out = [f"* {path.stem} at {corner}", header(corner)]
    for number, line in enumerate(path.read_text().splitlines()):
        lowered = line.strip().lower()
        if number == 0 or lowered.startswith(".lib ") or lowered.startswith(".temp"):
            continue
        if lowered.startswith(".param"):
            # Drop the deck's supplies and retune its tank replica to the capacitor corner
            line = re.sub(r"\b(vdd|vcc)\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            line = re.sub(r"\bcapk\s*=\s*\S+", f"capk={CAP_FACTOR[corner.cap]}", line, flags=re.IGNORECASE)
            if not line.split()[1:]:
                continue
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            for base in (path.parent, ROOT):
                if (base / target).is_file():
                    line = f'.include "{(base / target).resolve()}"'
                    break
            else:
                if not (STDCELLS / target).is_file():
                    raise BenchError(f"{path.name}: included file {target} not found")
                line = f'.include "{STDCELLS / target}"'
        out.append(line)
    return "\n".join(out) + "\n"


# Simulation

FATAL = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such command|unable to open|"
                   r"too (few|many) parameters|undefined parameter|failed!|could not find|singular matrix.*abort",
                   re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, deck_name, text, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / deck_name).write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    started = time.time()
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / (Path(deck_name).stem + ".log")).write_text(log)
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck_name}: {'; '.join(fatal[:3]) or f'exit {done.returncode}'}")

    # Refuse a run that a deck moved to another temperature
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures or any(abs(value - temperature) > 0.01 for value in temperatures):
        raise BenchError(f"{deck_name} ran at {sorted(temperatures)} C, not {temperature:g} C")
    return log, time.time() - started


def values(log):
    found = {}
    for name, value in VALUE.findall(log):
        found[name.lower()] = float(value)
    return found


# Benches

@dataclass(frozen=True)
class Row:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    magnitude: bool = False

    def holds(self, value):
        value = abs(value) if self.magnitude else value
        return math.isfinite(value) and self.low <= value <= self.high

    def text(self):
        name = f"|{self.figure}|" if self.magnitude else self.figure
        if self.low > -math.inf and self.high < math.inf:
            return f"{self.low:g} <= {name} <= {self.high:g}"
        return f"{name} >= {self.low:g}" if self.low > -math.inf else f"{name} <= {self.high:g}"


@dataclass(frozen=True)
class Bench:
    name: str
    blocks: tuple
    # Loose limits that show the block works, then the rows of the specification or project
    works: tuple
    rows: tuple
    deck: str = ""


OUTBUF_ROWS = (Row("outbuf_swing_v", 0.25), Row("outbuf_rise_ps", high=80), Row("outbuf_fall_ps", high=80),
               Row("outbuf_rating_margin_v", 0.0))

BENCHES = [
    Bench("oscillator", ("dco", "codebuf"),
          (Row("fmin_ghz", 3.0, 4.0), Row("fmax_ghz", 4.0, 5.0), Row("tank_swing_v", 0.1)),
          (Row("fmin_ghz", high=3.90), Row("fmax_ghz", 4.10), Row("tank_swing_v", 0.30),
           Row("rating_margin_v", 0.0), Row("loads_rating_margin_v", 0.0), Row("div8_rating_margin_v", 0.0))),
    Bench("cml_iq", ("iqdiv", "div2", "dummy", "outbuf"),
          (Row("f_i_ghz", 2.04, 2.06), Row("swing_i", 0.1), Row("swing_div2", 0.1), Row("swing_pin", 0.1)),
          (Row("swing_i", 0.30), Row("iq_error_rise_deg", high=2.0, magnitude=True),
           Row("iq_error_fall_deg", high=2.0, magnitude=True), Row("duty_i_pct", 48, 52), Row("duty_q_pct", 48, 52),
           Row("swing_pin", 0.25), Row("rise_2080_ps", high=80), Row("fall_2080_ps", high=80)),
          deck="cml_iq.sp"),
    Bench("cml_outbuf", ("outbuf",), (Row("outbuf_swing_v", 0.1),), OUTBUF_ROWS, deck="cml_outbuf.sp"),
    Bench("cmos_c2c", ("c2c", "div8"),
          (Row("div8_ratio", 7.99, 8.01), Row("c2c_duty_min_pct", 40), Row("c2c_duty_max_pct", high=60)), (),
          deck="cmos_c2c.sp"),
    Bench("div8_states", ("div8",), (Row("div8_join_clocks", 0),), (Row("div8_join_clocks", high=5),)),
    Bench("cmos_bbpd", ("bbpd",),
          (Row("bbpd_aperture_ps", high=200, magnitude=True), Row("bbpd_decide_ns", 0, 4.0)), (),
          deck="cmos_bbpd.sp"),
    Bench("cmos_refbuf", ("refbuf",), (Row("refbuf_duty_pct", 40, 60), Row("refbuf_rise_ps", 0)), (),
          deck="cmos_refbuf.sp"),
    Bench("cmos_bias", ("bias",),
          (Row("bias_tail_ua", 50, 200), Row("bias_start_us", 0, 10), Row("bias_restart_us", 0, 5)), (),
          deck="cmos_bias.sp"),
]


def raw_margin(folder, deck_text, raw_name, instances, start):
    netlist = read_deck_text(deck_text, folder)
    data = read_raw(folder / raw_name)
    margins = [worst_margin(netlist, data, start=start, within=instance) for instance in instances]
    return min(margins, key=lambda margin: margin.margin_v)


def read_deck_text(text, folder):
    path = folder / "flat_source.sp"
    path.write_text(text)
    return read_deck(path)


def run_deck_bench(bench, corner, folder):
    text = corner_deck(DECKS / bench.deck, corner)
    log, seconds = run_ngspice(folder, bench.deck, text, corner.temp)
    found = values(log)
    if bench.name == "cml_outbuf":
        margin = raw_margin(folder, text, "outbuf.raw", ["xobi", "xobq"], 6e-9)
        found["outbuf_rating_margin_v"] = margin.margin_v
        found["notes"] = f"worst {margin.device} {margin.pair} {margin.volts:.3f} V"
    return found, seconds


def run_div8(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "header.sp").write_text(header(corner))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_NETLIST", None)
    started = time.time()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "div8_states.py"), str(folder)], cwd=ROOT,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "div8_states.out").write_text(done.stdout)
    log = folder / "div8_states.log"
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text())) if log.is_file() else set()
    if done.returncode == 0 and {float(value) for value in temperatures} != {float(corner.temp)}:
        raise BenchError(f"div8_states ran at {sorted(temperatures)} C, not {corner.temp:g} C")
    if done.returncode != 0:
        tail = done.stdout.strip().splitlines()[-2:]
        raise BenchError(f"div8_states failed (exit {done.returncode}): {' '.join(tail)}")
    return values(done.stdout), time.time() - started


# Oscillator at static codes with its real loads

CODE_PORTS = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(11)]
OSCILLATOR_STEP = 5e-12
OSCILLATOR_STOP = 4e-9
OSCILLATOR_FIT = 2e-9
OSCILLATOR_CODES = {"top": (0, 0), "bottom": (31, 2047)}
OSCILLATOR_GROUPS = {
    "rating_margin_v": ["xdco", "xcodes"],
    "loads_rating_margin_v": ["xiq", "xdiv", "xc2c", "xdum", "xobi", "xobq"],
    "div8_rating_margin_v": ["xdiv8"],
}


def oscillator_deck(corner):
    cells = ["dco", "codebuf", "iqdiv", "div2", "dummy", "outbuf", "c2c", "div8", "bias"]
    includes = "\n".join(f'.include "{NETLISTS / cell}.spice"' for cell in cells)
    sources = "\n".join(f"v{port} {port}_in 0 0" for port in CODE_PORTS)
    inputs = " ".join(f"{port}_in" for port in CODE_PORTS)
    outputs = " ".join(CODE_PORTS)
    control = ["set num_threads=1", "set filetype=binary"]
    for name, (coarse, fine) in OSCILLATOR_CODES.items():
        code = coarse | fine << 5
        control += [f"alter v{port} dc={corner.vdd if code >> bit & 1 else 0}" for bit, port in enumerate(CODE_PORTS)]
        control += [f"tran {OSCILLATOR_STEP:g} {OSCILLATOR_STOP:g} 0 {OSCILLATOR_STEP:g}",
                    "let vd = v(tankp) - v(tankn)",
                    f"meas tran t1_{name} when vd=0 rise=1 from={OSCILLATOR_FIT:g}",
                    f"meas tran t2_{name} when vd=0 rise=7 from={OSCILLATOR_FIT:g}",
                    f"meas tran ipmax_{name} max v(ip) from={OSCILLATOR_FIT:g}",
                    f"meas tran ipmin_{name} min v(ip) from={OSCILLATOR_FIT:g}",
                    f"let f_{name}_ghz = 6e-9/(t2_{name} - t1_{name})",
                    f"let ip_{name}_v = ipmax_{name} - ipmin_{name}",
                    f"print f_{name}_ghz ip_{name}_v",
                    f"write osc_{name}.raw all"]
    return f"""* oscillator at static codes with its loads, {corner}
{header(corner)}
{includes}
.include "{STDCELLS / 'sg13g2_stdcell.spice'}"
.include "{ROOT / 'spice' / 'coil.spice'}"
.options method=trap

* supplies
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* tail bias fixture: twenty diode-connected unit tails at 100 uA each for the unit tails on vbn
xfixr vcc vbn 0 rppd w=1e-6 l=58.9e-6 m=20 b=0
xfixq vbn vbn fixe 0 npn13G2 Nx=1 m=20
xfixe fixe 0 0 rppd w=1e-6 l=7e-6 m=20 b=0
xfixc vbn 0 cap_cmim w=30e-6 l=30e-6 m=1

* dco tail bias from the bias cell
xbias 0 vbn_cell vbd vcc vdd 0 bias

* code levels into the kit buffers
{sources}
xcodes {inputs} {outputs} vdd 0 codebuf

* oscillator, coil and the quadrature divider with its loads
xdco tankp tankn {outputs} vbd vcc vdd 0 dco
xcoil tankp tankn vcc coil
xiq tankp tankn ip in qp qn vbn vcc 0 iqdiv
xdiv ip in div_p div_n vbn vcc 0 div2
xc2c div_p div_n fbclk vbn vcc vdd 0 c2c
xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8
xdum qp qn vbn vcc vdd 0 dummy
xobi ip in clk_ip clk_in vbn vcc 0 outbuf
xobq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xpip clk_ip 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpin clk_in 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqp clk_qp 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqn clk_qn 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

* start-up kick, a 21 ps charge pulse across the tank
ikick tankn tankp pwl(0 0 1p 0.05 21p 0.05 22p 0)

.control
{chr(10).join(control)}
.endc
.end
"""


def run_oscillator(corner, folder):
    text = oscillator_deck(corner)
    log, seconds = run_ngspice(folder, "oscillator.sp", text, corner.temp)
    found = values(log)
    missing = [name for name in ("f_top_ghz", "f_bottom_ghz", "ip_top_v", "ip_bottom_v") if name not in found]
    if missing:
        raise BenchError(f"oscillator deck printed no {', '.join(missing)}")
    result = {"fmin_ghz": min(found["f_top_ghz"], found["f_bottom_ghz"]),
              "fmax_ghz": max(found["f_top_ghz"], found["f_bottom_ghz"]),
              "tank_swing_v": min(found["ip_top_v"], found["ip_bottom_v"])}

    # Take the rating margin of each group over both codes
    notes = []
    for figure, instances in OSCILLATOR_GROUPS.items():
        margins = [raw_margin(folder, text, f"osc_{name}.raw", instances, OSCILLATOR_FIT) for name in OSCILLATOR_CODES]
        worst = min(margins, key=lambda margin: margin.margin_v)
        result[figure] = worst.margin_v
        notes.append(f"{figure}: {worst.device} {worst.pair} {worst.volts:.3f} V")
    result["notes"] = "; ".join(notes)
    return result, seconds


# Judging

def judge(bench, found):
    def check(rows):
        return [{"row": row.text(), "figure": row.figure, "value": found.get(row.figure, math.nan),
                 "holds": row.holds(found.get(row.figure, math.nan))} for row in rows]

    works = check(bench.works)
    return {"works": all(item["holds"] for item in works), "checks": works, "rows": check(bench.rows)}


def run_one(bench, corner_name, corner):
    folder = WORK / corner_name / bench.name
    progress(f"{bench.name} at {corner_name} started")
    try:
        if bench.name == "oscillator":
            found, seconds = run_oscillator(corner, folder)
        elif bench.name == "div8_states":
            found, seconds = run_div8(corner, folder)
        else:
            found, seconds = run_deck_bench(bench, corner, folder)
    except (BenchError, OSError, ValueError, KeyError) as error:
        progress(f"{bench.name} at {corner_name} failed: {error}")
        return {"bench": bench.name, "corner": corner_name, "works": False, "error": str(error), "rows": [],
                "figures": {}}
    notes = found.pop("notes", "")
    verdict = judge(bench, found)
    verdict.update(bench=bench.name, corner=corner_name, figures=found, seconds=round(seconds), notes=notes)
    held = sum(row["holds"] for row in verdict["rows"])
    progress(f"{bench.name} at {corner_name} done in {seconds:.0f} s: "
             f"{'works' if verdict['works'] else 'does not work'}, {held} of {len(verdict['rows'])} rows held")
    return verdict


def table(results):
    """One markdown table a bench, a column a corner."""
    out = []
    for bench in BENCHES:
        mine = [result for result in results if result["bench"] == bench.name]
        if not mine:
            continue
        corners = [result["corner"] for result in mine]
        out += [f"#### {bench.name} ({', '.join(bench.blocks)})", "",
                "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        figures = []
        for row in bench.works + bench.rows:
            if row.figure not in figures:
                figures.append(row.figure)
        for figure in figures:
            cells = [f"{result['figures'][figure]:.4g}" if figure in result["figures"] else "-" for result in mine]
            out.append(f"| {figure} | " + " | ".join(cells) + " |")
        works = ["yes" if result["works"] else "no" for result in mine]
        missed = [", ".join(row["row"] for row in result["rows"] if not row["holds"]) or "none" for result in mine]
        out += ["| works | " + " | ".join(works) + " |", "| rows missed | " + " | ".join(missed) + " |", ""]
        errors = [f"{result['corner']}: {result['error']}" for result in mine if result.get("error")]
        out += [f"Error at {error}" for error in errors]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="bench name (repeatable); default every bench")
    parser.add_argument("--corner", action="append", help="crossing or reference corner; default every crossing")
    parser.add_argument("--table", help="print the tables of a saved results file and run nothing")
    arguments = parser.parse_args()

    # Print a saved run
    if arguments.table:
        print(table(json.loads(Path(arguments.table).read_text())))
        return 0

    known = {**CORNERS, **REFERENCE}
    names = arguments.corner or CROSSINGS
    benches = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]
    unknown = [name for name in names if name not in known]
    if unknown or not benches:
        progress(f"unknown corner {unknown} or no bench selected")
        return 2
    for cell in ["dco", "codebuf", "iqdiv", "div2", "dummy", "outbuf", "c2c", "div8", "bbpd", "refbuf", "bias"]:
        if not (NETLISTS / f"{cell}.spice").is_file():
            progress(f"netlist of {cell} is missing, run make netlist")
            return 2

    # Run one thread a bench, two at a time
    jobs = [(bench, name, known[name]) for name in names for bench in benches]
    progress(f"{len(jobs)} runs, {WORKERS} at a time, in {WORK}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    # Record and report
    WORK.mkdir(parents=True, exist_ok=True)
    stamp = "_".join(sorted(set(names)))
    (WORK / f"results_{stamp}.json").write_text(json.dumps(results, indent=1, default=str))
    print(table(results))
    failed = [result for result in results if not result["works"] or not all(row["holds"] for row in result["rows"])]
    progress(f"{len(results) - len(failed)} of {len(results)} runs work and hold their rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
