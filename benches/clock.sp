clock: edges and duty cycle of the clock output at 200 uA of motional current

.include circuits/xo_top.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
Imotional 0 xc sin(0 200u 40e6)

* With the motional branch replaced by a source there is no high-Q element, so gear is safe here.
.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(clk_out) v(vdd)
tran 50p 0.775u 0 200p

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata clock.data v(clk_out)

* THRESHOLDS
let supply = v(vdd)[length(time) - 1]
let low = 0.1*supply
let high = 0.9*supply
let mid = 0.5*supply

* START ON A LOW OUTPUT
* The regulator is still moving the core rail at 0.6 us, but the duty over four cycles read
* from there lies within 0.18 % of the one read from 0.8 us, and the edges within 1.1 ps, at
* tt, ss_hot and ff_cold and in their 30 mismatch samples (doc/records.rst, Shorter benches).
let settled = -1
meas tran settled when v(clk_out)=$&mid fall=1 td=0.6u
let start = settled + 2n
let cycles = 4
let bad = (settled le 0)

* EDGES AND HIGH TIME
* Each measure is preset to -1 because a failed measure keeps its old value.
let rise_worst = 0
let fall_worst = 0
let high_sum = 0
let first_up = -1
let down = -1
let k = 1
while k le cycles
  let rise_edge = -1
  let fall_edge = -1
  let up = -1
  let down = -1
  meas tran rise_edge trig v(clk_out) val=$&low rise=$&k td=$&start targ v(clk_out) val=$&high rise=$&k td=$&start
  meas tran fall_edge trig v(clk_out) val=$&high fall=$&k td=$&start targ v(clk_out) val=$&low fall=$&k td=$&start
  meas tran up when v(clk_out)=$&mid rise=$&k td=$&start
  meas tran down when v(clk_out)=$&mid fall=$&k td=$&start
  if k eq 1
    let first_up = up
  end
  let bad = bad + (rise_edge le 0) + (fall_edge le 0) + (up le 0) + (down le up)
  let rise_worst = max(rise_worst, rise_edge)
  let fall_worst = max(fall_worst, fall_edge)
  let high_sum = high_sum + down - up
  let k = k + 1
end
let last_up = -1
meas tran last_up when v(clk_out)=$&mid rise=$&k td=$&start
let bad = bad + (last_up le down)

* FIGURES
if bad eq 0
  let rise_ps = rise_worst*1e12
  let fall_ps = fall_worst*1e12
  let duty_pct = 100*high_sum/(last_up - first_up)
  print rise_ps
  print fall_ps
  print duty_pct
else
  echo "clock: an edge was not found, so no figures are printed"
end
.endc
.end
