* Detector for the blocks bench: refbuf and bbpd, fb from kit buffers with one lead on the reference a cycle

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_detector.sp
* The blocks bench replaces the corner block with its run's header and netlists, replaces the
* fb and fbb sources with its own leads, one a reference cycle, and writes the run of the
* .control block. The reference rises at delay + k * period. The first cycle sits far from
* the flip point, because the buffers and the latch start from the operating point and
* decide that cycle differently.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcc=2.5
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.include sg13g2_stdcell.spice
* end corner

.param period=8n delay=4n
.options method=trap klu

* Supplies
vvdd vdd 0 {vdd}

* Reference from a 100 ps source through its rppd source resistance
vref refsource 0 pulse(0 {vdd} {delay} 100p 100p {period/2-100p} {period})
xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1
xrefbuf ref_in ref_clk vdd 0 refbuf

* begin feedback
* fb 300 ps ahead of the reference, then 40 ps behind it
vfb fbsource 0 pwl(0 0 3.67n 0 3.73n {vdd} 7.67n {vdd} 7.73n 0 12.01n 0 12.07n {vdd} 16.01n {vdd} 16.07n 0)
vfbb fbbsource 0 pwl(0 {vdd} 3.67n {vdd} 3.73n 0 7.67n 0 7.73n {vdd} 12.01n {vdd} 12.07n 0 16.01n 0 16.07n {vdd})
* end feedback
xfbdrive fb fbsource vdd 0 sg13g2_buf_1
xfbbdrive fbb fbbsource vdd 0 sg13g2_buf_1

* Detector and the logic's input
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd
xlogic early 0 cparasitic C=5f

* begin control
.control
set num_threads=1
set filetype=binary
tran 1p 20n 0 2p
write blocks_detector.raw v(ref_in) v(ref_clk) v(fb) v(xbbpd.xd) v(xbbpd.xdb) v(early)
rusage tranpoints
.endc
* end control
.end
