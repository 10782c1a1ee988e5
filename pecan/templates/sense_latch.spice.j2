.subckt sense_latch RBL VREF SAE DOUT VDD VSS
XMTAIL T SAE VSS VSS sg13_lv_nmos w={{ cell.sa_tail_w|um }} l={{ cell.sa_tail_l|um }} ng=1
XMIN1 DP RBL T VSS sg13_lv_nmos w={{ cell.sa_in_w|um }} l={{ cell.sa_in_l|um }} ng=1
XMIN2 DN VREF T VSS sg13_lv_nmos w={{ cell.sa_in_w|um }} l={{ cell.sa_in_l|um }} ng=1
XMLN1 OUTM OUTP DP VSS sg13_lv_nmos w={{ cell.sa_n_w|um }} l={{ cell.sa_n_l|um }} ng=1
XMLN2 OUTP OUTM DN VSS sg13_lv_nmos w={{ cell.sa_n_w|um }} l={{ cell.sa_n_l|um }} ng=1
XMLP1 OUTM OUTP VDD VDD sg13_lv_pmos w={{ cell.sa_p_w|um }} l={{ cell.sa_p_l|um }} ng=1
XMLP2 OUTP OUTM VDD VDD sg13_lv_pmos w={{ cell.sa_p_w|um }} l={{ cell.sa_p_l|um }} ng=1
XMRS1 OUTM SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS2 OUTP SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS3 DP SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS4 DN SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMSN1 DOUT OUTM S1 VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN2 S1 DOUTB VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP1 DOUT OUTM VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP2 DOUT DOUTB VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN3 DOUTB OUTP S2 VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN4 S2 DOUT VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP3 DOUTB OUTP VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP4 DOUTB DOUT VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
.ends
