regulator injection: clock edges under a tone in series with one of the amplitude regulator's resistors

.include circuits/xo_top.spice
.include benches/board.inc

* The driver sets these and places the tone sources beside the resistors.
.param motional=400u
.param tone_frequency=100k
.param tone_vreg=0
.param tone_xrf=0
.param tone_xrdet=0
.param tone_xrref=0
.param tone_xrbias=0
.param tone_xrdn=0

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
Imotional 0 xc dc 0 sin(0 {motional} 40e6)

* reltol 1e-4 because at 1e-3 clk_out's edges carry the solver's own timing error, which the
* fit takes for signal (doc/records.rst, Shorter benches).
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* START OPERATING POINT
op
let gsink = v(xdut.xcore.gsink)
let sink_current = @n.xdut.xcore.xmsink.nsg13_lv_nmos[ids]
let gref = v(xdut.xcore.gref)
let gbias = v(xdut.xcore.gbias)
let gdet = v(xdut.xcore.gdet)
let vreg = v(xdut.vreg)
write operating_point.raw gsink sink_current gref gbias gdet vreg
destroy all

* OWN DENSITY AT THE OFFSET
* A one-point run makes no integrated plot, so its spectrum is the current plot.
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_vreg lin 1 100k 100k 1
write noise_vreg.raw
destroy all
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_xrf lin 1 100k 100k 1
write noise_xrf.raw
destroy all
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_xrdet lin 1 100k 100k 1
write noise_xrdet.raw
destroy all
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_xrref lin 1 100k 100k 1
write noise_xrref.raw
destroy all
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_xrbias lin 1 100k 100k 1
write noise_xrbias.raw
destroy all
noise v(xdut.xcore.gsink) v.xdut.xcore.vtone_xrdn lin 1 100k 100k 1
write noise_xrdn.raw
destroy all

* CORE RAIL
noise v(xdut.vreg) v.xdut.xcore.vtone_vreg lin 1 100k 100k 1
write noise_rail.raw
destroy all

* EDGES AND SINK BIAS
* The noise runs come first because save limits every analysis after it.
save v(clk_out) v(vdd) v(xdut.xcore.gsink) v(xdut.vreg) @n.xdut.xcore.xmsink.nsg13_lv_nmos[ids] v(xdut.xcore.gref) v(xdut.xcore.gbias) v(xdut.xcore.gdet)
tran 0.25n 14.2u 0 0.25n
wrdata edges.data v(clk_out) v(vdd) v(xdut.xcore.gsink) v(xdut.vreg) @n.xdut.xcore.xmsink.nsg13_lv_nmos[ids] v(xdut.xcore.gref) v(xdut.xcore.gbias) v(xdut.xcore.gdet)
.endc
.end
