startup: power-up with the crystal ringing at 200 uA

.include circuits/xo_top.spice
.include benches/board.inc

* VDDH first, and VDD only once the rail has settled, so that the rail is also
* judged with the decoder unpowered.
Vvddh vddh 0 pwl(0 0 1u {vddh})
Vvdd vdd 0 pwl(0 0 4u 0 5u {vdd})
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL BRANCH
Vmot xc m1 0
Rm m1 m2 25
Lm m2 m3 3.17m ic=200u
Cm m3 0 5f

* Trapezoidal integration keeps the crystal's Q, which gear would damp. The run starts from
* uic, so KLU solves no operating point here. At reltol 1e-3 the run stopped at ff_cold with
* 'timestep too small' in the core npn13G2 until the regulator had its soft start. It now runs
* every corner and gives the figures of reltol 1e-4 within 0.15 % of growth and 0.0001 V of
* the rail, for half the CPU (doc/records.rst, VDDH dip and slow ramp).
.option method=trap reltol=1e-3 klu
.control
set num_threads=1
save v(clk_out) v(xdut.vreg) i(vmot) v(vdd)
tran 0.5n 10u 0 0.5n uic

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata startup.data v(xdut.vreg) i(vmot)

meas tran rail_peak_v max v(xdut.vreg)
meas tran rail_before_vdd avg v(xdut.vreg) from=3.5u to=4u
meas tran rail_end avg v(xdut.vreg) from=9.5u to=10u
meas tran motional_6us pp i(vmot) from=5.75u to=6u
meas tran motional_10us pp i(vmot) from=9.75u to=10u
let rail_error_pct = abs(rail_end - 1.2)/1.2*100
let rail_error_novdd_pct = abs(rail_before_vdd - 1.2)/1.2*100
let growth_pct = (motional_10us/motional_6us - 1)*100

* FULL-SWING RISING EDGES IN THE LAST MICROSECOND
let clk = v(clk_out)
let t = time
let supply = v(vdd)
let low = 0.1*supply[length(t) - 1]
let high = 0.9*supply[length(t) - 1]
let k = length(t) - 1
let armed = 0
let toggles = 0
while t[k] ge 9e-6
  if clk[k] gt high
    let armed = 1
  end
  if clk[k] lt low
    if armed
      let toggles = toggles + 1
    end
    let armed = 0
  end
  let k = k - 1
end
print toggles growth_pct rail_error_pct rail_error_novdd_pct
.endc
.end
