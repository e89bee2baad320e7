limiter folding: clock edges under tones at the carrier's harmonics, in series with the limiter's input capacitor

.include circuits/xo_top.spice
.include benches/board.inc

* The driver sets these and places the sources between the base and XCIN: vfold0 for .ac and
* .noise, and vfold1 to vfold10 for the tones at k x 40 MHz + d_k.
.param motional=400u
.param tone1=0
.param tone2=0
.param tone3=0
.param tone4=0
.param tone5=0
.param tone6=0
.param tone7=0
.param tone8=0
.param tone9=0
.param tone10=0
.param frequency1=40.1e6
.param frequency2=80.1e6
.param frequency3=120.1e6
.param frequency4=160.1e6
.param frequency5=200.1e6
.param frequency6=240.1e6
.param frequency7=280.1e6
.param frequency8=320.1e6
.param frequency9=360.1e6
.param frequency10=400.1e6
.param phase1=0
.param phase2=0
.param phase3=0
.param phase4=0
.param phase5=0
.param phase6=0
.param phase7=0
.param phase8=0
.param phase9=0
.param phase10=0

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
* No AC value here, so vfold0 is the only source of the .ac run.
Imotional 0 xc dc 0 sin(0 {motional} 40e6)

* reltol 1e-4 and trapezoidal steps of at most 0.25 ns: at 1e-3 the edges carry the solver's
* own timing error, and the 400 MHz tone needs ten steps a period.
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* GAIN AND NOISE AT THE HARMONICS
ac lin 20 40e6 800e6
let inject_to_output = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(xdut.xlimiter.fold0) - v(xtal))
let inject_to_base = mag(v(xtal)) / mag(v(xdut.xlimiter.fold0) - v(xtal))
write folding_gain.raw inject_to_output inject_to_base
destroy all
noise v(xdut.outp, xdut.outn) v.xdut.xlimiter.vfold0 lin 20 40e6 800e6 1
setplot previous
write folding_noise.raw
destroy all

* EDGES
* The noise runs come first because save limits every analysis after it.
save v(clk_out) v(xtal) v(vdd)
tran 0.25n 14.2u 0 0.25n
wrdata folding.data v(clk_out) v(xtal) v(vdd)
.endc
.end
