* MAARC ramp generator

.subckt ramp_gen VDDA VSSA IREF IB_OTA VTOP B0 B0B B1 B1B B2 B2B B3 B3B RST RSTB RAMP

* DAC into the virtual ground
xdac VDDA VSSA IREF VTOP B0 B0B B1 B1B B2 B2B B3 B3B vg ramp_dac

* integrator
xota VDDA VSSA VTOP vg RAMP IB_OTA ramp_ota
* 81.6u x 81.6u at 1.5 fF/um2 plus edge gives 10.0 pF
xcint RAMP vg cap_cmim w=81.6u l=81.6u

* reset switch
xnrst RAMP RST vg VSSA sg13_hv_nmos w=1u l=0.45u
xprst RAMP RSTB vg VDDA sg13_hv_pmos w=1u l=0.45u

* wire from the generator to the column array
xwramp RAMP VSSA cparasitic c=0.5p
xwvg vg VSSA cparasitic c=20f

.ends ramp_gen
