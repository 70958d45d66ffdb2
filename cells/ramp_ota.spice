* MAARC ramp OTA

.subckt ramp_ota VDDA VSSA INP INM OUT IB

* bias input, IB sinks 10 uA
xpbias IB IB VDDA VDDA sg13_hv_pmos w=8u l=2u
xpnb nb IB VDDA VDDA sg13_hv_pmos w=8u l=2u
xpnc nc IB VDDA VDDA sg13_hv_pmos w=8u l=2u
xnnb nb nb VSSA VSSA sg13_hv_nmos w=5u l=2u
xnpc pc nb VSSA VSSA sg13_hv_nmos w=5u l=2u

* cascode gates
* The NMOS cascode source must clear xn7/xn8 at ss_cold and still leave xn9 its margin at ff_hot. A 1u/1u
* diode's overdrive spreads too far over the corners for both, so both diodes are 3.5u/4.5u in strong
* inversion, which spreads half as much; the PMOS one puts xp3/xp4 about 0.2 V clear. Least VDS - VDSAT
* over the ramp: xn8 121 mV at ss_cold, xn7 127 mV at tt, xn9 127 mV at ff_hot (ramp bench, extracted).
xnncas nc nc VSSA VSSA sg13_hv_nmos w=3.5u l=4.5u
xppcas pc pc VDDA VDDA sg13_hv_pmos w=3.5u l=4.5u

* input pair and tail, 20 uA a side
* gm/ID about 16 at W/L 48 gives 320 uS (own DC sweep, NMOS W=10u L=1u)
xn1 f1 INP tail VSSA sg13_hv_nmos w=48u l=1u ng=4
xn2 f2 INM tail VSSA sg13_hv_nmos w=48u l=1u ng=4
xntail tail nb VSSA VSSA sg13_hv_nmos w=20u l=2u

* folding sources, 30 uA each
xp3 f1 IB VDDA VDDA sg13_hv_pmos w=24u l=2u
xp4 f2 IB VDDA VDDA sg13_hv_pmos w=24u l=2u

* PMOS cascodes
xp5 x pc f1 VDDA sg13_hv_pmos w=8u l=1u
xp6 OUT pc f2 VDDA sg13_hv_pmos w=8u l=1u

* NMOS cascode mirror
xn7 y1 x VSSA VSSA sg13_hv_nmos w=20u l=2u
xn8 y2 x VSSA VSSA sg13_hv_nmos w=20u l=2u
xn9 x nc y1 VSSA sg13_hv_nmos w=10u l=1u
xn10 OUT nc y2 VSSA sg13_hv_nmos w=10u l=1u

.ends ramp_ota
