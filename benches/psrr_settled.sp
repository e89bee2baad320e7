psrr_settled: rejection from VDDH to the core rail at 1 MHz with the core at its equilibrium

.include benches/board.inc

* A 10 mV tone on VDDH from 22 us, once the drive holds the equilibrium.
Bvddh vddh 0 V = {vddh} + 10m*(time > 22u)*sin(2*pi*1e6*(time - 22u))
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR AND LOADS
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fb xc loaded_regulator
Xdrive xc equilibrium_drive

.control
set num_threads=1
save v(vreg) v(xdrive.held) v(xdrive.rd5)
tran 2n 29u 0 2n

* EQUILIBRIUM
let last = length(time) - 1
let im_settled_ua = v(xdrive.held)[last]*1k
let rd_settled_ohm = v(xdrive.rd5)[last]
print im_settled_ua rd_settled_ohm

* TONE ON THE RAIL
* The rail's mean and slope over the five periods are removed before the fit.
linearize v(vreg)
let window = time ge 24u
let centred = (time - mean(time*window)/mean(window))*window
let rail = v(vreg) - mean(v(vreg)*window)/mean(window)
let rail = rail - centred*mean(rail*centred)/mean(centred*centred)
let rail_cos = mean(rail*cos(2*pi*1e6*(time - 22u))*window)/mean(window)
let rail_sin = mean(rail*sin(2*pi*1e6*(time - 22u))*window)/mean(window)
let ripple_mv = 2*sqrt(rail_cos^2 + rail_sin^2)*1k
let rejection_settled_db = db(10/ripple_mv)
print ripple_mv rejection_settled_db
.endc
.end
