envelope_long: crystal start-up from 50 uA to the settled amplitude

.include circuits/xo_top.spice
.include benches/board.inc

* Supplies are on from the start, as the model's envelope assumes.
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL BRANCH
Vmot xc m1 0
Rm m1 m2 25
Lm m2 m3 3.17m ic=50u
Cm m3 0 5f

* Trapezoidal integration keeps the crystal's Q, which gear would damp.
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmot)
tran 0.5n 140u 0 0.5n uic
wrdata envelope_long.data i(vmot)
.endc
.end
