* MAARC ramp DAC

.subckt ramp_dac VDDA VSSA IREF VTOP B0 B0B B1 B1B B2 B2B B3 B3B OUT

* reference input and its NMOS copies
* long NMOS for the 1 uA mirrors, gm/ID about 12 (own DC sweep, W=2u L=8u at 1 uA)
xnref IREF IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xnmir pref IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xnbias vbc IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xntail0 btail IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xntail1 btail IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xntail2 btail IREF VSSA VSSA sg13_hv_nmos w=2u l=8u
xntail3 btail IREF VSSA VSSA sg13_hv_nmos w=2u l=8u

* PMOS reference, 16 units wide
* its gate is taken from the cascode drain, so the stack sits at the units' drain voltage
xpref0 rs1 pref VDDA VDDA sg13_hv_pmos w=48u l=20u
xpref1 rs2 pref rs1 VDDA sg13_hv_pmos w=48u l=20u
xpref2 rs3 pref rs2 VDDA sg13_hv_pmos w=48u l=20u
xpref3 rtop pref rs3 VDDA sg13_hv_pmos w=48u l=20u
xprefc pref vbc rtop VDDA sg13_hv_pmos w=48u l=2u

* cascode gate
* VSG about 1.35 V at 0.98 uA leaves the unit stacks about 0.5 V (own DC sweep, W=2u L=12u)
xpbias vbc vbc VDDA VDDA sg13_hv_pmos w=2u l=12u

