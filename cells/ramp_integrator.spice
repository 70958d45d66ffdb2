* MAARC ramp integrator: C_int, its reset switch and the held ramp reference, drawn by layout/ramp_core.py

.subckt ramp_integrator VDDA VSSA TRACK TRACKB VTOP VREF RST RSTB VG RAMP

* 81.6u x 81.6u at 1.5 fF/um2 plus edge gives 10.0 pF. The top plate is on the virtual ground, so the
* Metal5 bottom plate's capacitance to the substrate (60 fF extracted) loads RAMP, which the OTA drives,
* and not VG, where it would add to the DAC's output capacitance and to the loop's noise gain. It is
* drawn as two squares of half the area, since the kit allows at most 5,625 um2 a MIM.
xcint VG RAMP cap_cmim w=81.6u l=81.6u

* reset switch, a transmission gate of 1u/0.45u a side: about 2 kOhm on, so the 10 pF resets with a
* time constant of 20 ns, well inside the reset phase; its charge lands on C_int as a start level that
* the comparators store at the input release
xnrst RAMP RST VG VSSA sg13_hv_nmos w=1u l=0.45u
xprst RAMP RSTB VG VDDA sg13_hv_pmos w=1u l=0.45u

* held ramp reference: VREF tracks VTOP (18/33 of VDDA) while TRACK is high and is held on 2 pF from the
* inputs' release, so the ramp does not follow VDDA during a conversion. The gate of 0.6u/0.45u a side
* puts about 1 fC on the hold capacitor, a pedestal of about 0.5 mV that settles long before the
* preamps' outputs are stored at the stage 2 release. Only gates load VREF (the OTA's input and the DAC's
* dump follower), so junction leakage alone drains it: under 1 fA, 0.1 uV over a 164 us linear row.
xntr VREF TRACK VTOP VSSA sg13_hv_nmos w=0.6u l=0.45u
xptr VREF TRACKB VTOP VDDA sg13_hv_pmos w=0.6u l=0.45u
* 36.5u x 36.5u gives 2.0 pF; top plate on VREF, the Metal5 plate's substrate capacitance on VSSA
xchold VREF VSSA cap_cmim w=36.5u l=36.5u

.ends ramp_integrator
