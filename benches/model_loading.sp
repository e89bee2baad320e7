model_loading: two-port of the pins, pad and limiter between the motional terminal and the base

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 xo_trim
Xldo vddh vdd 0 vref vreg fb fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo
Xlimiter xtal outp outn vreg 0 xo_limiter
Xbuffer outp outn clk_out vdd 0 xo_buffer
Cload clk_out 0 0.5p
XCW1 vreg 0 cparasitic c=150f
XCW2 xtal 0 cparasitic c=60f
XCW3 outp 0 cparasitic c=30f
XCW4 outn 0 cparasitic c=30f
XCW5 clk_out 0 cparasitic c=50f
Xpins xtal xc crystal_pins

* The core's base resistor biases xtal in the product. Here the node has no other DC path,
* so an inductor far above the 40 MHz impedances holds it at ground.
Lhold xtal 0 1

* One port driven at a time
Iterminal 0 xc dc 0 ac 1
Ibase 0 xtal dc 0 ac 0

.control
set num_threads=1
save v(xc) v(xtal)
ac lin 1 40e6 40e6
let z11_re = real(v(xc))
let z11_im = imag(v(xc))
let z21_re = real(v(xtal))
let z21_im = imag(v(xtal))
print z11_re z11_im z21_re z21_im
alter @iterminal[acmag]=0
alter @ibase[acmag]=1
ac lin 1 40e6 40e6
let z12_re = real(v(xc))
let z12_im = imag(v(xc))
let z22_re = real(v(xtal))
let z22_im = imag(v(xtal))
print z12_re z12_im z22_re z22_im
.endc
.end
