.subckt sae_delay IN OUT VDD VSS
XMN1 MID IN VSS VSS sg13_lv_nmos w={{ cell.n_w|um }} l={{ cell.n_l|um }} ng=1
XMP1 MID IN VDD VDD sg13_lv_pmos w={{ cell.p_w|um }} l={{ cell.p_l|um }} ng=1
XMN2 OUT MID VSS VSS sg13_lv_nmos w={{ cell.n_w|um }} l={{ cell.n_l|um }} ng=1
XMP2 OUT MID VDD VDD sg13_lv_pmos w={{ cell.p_w|um }} l={{ cell.p_l|um }} ng=1
.ends
