* MAARC comparator strips abutted three wide

* The shared lines run across the strips; each column keeps its own input, output and inner nodes.
.subckt comparator_array VDDA VSSA VDDD VSSD INM VCM VBP AZ_IN AZ_OUT INP1 INP2 INP3 OUT1 OUT2 OUT3
x1 VDDA VSSA VDDD VSSD INP1 INM VCM VBP AZ_IN AZ_OUT OUT1 D2_1 D2S_1 D2R_1 D2RS_1 GP_1 GM_1 G2_1 G2R_1
+ X_1 XB_1 comparator_core
x2 VDDA VSSA VDDD VSSD INP2 INM VCM VBP AZ_IN AZ_OUT OUT2 D2_2 D2S_2 D2R_2 D2RS_2 GP_2 GM_2 G2_2 G2R_2
+ X_2 XB_2 comparator_core
x3 VDDA VSSA VDDD VSSD INP3 INM VCM VBP AZ_IN AZ_OUT OUT3 D2_3 D2S_3 D2R_3 D2RS_3 GP_3 GM_3 G2_3 G2R_3
+ X_3 XB_3 comparator_core
.ends comparator_array
