core_negres: small-signal impedance at 40 MHz of the core alone, seen by the motional branch

.include circuits/xo_ldo.spice
.include circuits/xo_limiter.spice
.include build/rtl/xo_trim.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xload vddh vdd vref trim0 trim1 trim2 vreg fb fb xc loaded_regulator

* Test current in place of the motional branch
Iprobe 0 xc dc 0 ac 1

.control
set num_threads=1
save v(xc) v(vreg)
op
let vreg_v = v(vreg)
print vreg_v
ac lin 1 40e6 40e6
let rd_ohm = real(v(xc))
let xd_ohm = imag(v(xc))
print rd_ohm xd_ohm
.endc
.end
