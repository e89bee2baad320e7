model_check: whole circuit at the model's amplitude, with noise and three limiter tones

.include circuits/xo_top.spice
.include benches/board.inc

* The driver sets these and places the tone sources beside the limiter's bias resistors.
.param motional=400u
.param tone=0
.param tone_first=100k
.param tone_second_p=200k
.param tone_second_n=300k

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
* Held from the operating point, which takes the regulator 4.2 us to leave. The noise runs
* use the probe, which carries no current in the transient.
Bmotional 0 drive I = {motional}*sin(2*pi*40e6*time)
Vmot drive xc 0
Iprobe 0 xc dc 0 ac 1

* reltol 1e-4: the tone conversions are read from clk_out's edges, which at 1e-3 carry the
* solver's own timing error. There the first pair's conversion read 0.84 rad/V on Sparse and
* 1.39 on KLU at tt, against 0.71 on either at 1e-4 (doc/records.rst, Shorter benches).
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* NOISE NEAR THE CARRIER, REFERRED TO THE BASE
ac lin 1 40e6 40e6
let base_to_output = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(xtal))
write gain.raw base_to_output
destroy all
noise v(xdut.outp, xdut.outn) iprobe lin 1 40e6 40e6 1
write noise_carrier.raw
destroy all

* LIMITER NOISE AT THE OFFSET, REFERRED TO EACH PAIR'S INPUT
ac dec 5 100 10Meg
let first_gain = mag(v(xdut.xlimiter.stage1p) - v(xdut.xlimiter.stage1n)) / mag(v(xdut.xlimiter.gate1) - v(xdut.xlimiter.bias1))
let second_gain = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(xdut.xlimiter.gate2p) - v(xdut.xlimiter.gate2n))
write gain_offset.raw first_gain second_gain
destroy all
noise v(xdut.xlimiter.stage1p, xdut.xlimiter.stage1n) iprobe dec 5 100 10Meg
setplot previous
write noise_first_pair.raw onoise_spectrum
destroy all
noise v(xdut.outp, xdut.outn) iprobe dec 5 100 10Meg
setplot previous
write noise_second_pair.raw onoise_spectrum
destroy all

* IMPEDANCE AND EDGES AT THE AMPLITUDE
* The noise runs come first because save limits every analysis after it.
* Sparse: at reltol 1e-4 KLU's operating point failed at ff_hot, as it did at tt in the
* core's own run.
save v(xc) i(vmot) v(clk_out) v(xtal) v(vdd)
tran 0.25n 14.2u 0 0.25n
wrdata model_check.data v(xc) i(vmot) v(clk_out) v(xtal) v(vdd)
.endc
.end
