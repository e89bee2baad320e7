dip_sweep: core rail through a VDDH dip at 10 us, after the power-up of power_order

.include circuits/xo_top.spice
.include benches/board.inc

* SUPPLIES AND DIP
* dip_v, dip_length and dip_edge come from the sweep alone, because a default here would
* override the value that the run is given.
Vvdd vdd 0 pwl(0 0 1u {vdd})
Vvddh vddh 0 pwl(0 0 2u 0 3u {vddh} 10u {vddh} {10u + dip_edge} {dip_v}
+ {10u + dip_edge + dip_length} {dip_v} {10u + 2*dip_edge + dip_length} {vddh})
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL BRANCH
* The power-up of power_order, VDD first and VDDH from 2 us, with the crystal ringing at
* 200 uA. Started at 400 uA with both supplies from 0 to 1 us, the run stopped at ff_cold with
* 'timestep too small' in the core npn13G2 before the dip.
Vmot xc m1 0
Rm m1 m2 25
Lm m2 m3 3.17m ic=200u
Cm m3 0 5f

* TIMES OF THE DIP
.csparam run_end={10u + 2*dip_edge + dip_length + 5.5u}

* The options and the 0.25 ns step of power_order. With a 0.5 ns step, runs at ff_cold stopped
* with 'timestep too small' in the core npn13G2, and one of them reported NaN at its thermal node.
.option method=trap reltol=1e-3 klu
.control
set num_threads=1
save v(xdut.vreg) v(vddh)
tran 0.25n $&run_end 0 0.25n uic

* WAVEFORMS FOR THE DIP MEASUREMENT
set wr_singlescale
set wr_vecnames
wrdata dip.data v(vddh) v(xdut.vreg)
.endc
.end
