* MAARC column comparator core

* preamp, PMOS input pair with NMOS mirror load
.subckt comparator_preamp VDDA VSSA GP GM VBP X
* tail: six copies of the VBP diode (W=2u L=2u), 31 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w=12u l=2u ng=6
* input pair: 15.5 uA at 0.65 uA/um, gm 180 uS, gm/ID 11.6 (gmid_hv, pmos L=0.4 to 1)
* X falls as GM falls below GP, so OUT rises after three inversions
xm1 X GP TAIL VDDA sg13_hv_pmos w=24u l=0.5u ng=6
xm2 XB GM TAIL VDDA sg13_hv_pmos w=24u l=0.5u ng=6
* load: gm/ID 5 at L=3u (gmid_hv, nmos L=2 to 4), so its thermal noise power is 0.43 of the pair's
* and its flicker noise and mismatch are small; 0.35u fingers everywhere so that X sits at XB
xm3 XB XB VSSA VSSA sg13_hv_nmos w=5.6u l=3u ng=16
xm4 X XB VSSA VSSA sg13_hv_nmos w=5.25u l=3u ng=15
* One finger of the X side is a diode, which sets the gain near 23 instead of about 80 for the
* bare mirror. The amplified offset then stays linear and X settles with about 30 ns during auto-zero.
xm5 X X VSSA VSSA sg13_hv_nmos w=0.35u l=3u ng=1
.ends comparator_preamp

* common-source gain stage with a VBP copy as load
.subckt comparator_gain VDDA VSSA IN OUT VBP
* load: one VBP copy, 5 uA
xmp OUT VBP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
* 3.7 uA/um, gm/ID 11.6 (gmid_hv, nmos L=0.45); narrow for a small Miller load on G2 and D2
xmn OUT IN VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u ng=1
.ends comparator_gain

* auto-zero switch
.subckt comparator_switch A B AZ VSSA
xm A AZ B VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends comparator_switch

* The stage 2 auto-zero switch meets D2 at its own port (D2S), so a testbench can break the loop there.
* GP, GM and G2 are ports only so that the noise bench can hold them with its switches open.
.subckt comparator_core VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S GP GM G2

* input capacitors, 2 pF each
xcp INP GP cap_cmim w=36.5u l=36.5u
xcm INM GM cap_cmim w=36.5u l=36.5u

* input reset to VCM
xsp GP VCM AZ_IN VSSA comparator_switch
xsm GM VCM AZ_IN VSSA comparator_switch

* preamp and coupling capacitor
xpre VDDA VSSA GP GM VBP X comparator_preamp
* 0.2 pF: the stored noise falls as the preamp gain times the capacitance at X rises, and the
* auto-zero time constant of X grows with it (comparator_noise and comparator_offset runs)
xcc X G2 cap_cmim w=11.5u l=11.5u

* stage 2 with gate-drain auto-zero
xst2 VDDA VSSA G2 D2 VBP comparator_gain
* twice the input switches' width, so that its dummy below can be drawn at the kit's minimum
xsz G2 AZ_OUT D2S VSSA sg13_hv_nmos w=1.2u l=0.45u ng=1

* small dummy on G2 takes back the channel charge of the switch as it opens
* With the switch at 0.6u the dummy was 0.16u, under the kit's 0.30u for nmosHV. That left -0.006 mV of input offset
* at dv 0.05 V and -0.04 mV at 0.95 V (comparator_offset at tt, no mismatch, az_out ten clocks after az_in with a
* 2 ns edge). A dummy 0.37 of the switch left -0.07 mV, which cost 3 ns of delay at 244 uV, and a sub-ns edge
* leaves -0.17 mV, so the line driver sets the edge.
* On the extracted core the dummy is 0.38u, because the step left on G2 also depends on the drawn X, AZOB and D2
* wiring. The window is narrow: in comparator_delay on the extracted core, 0.36u tripped early at ff_hot, 85 C,
* and 0.40u took 15.2 ns at ss_cold, 85 C.
xmazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
xmazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
xmdum G2 AZOB G2 VSSA sg13_hv_nmos w=0.38u l=0.45u ng=1

* stage 3 is a replica of stage 2, so it switches at the auto-zero level of D2
* and the output inverter's own threshold is divided by the gain of all stages
xst3 VDDA VSSA D2 D3 VBP comparator_gain

* D3 clamp, about 0.8 V above VDDD
* Without it D3 rests near VDDA and must fall 2.5 V to the inverter threshold, which took 2 ns more (comparator_delay).
xmcl VSSA VDDD D3 D3 sg13_hv_pmos w=2u l=0.45u ng=1

* output inverter on VDDD
* Its body is the substrate, which only VSSA taps, because a second tap would short VSSD to VSSA in the layout.
xmni OUT D3 VSSD VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
xmpi OUT D3 VDDD VDDD sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends comparator_core
