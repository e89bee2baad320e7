.subckt xo_core xtal vreg vss

* OSCILLATOR
* Self-heating is off in every npn13G2 of the schematic, because its thermal node stalls
* ngspice at low current and in the cold. It heats the core transistor by about 3 K at the
* 1 mA start and 1 K once settled. The extracted netlist carries no selft and runs with it on.
XQ1 vreg xtal emit vss npn13G2 Nx=4 selft=0                              ; Nx=4 keeps the 1 mA start well below the 9 mA knee and cuts RE to 7 ohm
XC1 xtal emit cap_cmim w=70.71u l=70.71u m=4                             ; 30 pF base to emitter
XC2 emit vss cap_cmim w=70.71u l=70.71u m=4                              ; 30 pF emitter to ground
XRB vreg xtal vss rppd w=0.5u l=57.7u                                    ; 30 kohm, base 30 mV under the rail, under 2 % load on Rd

* EMITTER SINK
XMSINK emit gsink vss vss sg13_lv_nmos w=120u l=0.5u ng=12 as=36p ad=36p ps=146u pd=146u   ; 32 x reference, 0.75 to 1.7 mA at start with 0.2 V of emitter headroom

* START REFERENCE
* The mirror ratio is high so that the detector, once saturated, only has to sink a small
* reference current. It then pulls gref to about 70 mV, where the sink passes under 20 uA
* even at ff_hot. A ratio of 8 left gref at 0.16 V there and the sink at 100 uA.
XRREF vreg gref vss rppd w=1u l=52.7u                                    ; 13.7 kohm, about 60 uA into reference and idle detector
XMREF gref gref vss vss sg13_lv_nmos w=3.75u l=0.5u as=1.28p ad=1.28p ps=8.18u pd=8.18u   ; one 32nd of the sink
XCREF gref vss cap_cmim w=57.7u l=57.7u m=2                              ; 10 pF integrates the detector pulses, in two units under the MIM area limit
XRF gref gsink vss rppd w=0.5u l=384u                                    ; 200 kohm with 3 pF, 0.6 us regulator filter
XCF gsink vss cap_cmim w=44.7u l=44.7u                                   ; 3 pF

* AMPLITUDE DETECTOR
* The base steps with the emitter whenever the sink current moves, and a large coupling
* capacitor passes that step to the detector as if the amplitude had changed. With 1 pF
* into 50 kohm this loop made the regulator ring near 2 MHz at ff_cold. 0.25 pF into
* 25 kohm puts the high-pass corner near 25 MHz and loads the base with about 29 uS.
* The divider holds the detector a fixed fraction of a VBE under its replica. That offset
* shrinks as VBE falls when hot, which offsets the growth of VT, so the set amplitude
* stays within about 10 % over temperature.
XCC gdet xtal cap_cmim w=12.9u l=12.9u                                   ; 0.25 pF couples the base swing, top plate on gdet
XRDET gbias gdet vss rppd w=0.5u l=48.1u                                 ; 25 kohm from the replica
XRDN gdet vss vss rppd w=0.5u l=1250u                                    ; 650 kohm, holds the detector 3.7 % of a VBE under its replica
XQDET gref gdet vss vss npn13G2 Nx=2 selft=0                             ; exponential detector, average current grows as I0(A/VT)
XQBIAS gbias gbias vss vss npn13G2 Nx=1 selft=0                          ; replica sets the idle detector current
XRBIAS vreg gbias vss rppd w=0.5u l=20.8u                                ; 10.8 kohm, about 40 uA in the replica

.ends xo_core
