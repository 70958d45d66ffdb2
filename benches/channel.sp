MAARC channel bench: two -6 dB rows, seven transistor columns and a flat field
.include $ROOT/cells/ramp_gen.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/channel.spice

* released comparator gates float at DC, so a 1 TOhm shunt gives the operating point a path
.option rshunt=1e12
* KLU in place of the default sparse solver (the design notes, Bench times, give the comparison)
.option klu

.param lsb={1/4096}
.param tclk=40n
.param trow={771*tclk}
.param t0={2.5*tclk}
.param vreset=2.0
.param vstep=20m
* VTOP and VCM are 18/33 and 13/33 of VDDA in bias_gen
.param vtop_ic={vdd*18/33} vcm_ic={vdd*13/33}

* row 1: one level in each width region, at 0.1 or 0.9 of its step, and two at 0.02 of a step
.param d10=50.9 d11=398.4 d12=1232.3 d13=2454.1 d14=3899.6 d15=30.02 d16=3999.28
* row 2: the bottom, the top and past full scale, and two at 0.98 of a step
* 3914.72 LSB lies 14.72 LSB above the flat field, so that column trips about a clock after the load.
.param d20=0 d21=4.9 d22=4056.4 d23=4095.5 d24=4200 d25=60.98 d26=3914.72
* the other columns, as many as column_load stands for: dark in row 1, bright in row 2
.param load_columns=57
.param dl1=50 dl2=3900

* supplies, one source for each power figure
vdda vdda 0 {vdd}
vdda_col vdda_col 0 {vdd}
vdda_load vdda_load 0 {vdd}
vddd_load vddd_load 0 {vddd}
vddd vddd 0 {vddd}
vddd_col vddd_col 0 {vddd}
vdig vdig 0 {vddd}

* bias pins, currents into the pins through high source impedance
iibias 0 ibias dc 10u
ribias ibias 0 100meg
* IREF carries the trim that benches/channel.py finds before this run and sets as trim_found
iiref 0 iref dc {0.98u*trim_found}
riref iref 0 1g

* clock with 1 ns edges, rising at (k + 0.5) clocks
vclk clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+1n} {vddd})
rrst rst_src rst_n 1k

* START held high, mode 0 (-6 dB), LATENCY in binary on lat2 to lat0
.param latency=4
rstart start vdig 1k
rmode1 mode1 0 1k
rmode0 mode0 0 1k
vlat2 lat2 0 {vddd*floor(latency/4)}
vlat1 lat1 0 {vddd*(floor(latency/2) - 2*floor(latency/4))}
vlat0 lat0 0 {vddd*(latency - 2*floor(latency/2))}

