* MAARC column comparator core

* preamp, PMOS input pair with NMOS mirror load
.subckt comparator_preamp VDDA VSSA GP GM VBP X XB
* tail: six copies of the VBP diode (W=2u L=2u), 31 uA, drawn as four 3 um fingers across the strip
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w=12u l=2u ng=4
* input pair: 15.5 uA at 0.86 uA/um
* The pair's gate capacitance moves as the ramp crosses, so 59 columns crossing together moved the
* ramp's load by 0.70 pF at 24u x 0.5u and 0.45 pF at 18u x 0.4u (ramp_load, tt). A smaller pair
* is faster but noisier: 12u x 0.6u read 138 uV at ff_hot.
* X falls as GM falls below GP, and OUT rises
xm1 X GP TAIL VDDA sg13_hv_pmos w=18u l=0.4u ng=10
xm2 XB GM TAIL VDDA sg13_hv_pmos w=18u l=0.4u ng=10
* load: gm/ID 5 at L=3u (gmid_hv, nmos L=2 to 4), so its thermal noise power is 0.43 of the pair's
* and its flicker noise and mismatch are small; 1.4u fingers interdigitated with the X side's
* The ramp side is the whole diode, so GM sees a gain near 1 and little Miller load.
xm3 XB XB VSSA VSSA sg13_hv_nmos w=5.6u l=3u ng=4
xm3d XB XB VSSA VSSA sg13_hv_nmos w=0.35u l=3u ng=1
xm4 X XB VSSA VSSA sg13_hv_nmos w=5.6u l=3u ng=4
* The X side's 0.35u diode, the image of the XB side's, takes 1/17 of the current, which sets the
* gain near 23 with X at XB. A lower gain is faster, but the noise that stage 3 passes grows as
* 1/(gain x C_X): two diodes gave 117 uV at ff_hot.
xm5 X X VSSA VSSA sg13_hv_nmos w=0.35u l=3u ng=1
.ends comparator_preamp

* one half of stage 2, common source with a VBP copy as load
.subckt comparator_half VDDA VSSA G D VBP
* load: 0.6 of the VBP diode, 3 uA
xmp D VBP VDDA VDDA sg13_hv_pmos w=1.2u l=2u ng=1
* gm/ID about 13 at 3 uA (gmid_hv, nmos L=0.45)
xmn D G VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u ng=1
* diode share sets the gain near 9, so D2 settles in about 1 ns and the auto-zero loop has one pole
xmd D D VSSA VSSA sg13_hv_nmos w=0.35u l=1u ng=1
.ends comparator_half

* stage 3, differential to single ended
.subckt comparator_stage3 VDDA VSSA INA INB OUT MB VBP
* tail: two VBP copies, 10 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w=4u l=2u ng=2
* small pair for a small Miller load on D2 and D2R; its offset is divided by the first two stages' gain
* At 1u the delay fell by 0.9 ns, but the noise rose from 106 to 113 uV at ff_hot with the wider band.
xma OUT INA TAIL VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xmb MB INB TAIL VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xmm MB MB VSSA VSSA sg13_hv_nmos w=0.75u l=0.5u ng=1
xmo OUT MB VSSA VSSA sg13_hv_nmos w=0.75u l=0.5u ng=1
.ends comparator_stage3

* stage 4 on VDDD, a replica of stage 3's mirror
* Its NMOS copies the MB diode at the same current density and its load mirrors that copy's
* current, so it switches exactly where D3 crosses MB. The load sits on VDDD, so D4 swings
* only to VDDD and the output inverter can be thin oxide.
.subckt comparator_stage4 VDDD VSSA IN REF OUT
xms PB REF VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
xmd PB PB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp OUT PB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn OUT IN VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends comparator_stage4

* auto-zero switch
.subckt comparator_switch A B AZ VSSA
xm A AZ B VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends comparator_switch

* Each stage 2 auto-zero switch meets its drain at a port of its own (D2S, D2RS), so a testbench
* can break either loop there. GP, GM, G2, G2R, X and XB are ports only so that the noise bench
* can hold or read them with the switches open.
.subckt comparator_core VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R
+ X XB

* input capacitors, 2 pF each, 4.3 um wide to fit the 5.8 um column
* Their top plates are the gates, so the bottom plates (the pixel line and the ramp) take the wiring
* to ground and to the next column, and the ramp's load stays near the gate capacitance.
xcp GP INP cap_cmim w=4.3u l=306.8u
xcm GM INM cap_cmim w=4.3u l=306.8u

* input reset to VCM
xsp GP VCM AZ_IN VSSA comparator_switch
xsm GM VCM AZ_IN VSSA comparator_switch

* preamp and coupling capacitors
xpre VDDA VSSA GP GM VBP X XB comparator_preamp
* 0.2 pF each, top plates on the stage 2 gates; the reference half couples from XB, so a drift of
* the preamp's common level reaches both halves of stage 2 alike
* 2.5 um wide, so that each bottom plate keeps 2.1 um from the next column's X and XB
xcc G2 X cap_cmim w=2.5u l=52.2u
xccr G2R XB cap_cmim w=2.5u l=52.2u

* stage 2, two equal halves with gate-drain auto-zero
* The second half carries no signal. Its switch leaves the same charge on G2R as the first leaves
* on G2, and stage 3 takes the difference, so the pedestal is common mode.
xst2 VDDA VSSA G2 D2 VBP comparator_half
xst2r VDDA VSSA G2R D2R VBP comparator_half
xsz G2 SG D2S VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
xszr G2R SG D2RS VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1

* local gate drive of the stage 2 switches
* The weak pull-down and 55 fF turn both switches off over about 40 ns whatever the AZ_OUT line's
* edge, so each loop takes its switch's charge back while the channel closes. With a 2 ns edge
* the two halves kept 2.4 mV of difference, 0.1 mV at the input (comparator alone, ss_cold, 85 C).
xmazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
xmazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
xmsgn SG AZOB VSSA VSSA sg13_hv_nmos w=0.3u l=20u ng=1
xmsgp SG AZOB VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
xcsg SG VSSA cap_cmim w=4.3u l=8.36u

* stages 3 and 4; D2R drives the output side of stage 3, so D3 rises when X falls
xst3 VDDA VSSA D2R D2 D3 MB VBP comparator_stage3
xst4 VDDD VSSA D3 MB D4 comparator_stage4

* output inverter on VDDD, thin oxide because D4 never exceeds VDDD
* Its body is the substrate, which only VSSA taps, because a second tap would short VSSD to VSSA in the layout.
xmni OUT D4 VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpi OUT D4 VDDD VDDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends comparator_core
