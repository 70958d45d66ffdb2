Level shifter delay into 5 pF

* Supplies
vdda vdda_rail 0 {vdd}
vddd vddd_rail 0 {vddd}

* Drive IN from a kit buffer
vsrc src 0 pwl(0 0 20n 0 20.2n {vddd} 80n {vddd} 80.2n 0)
rsrc src drive 1k
xdrive in drive vddd_rail 0 sg13g2_buf_1

xdut vddd_rail 0 vdda_rail 0 in out outb level_up

* Load each output with 5 pF
xcout out 0 cap_cmim w=57.7u l=57.7u
xcoutb outb 0 cap_cmim w=57.7u l=57.7u

.tran 20p 140n

* Output edges from the input edges
.meas tran out_rise trig v(in) val='vddd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran outb_fall trig v(in) val='vddd/2' rise=1 targ v(outb) val='vdd/2' fall=1
.meas tran out_fall trig v(in) val='vddd/2' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran outb_rise trig v(in) val='vddd/2' fall=1 targ v(outb) val='vdd/2' rise=1
.meas tran delay_rise_ns param='max(out_rise, outb_rise)*1e9'
.meas tran delay_fall_ns param='max(out_fall, outb_fall)*1e9'

.end
