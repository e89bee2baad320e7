.subckt xo_ldo vddh vdd vss vref vreg fb fbin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* BIAS
* The bias resistor is split and its tap held by XCBIAS, so that VDDH ripple above a few
* hundred kHz no longer reaches the pass-gate sink (XM10) or the tail.
XRBIAS1 vddh nmid vss rppd w=0.5u l=88u                                                         ; 45 kohm, a fifth of the string, so the kick lifts the bias by a quarter only
XRBIAS2 nmid nbias vss rppd w=0.5u l=352u                                                       ; 180 kohm, 10 uA at 3.3 V with XRBIAS1, no start-up loop to hang
XCBIAS nmid vss cap_cmim w=81.65u l=81.65u                                                      ; 10 pF against 36 kohm, pole near 440 kHz
XMNB nbias nbias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; reference diode, 10 uA
XMNP pbias nbias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; 10 uA into the PMOS reference
XMPB pbias pbias vddh vddh sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; PMOS reference diode

* BIAS KICK
* Charged through the string, XCBIAS would hold the bias, and the rail, back by about 1 us
* after a 1 us VDDH ramp. XMKICK shorts XRBIAS1 while kick trails VDDH by more than a
* threshold, which only a ramp faster than about 0.3 V/us gives, and lets go about 5 us
* after it. The bias runs a quarter high until then, which the input pair's headroom
* allows.
XRKICK vddh kick vss rppd w=0.5u l=1960u                                                        ; 1 Mohm
XCKICK kick vss cap_cmim w=44.7u l=44.7u                                                        ; 3 pF, 3 us against XRKICK
XMKICK nmid kick vddh vddh sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.68u pd=160.68u      ; wide, so it holds nmid at VDDH from about 1.2 V of VDDH

* INPUT PAIR
XMT tail pbias vddh vddh sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u          ; 16 uA tail sets the gm of the pair
XM1 d1 vref tail tail sg13_hv_pmos w=24u l=3u as=8.16p ad=8.16p ps=48.68u pd=48.68u             ; moderate inversion for gm, 72 um2 for offset
XM2 d2 fbin tail tail sg13_hv_pmos w=24u l=3u as=8.16p ad=8.16p ps=48.68u pd=48.68u             ; matches XM1
XM3 d1 d1 vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; low gm/ID, since mirror errors divide by the gm of the pair
XM4 d2 d2 vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; matches XM3

* FOLD TO VDDH
XM5 mirror d2 vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; matches XM4
XM7 mirror mirror vddh vddh sg13_hv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u       ; low gm/ID for matching
XM8 ota mirror vddh vddh sg13_hv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u          ; matches XM7
XM6 ota d1 vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; matches XM3

* SECOND STAGE
XM9 gate ota vddh vddh sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u              ; 20 uA at gm/ID near 10
XM10 gate nbias vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; 20 uA sink also sets the falling slew of the gate
XCC ota miller cap_cmim w=77.46u l=77.46u                                                       ; 9 pF Miller capacitor, with the pair puts the crossover at 0.6 to 3 MHz
XRZ miller gate vss rppd w=0.5u l=60u                                                           ; 30 kohm, zero near 590 kHz ahead of the output pole

* SLEW BOOST SENSE PAIR
* A second pair, wide and in weak inversion, steers its whole tail within about
* 0.1 V. Each side passes only its current above 0.7 of the tail, so the boost is
* off near balance and the small-signal gm of the loop is that of XM1 and XM2.
XMBT tailb pbias vddh vddh sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 4 uA tail
XMB1 d1b vref tailb tailb sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u           ; weak inversion, so the boost threshold is a few tens of mV
XMB2 d2b fbin tailb tailb sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u           ; matches XMB1
XMB3 d1b d1b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1:1 with the copies below
XMB4 d2b d2b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1:1 with the copies below

* SLEW BOOST, RAIL HIGH
XM11 copy d1b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; copies the vref side of the sense pair
XM12 copy copy vddh vddh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; mirror to VDDH for the threshold node
XM13 boostn copy vddh vddh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1:1 with XM12
XM14 boostn nbias vss vss sg13_hv_nmos w=1.4u l=2u as=0.48p ad=0.48p ps=3.48u pd=3.48u          ; 2.8 uA threshold, about 30 mV at the input
XM15 boostn boostn vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; takes only the current above the threshold
XM16 ota boostn vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u              ; gain of 5, up to 6 uA into the Miller capacitor

* SLEW BOOST, RAIL LOW
XM17 boostp d2b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; copies the fbin side of the sense pair
XM18 boostp pbias vddh vddh sg13_hv_pmos w=2.8u l=2u as=0.95p ad=0.95p ps=6.28u pd=6.28u        ; 2.8 uA threshold
XM19 boostp boostp vddh vddh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; takes only the current above the threshold
XM20 ota boostp vddh vddh sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u           ; gain of 5

