* Eight sense columns with their output latches

.subckt hs_columns8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_N S0 S0_N S1 S1_N SAE DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VNW VDD VSS

* sense columns: pair 2k on mux input 0, pair 2k+1 on input 1
XCOL0 BL0 BLB0 BL1 BLB1 PRE_N S0 S0_N S1 S1_N SAE OUTP0 OUTN0 VNW VDD VSS hs_column
XCOL1 BL2 BLB2 BL3 BLB3 PRE_N S0 S0_N S1 S1_N SAE OUTP1 OUTN1 VNW VDD VSS hs_column
XCOL2 BL4 BLB4 BL5 BLB5 PRE_N S0 S0_N S1 S1_N SAE OUTP2 OUTN2 VNW VDD VSS hs_column
XCOL3 BL6 BLB6 BL7 BLB7 PRE_N S0 S0_N S1 S1_N SAE OUTP3 OUTN3 VNW VDD VSS hs_column
XCOL4 BL8 BLB8 BL9 BLB9 PRE_N S0 S0_N S1 S1_N SAE OUTP4 OUTN4 VNW VDD VSS hs_column
XCOL5 BL10 BLB10 BL11 BLB11 PRE_N S0 S0_N S1 S1_N SAE OUTP5 OUTN5 VNW VDD VSS hs_column
XCOL6 BL12 BLB12 BL13 BLB13 PRE_N S0 S0_N S1 S1_N SAE OUTP6 OUTN6 VNW VDD VSS hs_column
XCOL7 BL14 BLB14 BL15 BLB15 PRE_N S0 S0_N S1 S1_N SAE OUTP7 OUTN7 VNW VDD VSS hs_column

* output latches, one under each column
XLAT0 OUTN0 OUTP0 DOUT0 DOUTB0 VDD VSS hs_outlatch
XLAT1 OUTN1 OUTP1 DOUT1 DOUTB1 VDD VSS hs_outlatch
XLAT2 OUTN2 OUTP2 DOUT2 DOUTB2 VDD VSS hs_outlatch
XLAT3 OUTN3 OUTP3 DOUT3 DOUTB3 VDD VSS hs_outlatch
XLAT4 OUTN4 OUTP4 DOUT4 DOUTB4 VDD VSS hs_outlatch
XLAT5 OUTN5 OUTP5 DOUT5 DOUTB5 VDD VSS hs_outlatch
XLAT6 OUTN6 OUTP6 DOUT6 DOUTB6 VDD VSS hs_outlatch
XLAT7 OUTN7 OUTP7 DOUT7 DOUTB7 VDD VSS hs_outlatch
.ends hs_columns8
