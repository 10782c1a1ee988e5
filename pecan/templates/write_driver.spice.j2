.subckt write_driver DIN WE PREB SLEEP WBL WBLB RBL VDD VSS
XMIN DINB DIN VSS VSS sg13_lv_nmos w={{ cell.inv_n_w|um }} l={{ cell.inv_l|um }} ng=1
XMIP DINB DIN VDD VDD sg13_lv_pmos w={{ cell.inv_p_w|um }} l={{ cell.inv_l|um }} ng=1
{% for index in range(cell.wd_fingers) -%}
XMWN1_{{ index }} WBL WE N1_{{ index }} VSS sg13_lv_nmos w={{ finger(cell, "wd")|um }} l={{ cell.wd_l|um }} ng=1
XMWN2_{{ index }} N1_{{ index }} DINB VSS VSS sg13_lv_nmos w={{ finger(cell, "wd")|um }} l={{ cell.wd_l|um }} ng=1
XMWN3_{{ index }} WBLB WE N2_{{ index }} VSS sg13_lv_nmos w={{ finger(cell, "wd")|um }} l={{ cell.wd_l|um }} ng=1
XMWN4_{{ index }} N2_{{ index }} DIN VSS VSS sg13_lv_nmos w={{ finger(cell, "wd")|um }} l={{ cell.wd_l|um }} ng=1
{% endfor -%}
XMWP1 WBL WE P1 VDD sg13_lv_pmos w={{ cell.wpu_w|um }} l={{ cell.wpu_l|um }} ng=1
XMWP2 P1 SLEEP VDD VDD sg13_lv_pmos w={{ cell.wpu_w|um }} l={{ cell.wpu_l|um }} ng=1
XMWP3 WBLB WE P2 VDD sg13_lv_pmos w={{ cell.wpu_w|um }} l={{ cell.wpu_l|um }} ng=1
XMWP4 P2 SLEEP VDD VDD sg13_lv_pmos w={{ cell.wpu_w|um }} l={{ cell.wpu_l|um }} ng=1
XMPR1 RBL PREB P3 VDD sg13_lv_pmos w={{ cell.pre_w|um }} l={{ cell.pre_l|um }} ng=1
XMPR2 P3 SLEEP VDD VDD sg13_lv_pmos w={{ cell.pre_w|um }} l={{ cell.pre_l|um }} ng=1
.ends
