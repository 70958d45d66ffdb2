MAARC ramp line load while a flat field crosses
.include $ROOT/cells/column_load.spice

.param level=3900
.param lsb={1/4096} tclk=40n th=1.8 dv={level*lsb}
* the ramp at its widest step, 14 LSB a clock, 150 mV above to 150 mV below the flat field
.param slope={14*lsb/tclk} span=0.15 t1=4u
.param t2={t1+2*span/slope}

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

* 59 pixel lines in parallel: reset level, then the flat field after the release
vpix PIXS 0 pwl(0 1.6 2.64u 1.6 2.7u {1.6-dv})
rpix PIXS PIX {10k/59}
xwp PIX 0 cparasitic c=59p

* The ramp line is driven by a stiff source, so the current it delivers over the slope is the
* load that the integrator sees, the preamps' kick included.
vramp RAMP 0 pwl(0 {th} 2.8u {th} 3.8u {th-dv+span} {t1} {th-dv+span} {t2} {th-dv-span})

* auto-zero controls: az_in opens at 2 us, az_out ten clocks later
vazi AZIS 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
razi AZIS AZ_IN 1k
vazo AZOS 0 pwl(0 {vdd} 2.4u {vdd} 2.402u 0)
razo AZOS AZ_OUT 1k

xload VDDA VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT column_load

.csparam slope={slope} t1={t1} t2={t2} tclk={tclk}
.control
save i(vramp) v(RAMP)
tran 1n $&t2

* load seen by the ramp, averaged over each clock as the integrator averages its current, from the
* third clock of the slope, once the line current has settled to it
linearize i(vramp)
let load_pf = i(vramp)/slope*1e12
let per_clock = floor(tclk/1n + 0.5)
let first = floor(t1/1n + 0.5) + 2*per_clock
let clocks = floor((t2 - t1)/tclk) - 3
let averages = vector(clocks)
let index = 0
while index < clocks
  let a = first + index*per_clock
  let b = a + per_clock - 1
  let averages[index] = mean(load_pf[a,b])
  let index = index + 1
end
let load_start_pf = averages[0]
let load_change_pf = maximum(averages) - minimum(averages)
print load_start_pf load_change_pf
.endc
.end
