* One npn13G2 at 125 C, which prints the temperature-limiter NaN message

* Run from the repository root with the kit's .spiceinit beside you:
*   ngspice -b benches/decks/hbt_selfheat_nan.sp
* Adding selft=0 to the instance line removes the message. The operating point is the same
* either way within reltol once the thermal rise (x1.t, in kelvin) is accounted for.

.lib cornerHBT.lib hbt_typ
.temp 125
.options method=trap

* Bias in the forward-active region, about 3 mA at Vce 1 V
vcc c 0 1.0
vbb bb 0 0.9
rb bb b 1k
x1 c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
print v(b) v(x1.t) i(vcc)
.endc
.end
