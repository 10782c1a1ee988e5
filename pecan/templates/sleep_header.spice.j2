.subckt sleep_header SLEEP VDD VVDD VSS
{% for finger in range(cell.hdr_fingers) -%}
XMH{{ finger }} VVDD SLEEP VDD VDD sg13_lv_pmos w={{ cell.hdr_w|um }} l={{ cell.hdr_l|um }} ng=1
{% endfor -%}
{% if cell.clamp -%}
XMCLAMP VVDD VVDD VDD VDD sg13_lv_pmos w={{ cell.clamp_w|um }} l={{ cell.clamp_l|um }} ng=1
{% endif -%}
.ends