* unit sources
* four W=3u L=20u in series act as one 3u x 80u device, 240 um2 at gm/ID about 5,
* so 4.5 mV um / sqrt(240 um2) x 5 and 3 nm / 3u give about 0.15 % sigma per unit
xu0a u0s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu0b u0s2 pref u0s1 VDDA sg13_hv_pmos w=3u l=20u
xu0c u0s3 pref u0s2 VDDA sg13_hv_pmos w=3u l=20u
xu0d u0top pref u0s3 VDDA sg13_hv_pmos w=3u l=20u
xu0e u0sw vbc u0top VDDA sg13_hv_pmos w=3u l=2u
xu0f OUT B0B u0sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu0g dump B0 u0sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu1a u1s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu1b u1s2 pref u1s1 VDDA sg13_hv_pmos w=3u l=20u
xu1c u1s3 pref u1s2 VDDA sg13_hv_pmos w=3u l=20u
xu1d u1top pref u1s3 VDDA sg13_hv_pmos w=3u l=20u
xu1e u1sw vbc u1top VDDA sg13_hv_pmos w=3u l=2u
xu1f OUT B1B u1sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu1g dump B1 u1sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu2a u2s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu2b u2s2 pref u2s1 VDDA sg13_hv_pmos w=3u l=20u
xu2c u2s3 pref u2s2 VDDA sg13_hv_pmos w=3u l=20u
xu2d u2top pref u2s3 VDDA sg13_hv_pmos w=3u l=20u
xu2e u2sw vbc u2top VDDA sg13_hv_pmos w=3u l=2u
xu2f OUT B1B u2sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu2g dump B1 u2sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu3a u3s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu3b u3s2 pref u3s1 VDDA sg13_hv_pmos w=3u l=20u
xu3c u3s3 pref u3s2 VDDA sg13_hv_pmos w=3u l=20u
xu3d u3top pref u3s3 VDDA sg13_hv_pmos w=3u l=20u
xu3e u3sw vbc u3top VDDA sg13_hv_pmos w=3u l=2u
xu3f OUT B2B u3sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu3g dump B2 u3sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu4a u4s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu4b u4s2 pref u4s1 VDDA sg13_hv_pmos w=3u l=20u
xu4c u4s3 pref u4s2 VDDA sg13_hv_pmos w=3u l=20u
xu4d u4top pref u4s3 VDDA sg13_hv_pmos w=3u l=20u
xu4e u4sw vbc u4top VDDA sg13_hv_pmos w=3u l=2u
xu4f OUT B2B u4sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu4g dump B2 u4sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu5a u5s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu5b u5s2 pref u5s1 VDDA sg13_hv_pmos w=3u l=20u
xu5c u5s3 pref u5s2 VDDA sg13_hv_pmos w=3u l=20u
xu5d u5top pref u5s3 VDDA sg13_hv_pmos w=3u l=20u
xu5e u5sw vbc u5top VDDA sg13_hv_pmos w=3u l=2u
xu5f OUT B2B u5sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu5g dump B2 u5sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu6a u6s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu6b u6s2 pref u6s1 VDDA sg13_hv_pmos w=3u l=20u
xu6c u6s3 pref u6s2 VDDA sg13_hv_pmos w=3u l=20u
xu6d u6top pref u6s3 VDDA sg13_hv_pmos w=3u l=20u
xu6e u6sw vbc u6top VDDA sg13_hv_pmos w=3u l=2u
xu6f OUT B2B u6sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu6g dump B2 u6sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu7a u7s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu7b u7s2 pref u7s1 VDDA sg13_hv_pmos w=3u l=20u
xu7c u7s3 pref u7s2 VDDA sg13_hv_pmos w=3u l=20u
xu7d u7top pref u7s3 VDDA sg13_hv_pmos w=3u l=20u
xu7e u7sw vbc u7top VDDA sg13_hv_pmos w=3u l=2u
xu7f OUT B3B u7sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu7g dump B3 u7sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu8a u8s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu8b u8s2 pref u8s1 VDDA sg13_hv_pmos w=3u l=20u
xu8c u8s3 pref u8s2 VDDA sg13_hv_pmos w=3u l=20u
xu8d u8top pref u8s3 VDDA sg13_hv_pmos w=3u l=20u
xu8e u8sw vbc u8top VDDA sg13_hv_pmos w=3u l=2u
xu8f OUT B3B u8sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu8g dump B3 u8sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu9a u9s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu9b u9s2 pref u9s1 VDDA sg13_hv_pmos w=3u l=20u
xu9c u9s3 pref u9s2 VDDA sg13_hv_pmos w=3u l=20u
xu9d u9top pref u9s3 VDDA sg13_hv_pmos w=3u l=20u
xu9e u9sw vbc u9top VDDA sg13_hv_pmos w=3u l=2u
xu9f OUT B3B u9sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu9g dump B3 u9sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu10a u10s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu10b u10s2 pref u10s1 VDDA sg13_hv_pmos w=3u l=20u
xu10c u10s3 pref u10s2 VDDA sg13_hv_pmos w=3u l=20u
xu10d u10top pref u10s3 VDDA sg13_hv_pmos w=3u l=20u
xu10e u10sw vbc u10top VDDA sg13_hv_pmos w=3u l=2u
xu10f OUT B3B u10sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu10g dump B3 u10sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu11a u11s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu11b u11s2 pref u11s1 VDDA sg13_hv_pmos w=3u l=20u
xu11c u11s3 pref u11s2 VDDA sg13_hv_pmos w=3u l=20u
xu11d u11top pref u11s3 VDDA sg13_hv_pmos w=3u l=20u
xu11e u11sw vbc u11top VDDA sg13_hv_pmos w=3u l=2u
xu11f OUT B3B u11sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu11g dump B3 u11sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu12a u12s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu12b u12s2 pref u12s1 VDDA sg13_hv_pmos w=3u l=20u
xu12c u12s3 pref u12s2 VDDA sg13_hv_pmos w=3u l=20u
xu12d u12top pref u12s3 VDDA sg13_hv_pmos w=3u l=20u
xu12e u12sw vbc u12top VDDA sg13_hv_pmos w=3u l=2u
xu12f OUT B3B u12sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu12g dump B3 u12sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu13a u13s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu13b u13s2 pref u13s1 VDDA sg13_hv_pmos w=3u l=20u
xu13c u13s3 pref u13s2 VDDA sg13_hv_pmos w=3u l=20u
xu13d u13top pref u13s3 VDDA sg13_hv_pmos w=3u l=20u
xu13e u13sw vbc u13top VDDA sg13_hv_pmos w=3u l=2u
xu13f OUT B3B u13sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu13g dump B3 u13sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu14a u14s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu14b u14s2 pref u14s1 VDDA sg13_hv_pmos w=3u l=20u
xu14c u14s3 pref u14s2 VDDA sg13_hv_pmos w=3u l=20u
xu14d u14top pref u14s3 VDDA sg13_hv_pmos w=3u l=20u
xu14e u14sw vbc u14top VDDA sg13_hv_pmos w=3u l=2u
xu14f OUT B3B u14sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu14g dump B3 u14sw VDDA sg13_hv_pmos w=0.3u l=0.45u
* unit 15 always dumps, so the dump buffer never runs empty and the array stays 4 x 4
xu15a u15s1 pref VDDA VDDA sg13_hv_pmos w=3u l=20u
xu15b u15s2 pref u15s1 VDDA sg13_hv_pmos w=3u l=20u
xu15c u15s3 pref u15s2 VDDA sg13_hv_pmos w=3u l=20u
xu15d u15top pref u15s3 VDDA sg13_hv_pmos w=3u l=20u
xu15e u15sw vbc u15top VDDA sg13_hv_pmos w=3u l=2u
xu15f dump VSSA u15sw VDDA sg13_hv_pmos w=0.3u l=0.45u
xu15g OUT VDDA u15sw VDDA sg13_hv_pmos w=0.3u l=0.45u

* edge dummies, off, one for each device of the ring drawn around the array
xdum0 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum1 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum2 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum4 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum5 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum6 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum7 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum8 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum9 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum10 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum11 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum12 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum13 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum14 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum15 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum16 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum17 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum18 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum19 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum20 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum21 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum22 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum23 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum24 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum25 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum26 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum27 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum28 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum29 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum30 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum31 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum32 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum33 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum34 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum35 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum36 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum37 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum38 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum39 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum40 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum41 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum42 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u
xdum43 VDDA VDDA VDDA VDDA sg13_hv_pmos w=3u l=20u

* dump buffer
* a follower of VTOP holds the dump node within tens of mV of OUT, so a unit
* that changes side does not recharge its switch node from the integrator
xnb1 bm VTOP btail VSSA sg13_hv_nmos w=4u l=2u
xnb2 dump dump btail VSSA sg13_hv_nmos w=4u l=2u
xpb1 bm bm VDDA VDDA sg13_hv_pmos w=2u l=4u
xpb2 dump bm VDDA VDDA sg13_hv_pmos w=2u l=4u

.ends ramp_dac
