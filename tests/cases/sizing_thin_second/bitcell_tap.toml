[bitcell_tap]
cap_w = 0.55
cap_l = 0.45
