* Level shifter 1.2 V to 3.3 V

.subckt level_up VDDD VSSD VDDA VSSA IN OUT OUTB

* Invert input on VDDD
xinv inb IN VDDD VSSD sg13g2_inv_1

* Cross-coupled core
* The pull-downs see only VDDD on the gate (ss -20 C, VDDD 1.08 V: about 22 uA/um at L=0.45u, gm/ID table).
* Against these pull-ups at VDDA 3.63 V the core sticks below W=2.5u and takes 6 ns at 4u (level_up bench,
* ss -20 C split supply), so 8u leaves a factor of 3 in width.
xn1 a IN VSSA VSSA sg13_hv_nmos w=8u l=0.45u ng=2
xn2 b inb VSSA VSSA sg13_hv_nmos w=8u l=0.45u ng=2
* Long enough to lose the fight, wide enough to lift the first buffer in about 0.3 ns
xp1 a b VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xp2 b a VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* Buffer OUT from a
* Taper of about 5 into 5 pF, last stage near 10 mA at VGS 3.3 V (430 uA/um nmos, 150 uA/um pmos, gm/ID table)
xa1n a1 a VSSA VSSA sg13_hv_nmos w=1u l=0.45u
xa1p a1 a VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
xa2n a2 a1 VSSA VSSA sg13_hv_nmos w=5u l=0.45u ng=2
xa2p a2 a1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=2
xa3n OUT a2 VSSA VSSA sg13_hv_nmos w=24u l=0.45u ng=8
xa3p OUT a2 VDDA VDDA sg13_hv_pmos w=60u l=0.4u ng=8

* Buffer OUTB from b
xb1n b1 b VSSA VSSA sg13_hv_nmos w=1u l=0.45u
xb1p b1 b VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
xb2n b2 b1 VSSA VSSA sg13_hv_nmos w=5u l=0.45u ng=2
xb2p b2 b1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=2
xb3n OUTB b2 VSSA VSSA sg13_hv_nmos w=24u l=0.45u ng=8
xb3p OUTB b2 VDDA VDDA sg13_hv_pmos w=60u l=0.4u ng=8
.ends level_up