* sequencer and column latches in Icarus
abridge_in [clk rst_n start mode1 mode0 lat2 lat1 lat0 trip_n6 trip_n5 trip_n4 trip_n3 trip_n2 trip_n1 trip_n0]
+ [dclk drst_n dstart dmode1 dmode0 dlat2 dlat1 dlat0 dtrip6 dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0] to_digital
* one threshold, since a clock that passes through an unknown level gives Icarus two posedges
.model to_digital adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)
alogic [dclk drst_n dstart dmode1 dmode0 dlat2 dlat1 dlat0 dtrip6 dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0]
+ [ddac3 ddac2 ddac1 ddac0 dramp_rst daz_in daz_out dpix_rst dpix_tx
+ dc6_11 dc6_10 dc6_9 dc6_8 dc6_7 dc6_6 dc6_5 dc6_4 dc6_3 dc6_2 dc6_1 dc6_0
+ dc5_11 dc5_10 dc5_9 dc5_8 dc5_7 dc5_6 dc5_5 dc5_4 dc5_3 dc5_2 dc5_1 dc5_0
+ dc4_11 dc4_10 dc4_9 dc4_8 dc4_7 dc4_6 dc4_5 dc4_4 dc4_3 dc4_2 dc4_1 dc4_0
+ dc3_11 dc3_10 dc3_9 dc3_8 dc3_7 dc3_6 dc3_5 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0
+ dc2_11 dc2_10 dc2_9 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dc1_11 dc1_10 dc1_9 dc1_8 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc0_11 dc0_10 dc0_9 dc0_8 dc0_7 dc0_6 dc0_5 dc0_4 dc0_3 dc0_2 dc0_1 dc0_0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/maarc_cosim.vvp"]

* controls through kit buffers on VDDD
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
xdut vdda vdda_col vdda_load 0 vddd vddd_col vddd_load 0 ibias iref pix0 pix1 pix2 pix3 pix4 pix5 pix6 pixl
+ dac0 dac1 dac2 dac3 ramp_rst az_in az_out trip0 trip1 trip2 trip3 trip4 trip5 trip6 ramp channel

* comparator outputs through kit inverters to the bridge
xinv0 trip_n0 trip0 vdig 0 sg13g2_inv_1
xinv1 trip_n1 trip1 vdig 0 sg13g2_inv_1
xinv2 trip_n2 trip2 vdig 0 sg13g2_inv_1
xinv3 trip_n3 trip3 vdig 0 sg13g2_inv_1
xinv4 trip_n4 trip4 vdig 0 sg13g2_inv_1
xinv5 trip_n5 trip5 vdig 0 sg13g2_inv_1
xinv6 trip_n6 trip6 vdig 0 sg13g2_inv_1

* pixel source follower: reset level with its release step, then the signal over the transfer
.subckt pixel line d1=0 d2=0 rout=10k cline=1p
vsf sf 0 pwl(0 {vreset+vstep}
+ {t0+89*tclk} {vreset+vstep} {t0+89*tclk+5n} {vreset}
+ {t0+128*tclk} {vreset} {t0+144*tclk} {vreset-d1*lsb}
+ {t0+trow} {vreset-d1*lsb} {t0+trow+20n} {vreset+vstep}
+ {t0+trow+89*tclk} {vreset+vstep} {t0+trow+89*tclk+5n} {vreset}
+ {t0+trow+128*tclk} {vreset} {t0+trow+144*tclk} {vreset-d2*lsb})
rsf sf line {rout}
cwire line 0 {cline}
.ends pixel
xpix0 pix0 pixel d1={d10} d2={d20}
xpix1 pix1 pixel d1={d11} d2={d21}
xpix2 pix2 pixel d1={d12} d2={d22}
xpix3 pix3 pixel d1={d13} d2={d23}
xpix4 pix4 pixel d1={d14} d2={d24}
xpix5 pix5 pixel d1={d15} d2={d25}
xpix6 pix6 pixel d1={d16} d2={d26}
* the load's lines in parallel
xpixl pixl pixel d1={dl1} d2={dl2} rout={10k/load_columns} cline={load_columns*1e-12}


* captured codes as levels for the measures
abridge_code [dc6_11 dc6_10 dc6_9 dc6_8 dc6_7 dc6_6 dc6_5 dc6_4 dc6_3 dc6_2 dc6_1 dc6_0
+ dc5_11 dc5_10 dc5_9 dc5_8 dc5_7 dc5_6 dc5_5 dc5_4 dc5_3 dc5_2 dc5_1 dc5_0
+ dc4_11 dc4_10 dc4_9 dc4_8 dc4_7 dc4_6 dc4_5 dc4_4 dc4_3 dc4_2 dc4_1 dc4_0
+ dc3_11 dc3_10 dc3_9 dc3_8 dc3_7 dc3_6 dc3_5 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0
+ dc2_11 dc2_10 dc2_9 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dc1_11 dc1_10 dc1_9 dc1_8 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc0_11 dc0_10 dc0_9 dc0_8 dc0_7 dc0_6 dc0_5 dc0_4 dc0_3 dc0_2 dc0_1 dc0_0]
+ [c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0
+ c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0
+ c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0] code_level
.model code_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.subckt code_value value b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
bvalue value 0 v={v(b11)*2048 + v(b10)*1024 + v(b9)*512 + v(b8)*256 + v(b7)*128 + v(b6)*64
+ + v(b5)*32 + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)}
.ends code_value
xcode0 code0 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 code_value
xcode1 code1 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 code_value
xcode2 code2 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 code_value
xcode3 code3 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 code_value
xcode4 code4 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 code_value
xcode5 code5 c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 code_value
xcode6 code6 c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0 code_value

* start as a previous row leaves the channel: the ramp and its virtual ground at VTOP and the released
* gates at VCM, since the op sees the logic before its reset, and
* charging 64 columns through the 80 kOhm VCM line would take tens of microseconds
.ic v(ramp)={vtop_ic} v(xdut.xramp.vg)={vtop_ic}
.ic v(xdut.xcol0.gp)={vcm_ic} v(xdut.xcol0.gm)={vcm_ic} v(xdut.xcol1.gp)={vcm_ic} v(xdut.xcol1.gm)={vcm_ic}
.ic v(xdut.xcol2.gp)={vcm_ic} v(xdut.xcol2.gm)={vcm_ic} v(xdut.xcol3.gp)={vcm_ic} v(xdut.xcol3.gm)={vcm_ic}
.ic v(xdut.xcol4.gp)={vcm_ic} v(xdut.xcol4.gm)={vcm_ic} v(xdut.xcol5.gp)={vcm_ic} v(xdut.xcol5.gm)={vcm_ic}
.ic v(xdut.xcol6.gp)={vcm_ic} v(xdut.xcol6.gm)={vcm_ic} v(xdut.xrest.gp)={vcm_ic} v(xdut.xrest.gm)={vcm_ic}

