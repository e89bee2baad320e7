slow_ramp: core rail while VDDH rises over 100 us, with VDD absent or first

.include circuits/xo_top.spice
.include benches/board.inc

* SUPPLIES
* vdd_first comes from the run alone, because a default here would override the value that
* the run is given. With vdd_first=0 VDD stays at 0 V for the whole run.
Vvdd vdd 0 pwl(0 0 1u {vdd*vdd_first})
Vvddh vddh 0 pwl(0 0 2u 0 102u {vddh})
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL BRANCH
* No initial current, so the crystal stays still and the step can be 5 ns.
Rm xc m2 25
Lm m2 m3 3.17m
Cm m3 0 5f

* With VDD first and the buffer of 8af310a, whose cross-coupling sat on the self-biased
* inverters' outputs, the buffer ran free at about 26 MHz while VDDH was absent, and the run stopped with
* 'timestep too small' in the core npn13G2 at both corners. With the cross-coupling one stage
* later the buffer holds clk_out at rest, and the run goes to the end. The shunt, 10 pA at 1 V,
* was one of the options tried then; it moved the peak with VDD absent by under 1 mV, and stays.
.option method=trap klu rshunt=1e11
.control
set num_threads=1
save v(xdut.vreg) v(vddh)
tran 5n 107u 0 5n uic

set wr_singlescale
set wr_vecnames
wrdata slow_ramp.data v(vddh) v(xdut.vreg)

* PEAK AND END OF THE RAIL
* Each measure is preset to -1 because a failed measure keeps its old value.
let last = length(time) - 1
let finished = time[last] ge 106.99u
let rail_peak_v = -1
let rail_end_v = -1
if finished
  meas tran rail_peak_v max v(xdut.vreg)
  meas tran rail_end_v avg v(xdut.vreg) from=105u to=107u
end
if finished and (rail_peak_v gt 0) and (rail_end_v gt 0)
  print rail_peak_v rail_end_v
else
  echo "slow_ramp: the run stopped early or a measure failed, so no figures are printed"
end
.endc
.end
