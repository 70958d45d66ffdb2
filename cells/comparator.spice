* MAARC column comparator

* preamp, PMOS input pair with NMOS mirror load
.subckt comparator_preamp VDDA VSSA GP GM VBP X
* tail: four copies of the VBP diode (W=2u L=2u), 20 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=4
* input pair: 10 uA at 0.62 uA/um, gm/ID about 13 (gmid_hv, pmos L=0.4 to 1)
* X falls as GM falls below GP, so OUT rises after three inversions
xm1 X GP TAIL VDDA sg13_hv_pmos w=16u l=0.5u ng=4
xm2 XB GM TAIL VDDA sg13_hv_pmos w=16u l=0.5u ng=4
* short load: gm/gds about 45 keeps the preamp gain near 20 and its pole fast
xm3 XB XB VSSA VSSA sg13_hv_nmos w=3u l=0.45u ng=1
xm4 X XB VSSA VSSA sg13_hv_nmos w=3u l=0.45u ng=1
.ends comparator_preamp

* common-source gain stage with a VBP copy as load
.subckt comparator_gain VDDA VSSA IN OUT VBP
* load: one VBP copy, 5 uA
xmp OUT VBP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
* 2.5 uA/um, gm/ID about 9 (gmid_hv, nmos L=0.45)
xmn OUT IN VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1
.ends comparator_gain

* auto-zero switch
.subckt comparator_switch A B AZ VSSA
xm A AZ B VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends comparator_switch

.subckt comparator VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT
xcore VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 comparator_core
.ends comparator

* The stage 2 auto-zero switch meets D2 at its own port (D2S), so a testbench can break the loop there.
.subckt comparator_core VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S

* input capacitors, 2 pF each
xcp INP GP cap_cmim w=36.5u l=36.5u
xcm INM GM cap_cmim w=36.5u l=36.5u

* input reset to VCM
xsp GP VCM AZ_IN VSSA comparator_switch
xsm GM VCM AZ_IN VSSA comparator_switch

* preamp and coupling capacitor
xpre VDDA VSSA GP GM VBP X comparator_preamp
xcc X G2 cap_cmim w=8u l=8u

* stage 2 with gate-drain auto-zero
xst2 VDDA VSSA G2 D2 VBP comparator_gain
xsz G2 D2S AZ_OUT VSSA comparator_switch

* small dummy on G2 takes back the channel charge of the switch as it opens
xmazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
xmazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
xmdum G2 AZOB G2 VSSA sg13_hv_nmos w=0.16u l=0.45u ng=1

* stage 3 is a replica of stage 2, so it switches at the auto-zero level of D2
* and the output inverter's own threshold is divided by the gain of all stages
xst3 VDDA VSSA D2 D3 VBP comparator_gain

* output inverter on VDDD
xmni OUT D3 VSSD VSSD sg13_hv_nmos w=0.6u l=0.45u ng=1
xmpi OUT D3 VDDD VDDD sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends comparator_core