* values that the control section reads
* The bridge threshold goes in on its own, because after the run the name vddd reads the supply node.
.csparam threshold={vddd/2}
.csparam t0={t0} tclk={tclk} trow={trow} lsb={lsb} latency={latency} trim_found={trim_found}
.csparam d10={d10} d11={d11} d12={d12} d13={d13} d14={d14} d15={d15} d16={d16}
.csparam d20={d20} d21={d21} d22={d22} d23={d23} d24={d24} d25={d25} d26={d26}

.control
tran 5n 62.4u
rusage time totiter accept rejected

* timing that the code error reads
let clock_period = tclk
print clock_period
print latency

* ideal levels; the code error clips them to the code range
foreach c 0 1 2 3 4 5 6
  let ideal_r1_c$c = d1$c
  let ideal_r2_c$c = d2$c
  print ideal_r1_c$c ideal_r2_c$c
end

* codes: row 1 is read during row 2, row 2 after its own tail
let t_read1 = t0 + trow + 400*tclk
let t_read2 = t0 + 2*trow + 8*tclk
foreach c 0 1 2 3 4 5 6
  meas tran code_r1_c$c find v(code$c) at=$&t_read1
  meas tran code_r2_c$c find v(code$c) at=$&t_read2
end

* the clock edge that starts each row's conversion, at the bridge threshold
let t_before1 = t0 + 156.75*tclk
let t_before2 = t0 + trow + 156.75*tclk
meas tran edge_r1 when v(clk)=$&threshold rise=1 td=$&t_before1
meas tran edge_r2 when v(clk)=$&threshold rise=1 td=$&t_before2

* trip times at the bridge threshold, watched from row clock 150, after the pixel transfer
* A column already tripped there, as one at 0 LSB may be, is given the watch's start, which lies
* before the capture window and so reads the first code as the latch does. The column at 4200 LSB
* lies past the last step and is left out.
let t_watch1 = t0 + 150.5*tclk
let t_watch2 = t0 + trow + 150.5*tclk
foreach c 0 1 2 3 4 5 6
  meas tran watch_r1_c$c find v(trip_n$c) at=$&t_watch1
  if watch_r1_c$c < threshold
    let trip_r1_c$c = t_watch1
    print trip_r1_c$c
  else
    meas tran trip_r1_c$c when v(trip_n$c)=$&threshold fall=1 td=$&t_watch1
  end
end
foreach c 0 1 2 3 5 6
  meas tran watch_r2_c$c find v(trip_n$c) at=$&t_watch2
  if watch_r2_c$c < threshold
    let trip_r2_c$c = t_watch2
    print trip_r2_c$c
  else
    meas tran trip_r2_c$c when v(trip_n$c)=$&threshold fall=1 td=$&t_watch2
  end
end

* ramp drift in row 2 from the release of stage 2 to the first step, which every column reads as offset
let t_az_out = t0 + trow + 122*tclk
let t_first = t0 + trow + 157*tclk
meas tran ramp_at_release find v(ramp) at=$&t_az_out
meas tran ramp_at_start find v(ramp) at=$&t_first
let ramp_drift_uv = (ramp_at_start - ramp_at_release)*1e6
print ramp_drift_uv

* power over the second row: the ramp generator with bias_gen and level_up (VDDA, VDDD, IBIAS and
* IREF pins), and one column (comparator on VDDA and its inverter on VDDD, the average of seven)
let t_from = t0 + trow
let t_to = t0 + 2*trow
meas tran i_ramp_a avg i(vdda) from=$&t_from to=$&t_to
meas tran i_ramp_d avg i(vddd) from=$&t_from to=$&t_to
meas tran i_col_a avg i(vdda_col) from=$&t_from to=$&t_to
meas tran i_col_d avg i(vddd_col) from=$&t_from to=$&t_to
meas tran v_a avg v(vdda) from=$&t_from to=$&t_to
meas tran v_d avg v(vddd) from=$&t_from to=$&t_to
meas tran v_ibias avg v(ibias) from=$&t_from to=$&t_to
meas tran v_iref avg v(iref) from=$&t_from to=$&t_to
let ramp_power_mw = (-i_ramp_a*v_a - i_ramp_d*v_d + 10e-6*v_ibias + 0.98e-6*trim_found*v_iref)*1e3
let column_power_uw = (-i_col_a*v_a - i_col_d*v_d)/7*1e6
print ramp_power_mw column_power_uw
.endc


.end
