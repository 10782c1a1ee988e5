# Hand start point for the first layout, not an optimiser result.
# Every contacted Activ is 0.30 um tall, so no width below that saves area.
[bitcell_8t]
arrangement = "rows"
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
