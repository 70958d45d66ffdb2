MAARC channel bench: two -6 dB rows, five transistor columns
.include ../cells/ramp_gen.spice
.include ../cells/channel.spice

.param vddd=1.2
.param lsb={1.0/4096}
.param tclk=40n
.param trow={771*tclk}
.param t0={4*tclk}
.param trim=1
.param vreset=2.0
.param vstep=20m

* row 1 near 50, 400, 1230, 2460 and 3900 LSB, mid-step
.param d10=50.5 d11=400 d12=1229.5 d13=2458.5 d14=3894
* row 2 at 0 and 4 LSB, near 4060, at 4095.5 and above full scale
.param d20=0 d21=4 d22=4062 d23=4095.5 d24=4200

* supplies, split so that each power figure has its own source
vdda vdda 0 {vdd}
vdda_col vdda_col 0 {vdd}
vddd vddd 0 {vddd}
vddd_col vddd_col 0 {vddd}
vdig vdig 0 {vddd}

* bias pins, current into each pin through a high source impedance
iibias 0 ibias 10u
ribias ibias 0 100meg
iiref 0 iref {0.98u*trim}
riref iref 0 1g

* clock and static inputs with source impedance and edges
vclk clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2*tclk+tclk/4} 0 {2*tclk+tclk/4+1n} {vddd})
rrst rst_src rst_n 1k
rstart start 0 1k
vstart start_src 0 {vddd}
rstart2 start_src start 1k
rmode1 mode1 0 1k
rmode0 mode0 0 1k
rlat2 lat2 vdig 1k
rlat1 lat1 0 1k
rlat0 lat0 vdig 1k

