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
* 20 pF: when a flat field trips, 59 stage 2 loads kick VBP through their gate-drain capacitance;
* with 2 pF it rose 1.9 mV and moved the next column's trip by half a clock (channel bench, tt).
* The top plate is on VBP, so the Metal5 plate's capacitance to the substrate sits on VDDA.
xcbp VBP VDDA cap_cmim w=115.5u l=115.5u

* reference dividers
* Each is 33 equal units of 10 kOhm (rppd w=1u l=38.4u) carrying 10 uA from VDDA. VTOP and VCM have
* a string each, because the pixel reset step pulls the VCM line during auto-zero, and on a shared
* string that pull moved VTOP, and with it the ramp, by 10 mV after the release (channel bench, tt).
* VTOP at 18/33 of VDDA
xrt1 VDDA t1 VSSA rppd w=1u l=38.4u
xrt2 t1 t2 VSSA rppd w=1u l=38.4u
xrt3 t2 t3 VSSA rppd w=1u l=38.4u
xrt4 t3 t4 VSSA rppd w=1u l=38.4u
xrt5 t4 t5 VSSA rppd w=1u l=38.4u
xrt6 t5 t6 VSSA rppd w=1u l=38.4u
xrt7 t6 t7 VSSA rppd w=1u l=38.4u
xrt8 t7 t8 VSSA rppd w=1u l=38.4u
xrt9 t8 t9 VSSA rppd w=1u l=38.4u
xrt10 t9 t10 VSSA rppd w=1u l=38.4u
xrt11 t10 t11 VSSA rppd w=1u l=38.4u
xrt12 t11 t12 VSSA rppd w=1u l=38.4u
xrt13 t12 t13 VSSA rppd w=1u l=38.4u
xrt14 t13 t14 VSSA rppd w=1u l=38.4u
xrt15 t14 VTOPR VSSA rppd w=1u l=38.4u
xrt16 VTOPR t16 VSSA rppd w=1u l=38.4u
xrt17 t16 t17 VSSA rppd w=1u l=38.4u
xrt18 t17 t18 VSSA rppd w=1u l=38.4u
xrt19 t18 t19 VSSA rppd w=1u l=38.4u
xrt20 t19 t20 VSSA rppd w=1u l=38.4u
xrt21 t20 t21 VSSA rppd w=1u l=38.4u
xrt22 t21 t22 VSSA rppd w=1u l=38.4u
xrt23 t22 t23 VSSA rppd w=1u l=38.4u
xrt24 t23 t24 VSSA rppd w=1u l=38.4u
xrt25 t24 t25 VSSA rppd w=1u l=38.4u
xrt26 t25 t26 VSSA rppd w=1u l=38.4u
xrt27 t26 t27 VSSA rppd w=1u l=38.4u
xrt28 t27 t28 VSSA rppd w=1u l=38.4u
xrt29 t28 t29 VSSA rppd w=1u l=38.4u
xrt30 t29 t30 VSSA rppd w=1u l=38.4u
xrt31 t30 t31 VSSA rppd w=1u l=38.4u
xrt32 t31 t32 VSSA rppd w=1u l=38.4u
xrt33 t32 VSSA VSSA rppd w=1u l=38.4u

* VCM at 13/33 of VDDA
xrc1 VDDA c1 VSSA rppd w=1u l=38.4u
xrc2 c1 c2 VSSA rppd w=1u l=38.4u
xrc3 c2 c3 VSSA rppd w=1u l=38.4u
xrc4 c3 c4 VSSA rppd w=1u l=38.4u
xrc5 c4 c5 VSSA rppd w=1u l=38.4u
xrc6 c5 c6 VSSA rppd w=1u l=38.4u
xrc7 c6 c7 VSSA rppd w=1u l=38.4u
xrc8 c7 c8 VSSA rppd w=1u l=38.4u
xrc9 c8 c9 VSSA rppd w=1u l=38.4u
xrc10 c9 c10 VSSA rppd w=1u l=38.4u
xrc11 c10 c11 VSSA rppd w=1u l=38.4u
xrc12 c11 c12 VSSA rppd w=1u l=38.4u
xrc13 c12 c13 VSSA rppd w=1u l=38.4u
xrc14 c13 c14 VSSA rppd w=1u l=38.4u
xrc15 c14 c15 VSSA rppd w=1u l=38.4u
xrc16 c15 c16 VSSA rppd w=1u l=38.4u
xrc17 c16 c17 VSSA rppd w=1u l=38.4u
xrc18 c17 c18 VSSA rppd w=1u l=38.4u
xrc19 c18 c19 VSSA rppd w=1u l=38.4u
xrc20 c19 VCMR VSSA rppd w=1u l=38.4u
xrc21 VCMR c21 VSSA rppd w=1u l=38.4u
xrc22 c21 c22 VSSA rppd w=1u l=38.4u
xrc23 c22 c23 VSSA rppd w=1u l=38.4u
xrc24 c23 c24 VSSA rppd w=1u l=38.4u
xrc25 c24 c25 VSSA rppd w=1u l=38.4u
xrc26 c25 c26 VSSA rppd w=1u l=38.4u
xrc27 c26 c27 VSSA rppd w=1u l=38.4u
xrc28 c27 c28 VSSA rppd w=1u l=38.4u
xrc29 c28 c29 VSSA rppd w=1u l=38.4u
xrc30 c29 c30 VSSA rppd w=1u l=38.4u
xrc31 c30 c31 VSSA rppd w=1u l=38.4u
xrc32 c31 c32 VSSA rppd w=1u l=38.4u
xrc33 c32 VSSA VSSA rppd w=1u l=38.4u

* reference filters
* VTOP: 82 kOhm source, 5 pF, pole near 390 kHz
xrtop VTOPR VTOP VSSA rppd w=1u l=4u
xctop VTOP VSSA cap_cmim w=57.7u l=57.7u
* VCM: 80 kOhm source, 10 pF, so 128 column gates resetting by 10 mV move it by 0.5 mV
xrcm VCMR VCM VSSA rppd w=1u l=4u
xccm VCM VSSA cap_cmim w=81.6u l=81.6u

* wires from the generator to the column array; the array's own lines are in column_load
xwbp VBP VSSA cparasitic c=1p
xwcm VCM VSSA cparasitic c=1p
.ends bias_gen
