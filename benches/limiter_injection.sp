limiter injection: clock edges under a tone in series with one limiter bias resistor

.include circuits/xo_top.spice
.include benches/board.inc

* The driver sets these and places the tone source beside the resistor under test.
.param motional=400u
.param tone=0
.param tone_frequency=100k

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
Imotional 0 xc dc 0 ac 1 sin(0 {motional} 40e6)

* No high-Q element is present, so gear is safe. A reltol of 1e-3 halves the CPU time, and the
* error it leaves is common to the runs with and without the tone.
.option reltol=1e-3 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* GAIN AND NOISE NEAR THE CARRIER
ac lin 1 40e6 40e6
let base_to_output = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(xtal))
write gain.raw base_to_output
noise v(xdut.outp, xdut.outn) imotional lin 1 40e6 40e6 1
write noise_carrier.raw
destroy all

* BIAS RESISTOR NOISE AT THE OFFSET
noise v(xdut.xlimiter.gate1, xdut.xlimiter.bias1) imotional lin 1 100k 100k 1
write noise_first.raw
destroy all
noise v(xdut.xlimiter.gate2p, xdut.xlimiter.gate2n) imotional lin 1 100k 100k 1
write noise_second.raw
destroy all

* PAIR NOISE AT THE OFFSET
ac lin 1 100k 100k
let first_gain = mag(v(xdut.xlimiter.stage1p) - v(xdut.xlimiter.stage1n)) / mag(v(xdut.xlimiter.gate1) - v(xdut.xlimiter.bias1))
let second_gain = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(xdut.xlimiter.gate2p) - v(xdut.xlimiter.gate2n))
write gain_offset.raw first_gain second_gain
destroy all
noise v(xdut.xlimiter.stage1p, xdut.xlimiter.stage1n) imotional lin 1 100k 100k 1
write noise_first_pair.raw
destroy all
noise v(xdut.outp, xdut.outn) imotional lin 1 100k 100k 1
write noise_second_pair.raw
destroy all

* EDGES
* The noise runs come first because save limits every analysis after it.
save v(clk_out) v(xtal) v(vdd)
tran 50p 10.5u 0 200p
wrdata edges.data v(clk_out) v(xtal) v(vdd)
.endc
.end
