MAARC comparator delay at 244 uV overdrive
.include $ROOT/cells/comparator.spice

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

* pixel side, held at its reset level through the pixel source resistance
vpix PIXS 0 1.6
rpix PIXS INP 10k
xwp INP 0 cparasitic c=1p

* ramp side, held at the threshold, then 1 LSB above, then a 1 ns step to 1 LSB below
.param th=1.8 lsb=244.14u
vramp RAMPS 0 pwl(0 {th} 4.6u {th} 4.601u {th+lsb} 5u {th+lsb} 5.001u {th-lsb})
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


* measures
.tran 0.1n 5.08u 4.9u
.meas tran low_before find v(OUT) at=4.99u
.meas tran t_in when v(INM)='th' fall=1 td=5u
.meas tran t_out when v(OUT)='vddd/2' rise=1 td=5u
.meas tran delay_ns param='(t_out-t_in)*1e9'
.end
