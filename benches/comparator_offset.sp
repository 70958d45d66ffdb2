MAARC comparator offset after auto-zero
.include $ROOT/cells/comparator.spice

.param dv=0.05
.param th=1.8 lsb=244.14u tclk=40n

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

* ramp line: the integrator's output resistance and the conversion load of the other 63 columns
* (3.2 kOhm from an AC run of ramp_gen at tt; 5.5 to 5.7 pF for 59 columns of the drawn strip in
* ramp_load's start load at tt, so 6 pF for 63)
.param rline=3.2k cline=6p
* The crossing runs at the conversion's slowest slope, one LSB a clock, over 3 mV each side.
.param slope={lsb/tclk} span=3m t1=4u
.param t2={t1+2*span/slope}
vramp RAMPS 0 pwl(0 {th} 2.8u {th} 3.8u {th-dv+span} {t1} {th-dv+span} {t2} {th-dv-span})
rramp RAMPS INM {rline}
xwm INM 0 cparasitic c={cline}

* auto-zero controls: az_in opens at 2 us with a 2 ns edge, az_out ten clocks later
vazi AZIS 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
razi AZIS AZ_IN 1k
xwi AZ_IN 0 cparasitic c=0.5p
vazo AZOS 0 pwl(0 {vdd} 2.4u {vdd} 2.402u 0)
razo AZOS AZ_OUT 1k
xwo AZ_OUT 0 cparasitic c=1.5p

* device and its load
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT comparator
xload TRIP_N OUT VDDD 0 sg13g2_inv_1

* The static trip point comes from a second fall at 0.1 mV/us, 0.4 mV above to 0.2 mV below the first
* trip, which the comparator crosses about 0.05 mV late at one LSB a clock.
.param slow=0.1m/1u
.param t4={t1+0.6m/slow}
.csparam th={th} dv={dv} t1={t1} t2={t2} t4={t4} vth={vddd/2}

.control
save v(INM) v(OUT)

* trip at the slowest conversion slope, positive when the comparator trips early
tran 2n $&t2
meas tran low_before find v(OUT) at=$&t1
meas tran v_trip find v(INM) when v(OUT)=$&vth rise=1 td=$&t1
let offset_mv = (v_trip - (th - dv))*1e3

* a run that starts tripped measures nothing
if low_before < $&vth
  print offset_mv
end

* the same auto-zero, then a slow fall across that trip
let v_start = v_trip + 0.4m
let v_end = v_trip - 0.2m
let v_top = th
alter @vramp[pwl] = [ 0 $&v_top 2.8u $&v_top 3.8u $&v_start $&t1 $&v_start $&t4 $&v_end ]
tran 2n $&t4
meas tran low_static find v(OUT) at=$&t1
meas tran v_static find v(INM) when v(OUT)=$&vth rise=1 td=$&t1
let static_offset_mv = (v_static - (th - dv))*1e3
if low_static < $&vth
  print static_offset_mv
end
.endc
.end
