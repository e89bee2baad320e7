.subckt xo_limiter in outp outn vreg vss

* INPUT COUPLING
* Below its corner the bias resistor puts its whole noise on the gate, and the first pair
* compresses enough to pass part of it to the edges. Its value is therefore kept low, and the
* larger coupling capacitor holds its 40 MHz noise at the gate down.
XCIN gate1 in cap_cmim w=44.7u l=44.7u                      ; 3 pF, about 9 % lost to the pair's gate
XRIN bias1 gate1 vss rppd w=0.5u l=48u                      ; 25 kohm, 20 nV/rtHz, corner near 2 MHz, 33 uS on the base
XCB1 bias1 vss cap_cmim w=40.8u l=81.6u m=2                ; 10 pF keeps the reference's noise off the gate at 40 MHz, in two units under the kit's 5625 um2 MIM limit

* FIRST PAIR
XM1P stage1n gate1 tail1 vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.64u pd=86.08u   ; 150 uA at high gm/ID sets the input noise, 40 um2
XM1N stage1p bias1 tail1 vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.64u pd=86.08u   ; matches XM1P
XRL1P vreg stage1p vss rppd w=1.5u l=21.4u                  ; 3.8 kohm, 0.57 V drop
XRL1N vreg stage1n vss rppd w=1.5u l=21.4u                  ; matches XRL1P
* The tail's reference follows VREG, so the tail adds to the load ramp that the regulator
* must follow at power-up. At 600 uA the power-up run stopped at ff_cold, so it is 300 uA.
XMT1 tail1 mirror1 vss vss sg13_lv_nmos w=48u l=1u ng=24 as=9.64p ad=9.04p ps=61.0u pd=56.5u     ; 24 x reference, 300 uA

* FIRST BIAS
XRA1 vreg bias1 vss rppd w=0.5u l=77u                       ; 40 kohm, 12.5 uA reference
XRB1 bias1 mirror1 vss rppd w=0.5u l=38.5u                  ; 20 kohm lifts the gates 0.25 V above the mirror
XMR1 mirror1 mirror1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one finger of the tail

* INTERSTAGE COUPLING
* AC coupling removes the first pair's offset while that pair stays linear, which leaves the
* second pair's offset as the main duty error.
* The second pair slices, so the noise of these resistors at 100 kHz moves every edge. They are
* kept low and the capacitors large enough to hold the corner well below 40 MHz.
XC2P gate2p stage1p cap_cmim w=36.5u l=36.5u                ; 2 pF, 10 % lost to the second pair's gate
XC2N gate2n stage1n cap_cmim w=36.5u l=36.5u                ; matches XC2P
XR2P bias2 gate2p vss rppd w=0.5u l=19.2u                   ; 10 kohm, 13 nV/rtHz, corner near 8 MHz
XR2N bias2 gate2n vss rppd w=0.5u l=19.2u                   ; matches XR2P

* SECOND PAIR
XM2P outn gate2p tail2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u      ; gm/ID 20 for the sharpest switching
XM2N outp gate2n tail2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u      ; matches XM2P
XRL2P vreg outp vss rppd w=1.5u l=35.5u                     ; 6.2 kohm, 0.62 V swing when switched
XRL2N vreg outn vss rppd w=1.5u l=35.5u                     ; matches XRL2P
XMT2 tail2 mirror2 vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u        ; 8 x reference, 100 uA

* SECOND BIAS
XRA2 vreg bias2 vss rppd w=0.5u l=77u                       ; 40 kohm, 12.5 uA reference
XRB2 bias2 mirror2 vss rppd w=0.5u l=38.5u                  ; 20 kohm, same level as the first pair
XMR2 mirror2 mirror2 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one finger of the tail
XCB2 bias2 vss cap_cmim w=18.3u l=18.3u                     ; 0.5 pF against common-mode kick
.ends xo_limiter
