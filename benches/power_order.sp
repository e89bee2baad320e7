power_order: power-up with VDD first and VDDH later, the crystal ringing at 200 uA, then a VDDH dip

.include circuits/xo_top.spice
.include benches/board.inc

* VDD first, so the decoder selects its tap before the regulator has a supply. At 10 us VDDH
* dips to 0.5 V for 0.8 us with 0.2 us edges, the depth of the highest rail in make dip_sweep.
Vvdd vdd 0 pwl(0 0 1u {vdd})
Vvddh vddh 0 pwl(0 0 2u 0 3u {vddh} 10u {vddh} 10.2u 0.5 11u 0.5 11.2u {vddh})
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL BRANCH
Vmot xc m1 0
Rm m1 m2 25
Lm m2 m3 3.17m ic=200u
Cm m3 0 5f

* Trapezoidal integration keeps the crystal's Q, which gear would damp. With Sparse at reltol
* 1e-4 this run stopped at ff_cold with 'timestep too small' in the core npn13G2 at 8 us,
* while KLU at reltol 1e-3 (that of the free-ringing check) ran every corner. The run starts
* from uic, so KLU's weaker operating point does not arise. The 0.5 ns step stopped at ff_cold
* in the npn13G2 while the buffer of 8af310a ran free with VDDH still absent. With the buffer
* that holds clk_out at rest it runs every corner, within 0.02 us and 0.0012 V of the 0.25 ns
* step (doc/records.rst, VDDH dip and slow ramp).
.option method=trap reltol=1e-3 klu
.control
set num_threads=1
save v(xdut.vreg) i(vmot) v(vddh) v(clk_out)
tran 0.5n 16.7u 0 0.5n uic

* WAVEFORMS FOR THE DIP MEASUREMENT
set wr_singlescale
set wr_vecnames
wrdata dip.data v(vddh) v(xdut.vreg)

* RAIL AND ENVELOPE
* A dead core still leaves about 190 uA ringing at 10 us, so the envelope growth is
* the figure that shows the core running, not the edges.
let rail_peak_v = -1
let rail_end = -1
let motional_6us = -1
let motional_10us = -1
let quiet_clock_pp = -1
meas tran rail_peak_v max v(xdut.vreg) from=0 to=10u
meas tran rail_end avg v(xdut.vreg) from=9.5u to=10u
meas tran motional_6us pp i(vmot) from=5.75u to=6u
meas tran motional_10us pp i(vmot) from=9.75u to=10u
* CLOCK OUTPUT WITH VDD ON AND VDDH STILL ABSENT
* The limiter has no supply here, so the buffer's input is at rest and clk_out must stay still.
meas tran quiet_clock_pp pp v(clk_out) from=1.5u to=2u
if (rail_end gt 0) and (motional_6us gt 0) and (motional_10us gt 0) and (quiet_clock_pp ge 0)
  let rail_error_pct = abs(rail_end - 1.2)/1.2*100
  let growth_pct = (motional_10us/motional_6us - 1)*100
  print rail_peak_v rail_error_pct growth_pct quiet_clock_pp
else
  echo "power_order: a measure failed, so no figures are printed"
end
.endc
.end
