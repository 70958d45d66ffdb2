MAARC comparator delay at 244 uV beyond its own trip point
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

* ramp line: the integrator's output resistance and the conversion load of the other 63 columns
* (3.2 kOhm from an AC run of ramp_gen at tt; 5.5 to 5.7 pF for 59 columns of the drawn strip in
* ramp_load's start load at tt, so 6 pF for 63)
.param th=1.8 lsb=244.14u rline=3.2k cline=6p
* The search ramp is slow enough that the trip point lies within a few uV of the static one.
.param slope=0.1m/1u span=0.5m tsearch=3u
.param tstop1={tsearch+2*span/slope}
vramp RAMPS 0 pwl(0 {th} 2.8u {th} 2.9u {th+span} {tsearch} {th+span} {tstop1} {th-span})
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

* The step source leads the line by its time constant, so the line itself falls 488 uV in 1 ns
* while the comparator's own kick still meets the line's real impedance.
.param kick={rline*cline*2*lsb/1n}
.csparam lsb={lsb} kick={kick} tstop1={tstop1} vth={vddd/2} th={th}

.control
save v(INM) v(OUT)

* trip point after auto-zero, from a slow fall
tran 1n $&tstop1
meas tran v_trip find v(INM) when v(OUT)=$&vth rise=1 td=2.9u
let trip_uv = (v_trip - th)*1e6
print trip_uv

* same auto-zero, then one LSB above the trip point and a step to 244 uV below it
let v_above = v_trip + lsb
let v_above_lead = v_above - kick
let v_below_lead = v_trip - lsb - kick
let v_below = v_trip - lsb
set trip = $&v_trip
alter @vramp[pwl] = [ 0 $&th 2.8u $&th 2.9u $&v_above 3.5u $&v_above 3.500001u $&v_above_lead 3.500999u $&v_below_lead 3.501u $&v_below 3.6u $&v_below ]
tran 0.1n 3.6u 3.3u
meas tran low_before find v(OUT) at=3.49u
meas tran t_in when v(INM)=$trip fall=1 td=3.45u
meas tran t_out when v(OUT)=$&vth rise=1 td=3.45u

* a run that starts tripped measures nothing
if low_before < vth
  let delay_ns = (t_out - t_in)*1e9
  print delay_ns
else
  echo "the comparator reads tripped before the step"
end
.endc
.end