* sequencer and column latches in Icarus
abridge_in [clk rst_n start mode1 mode0 lat2 lat1 lat0 trip_n4 trip_n3 trip_n2 trip_n1 trip_n0]
+ [dclk drst_n dstart dmode1 dmode0 dlat2 dlat1 dlat0 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0] to_digital
.model to_digital adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=100p fall_delay=100p)
alogic [dclk drst_n dstart dmode1 dmode0 dlat2 dlat1 dlat0 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0]
+ [ddac3 ddac2 ddac1 ddac0 dramp_rst daz_in daz_out dpix_rst dpix_tx
+ dc4_11 dc4_10 dc4_9 dc4_8 dc4_7 dc4_6 dc4_5 dc4_4 dc4_3 dc4_2 dc4_1 dc4_0
+ dc3_11 dc3_10 dc3_9 dc3_8 dc3_7 dc3_6 dc3_5 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0
+ dc2_11 dc2_10 dc2_9 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dc1_11 dc1_10 dc1_9 dc1_8 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc0_11 dc0_10 dc0_9 dc0_8 dc0_7 dc0_6 dc0_5 dc0_4 dc0_3 dc0_2 dc0_1 dc0_0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/maarc_cosim.vvp"]

* control outputs to the kit buffers on VDDD
abridge_ctl [ddac3 ddac2 ddac1 ddac0 dramp_rst daz_in daz_out] [sdac3 sdac2 sdac1 sdac0 sramp_rst saz_in saz_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
xbuf3 dac3 sdac3 vdig 0 sg13g2_buf_1
xbuf2 dac2 sdac2 vdig 0 sg13g2_buf_1
xbuf1 dac1 sdac1 vdig 0 sg13g2_buf_1
xbuf0 dac0 sdac0 vdig 0 sg13g2_buf_1
xbufr ramp_rst sramp_rst vdig 0 sg13g2_buf_1
xbufi az_in saz_in vdig 0 sg13g2_buf_1
xbufo az_out saz_out vdig 0 sg13g2_buf_1

* the channel
xdut vdda vdda_col 0 vddd vddd_col 0 ibias iref pix0 pix1 pix2 pix3 pix4
+ dac0 dac1 dac2 dac3 ramp_rst az_in az_out trip0 trip1 trip2 trip3 trip4 ramp channel

* comparator outputs through kit inverters to the bridges
xinv0 trip_n0 trip0 vdig 0 sg13g2_inv_1
xinv1 trip_n1 trip1 vdig 0 sg13g2_inv_1
xinv2 trip_n2 trip2 vdig 0 sg13g2_inv_1
xinv3 trip_n3 trip3 vdig 0 sg13g2_inv_1
xinv4 trip_n4 trip4 vdig 0 sg13g2_inv_1

* captured codes as analog levels for the measures
abridge_code [dc4_11 dc4_10 dc4_9 dc4_8 dc4_7 dc4_6 dc4_5 dc4_4 dc4_3 dc4_2 dc4_1 dc4_0
+ dc3_11 dc3_10 dc3_9 dc3_8 dc3_7 dc3_6 dc3_5 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0
+ dc2_11 dc2_10 dc2_9 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dc1_11 dc1_10 dc1_9 dc1_8 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc0_11 dc0_10 dc0_9 dc0_8 dc0_7 dc0_6 dc0_5 dc0_4 dc0_3 dc0_2 dc0_1 dc0_0]
+ [c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0] code_level
.model code_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcode0 code0 0 v={v(c0_11)*2048 + v(c0_10)*1024 + v(c0_9)*512 + v(c0_8)*256 + v(c0_7)*128 + v(c0_6)*64 + v(c0_5)*32 + v(c0_4)*16 + v(c0_3)*8 + v(c0_2)*4 + v(c0_1)*2 + v(c0_0)*1}
rcode0 code0 0 1meg
bcode1 code1 0 v={v(c1_11)*2048 + v(c1_10)*1024 + v(c1_9)*512 + v(c1_8)*256 + v(c1_7)*128 + v(c1_6)*64 + v(c1_5)*32 + v(c1_4)*16 + v(c1_3)*8 + v(c1_2)*4 + v(c1_1)*2 + v(c1_0)*1}
rcode1 code1 0 1meg
bcode2 code2 0 v={v(c2_11)*2048 + v(c2_10)*1024 + v(c2_9)*512 + v(c2_8)*256 + v(c2_7)*128 + v(c2_6)*64 + v(c2_5)*32 + v(c2_4)*16 + v(c2_3)*8 + v(c2_2)*4 + v(c2_1)*2 + v(c2_0)*1}
rcode2 code2 0 1meg
bcode3 code3 0 v={v(c3_11)*2048 + v(c3_10)*1024 + v(c3_9)*512 + v(c3_8)*256 + v(c3_7)*128 + v(c3_6)*64 + v(c3_5)*32 + v(c3_4)*16 + v(c3_3)*8 + v(c3_2)*4 + v(c3_1)*2 + v(c3_0)*1}
rcode3 code3 0 1meg
bcode4 code4 0 v={v(c4_11)*2048 + v(c4_10)*1024 + v(c4_9)*512 + v(c4_8)*256 + v(c4_7)*128 + v(c4_6)*64 + v(c4_5)*32 + v(c4_4)*16 + v(c4_3)*8 + v(c4_2)*4 + v(c4_1)*2 + v(c4_0)*1}
rcode4 code4 0 1meg

* pixel source followers: 10 kOhm, 1 pF line, 20 mV reset release, transfer over 16 clocks
vpix0 psrc0 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+116*tclk} {vreset} {t0+132*tclk} {vreset-d10*lsb}
+ {t0+trow} {vreset-d10*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+116*tclk} {vreset} {t0+trow+132*tclk} {vreset-d20*lsb})
rpix0 psrc0 pix0 10k
cline0 pix0 0 1p
vpix1 psrc1 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+116*tclk} {vreset} {t0+132*tclk} {vreset-d11*lsb}
+ {t0+trow} {vreset-d11*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+116*tclk} {vreset} {t0+trow+132*tclk} {vreset-d21*lsb})
rpix1 psrc1 pix1 10k
cline1 pix1 0 1p
vpix2 psrc2 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+116*tclk} {vreset} {t0+132*tclk} {vreset-d12*lsb}
+ {t0+trow} {vreset-d12*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+116*tclk} {vreset} {t0+trow+132*tclk} {vreset-d22*lsb})
rpix2 psrc2 pix2 10k
cline2 pix2 0 1p
vpix3 psrc3 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+116*tclk} {vreset} {t0+132*tclk} {vreset-d13*lsb}
+ {t0+trow} {vreset-d13*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+116*tclk} {vreset} {t0+trow+132*tclk} {vreset-d23*lsb})
rpix3 psrc3 pix3 10k
cline3 pix3 0 1p
vpix4 psrc4 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+116*tclk} {vreset} {t0+132*tclk} {vreset-d14*lsb}
+ {t0+trow} {vreset-d14*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+116*tclk} {vreset} {t0+trow+132*tclk} {vreset-d24*lsb})
rpix4 psrc4 pix4 10k
cline4 pix4 0 1p

