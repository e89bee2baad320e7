.subckt xo_core xtal vreg vss

* OSCILLATOR
* Self-heating is off in every npn13G2 here. It heats the core transistor by well under
* 1 K, and its thermal node stalls ngspice at low current and in the cold.
XQ1 vreg xtal emit vss npn13G2 Nx=4 selft=0                              ; Nx=4 keeps the 1 mA start well below the 9 mA knee and cuts RE to 7 ohm
XC1 xtal emit cap_cmim w=70.71u l=70.71u m=4                             ; 30 pF base to emitter
XC2 emit vss cap_cmim w=70.71u l=70.71u m=4                              ; 30 pF emitter to ground
XRB vreg xtal vss rppd w=0.5u l=57.7u                                    ; 30 kohm, base 30 mV under the rail, under 2 % load on Rd

* EMITTER SINK
XMSINK emit gsink vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=36p ad=36p ps=146u pd=146u   ; 8 x reference, about 1 mA at start with 0.2 V of emitter headroom

* START REFERENCE
XRREF vreg gref vss rppd w=1u l=25.8u                                  ; 6.7 kohm, about 120 uA into reference and idle detector
XMREF gref gref vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=4.5p ad=4.5p ps=21u pd=21u   ; mirror reference
XCREF gref vss cap_cmim w=81.6u l=81.6u                                   ; 10 pF integrates the detector pulses
XRF gref gsink vss rppd w=0.5u l=384u                                    ; 200 kohm with 3 pF, 0.6 us regulator filter
XCF gsink vss cap_cmim w=44.7u l=44.7u                                   ; 3 pF

* AMPLITUDE DETECTOR
XCC xtal gdet cap_cmim w=25.8u l=25.8u                                   ; 1 pF couples the base swing
XRDET gbias gdet vss rppd w=0.5u l=96u                                   ; 50 kohm, small enough that detector base current barely shifts its bias
XQDET gref gdet vss vss npn13G2 Nx=1 selft=0                                     ; exponential detector, average current grows as I0(A/VT)
XQBIAS gbias gbias vss vss npn13G2 Nx=1 selft=0                                  ; replica sets the idle detector current
XRBIAS vreg gbias vss rppd w=0.5u l=52u                                  ; 27 kohm, 15 uA idle detector

* ESTIMATED WIRE LOADS
XCW1 xtal vss cparasitic c=40f
XCW2 emit vss cparasitic c=40f
XCW3 gsink vss cparasitic c=20f
.ends xo_core
