[bitcell_tap]
cap_w = 0.30
cap_l = 0.30
