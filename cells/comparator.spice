* MAARC column comparator

* The drawn core brings the stage 2 auto-zero switch out on D2S and the gates on GP, GM and G2,
* so the loop and noise benches can reach them. The column ties D2S to D2 here.
.subckt comparator VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT
xcore VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 GP GM G2 comparator_core
.ends comparator
