.subckt xo_buffer inp inn out vdd vss

* COUPLING FROM VREG DOMAIN
XCP inp sensep cap_cmim w=25.8u l=25.8u                     ; 1 pF, feedback droop under 80 mV per half period
XCN inn sensen cap_cmim w=25.8u l=25.8u                     ; matches XCP

* SELF-BIASED INVERTERS
* The feedback resistor sets the input at the output's average, so any switching point away
* from vdd/2 becomes duty error. At l=0.3u a P/N ratio of 4.4 holds it at 0.49 to 0.50 of vdd
* at every corner.
XMSPN phasen sensep vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; 32 uA at the switching point at tt
XMSPP phasen sensep vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u      ; switching point at vdd/2
XRFP phasen sensep vss rppd w=0.5u l=192u                   ; 100 kohm, bias corner far below 40 MHz
XMSNN phasep sensen vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; matches XMSPN
XMSNP phasep sensen vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u      ; matches XMSPP
XRFN phasep sensen vss rppd w=0.5u l=192u                   ; 100 kohm, bias corner far below 40 MHz

* SECOND INVERTERS
* The cross-coupling sits one stage after the self-biased inverters. On their own outputs it
* made a latch that the feedback resistors kept undoing, and with the input at rest (no VDDH,
* or no crystal) clk_out ran at about 26 MHz at ff_cold. Here nothing feeds the latch back to
* the inputs, so it holds clk_out at rest, while each input still sits at its own inverter's
* switching point and the feedback corrects the duty at low frequency.
XMLPN latchp phasen vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; as the self-biased inverter, so the switching points track
XMLPP latchp phasen vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u     ; matches XMSPP
XMLNN latchn phasep vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; matches XMLPN
XMLNP latchn phasep vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u     ; matches XMLPP

* CROSS-COUPLING
XMXPN latchn latchp vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; a third of the second inverter, which flips it each half period
XMXPP latchn latchp vdd vdd sg13_lv_pmos w=1.3u l=0.3u as=0.442p ad=0.442p ps=3.28u pd=3.28u         ; same ratio as the second inverter
XMXNN latchp latchn vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; matches XMXPN
XMXNP latchp latchn vdd vdd sg13_lv_pmos w=1.3u l=0.3u as=0.442p ad=0.442p ps=3.28u pd=3.28u         ; matches XMXPP

* TAPER
XM1N drive1 latchn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; first stage, sees 1.5 ns edges
XM1P drive1 latchn vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u             ; ratio 1.5 puts the threshold at vdd/2
XM2N drive2 drive1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u        ; taper of 4 from the first stage
XM2P drive2 drive1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u       ; ratio 2.3 balances the edges
XM3N out drive2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u           ; 160 ps fall into 0.5 pF at ss_hot
XM3P out drive2 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u             ; 160 ps rise into 0.5 pF at ss_hot

* DUMMY LOAD
XMDN dummy latchp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; loads latchp as XM1N loads latchn
XMDP dummy latchp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u              ; loads latchp as XM1P loads latchn

* ESTIMATED WIRE LOADS
XCW1 sensep vss cparasitic c=10f
XCW2 sensen vss cparasitic c=10f
XCW3 phasep vss cparasitic c=10f
XCW4 phasen vss cparasitic c=10f
XCW9 latchp vss cparasitic c=10f
XCW10 latchn vss cparasitic c=10f
XCW5 drive1 vss cparasitic c=10f
XCW6 drive2 vss cparasitic c=15f
XCW7 dummy vss cparasitic c=5f
XCW8 out vss cparasitic c=30f
.ends xo_buffer
