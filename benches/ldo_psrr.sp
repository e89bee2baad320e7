ldo_psrr: rejection from VDDH to the core rail, loaded by the core and the limiter

.include benches/board.inc

Vvddh vddh 0 dc {vddh} ac 1
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 xo_trim
Xldo vddh vdd 0 vref vreg fb fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo

* LOADS
Xcore xtal vreg 0 xo_core
Xlimiter xtal outp outn vreg 0 xo_limiter
Xpins xtal xc crystal_pins
XCW1 vreg 0 cparasitic c=150f
XCW2 xtal 0 cparasitic c=60f

.control
set num_threads=1
save v(vreg)
op
ac dec 20 1k 100Meg
let rejection_db = -db(v(vreg))
meas ac rejection_1mhz_db find rejection_db at=1Meg
meas ac rejection_100khz_db find rejection_db at=100k
meas ac rejection_worst_db min rejection_db
.endc
.end