* timing references for the control section
vtzero ntzero 0 {t0}
rtzero ntzero 0 1meg
vtclock ntclock 0 {tclk}
rtclock ntclock 0 1meg

* ideal codes, clipped to the code range
.meas tran ideal_r1_c0 param='d10'
.meas tran ideal_r1_c1 param='d11'
.meas tran ideal_r1_c2 param='d12'
.meas tran ideal_r1_c3 param='d13'
.meas tran ideal_r1_c4 param='d14'
.meas tran ideal_r2_c0 param='max(d20,0)'
.meas tran ideal_r2_c1 param='d21'
.meas tran ideal_r2_c2 param='d22'
.meas tran ideal_r2_c3 param='min(d23,4095)'
.meas tran ideal_r2_c4 param='min(d24,4095)'

.control
* trim run over one row (772 clocks after t0): IREF is scaled so that the fall from the released level
* to code 4083 is 4083 LSB
tran 0.5n 31.6u
meas tran tzero find v(ntzero) at=1n
meas tran tclock find v(ntclock) at=1n
let t_flat = tzero + 156*tclock
meas tran v_start find v(ramp) at=$&t_flat
let level = v_start - 1.2207e-4
meas tran t_leave when v(ramp)=$&level fall=1 td=$&t_flat
let lag = t_leave - (tzero + 157.5*tclock)
let t_end = tzero + 764*tclock + lag
meas tran v_end find v(ramp) at=$&t_end
let trim_found = 4083*2.44140625e-4/(v_start - v_end)
let ramp_lag_ns = lag*1e9
print trim_found ramp_lag_ns
alterparam trim = $&trim_found
reset

* two rows back to back with the trimmed reference
tran 0.5n 65.2u

* captured codes: row 1 is held during row 2, row 2 after its tail
let t_row1 = tzero + 971*tclock
let t_row2 = tzero + 1602*tclock
meas tran code_r1_c0 find v(code0) at=$&t_row1
meas tran code_r1_c1 find v(code1) at=$&t_row1
meas tran code_r1_c2 find v(code2) at=$&t_row1
meas tran code_r1_c3 find v(code3) at=$&t_row1
meas tran code_r1_c4 find v(code4) at=$&t_row1
meas tran code_r2_c0 find v(code0) at=$&t_row2
meas tran code_r2_c1 find v(code1) at=$&t_row2
meas tran code_r2_c2 find v(code2) at=$&t_row2
meas tran code_r2_c3 find v(code3) at=$&t_row2
meas tran code_r2_c4 find v(code4) at=$&t_row2

* power over the second row: ramp group (VDDA, VDDD, bias pins) and one column (average of five)
let t_from = tzero + 771*tclock
let t_to = tzero + 2*771*tclock
meas tran i_ramp_a avg i(vdda) from=$&t_from to=$&t_to
meas tran i_ramp_d avg i(vddd) from=$&t_from to=$&t_to
meas tran i_col_a avg i(vdda_col) from=$&t_from to=$&t_to
meas tran i_col_d avg i(vddd_col) from=$&t_from to=$&t_to
meas tran v_ibias avg v(ibias) from=$&t_from to=$&t_to
meas tran v_iref avg v(iref) from=$&t_from to=$&t_to
meas tran v_a avg v(vdda) from=$&t_from to=$&t_to
meas tran v_d avg v(vddd) from=$&t_from to=$&t_to
let ramp_power_mw = (-i_ramp_a*v_a - i_ramp_d*v_d + 10e-6*v_ibias + 0.98e-6*trim_found*v_iref)*1e3
let column_power_uw = (-i_col_a*v_a - i_col_d*v_d)/5*1e6
print ramp_power_mw column_power_uw
.endc
.end
