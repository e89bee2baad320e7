limiter_duty: duty cycle of the limiter's differential output at 200 uA of motional current

.include circuits/xo_top.spice
.include circuits/xo_ldo.spice
.include circuits/xo_core.spice
.include circuits/xo_buffer.spice
.include build/rtl/xo_trim.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
* The core's own circuit is the limiter's source impedance, and the buffer is its load.
Imotional 0 xc sin(0 200u 40e6)

* Only the zero crossings of outp - outn are measured, and they moved by under 0.001 % of duty
* between reltol 1e-4 and 1e-3 (tt, ff_cold), for a third less CPU.
.option reltol=1e-3 method=gear
.control
set num_threads=1
save v(xdut.outp) v(xdut.outn)
tran 50p 0.875u 0 200p
let out = v(xdut.outp) - v(xdut.outn)

* START ON A LOW OUTPUT
* Each measure is preset to -1 because a failed measure keeps its old value. The limiter's
* coupling settles later than clk_out: read from 0.7 us the duty lies within 0.14 % of the one
* read from 0.8 us, and from 0.6 us within 0.43 % (tt and ff_cold with their 30 mismatch
* samples, doc/records.rst, Shorter benches), so it is read from 0.7 us.
let settled = -1
meas tran settled when out=0 fall=1 td=0.7u
let start = settled + 2n
let cycles = 4
let bad = (settled le 0)

* HIGH TIME
let high_sum = 0
let first_up = -1
let down = -1
let k = 1
while k le cycles
  let up = -1
  let down = -1
  meas tran up when out=0 rise=$&k td=$&start
  meas tran down when out=0 fall=$&k td=$&start
  if k eq 1
    let first_up = up
  end
  let bad = bad + (up le 0) + (down le up)
  let high_sum = high_sum + down - up
  let k = k + 1
end
let last_up = -1
meas tran last_up when out=0 rise=$&k td=$&start
let bad = bad + (last_up le down)

* FIGURES
if bad eq 0
  let duty_pct = 100*high_sum/(last_up - first_up)
  print duty_pct
else
  echo "limiter_duty: a crossing was not found, so no figure is printed"
end
.endc
.end
