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
* The first step carries the regulator out of the operating point and the 1 mA step follows
* a 550 uA jump, so both are held 4.2 us, seven regulator time constants. The steps between
* are 50 uA apart where the five corners reach their equilibrium (385 to 410 uA) and are held
* 3 us, as the model's close levels are: against 4.2 us holds with 500 and 600 uA steps, no
* figure moved by more than 0.1 uA, 0.01 ppm or 0.03 ohm at tt and ff_hot (doc/records.rst).
Venv env 0 pwl(
+ 0u 300u  4.2u 300u  4.25u 350u  7.2u 350u
+ 7.25u 400u  10.2u 400u  10.25u 450u  13.2u 450u
+ 13.25u 1000u  17.4u 1000u
+ )
Bmotional 0 drive I = v(env)*sin(2*pi*40e6*time)
Vmot drive xc 0

* The looser tolerance costs little: at tt a fit over the last 40 cycles of the first
* step moved by 0.2 ohm against reltol=1e-4, for 2.5 times less CPU. With a 0.5 ns step ngspice
* stopped at ff_cold with 'timestep too small' in the core npn13G2, so the step is 0.25 ns.
* KLU gave Sparse's figures at tt to the last printed digit, for a quarter less CPU, until the
* regulator's hold and soft start came in. Its operating point then failed at ff_hot, while
* Sparse's converged in gmin stepping, so the deck is back on Sparse.
.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
tran 0.25n 17.4u 0 0.25n
wrdata dipolar.data v(xc) i(vmot) v(env) i(vvddh) i(vvdd)
.endc
.end
