* MAARC load of the other columns
* One comparator with every width scaled by the count n at the same current density and finger width,
* so a flat field on PIX takes n columns through their gain region together, as the ramp and the bias
* lines see them. Every stage is here, down to the output inverter. The count is 64 less the columns
* that a bench draws on their own.
.subckt column_load VDDA VDDD VSSA PIX RAMP VCM VBP AZ_IN AZ_OUT n=59

* input capacitors, n x 2 pF, area scaled by n
* An m of n would put n of the kit's 55 mOhm plate resistors in parallel, and the operating point
* then fails; with both sides scaled the lost perimeter is 1.3 pF of 118 pF at n = 59.
xcp GP PIX cap_cmim w={4.3u*sqrt(n)} l={306.8u*sqrt(n)}
xcm GM RAMP cap_cmim w={4.3u*sqrt(n)} l={306.8u*sqrt(n)}

* input reset to VCM, n x 0.6u/0.45u
xsp GP AZ_IN VCM VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}
xsm GM AZ_IN VCM VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}

* preamp tails, n x 12u/2u at 31 uA
xmt TAIL VBP VDDA VDDA sg13_hv_pmos w={12u*n} l=2u ng={4*n}
* input pair, n x 18u/0.4u in 1.8u fingers
xm1 X GP TAIL VDDA sg13_hv_pmos w={18u*n} l=0.4u ng={10*n}
xm2 XB GM TAIL VDDA sg13_hv_pmos w={18u*n} l=0.4u ng={10*n}
* loads, n x (5.6u and 0.35u a side) at L=3u, the 5.6u in 1.4u fingers
* The ramp side is the diode, so its Miller term stays small.
xm3 XB XB VSSA VSSA sg13_hv_nmos w={5.6u*n} l=3u ng={4*n}
xm3d XB XB VSSA VSSA sg13_hv_nmos w={0.35u*n} l=3u ng={n}
xm4 X XB VSSA VSSA sg13_hv_nmos w={5.6u*n} l=3u ng={4*n}
xm5 X X VSSA VSSA sg13_hv_nmos w={0.35u*n} l=3u ng={n}

* coupling capacitors, n x 0.2 pF each
xcc G2 X cap_cmim w={2.5u*sqrt(n)} l={52.2u*sqrt(n)}
xccr G2R XB cap_cmim w={2.5u*sqrt(n)} l={52.2u*sqrt(n)}

* stage 2 halves, n x (1.2u/2u load, 1.4u/0.45u, 0.35u/1u diode) each
xm2p D2 VBP VDDA VDDA sg13_hv_pmos w={1.2u*n} l=2u ng={n}
xm2n D2 G2 VSSA VSSA sg13_hv_nmos w={1.4u*n} l=0.45u ng={n}
xm2d D2 D2 VSSA VSSA sg13_hv_nmos w={0.35u*n} l=1u ng={n}
xm2rp D2R VBP VDDA VDDA sg13_hv_pmos w={1.2u*n} l=2u ng={n}
xm2rn D2R G2R VSSA VSSA sg13_hv_nmos w={1.4u*n} l=0.45u ng={n}
xm2rd D2R D2R VSSA VSSA sg13_hv_nmos w={0.35u*n} l=1u ng={n}
xsz G2 SG D2 VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}
xszr G2R SG D2R VSSA sg13_hv_nmos w={0.6u*n} l=0.45u ng={n}

* local gate drive of the stage 2 switches, n x (0.3u, 0.6u, 0.3u/20u, 0.6u and 55 fF)
xmazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w={0.3u*n} l=0.45u ng={n}
xmazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w={0.6u*n} l=0.45u ng={n}
xmsgn SG AZOB VSSA VSSA sg13_hv_nmos w={0.3u*n} l=20u ng={n}
xmsgp SG AZOB VDDA VDDA sg13_hv_pmos w={0.6u*n} l=0.45u ng={n}
xcsg SG VSSA cap_cmim w={4.3u*sqrt(n)} l={8.36u*sqrt(n)}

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

* Wiring of the lines and of the input gates, n times one column's as layout/line_loads.py
* extracts it from the drawn strip between two half neighbours (the cw_ parameters)
xwr RAMP VSSA cparasitic c={cw_inm*n}
xwrg RAMP GM cparasitic c={cw_gm_inm*n}
xwm GM VSSA cparasitic c={cw_gm*n}
xwpm GP GM cparasitic c={cw_gm_gp*n}
xwp GP VSSA cparasitic c={cw_gp*n}
xwpp PIX GP cparasitic c={cw_gp_inp*n}
xwb VBP VSSA cparasitic c={cw_vbp*n}
xwv VCM VSSA cparasitic c={cw_vcm*n}
xwi AZ_IN VSSA cparasitic c={cw_az_in*n}
xwo AZ_OUT VSSA cparasitic c={cw_az_out*n}
.ends column_load
