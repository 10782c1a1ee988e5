.subckt bitcell_8t WWL RWL WBL WBLB RBL VDD VSS
XMPD1 Q QB VSS VSS sg13_lv_nmos w={{ cell.pd_w|um }} l={{ cell.pd_l|um }} ng=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w={{ cell.pd_w|um }} l={{ cell.pd_l|um }} ng=1
XMPU1 Q QB VDD VDD sg13_lv_pmos w={{ cell.pu_w|um }} l={{ cell.pu_l|um }} ng=1
XMPU2 QB Q VDD VDD sg13_lv_pmos w={{ cell.pu_w|um }} l={{ cell.pu_l|um }} ng=1
XMAX1 WBL WWL Q VSS sg13_lv_nmos w={{ cell.ax_w|um }} l={{ cell.ax_l|um }} ng=1
XMAX2 WBLB WWL QB VSS sg13_lv_nmos w={{ cell.ax_w|um }} l={{ cell.ax_l|um }} ng=1
XMRD X QB VSS VSS sg13_lv_nmos w={{ cell.rd_w|um }} l={{ cell.rd_l|um }} ng=1
XMRA RBL RWL X VSS sg13_lv_nmos w={{ cell.ra_w|um }} l={{ cell.ra_l|um }} ng=1
.ends
