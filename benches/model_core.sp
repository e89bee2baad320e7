model_core: the core alone on its regulator, impedance against the current into the base

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 xo_trim
Xldo vddh vdd 0 vref vreg fb fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo
Xcore xtal vreg 0 xo_core
XCW1 vreg 0 cparasitic c=150f

* BASE CURRENT
* The first two levels are held 4.2 us, seven regulator time constants, because they leave
* the operating point and the idle detector. The close levels where the five corners cross
* -Rm, once the pins and the limiter are added, move the sink less and are held 3 us.
Venv env 0 pwl(
+ 0u 20u  4.2u 20u  4.25u 150u  8.4u 150u
+ 8.45u 250u  11.4u 250u  11.45u 300u  14.4u 300u
+ 14.45u 320u  17.4u 320u  17.45u 335u  20.4u 335u
+ 20.45u 350u  23.4u 350u  23.45u 370u  26.4u 370u
+ 26.45u 450u  29.4u 450u
+ )
Bbase 0 drive I = v(env)*sin(2*pi*40e6*time)
Vbase drive xtal 0

.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtal) i(vbase) v(env) v(xcore.gsink)
tran 0.25n 29.4u 0 0.25n
wrdata model_core.data v(xtal) i(vbase) v(env) v(xcore.gsink)
.endc
.end
