supply injection: clock edges under tones on VDD, on the reference and in the buffer's feedback

.include circuits/xo_top.spice
.include benches/board.inc

* The driver sets these, and its netlist carries one tone source beside each buffer feedback resistor.
.param motional=400u
.param vdd_slow=0
.param vdd_slow_frequency=100k
.param vdd_fast=0
.param vdd_fast_frequency=1meg
.param reference=0
.param reference_frequency=100k
.param tone_xrfp=0
.param frequency_xrfp=200k
.param tone_xrfn=0
.param frequency_xrfn=300k

* SUPPLIES AND REFERENCE
* A source in series with the board's reference branch acts as a tone on its 0.6 V source,
* because both sit in the one branch behind the 2 kohm.
Vvddh vddh 0 {vddh}
Vvdd vdd_slow 0 dc {vdd} sin({vdd} {vdd_slow} {vdd_slow_frequency})
Vripple vdd vdd_slow dc 0 sin(0 {vdd_fast} {vdd_fast_frequency})
Xinputs vdd vref_board trim0 trim1 trim2 chip_inputs
Vreference vref vref_board dc 0 sin(0 {reference} {reference_frequency})
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
Imotional 0 xc dc 0 ac 1 sin(0 {motional} 40e6)

* The motional branch is a current source, so no high-Q element is present and gear is safe.
* At reltol 1e-3 the edges carry several ps of solver error, so the deck runs at 1e-4.
.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* FEEDBACK RESISTOR NOISE AT THE OFFSET
* Each run refers the output noise to the tone source beside the resistor, so the ratio of
* the resistor's own term to the gain gives its density as a series source.
noise v(xdut.xbuffer.sensep) v.xdut.xbuffer.vtone_xrfp lin 1 100k 100k 1
write noise_xrfp.raw
destroy all
noise v(xdut.xbuffer.sensen) v.xdut.xbuffer.vtone_xrfn lin 1 100k 100k 1
write noise_xrfn.raw
destroy all

* EDGES
save v(clk_out) v(vdd) v(vref)
tran 50p 10.5u 0 200p
wrdata edges.data v(clk_out) v(vdd) v(vref)
.endc
.end
