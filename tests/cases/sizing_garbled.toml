[bitcell_8t
pd_w = 0.30
pd_l = = 0.13
