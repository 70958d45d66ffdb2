MAARC comparator offset after auto-zero
.include $ROOT/cells/comparator.spice

.param dv=0.05
.param top=1.8 span=5m

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

* pixel side: reset level, then the signal steps it down by dv after the release
vpix PIXS 0 pwl(0 1.6 2.64u 1.6 2.7u {1.6-dv})
rpix PIXS INP 10k
xwp INP 0 cparasitic c=1p

* ramp side: fall to 5 mV above the ideal trip point, then cross it at 1 mV/us
vramp RAMPS 0 pwl(0 {top} 2.8u {top} 3.8u {top-dv+span} 4.4u {top-dv+span} 14.4u {top-dv-span})
rramp RAMPS INM 1k
xwm INM 0 cparasitic c=0.2p

* auto-zero controls: az_in opens at 2 us with a 2 ns edge through 1 kOhm, az_out ten clocks later
* through the 1.5 kOhm of its line driver into the line's 1.5 pF, as in the channel
vazi AZIS 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
razi AZIS AZ_IN 1k
xwi AZ_IN 0 cparasitic c=0.5p
vazo AZOS 0 pwl(0 {vdd} 2.4u {vdd} 2.4002u 0)
razo AZOS AZ_OUT 1.5k
xwo AZ_OUT 0 cparasitic c=1.5p

* device and its load
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT comparator
xload TRIP_N OUT VDDD 0 sg13g2_inv_1

* trip point against the ideal one, positive when the comparator trips early
.tran 2n 14.4u
.meas tran low_before find v(OUT) at=4.4u
.meas tran t_trip when v(OUT)='vddd/2' rise=1 td=4.4u
.meas tran v_trip find v(INM) when v(OUT)='vddd/2' rise=1 td=4.4u
.meas tran offset_mv param='(v_trip-(top-dv))*1e3'
.end
