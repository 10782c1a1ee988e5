.subckt vref_cap VREF VSS
{% for index in range(cell.cap_fingers) -%}
XMCAP_{{ index }} VSS VREF VSS VSS sg13_lv_nmos w={{ finger(cell, "cap")|um }} l={{ cell.cap_l|um }} ng=1
{% endfor -%}
.ends