* HOLD BELOW 2.1 V OF VDDH
* Below about 2 V of VDDH the loop loses the pass gate, which it drives towards vss in dropout,
* and a fast return of VDDH then met a pass device fully on. While VDDH/3.5 is under vref, hold
* pulls the gate to VDDH and empties the soft-start capacitor. XMHY shorts XRU3 while held, so
* hold releases only at 2.25 V. The comparator has no headroom below about 1.5 V, so after a
* deep dip a fast return would find hold low and ss still charged; XCHK lifts hold on such an
* edge until the comparator decides.
XRU1 vddh sense vss rppd w=0.5u l=1860u                                                         ; 950 kohm, with XRU2 and XRU3 draws 2.2 uA
XRU2 sense ubot vss rppd w=0.5u l=676u                                                          ; 345 kohm
XRU3 ubot vss vss rppd w=0.5u l=67.5u                                                           ; 34.5 kohm, 150 mV of hysteresis
XMHY ubot hold vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; low resistance against XRU3
XMCT ctail pbias vddh vddh sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 2 uA tail, an eighth of the OTA's
XMC1 c1 vref ctail ctail sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; reference side
XMC2 hold sense ctail ctail sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; matches XMC1
XMC3 c1 c1 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; mirror load
XMC4 hold c1 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; matches XMC3
XCHK vddh hold cap_cmim w=5.77u l=5.77u                                                         ; 50 fF, 0.15 uA on a 3 V/us ramp, well under the comparator's 2 uA
XMHN holdb hold vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; inverter, so XMHOFF is firmly off without hold
XMHP holdb hold vddh vddh sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; matches XMHN
XMHOFF gate holdb vddh vddh sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; outruns the 20 uA of XM10 from 1.3 V of VDDH

* SOFT START
* Released straight onto vref, the loop slewed the gate down with its OTA saturated and the
* rail overshot. From the release XCSS charges, and a quarter-size input beside the vref side
* of each pair takes that side's current while ss is the lower, so the loop and the boost
* regulate fbin to ss and the rail follows it up. After a fast VDDH edge the kick adds XMSK2's
* current, so a power-up is not held back. On a slow ramp the release comes at 2.25 V, where the
* loop is slow, and XMSC alone sets the pace. XMSD1 and XMSD2 stop ss near 1.5 V, where both
* inputs are off and VDDH's ripple does not reach them.
XMSC ss pbias vddh vddh sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 1 uA, about 0.8 V/us
XMSK2 sk pbias vddh vddh sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u           ; 6 uA more while the kick is on, and holds sk at VDDH otherwise
XMSK1 ss kick sk vddh sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; on while the kick is
XCSS ss vss cap_cmim w=25.82u l=25.82u                                                          ; 1 pF
XMSR ss hold vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; empties XCSS in tens of ns
XMSD1 ss ss sdio vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; two diodes, 1.4 to 2.2 V
XMSD2 sdio sdio vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; matches XMSD1
XMSS d1 ss tail tail sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 ; a quarter of XM1, so it lets go of the loop just above vref
XMBS d1b ss tailb tailb sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u              ; a quarter of XMB1, as XMSS

* PASS DEVICE AND OUTPUT CAPACITOR
XMPASS vreg gate vddh vddh sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  ; 0.7 V overdrive at 1.4 mA limits loop gain, 1 um for output resistance
XCOUT vreg vss cap_cmim w=81.65u l=81.65u m=15                                                  ; 150 pF, output pole 1.3 to 3 MHz at the start load

* DIVIDER
* The 0.4 mA divider also sets the rail resistance near 2.7 kohm, because the core
* and the limiter draw through current sources.
XRTOP vreg tap0 vss rppd w=4u l=21.5u                                                           ; 1.40 kohm, centres code 4 on 1.2 V with the offset of the OTA
XRS01 tap0 tap1 vss rppd w=8u l=0.65u                                                           ; 30 ohm, about 2 % per code
XRS12 tap1 tap2 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRS23 tap2 tap3 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRS34 tap3 tap4 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRS45 tap4 tap5 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRS56 tap5 tap6 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRS67 tap6 tap7 vss rppd w=8u l=0.65u                                                           ; matches XRS01
XRBOT tap7 vss vss rppd w=4u l=21.7u                                                            ; 1.41 kohm

* TAP HOLD WITHOUT VDD
XRHOLD tap4 fb vss rppd w=0.5u l=490u                                                           ; 250 kohm, so the hold forgets a rail transient in 0.5 us
XCHOLD tap4 fb cap_cmim w=36.5u l=36.5u                                                         ; 2 pF keeps the hold path from adding a pole

* TAP SELECT
* The inverters and the PMOS wells sit on VREG, not VDD. With VDD absent the decoder's
* outputs are low, so every NMOS is off and every PMOS gate follows VREG, and XRHOLD alone
* sets fb. On VDD the PMOS halves conducted with gate and well at 0 V and pulled fb
* between tap3 and tap4.
* An inverter's input reaches only VDD, so with a strong PMOS the selected switch opened
* once VREG rose a threshold above VDD, and the loop then drove VREG higher. The operating
* point search passes through such rails, and at ss_cold it failed to leave them.
XIB0P selb0 sel0 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB0N selb0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG0N tap0 sel0 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG0P tap0 selb0 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB1P selb1 sel1 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB1N selb1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG1N tap1 sel1 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG1P tap1 selb1 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB2P selb2 sel2 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB2N selb2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG2N tap2 sel2 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG2P tap2 selb2 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB3P selb3 sel3 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB3N selb3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG3N tap3 sel3 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG3P tap3 selb3 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB4P selb4 sel4 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB4N selb4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG4N tap4 sel4 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG4P tap4 selb4 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB5P selb5 sel5 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB5N selb5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG5N tap5 sel5 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG5P tap5 selb5 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB6P selb6 sel6 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB6N selb6 sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG6N tap6 sel6 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG6P tap6 selb6 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility
XIB7P selb7 sel7 vreg vreg sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; weak, so the selected output stays low with VREG far above VDD
XIB7N selb7 sel7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; small inverter, drives one gate
XTG7N tap7 sel7 fb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; passes 0.6 V with 1.08 V on the gate
XTG7P tap7 selb7 fb vreg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; twice the NMOS width for mobility

* ESTIMATED WIRE LOADS
XCW1 fb vss cparasitic c=60f
XCW2 ota vss cparasitic c=20f
XCW3 gate vss cparasitic c=50f
XCW4 vreg vss cparasitic c=100f
XCW5 tail vss cparasitic c=10f
.ends xo_ldo
