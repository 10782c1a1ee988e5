.subckt sae_chain RE SAE VDD VSS
{% for stage in range(cell.stages) -%}
XD{{ stage }} {{ "RE" if stage == 0 else "D%d" % stage }} D{{ stage + 1 }} VDD VSS sae_delay
{% endfor -%}
XDRV D{{ cell.stages }} SAE VDD VSS sae_driver
.ends
