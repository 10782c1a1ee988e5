.subckt sense_latch RBL VREF SAE DOUT VDD VSS
{% for index in range(cell.sa_tail_fingers) -%}
XMTAIL_{{ index }} T SAE VSS VSS sg13_lv_nmos w={{ finger(cell, "sa_tail")|um }} l={{ cell.sa_tail_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_in_fingers) -%}
XMIN1_{{ index }} DP RBL T VSS sg13_lv_nmos w={{ finger(cell, "sa_in")|um }} l={{ cell.sa_in_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_in_fingers) -%}
XMIN2_{{ index }} DN VREF T VSS sg13_lv_nmos w={{ finger(cell, "sa_in")|um }} l={{ cell.sa_in_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_n_fingers) -%}
XMLN1_{{ index }} OUTM OUTP DP VSS sg13_lv_nmos w={{ finger(cell, "sa_n")|um }} l={{ cell.sa_n_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_n_fingers) -%}
XMLN2_{{ index }} OUTP OUTM DN VSS sg13_lv_nmos w={{ finger(cell, "sa_n")|um }} l={{ cell.sa_n_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_p_fingers) -%}
XMLP1_{{ index }} OUTM OUTP VDD VDD sg13_lv_pmos w={{ finger(cell, "sa_p")|um }} l={{ cell.sa_p_l|um }} ng=1
{% endfor -%}
{% for index in range(cell.sa_p_fingers) -%}
XMLP2_{{ index }} OUTP OUTM VDD VDD sg13_lv_pmos w={{ finger(cell, "sa_p")|um }} l={{ cell.sa_p_l|um }} ng=1
{% endfor -%}
XMRS1 OUTM SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS2 OUTP SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS3 DP SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMRS4 DN SAE VDD VDD sg13_lv_pmos w={{ cell.sa_rst_w|um }} l={{ cell.sa_rst_l|um }} ng=1
XMBN1 SET OUTM VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMBP1 SET OUTM VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMBN2 RESET OUTP VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMBP2 RESET OUTP VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN1 DOUT RESET VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN2 DOUT DOUTB VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP1 S1 RESET VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP2 DOUT DOUTB S1 VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN3 DOUTB SET VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSN4 DOUTB DOUT VSS VSS sg13_lv_nmos w={{ cell.sr_n_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP3 S2 SET VDD VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
XMSP4 DOUTB DOUT S2 VDD sg13_lv_pmos w={{ cell.sr_p_w|um }} l={{ cell.sr_l|um }} ng=1
.ends
