.subckt sae_driver IN OUT VDD VSS
{% for finger in range(cell.in_n_fingers) -%}
XMN1_{{ finger }} MID IN VSS VSS sg13_lv_nmos w={{ (cell.in_n_w / cell.in_n_fingers)|um }} l={{ cell.n_l|um }} ng=1
{% endfor -%}
{% for finger in range(cell.in_p_fingers) -%}
XMP1_{{ finger }} MID IN VDD VDD sg13_lv_pmos w={{ (cell.in_p_w / cell.in_p_fingers)|um }} l={{ cell.p_l|um }} ng=1
{% endfor -%}
{% for finger in range(cell.out_n_fingers) -%}
XMN2_{{ finger }} OUT MID VSS VSS sg13_lv_nmos w={{ (cell.out_n_w / cell.out_n_fingers)|um }} l={{ cell.n_l|um }} ng=1
{% endfor -%}
{% for finger in range(cell.out_p_fingers) -%}
XMP2_{{ finger }} OUT MID VDD VDD sg13_lv_pmos w={{ (cell.out_p_w / cell.out_p_fingers)|um }} l={{ cell.p_l|um }} ng=1
{% endfor -%}
.ends
