.subckt wordline_driver SEL EN WL VDD VSS
XMN1 NB SEL N1 VSS sg13_lv_nmos w={{ cell.nand_n_w|um }} l={{ cell.wl_l|um }} ng=1
XMN2 N1 EN VSS VSS sg13_lv_nmos w={{ cell.nand_n_w|um }} l={{ cell.wl_l|um }} ng=1
XMP1 NB SEL VDD VDD sg13_lv_pmos w={{ cell.nand_p_w|um }} l={{ cell.wl_l|um }} ng=1
XMP2 NB EN VDD VDD sg13_lv_pmos w={{ cell.nand_p_w|um }} l={{ cell.wl_l|um }} ng=1
XMIN WL NB VSS VSS sg13_lv_nmos w={{ cell.inv_n_w|um }} l={{ cell.wl_l|um }} ng=1
XMIP WL NB VDD VDD sg13_lv_pmos w={{ cell.inv_p_w|um }} l={{ cell.wl_l|um }} ng=1
.ends
