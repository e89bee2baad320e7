.subckt xo_top vddh vdd vss vref trim0 trim1 trim2 xtal clk_out

* TRIM DECODER
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss xo_trim

* REGULATOR
Xldo vddh vdd vss vref vreg fb fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo

* OSCILLATOR CORE
Xcore xtal vreg vss xo_core

* CLOCK PATH
Xlimiter xtal outp outn vreg vss xo_limiter
Xbuffer outp outn clk_out vdd vss xo_buffer

* ESTIMATED WIRE LOADS
XCW1 vreg vss cparasitic c=150f
XCW2 xtal vss cparasitic c=60f
XCW3 outp vss cparasitic c=30f
XCW4 outn vss cparasitic c=30f
XCW5 clk_out vss cparasitic c=50f
.ends xo_top
