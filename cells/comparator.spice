* MAARC column comparator

* The drawn core brings the stage 2 auto-zero switches out on D2S and D2RS and its inner nodes on
* GP, GM, G2, G2R, X and XB, so the loop and noise benches can reach them. The column ties each
* switch to its drain here.
.subckt comparator VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT
xcore VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 D2R D2R GP GM G2 G2R X XB comparator_core
.ends comparator
