dipolar: circuit impedance against motional current at 40 MHz

.include circuits/xo_top.spice
.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xdut vddh vdd 0 vref trim0 trim1 trim2 xtal clk_out xo_top
Cload clk_out 0 0.5p
Xpins xtal xc crystal_pins

* MOTIONAL CURRENT
* Each amplitude is held 4.2 us, seven regulator time constants. The steps are 50 uA
* apart where the five corners reach their equilibrium and coarse elsewhere. The first
* step also carries the regulator out of the operating point, and no row reads it.
Venv env 0 pwl(
+ 0u 300u  4.2u 300u  4.25u 350u  8.4u 350u
+ 8.45u 400u  12.6u 400u  12.65u 450u  16.8u 450u
+ 16.85u 500u  21.0u 500u  21.05u 600u  25.2u 600u
+ 25.25u 1000u  29.4u 1000u
+ )
Bmotional 0 drive I = v(env)*sin(2*pi*40e6*time)
Vmot drive xc 0

* The looser tolerance costs little: at tt a fit over the last 40 cycles of the first
* step moved by 0.2 ohm against reltol=1e-4, for 2.5 times less CPU. With a 0.5 ns step ngspice
* stopped at ff_cold with 'timestep too small' in the core npn13G2, so the step is 0.25 ns.
.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
tran 0.25n 29.4u 0 0.25n
wrdata dipolar.data v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
.endc
.end
