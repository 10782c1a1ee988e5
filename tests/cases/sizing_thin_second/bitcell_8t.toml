[bitcell_8t]
arrangement = "thin"
pd_w = 0.42
pd_l = 0.15
pu_w = 0.17
pu_l = 0.14
ax_w = 0.25
ax_l = 0.135
rd_w = 0.50
rd_l = 0.16
ra_w = 0.45
ra_l = 0.18
