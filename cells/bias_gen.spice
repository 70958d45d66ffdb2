* MAARC bias generator
.subckt bias_gen VDDA VSSA IBIAS VTOP VCM VBP IB_OTA

* input diode and mirrors
* L=2u, W=4u: 2.5 uA/um, gm/ID 6 (gmid_hv, nmos L=2), so mirror error from Vds is small
xmn_in IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=4u l=2u ng=2
* 1:1 copy sinks 10 uA from the OTA bias input
xmn_ota IB_OTA IBIAS VSSA VSSA sg13_hv_nmos w=4u l=2u ng=2
* half of the input diode sets 5 uA in the column bias diode
xmn_col VBP IBIAS VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1

* column bias diode
* W=2u L=2u at 5 uA as the columns copy it (2.5 uA/um, gm/ID about 5)
xmp_col VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xcbp VDDA VBP cap_cmim w=36.5u l=36.5u

* reference divider
* 33 equal units of 10 kOhm (rppd w=1u l=38.4u), 10 uA from VDDA: VTOP at 18/33 and VCM at 13/33 of VDDA
xr1 VDDA t1 VSSA rppd w=1u l=38.4u
xr2 t1 t2 VSSA rppd w=1u l=38.4u
xr3 t2 t3 VSSA rppd w=1u l=38.4u
xr4 t3 t4 VSSA rppd w=1u l=38.4u
xr5 t4 t5 VSSA rppd w=1u l=38.4u
xr6 t5 t6 VSSA rppd w=1u l=38.4u
xr7 t6 t7 VSSA rppd w=1u l=38.4u
xr8 t7 t8 VSSA rppd w=1u l=38.4u
xr9 t8 t9 VSSA rppd w=1u l=38.4u
xr10 t9 t10 VSSA rppd w=1u l=38.4u
xr11 t10 t11 VSSA rppd w=1u l=38.4u
xr12 t11 t12 VSSA rppd w=1u l=38.4u
xr13 t12 t13 VSSA rppd w=1u l=38.4u
xr14 t13 t14 VSSA rppd w=1u l=38.4u
xr15 t14 VTOPR VSSA rppd w=1u l=38.4u
xr16 VTOPR t16 VSSA rppd w=1u l=38.4u
xr17 t16 t17 VSSA rppd w=1u l=38.4u
xr18 t17 t18 VSSA rppd w=1u l=38.4u
xr19 t18 t19 VSSA rppd w=1u l=38.4u
xr20 t19 VCMR VSSA rppd w=1u l=38.4u
xr21 VCMR t21 VSSA rppd w=1u l=38.4u
xr22 t21 t22 VSSA rppd w=1u l=38.4u
xr23 t22 t23 VSSA rppd w=1u l=38.4u
xr24 t23 t24 VSSA rppd w=1u l=38.4u
xr25 t24 t25 VSSA rppd w=1u l=38.4u
xr26 t25 t26 VSSA rppd w=1u l=38.4u
xr27 t26 t27 VSSA rppd w=1u l=38.4u
xr28 t27 t28 VSSA rppd w=1u l=38.4u
xr29 t28 t29 VSSA rppd w=1u l=38.4u
xr30 t29 t30 VSSA rppd w=1u l=38.4u
xr31 t30 t31 VSSA rppd w=1u l=38.4u
xr32 t31 t32 VSSA rppd w=1u l=38.4u
xr33 t32 VSSA VSSA rppd w=1u l=38.4u

* reference filters
* VTOP: 82 kOhm source, 5 pF, pole near 390 kHz
xrtop VTOPR VTOP VSSA rppd w=1u l=4u
xctop VTOP VSSA cap_cmim w=57.7u l=57.7u
* VCM: 80 kOhm source, 10 pF, so 128 column gates resetting by 10 mV move it by 0.5 mV
xrcm VCMR VCM VSSA rppd w=1u l=4u
xccm VCM VSSA cap_cmim w=81.6u l=81.6u

* line wires to 64 columns
xwbp VBP VSSA cparasitic c=1p
xwcm VCM VSSA cparasitic c=1p
.ends bias_gen
