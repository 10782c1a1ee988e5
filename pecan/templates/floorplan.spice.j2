.subckt {{ name }} {{ ports|join(" ") }}
{% for row in range(rows) %}{% for word in range(words) -%}
XR{{ row }}C{{ word }} WWL{{ word }} RWL{{ word }} WBL{{ row }} WBLB{{ row }} RBL{{ row }} VVDD VSS bitcell_8t
{% endfor -%}
XT{{ row }}L VVDD VSS bitcell_tap
XT{{ row }}R VVDD VSS bitcell_tap
XWD{{ row }} DIN{{ row }} WE PREB SLEEP WBL{{ row }} WBLB{{ row }} RBL{{ row }} VDD VSS write_driver
XSA{{ row }} RBL{{ row }} VREF SAE DOUT{{ row }} VDD VSS sense_latch
{% endfor -%}
{% for word in range(words) -%}
XWW{{ word }} WWL_SEL{{ word }} WE WWL{{ word }} VDD VSS wordline_driver
XRW{{ word }} RWL_SEL{{ word }} RE RWL{{ word }} VDD VSS wordline_driver
{% endfor -%}
{% if array -%}
XHDR SLEEP VDD VVDD VSS sleep_header
XCHAIN RE SAE VDD VSS sae_chain
XCAP VREF VSS vref_cap
{% endif -%}
.ends
