.subckt xo_buffer inp inn out vdd vss

* COUPLING FROM VREG DOMAIN
XCP inp sensep cap_cmim w=25.8u l=25.8u                     ; 1 pF, with XRBP a high-pass corner near 3.2 MHz
XCN inn sensen cap_cmim w=25.8u l=25.8u                     ; matches XCP

* SELF-BIASED INVERTERS
* The bias sets both inputs at the average of the two phases, which is vdd/2 while the
* phases are complementary, so any switching point away from vdd/2 becomes duty error. At
* l=0.3u a P/N ratio of 4.4 puts the switching point at 0.49 to 0.50 of vdd at every corner.
XMSPN phasen sensep vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; 32 uA at the switching point at tt
XMSPP phasen sensep vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u      ; switching point at vdd/2
XMSNN phasep sensen vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; matches XMSPN
XMSNP phasep sensen vdd vdd sg13_lv_pmos w=4.4u l=0.3u ng=2 as=1.5p ad=0.836p ps=10.2u pd=5.16u      ; matches XMSPP

* COMMON-MODE BIAS
* Each input is biased from the midpoint of the two phases, not from its own output. A
* resistor from each output to its own input, with the cross-coupling below, made a latch
* undone by its own RC: with the input at rest (no VDDH, or no crystal), clk_out ran at about
* 26 MHz at ff_cold. Here a differential step of the phases leaves the midpoint still, so
* the latch holds and clk_out stays put until the limiter drives it.
XRCP phasen cm vss rppd w=0.5u l=192u                       ; 100 kohm, 6 uA from the high phase to the low one
XRCN phasep cm vss rppd w=0.5u l=192u                       ; matches XRCP
XRBP cm sensep vss rppd w=0.5u l=96u                        ; 50 kohm to a midpoint that stays still while the phases switch
XRBN cm sensen vss rppd w=0.5u l=96u                        ; matches XRBP

* CROSS-COUPLING
XMXPN phasen phasep vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; a third of the main inverter: the limiter flips it, and it holds clk_out with the input at rest
XMXPP phasen phasep vdd vdd sg13_lv_pmos w=1.3u l=0.3u as=0.442p ad=0.442p ps=3.28u pd=3.28u         ; same ratio as the main inverter
XMXNN phasep phasen vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; matches XMXPN
XMXNP phasep phasen vdd vdd sg13_lv_pmos w=1.3u l=0.3u as=0.442p ad=0.442p ps=3.28u pd=3.28u         ; matches XMXPP

* TAPER
XM1N drive1 phasen vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; first stage, sees 1.5 ns edges
XM1P drive1 phasen vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u             ; ratio 1.5 puts the threshold at vdd/2
XM2N drive2 drive1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u        ; taper of 4 from the first stage
XM2P drive2 drive1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u       ; ratio 2.3 balances the edges
XM3N out drive2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u           ; 160 ps fall into 0.5 pF at ss_hot
XM3P out drive2 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u             ; 160 ps rise into 0.5 pF at ss_hot

* DUMMY LOAD
XMDN dummy phasep vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; loads phasep as XM1N loads phasen
XMDP dummy phasep vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u              ; loads phasep as XM1P loads phasen

* ESTIMATED WIRE LOADS
XCW1 sensep vss cparasitic c=10f
XCW2 sensen vss cparasitic c=10f
XCW3 phasep vss cparasitic c=10f
XCW4 phasen vss cparasitic c=10f
XCW5 drive1 vss cparasitic c=10f
XCW6 drive2 vss cparasitic c=15f
XCW7 dummy vss cparasitic c=5f
XCW8 out vss cparasitic c=30f
.ends xo_buffer
