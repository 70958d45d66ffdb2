MAARC integrator loop gain at the conversion and auto-zero loads
.include $ROOT/cells/comparator.spice

* Released comparator gates float at DC, so a 1 TOhm shunt gives the operating point a path.
.option rshunt=1e12

.param az=0
.param vramp_dc=-0.5

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
iiref 0 IREF dc 0.98u
riref IREF 0 1g
xbias VDDA 0 IBIAS VTOP VCM VBP IB_OTA bias_gen

* DAC at code 7, bits through their driver resistance
vbh BH 0 {vdd}
vbl BL 0 0
rb0 BH B0 1k
rb0b BL B0B 1k
rb1 BH B1 1k
rb1b BL B1B 1k
rb2 BH B2 1k
rb2b BL B2B 1k
rb3 BL B3 1k
rb3b BH B3B 1k
xdac VDDA 0 IREF VREF B0 B0B B1 B1B B2 B2B B3 B3B VG ramp_dac

* integrator as in the ramp generator, loop broken at the OTA output
* The ramp also returns to the OTA through the column capacitors, VCM and the VTOP divider
* when the inputs are reset, so the break is on the output, which both loops share.
xota VDDA 0 VREF VG OTAO IB_OTA ramp_ota
vinj RAMP OTAO dc 0 ac 1
iinj 0 OTAO dc 0 ac 0
rrst RST 0 1k
rrstb RSTB VDDA 1k
* the reference tracks VTOP, as it does until the inputs' release
vtrack TRACK 0 {vdd}
vtrackb TRACKB 0 0
xint VDDA 0 TRACK TRACKB VTOP VREF RST RSTB VG RAMP ramp_integrator
xwramp RAMP 0 cparasitic c=0.5p
xwvg VG 0 cparasitic c=20f

* DC-only feedback holds the ramp mid-swing, 0.5 V below VTOP
vdcfb RAMP RFB {vramp_dc}
ldcfb RFB VG 1e15
* The inductor leaves the loop open in the transient start-up that ngspice falls back on when gmin stepping
* fails, as it did at ff_hot, so the operating point starts from the loop's levels at nominal VDDA.
.nodeset v(VG)=1.8 v(VREF)=1.8 v(VTOP)=1.8 v(RFB)=1.8 v(RAMP)=1.3 v(OTAO)=1.3

* conversion load (az 0) or full load (az 1): five columns and the other 59
vazs AZS 0 {az*vdd}
razi AZS AZ_IN 1k
razo AZS AZ_OUT 1k
vpix PIXS 0 2.0
rpix PIXS PIX 10k
xwpix PIX 0 cparasitic c=1p
xc0 VDDA 0 VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT OUT0 comparator
xc1 VDDA 0 VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT OUT1 comparator
xc2 VDDA 0 VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT OUT2 comparator
xc3 VDDA 0 VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT OUT3 comparator
xc4 VDDA 0 VDDD 0 PIX RAMP VCM VBP AZ_IN AZ_OUT OUT4 comparator

* the other 59 columns on their own pixel lines: 10 kOhm/59 and 59 x 1 pF
vpixl PIXLS 0 2.0
rpixl PIXLS PIXL {10k/59}
xwpixl PIXL 0 cparasitic c=59p
xrest VDDA VDDD 0 PIXL RAMP VCM VBP AZ_IN AZ_OUT column_load

.control
set wr_singlescale
save v(OTAO) v(RAMP) v(VG) v(VTOP) i(vinj)
op
print v(RAMP) v(VG) v(VTOP)

* voltage injection
ac dec 20 0.1 1g
let tv = -v(OTAO)/v(RAMP)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 0.1 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy

* combined loop gain (Middlebrook)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop.txt tre tim
meas ac t_low_db find vdb(t) at=1
meas ac f_unity when vdb(t)=0
.endc
.end
