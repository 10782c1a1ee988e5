.subckt bitcell_tile {{ ports|join(" ") }}
{% for row in range(rows) %}{% for column in range(columns) -%}
XR{{ row }}C{{ column }} WWL{{ row }} RWL{{ row }} WBL{{ column }} WBLB{{ column }} RBL{{ column }} VDD VSS bitcell_8t
{% endfor %}{% endfor -%}
{% for row in range(rows) %}{% for side in ("L", "R") -%}
XT{{ row }}{{ side }} VDD VSS bitcell_tap
{% endfor %}{% endfor -%}
.ends
