.subckt bitcell_tile {{ ports|join(" ") }}
{% for row in range(rows) %}{% for column in range(columns) -%}
{% set word, bit = (column, row) if thin else (row, column) -%}
XR{{ row }}C{{ column }} WWL{{ word }} RWL{{ word }} WBL{{ bit }} WBLB{{ bit }} RBL{{ bit }} VDD VSS bitcell_8t
{% endfor %}{% endfor -%}
{% for row in range(rows) %}{% for side in ("L", "R") -%}
XT{{ row }}{{ side }} VDD VSS bitcell_tap
{% endfor %}{% endfor -%}
.ends
