* MAARC channel
.subckt channel VDDA VDDA_COL VDDA_LOAD VSSA VDDD VDDD_COL VDDD_LOAD VSSD IBIAS IREF PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6
+ PIXL DAC0 DAC1 DAC2 DAC3 RAMP_RST AZ_IN AZ_OUT TRIP0 TRIP1 TRIP2 TRIP3 TRIP4 TRIP5 TRIP6 RAMP

* references and column bias lines
xbias VDDA VSSA IBIAS VTOP VCM VBP IB_OTA bias_gen

* control level shifters
xlu0 VDDD VSSD VDDA VSSA DAC0 B0 B0B level_up
xlu1 VDDD VSSD VDDA VSSA DAC1 B1 B1B level_up
xlu2 VDDD VSSD VDDA VSSA DAC2 B2 B2B level_up
xlu3 VDDD VSSD VDDA VSSA DAC3 B3 B3B level_up
xlu4 VDDD VSSD VDDA VSSA RAMP_RST RST RSTB level_up
xlu5 VDDD VSSD VDDA VSSA AZ_IN AZI AZIB level_up
xlu6 VDDD VSSD VDDA VSSA AZ_OUT AZO AZOB level_up

* ramp generator; its reference is held from the inputs' release (AZ_IN)
xramp VDDA VSSA IREF IB_OTA AZI AZIB VTOP B0 B0B B1 B1B B2 B2B B3 B3B RST RSTB RAMP ramp_gen

* seven converting columns
xcol0 VDDA_COL VSSA VDDD_COL VSSD PIX0 RAMP VCM VBP AZI AZO TRIP0 comparator
xcol1 VDDA_COL VSSA VDDD_COL VSSD PIX1 RAMP VCM VBP AZI AZO TRIP1 comparator
xcol2 VDDA_COL VSSA VDDD_COL VSSD PIX2 RAMP VCM VBP AZI AZO TRIP2 comparator
xcol3 VDDA_COL VSSA VDDD_COL VSSD PIX3 RAMP VCM VBP AZI AZO TRIP3 comparator
xcol4 VDDA_COL VSSA VDDD_COL VSSD PIX4 RAMP VCM VBP AZI AZO TRIP4 comparator
xcol5 VDDA_COL VSSA VDDD_COL VSSD PIX5 RAMP VCM VBP AZI AZO TRIP5 comparator
xcol6 VDDA_COL VSSA VDDD_COL VSSD PIX6 RAMP VCM VBP AZI AZO TRIP6 comparator

* the other 57 columns of the array, lumped
xrest VDDA_LOAD VDDD_LOAD VSSA PIXL RAMP VCM VBP AZI AZO column_load n=57
.ends channel
