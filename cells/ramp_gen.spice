* MAARC ramp generator

.subckt ramp_gen VDDA VSSA IREF IB_OTA VTOP B0 B0B B1 B1B B2 B2B B3 B3B RST RSTB RAMP

* DAC into the virtual ground
xdac VDDA VSSA IREF VTOP B0 B0B B1 B1B B2 B2B B3 B3B vg ramp_dac

* integrator
xint VDDA VSSA IB_OTA VTOP RST RSTB vg RAMP ramp_integrator

.ends ramp_gen

* The integrator is a subcircuit of its own with the virtual ground as a port, so the ramp bench
* can hold VG with a source and measure the DAC current in the same sample as its transient.
.subckt ramp_integrator VDDA VSSA IB_OTA VTOP RST RSTB VG RAMP

* OTA and C_int
xota VDDA VSSA VTOP VG RAMP IB_OTA ramp_ota
* 81.6u x 81.6u at 1.5 fF/um2 plus edge gives 10.0 pF
xcint RAMP VG cap_cmim w=81.6u l=81.6u

* reset switch
xnrst RAMP RST VG VSSA sg13_hv_nmos w=1u l=0.45u
xprst RAMP RSTB VG VDDA sg13_hv_pmos w=1u l=0.45u

* wire from the generator to the column array
xwramp RAMP VSSA cparasitic c=0.5p
xwvg VG VSSA cparasitic c=20f

.ends ramp_integrator
