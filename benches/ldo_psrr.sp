ldo_psrr: rejection from VDDH to the core rail, loaded by the core and the limiter

.include benches/board.inc

Vvddh vddh 0 dc {vddh} ac 1
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR AND LOADS
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fb xc loaded_regulator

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
