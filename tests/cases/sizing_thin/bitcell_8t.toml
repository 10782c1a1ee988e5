[bitcell_8t]
arrangement = "thin"
pd_w = 0.30
pd_l = 0.13
pu_w = 0.30
pu_l = 0.13
ax_w = 0.30
ax_l = 0.13
rd_w = 0.30
rd_l = 0.13
ra_w = 0.30
ra_l = 0.13
