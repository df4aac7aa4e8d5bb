"""Deck pieces of the oscillator with its real loads"""

import os
import re
from pathlib import Path

from .spicerun import BenchError

PIN_LOAD = "cap_cmim w=14.1u l=14.1u m=1"
# About div8's 11 fF clock input
DIV8_INPUT = "cap_cmim w=2.65u l=2.65u m=1"

BIAS_FIXTURE = """* tail bias fixture: twenty diode-connected unit tails fed at 2 mA, so the base current of
* the unit tails on vbn costs a few percent even at hbt_wcs and 125 C
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=20
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=20
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=20
xcbias vbn 0 cap_cmim w=20u l=20u m=2

* dco tail bias from the bias cell
xbias 0 vbn_cell vbd vcc vdd 0 bias"""


def stdcell_include(netlist):
    """The kit's cell library, unless the netlist already carries the buffers."""
    if re.search(r"(?im)^\.subckt\s+sg13g2_buf_2\b", Path(netlist).read_text()):
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not library.is_file():
        raise BenchError(f"standard cells not found at {library}")
    return f'.include "{library}"'


def pin_loads():
    return "\n".join(f"xload_{pin} {pin} 0 {PIN_LOAD}" for pin in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))


def oscillator_and_loads(codes, vcc="vcc", vdd="vdd"):
    """The dco on its coil, fed from vcc and vdd, with iqdiv and every load that iqdiv drives in the loop."""
    return f"""* oscillator and coil
xdco outp outn {codes} vbd {vcc} {vdd} 0 dco
xcoil outp outn {vcc} coil

* quadrature divider and its loads
xdivider outp outn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc 0 quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf

* both converters loaded by div8's clock input alone: the tank's frequency does not see div8's edges,
* which cost about a third of every run
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 {DIV8_INPUT}
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 {DIV8_INPUT}
{pin_loads()}"""
