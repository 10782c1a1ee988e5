.subckt bitcell_tap VDD VSS
XMCAP VSS VDD VSS VSS sg13_lv_nmos w={{ cell.cap_w|um }} l={{ cell.cap_l|um }} ng=1
.ends
