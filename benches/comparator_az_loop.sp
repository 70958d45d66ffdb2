MAARC comparator auto-zero loop gain

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

* inputs at their auto-zero levels through their source resistances
vpix PIXS 0 1.6
rpix PIXS INP 10k
vramp RAMPS 0 1.8
rramp RAMPS INM 3.2k

* all auto-zero switches closed
vazi AZ_IN 0 {vdd}
vazo AZ_OUT 0 {vdd}

* Each stage 2 gate-drain loop is broken between its drain and its switch (D2S, D2RS). The input
* reset holds the gates at VCM, a fixed reference, and no signal returns to them, so it is not a loop.
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R X XB comparator_core
vinj D2S D2 dc 0 ac 1
iinj 0 D2 dc 0 ac 0
vinjr D2RS D2R dc 0 ac 0
iinjr 0 D2R dc 0 ac 0
xload TRIP_N OUT VDDD 0 sg13g2_inv_1

.control
save v(D2) v(D2S) i(vinj) v(D2R) v(D2RS) i(vinjr)

* signal half: voltage injection, then current injection
ac dec 40 1k 10g
let tv = -v(D2)/v(D2S)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let iy = -i(vinj)
let ti = -(iy - 1)/iy

* combined loop gain (Middlebrook)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_out.txt t
meas ac t_dc find vm(t) at=1k

* reference half, the same way
alter iinj acmag=0
alter vinjr acmag=1
ac dec 40 1k 10g
let tv = -v(D2R)/v(D2RS)
alter vinjr acmag=0
alter iinjr acmag=1
ac dec 40 1k 10g
let iy = -i(vinjr)
let ti = -(iy - 1)/iy
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_ref.txt t
meas ac t_ref_dc find vm(t) at=1k
.endc
.end
