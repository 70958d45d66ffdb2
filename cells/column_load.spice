* MAARC load of the other columns
* One comparator with every width scaled by the count n at the same current density and finger width,
* so a flat field on PIX takes n columns through their gain region together, as the ramp and the bias
* lines see them. Every stage is here, down to the output inverter. The count is 64 less the columns
* that a bench draws on their own.
.subckt column_load VDDA VDDD VSSA PIX RAMP VCM VBP AZ_IN AZ_OUT n=59

* input capacitors, n x 2 pF
* area scaled by n; the lost perimeter is 0.3 pF of 118 pF at n = 59
xcp PIX GP cap_cmim w={36.5u*sqrt(n)} l={36.5u*sqrt(n)}
xcm RAMP GM cap_cmim w={36.5u*sqrt(n)} l={36.5u*sqrt(n)}

* input reset to VCM, n x 0.6u/0.45u
xsp GP AZ_IN VCM VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}
xsm GM AZ_IN VCM VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}

* preamp tails, n x 12u/2u at 31 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w={12u*n} l=2u ng={6*n}
* input pair, n x 18u/0.4u in 1.8u fingers
xm1 X GP TAIL VDDA sg13_hv_pmos w={18u*n} l=0.4u ng={10*n}
xm2 XB GM TAIL VDDA sg13_hv_pmos w={18u*n} l=0.4u ng={10*n}
* loads, n x (5.6u, 5.25u and the 0.35u diode finger) at L=3u in 0.35u fingers
* The ramp side is the diode, so its Miller term stays small.
xm3 XB XB VSSA VSSA sg13_hv_nmos w={5.6u*n} l=3u ng={16*n}
xm4 X XB VSSA VSSA sg13_hv_nmos w={5.25u*n} l=3u ng={15*n}
xm5 X X VSSA VSSA sg13_hv_nmos w={0.35u*n} l=3u ng={n}

* coupling capacitors, n x 0.2 pF each
xcc X G2 cap_cmim w={11.5u*sqrt(n)} l={11.5u*sqrt(n)}
xccr XB G2R cap_cmim w={11.5u*sqrt(n)} l={11.5u*sqrt(n)}

* stage 2 halves, n x (1.2u/2u load, 1.4u/0.45u, 0.35u/1u diode) each
xm2p D2 VBP VDDA VDDA sg13_hv_pmos w={1.2u*n} l=2u ng={n}
xm2n D2 G2 VSSA VSSA sg13_hv_nmos w={1.4u*n} l=0.45u ng={n}
xm2d D2 D2 VSSA VSSA sg13_hv_nmos w={0.35u*n} l=1u ng={n}
xm2rp D2R VBP VDDA VDDA sg13_hv_pmos w={1.2u*n} l=2u ng={n}
xm2rn D2R G2R VSSA VSSA sg13_hv_nmos w={1.4u*n} l=0.45u ng={n}
xm2rd D2R D2R VSSA VSSA sg13_hv_nmos w={0.35u*n} l=1u ng={n}
xsz G2 SG D2 VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}
xszr G2R SG D2R VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}

* local gate drive of the stage 2 switches, n x (0.3u, 0.6u, 0.3u/20u, 0.6u and 6u x 6u)
xmazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w={0.3u*n} l=0.45u ng={n}
xmazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w={0.6u*n} l=0.45u ng={n}
xmsgn SG AZOB VSSA VSSA sg13_hv_nmos w={0.3u*n} l=20u ng={n}
xmsgp SG AZOB VDDA VDDA sg13_hv_pmos w={0.6u*n} l=0.45u ng={n}
xcsg SG VSSA cap_cmim w={6u*sqrt(n)} l={6u*sqrt(n)}

* stage 3, n x (4u/2u tail, 2u/0.45u pair, 0.75u/0.5u mirror)
xm3t T3 VBP VDDA VDDA sg13_hv_pmos w={4u*n} l=2u ng={2*n}
xm3a D3 D2R T3 VDDA sg13_hv_pmos w={2u*n} l=0.45u ng={n}
xm3b MB D2 T3 VDDA sg13_hv_pmos w={2u*n} l=0.45u ng={n}
xm3m MB MB VSSA VSSA sg13_hv_nmos w={0.75u*n} l=0.5u ng={n}
xm3o D3 MB VSSA VSSA sg13_hv_nmos w={0.75u*n} l=0.5u ng={n}

* stage 4 and the output inverter on VDDD, n x (0.5u and 0.75u)
xm4s PB MB VSSA VSSA sg13_hv_nmos w={0.5u*n} l=0.5u ng={n}
xm4d PB PB VDDD VDDD sg13_lv_pmos w={0.5u*n} l=0.13u ng={n}
xm4p D4 PB VDDD VDDD sg13_lv_pmos w={0.5u*n} l=0.13u ng={n}
xm4n D4 D3 VSSA VSSA sg13_hv_nmos w={0.5u*n} l=0.5u ng={n}
xmni OUT D4 VSSA VSSA sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
xmpi OUT D4 VDDD VDDD sg13_lv_pmos w={0.75u*n} l=0.13u ng={n}

* line wires across the columns, and the MIM bottom plates on the ramp side
xwr RAMP VSSA cparasitic c={1p*n/59}
xwb GM VSSA cparasitic c={0.6p*n/59}
xwi AZ_IN VSSA cparasitic c={1p*n/59}
xwo AZ_OUT VSSA cparasitic c={1p*n/59}
.ends column_load
