core_step: impedance of the core alone at a 1 mA motional current

.include circuits/xo_ldo.spice
.include circuits/xo_limiter.spice
.include build/rtl/xo_trim.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xload vddh vdd vref trim0 trim1 trim2 vreg fb fb xc loaded_regulator

* MOTIONAL CURRENT
* The amplitude regulator settles to within 0.1 ohm of Rd by 3.4 us at tt, and the fit takes the
* last 2 us.
Venv env 0 pwl(0u 0 0.2u 0 0.25u 1m 5u 1m)
Bmotional 0 drive I = v(env)*sin(2*pi*40e6*time)
Vmot drive xc 0

.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
tran 0.25n 5u 0 0.25n
wrdata dipolar.data v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
.endc
.end
