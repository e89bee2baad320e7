.subckt xo_limiter in outp outn vreg vss

* INPUT COUPLING
* The bias resistor's own noise reaches the gate unfiltered below the corner and moves the
* threshold at 100 kHz offset. 50 kohm keeps it at 29 nV/rtHz for 17 uS of load on the base.
XCIN in gate1 cap_cmim w=25.8u l=25.8u                      ; 1 pF, 11 % lost to the pair's gate
XRIN bias1 gate1 vss rppd w=0.5u l=96u                      ; 50 kohm, corner near 3 MHz
XCB1 bias1 vss cap_cmim w=36.5u l=36.5u                     ; 2 pF holds the reference gate at AC ground

* FIRST PAIR
XM1P stage1n gate1 tail1 vss sg13_lv_nmos w=28u l=0.7u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u   ; gm/ID 17 at 50 uA, 20 um2 for 1.3 mV sigma
XM1N stage1p bias1 tail1 vss sg13_lv_nmos w=28u l=0.7u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u   ; matches XM1P
XRL1P vreg stage1p vss rppd w=1.5u l=35.5u                  ; 6.2 kohm for a gain of 3.8, wide for matching
XRL1N vreg stage1n vss rppd w=1.5u l=35.5u                  ; matches XRL1P
XMT1 tail1 mirror1 vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u        ; 8 x reference, 100 uA

* FIRST BIAS
XRA1 vreg bias1 vss rppd w=0.5u l=77u                       ; 40 kohm, 12.5 uA reference
XRB1 bias1 mirror1 vss rppd w=0.5u l=38.5u                  ; 20 kohm lifts the gates 0.25 V above the mirror
XMR1 mirror1 mirror1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one finger of the tail

* INTERSTAGE COUPLING
* AC coupling removes the first pair's offset while that pair stays linear, which leaves the
* second pair's offset as the main duty error.
XC2P stage1p gate2p cap_cmim w=25.8u l=25.8u                ; 1 pF against the second pair's 150 fF
XC2N stage1n gate2n cap_cmim w=25.8u l=25.8u                ; matches XC2P
XR2P bias2 gate2p vss rppd w=0.5u l=192u                    ; 100 kohm, corner near 1.4 MHz
XR2N bias2 gate2n vss rppd w=0.5u l=192u                    ; matches XR2P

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

* ESTIMATED WIRE LOADS
XCW1 gate1 vss cparasitic c=10f
XCW2 stage1p vss cparasitic c=15f
XCW3 stage1n vss cparasitic c=15f
XCW4 gate2p vss cparasitic c=10f
XCW5 gate2n vss cparasitic c=10f
XCW6 outp vss cparasitic c=20f
XCW7 outn vss cparasitic c=20f
XCW8 tail1 vss cparasitic c=10f
XCW9 tail2 vss cparasitic c=10f
.ends xo_limiter
