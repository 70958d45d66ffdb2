* MAARC load of 59 columns
* One comparator front end with every width scaled by 59 at the same current density and finger width,
* so a flat field on PIX takes 59 preamps through their gain region together, as the ramp sees them.
.subckt column_load VDDA VSSA PIX RAMP VCM VBP AZ_IN AZ_OUT

* input capacitors, 59 x 2 pF
* area scaled by 59; the lost perimeter is 0.3 pF of 118 pF
xcp PIX GP cap_cmim w=280.5u l=280.5u
xcm RAMP GM cap_cmim w=280.5u l=280.5u

* input reset to VCM, 59 x 0.6u/0.45u
xsp GP AZ_IN VCM VSSA sg13_hv_nmos w=35.4u l=0.45u ng=59
xsm GM AZ_IN VCM VSSA sg13_hv_nmos w=35.4u l=0.45u ng=59

* preamp tails, 59 x 12u/2u at 31 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w=708u l=2u ng=354
* input pair, 59 x 24u/0.5u in 4u fingers
xm1 X GP TAIL VDDA sg13_hv_pmos w=1416u l=0.5u ng=354
xm2 XB GM TAIL VDDA sg13_hv_pmos w=1416u l=0.5u ng=354
* loads, 59 x (5.6u, 5.25u and the 0.35u diode finger) at L=3u in 0.35u fingers
* The ramp side is the diode, so its Miller term stays small.
xm3 XB XB VSSA VSSA sg13_hv_nmos w=330.4u l=3u ng=944
xm4 X XB VSSA VSSA sg13_hv_nmos w=309.75u l=3u ng=885
xm5 X X VSSA VSSA sg13_hv_nmos w=20.65u l=3u ng=59

* coupling capacitors (59 x 0.2 pF) and stage 2, so X sees its own load and auto-zero
xcc X G2 cap_cmim w=88.33u l=88.33u
xm2p D2 VBP VDDA VDDA sg13_hv_pmos w=118u l=2u ng=59
xm2n D2 G2 VSSA VSSA sg13_hv_nmos w=82.6u l=0.45u ng=59
* stage 2 switches, 59 x 1.2u/0.45u; the comparator's charge dummies are left out
xsz G2 AZ_OUT D2 VSSA sg13_hv_nmos w=70.8u l=0.45u ng=59

* line wires across 59 columns, and the MIM bottom plates on the ramp side
xwr RAMP VSSA cparasitic c=1p
xwb GM VSSA cparasitic c=0.6p
xwi AZ_IN VSSA cparasitic c=1p
xwo AZ_OUT VSSA cparasitic c=1p
.ends column_load
