* MAARC ramp generator

.subckt ramp_gen VDDA VSSA IREF IB_OTA TRACK TRACKB VTOP B0 B0B B1 B1B B2 B2B B3 B3B RST RSTB RAMP

* DAC into the virtual ground; its dump follower takes the held reference
xdac VDDA VSSA IREF vref B0 B0B B1 B1B B2 B2B B3 B3B vg ramp_dac

* OTA closed around C_int, on the held reference
xloop VDDA VSSA IB_OTA TRACK TRACKB VTOP vref RST RSTB vg RAMP ramp_loop

.ends ramp_gen

* The OTA with ramp_integrator (C_int, its reset switch and the held reference) is a subcircuit of its own
* with the virtual ground as a port, so the ramp bench can hold VG with a source and measure the DAC
* current in the same sample as its transient.
.subckt ramp_loop VDDA VSSA IB_OTA TRACK TRACKB VTOP VREF RST RSTB VG RAMP

xota VDDA VSSA VREF VG RAMP IB_OTA ramp_ota
xint VDDA VSSA TRACK TRACKB VTOP VREF RST RSTB VG RAMP ramp_integrator

* wires between the drawn blocks, and from the generator to the column array
xwramp RAMP VSSA cparasitic c=0.5p
xwvg VG VSSA cparasitic c=20f

.ends ramp_loop
