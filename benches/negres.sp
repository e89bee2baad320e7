negres: small-signal impedance at 40 MHz seen by the motional branch

.include circuits/xo_top.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* Test current in place of the motional branch
Iprobe 0 xc dc 0 ac 1

.control
set num_threads=1
save v(xc) v(xdut.vreg)
op
let vreg_v = v(xdut.vreg)
print vreg_v
ac lin 1 40e6 40e6
let rd_ohm = real(v(xc))
let xd_ohm = imag(v(xc))
print rd_ohm xd_ohm
.endc
.end
