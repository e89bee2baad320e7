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

* MOTIONAL CURRENT HELD AT THE EQUILIBRIUM
* From zero at the operating point, the source finds the corner's own equilibrium and holds it
* from 18.6 us on, as the crystal would. Three coarse levels (mA) bracket the level where Rd
* reaches the aim, and two false-position steps close in on it. Where Rd bends over, those
* steps overshoot towards the equilibrium by up to 2 ohm (1.5 ohm at ff_hot), so the aim lies
* 5 ohm below -Rm and the hold sits 2 to 4 % under the equilibrium. Every change of level
* falls on a zero of the 40 MHz carrier, so the current stays continuous. Rd of the hold is
* read over 20.3 to 22 us.
.subckt equilibrium_drive xc aim=-30 level1=0.35 level2=0.475 level3=0.6
Vcoarse coarse 0 pwl(0 0 0.5u {level1} 6u {level1} 6.00001u {level2} 10.2u {level2} 10.20001u {level3})
Bamplitude amplitude 0 V = time < 14.4u ? v(coarse) : (time < 18.6u ? v(narrow) : v(held))
Bmotional 0 drive I = 1m*v(amplitude)*sin(2*pi*40e6*time)
Vmot drive xc 0

* RD OF EACH LEVEL
* Each integrator takes the in-phase part of v(xc) over the last 68 periods of its level and
* holds it, scaled so that its voltage reads Rd in ohms. The 1 Tohm leaks only give the
* operating point a path, and lose under 0.01 ppm of the held value over the run.
Bbuffer xcopy 0 V = v(xc)
Rmean xcopy xmean 100k
Cmean xmean 0 10p
Bproduct product 0 V = 2*(v(xc) - v(xmean))*sin(2*pi*40e6*time)/(1m*max(v(amplitude), 1e-3))
Bsum1 0 rd1 I = 1u*v(product)*(time > 4.3u)*(time <= 6u)
Crd1 rd1 0 1.7p
Rrd1 rd1 0 1T
Bsum2 0 rd2 I = 1u*v(product)*(time > 8.5u)*(time <= 10.2u)
Crd2 rd2 0 1.7p
Rrd2 rd2 0 1T
Bsum3 0 rd3 I = 1u*v(product)*(time > 12.7u)*(time <= 14.4u)
Crd3 rd3 0 1.7p
Rrd3 rd3 0 1T
Bsum4 0 rd4 I = 1u*v(product)*(time > 16.9u)*(time <= 18.6u)
Crd4 rd4 0 1.7p
Rrd4 rd4 0 1T
Bsum5 0 rd5 I = 1u*v(product)*(time > 20.3u)*(time <= 22u)
Crd5 rd5 0 1.7p
Rrd5 rd5 0 1T

* BRACKET AND FALSE POSITION
Bside side 0 V = v(rd2) >= {aim} ? 1 : 0
Blow low 0 V = v(side) > 0.5 ? {level1} : {level2}
Bhigh high 0 V = v(side) > 0.5 ? {level2} : {level3}
Brdlow rdlow 0 V = v(side) > 0.5 ? v(rd1) : v(rd2)
Brdhigh rdhigh 0 V = v(side) > 0.5 ? v(rd2) : v(rd3)
Bnarrow narrow 0 V = max({level1}, min({level3},
+ v(low) + ({aim} - v(rdlow))*(v(high) - v(low))/max(v(rdhigh) - v(rdlow), 1m)))
Bnext held 0 V = v(rd4) >= {aim} ?
+ max({level1}, v(low) + ({aim} - v(rdlow))*(v(narrow) - v(low))/max(v(rd4) - v(rdlow), 1m)) :
+ min({level3}, v(narrow) + ({aim} - v(rd4))*(v(high) - v(narrow))/max(v(rdhigh) - v(rd4), 1m))
.ends equilibrium_drive
