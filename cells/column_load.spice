* MAARC load of 59 columns
.subckt column_load VDDA VSSA RAMP VCM VBP AZ_IN AZ_OUT

* ramp-side input capacitors, 59 x 2 pF
xcm RAMP GM cap_cmim w=280.5u l=280.5u
* ramp-side reset switches, 59 x w=0.6u
xsm GM AZ_IN VCM VSSA sg13_hv_nmos w=35.4u l=0.45u ng=59
* ramp-side preamp gates, 59 x w=16u l=0.5u
xgm VDDA GM VDDA VDDA sg13_hv_pmos w=944u l=0.5u ng=236

* pixel-side input capacitors to the column lines, which hold AC ground
xcp GP VSSA cap_cmim w=280.5u l=280.5u
xsp GP AZ_IN VCM VSSA sg13_hv_nmos w=35.4u l=0.45u ng=59
xgp VDDA GP VDDA VDDA sg13_hv_pmos w=944u l=0.5u ng=236

* stage 2 switches, dummy inverters and coupling nodes on AZ_OUT
xsz GZ AZ_OUT DZ VSSA sg13_hv_nmos w=35.4u l=0.45u ng=59
xcz GZ VSSA cap_cmim w=61.5u l=61.5u
xazn AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w=17.7u l=0.45u ng=59
xazp AZOB AZ_OUT VDDA VDDA sg13_hv_pmos w=35.4u l=0.45u ng=59
xrz DZ VSSA VSSA VSSA sg13_hv_nmos w=118u l=0.45u ng=59
xczg DZ GZ cparasitic c=1f

* VBP gates, 59 x (8u + 2u + 2u) of PMOS at L=2u
xbp VDDA VBP VDDA VDDA sg13_hv_pmos w=708u l=2u ng=59

* line wires across 64 columns
xwr RAMP VSSA cparasitic c=1p
xwi AZ_IN VSSA cparasitic c=1p
xwo AZ_OUT VSSA cparasitic c=1p
.ends column_load
