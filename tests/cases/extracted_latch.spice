* sense_latch, a short made-up extraction for the record tests
.subckt sense_latch RBL VREF SAE DOUT VDD VSS
X0 DP RBL T VSS sg13_lv_nmos w=1.5u l=0.4u
Cw0 RBL VSS 1.0e-15
Cw1 RBL DP 0.5e-15
Cw2 VREF VSS 2.5e-15
Cw3 VREF VDD 1.0e-15
Cw4 SAE VREF 0.2e-15
Cw5 SAE VSS 3.0e-15
.ends
