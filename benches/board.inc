* PAD, BOND AND CRYSTAL SHUNT
.subckt crystal_pins pin terminal
Cpad pin 0 0.4p
Lbond pin bond 1.5n
Rbond bond terminal 0.2
C0 terminal 0 3p
.ends crystal_pins

* REFERENCE AND TRIM CODE 4
.subckt chip_inputs vdd vref trim0 trim1 trim2
Vreference reference 0 0.6
Rreference reference vref 2k
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 vdd 1k
.ends chip_inputs

* REGULATOR LOADED BY THE CORE AND THE LIMITER
.subckt loaded_regulator vddh vdd vref trim0 trim1 trim2 vreg fb fbin xc
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 xo_trim
Xldo vddh vdd 0 vref vreg fb fbin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo
Xcore xtal vreg 0 xo_core
Xlimiter xtal outp outn vreg 0 xo_limiter
Xpins xtal xc crystal_pins
XCW1 vreg 0 cparasitic c=150f
XCW2 xtal 0 cparasitic c=60f
.ends loaded_regulator
