GRID = 0.005

# LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# metal name: (drawing, pin, text)
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
}

# DEVICE LIMITS
MIN_W = 0.15  # Act.a
MIN_L = 0.13  # Gat.a1, Gat.a2

# ACTIV
ACT_W = 0.15  # Act.a
ACT_SPACE = 0.21  # Act.b
ACT_AREA = 0.122  # Act.d
ACT_EXT = 0.23  # Act.c, source or drain beyond a gate

# GATPOLY
POLY_W = 0.13  # Gat.a
POLY_SPACE = 0.18  # Gat.b
POLY_ENDCAP = 0.18  # Gat.c
POLY_ACT_SPACE = 0.07  # Gat.d
POLY_AREA = 0.09  # Gat.e

# CONT
CONT_W = 0.16  # Cnt.a
CONT_SPACE = 0.18  # Cnt.b
CONT_ACT_ENC = 0.07  # Cnt.c
CONT_POLY_ENC = 0.07  # Cnt.d
POLYCONT_ACT_SPACE = 0.14  # Cnt.e
CONT_GATE_SPACE = 0.11  # Cnt.f
CONT_PSD_SPACE = 0.09  # Cnt.g1, pSD to Cont on N+ Activ

# METAL1
M1_W = 0.16  # M1.a
M1_SPACE = 0.18  # M1.b
M1_ENDCAP = 0.05  # M1.c1
M1_AREA = 0.09  # M1.d
M1_WIDE_SPACE = 0.22  # M1.e

# VIA1 TO METAL5
VIA_W = 0.19  # V1.a, Vn.a
VIA_SPACE = 0.22  # V1.b, Vn.b
M1_VIA_ENC = 0.01  # V1.c
MN_W = 0.20  # Mn.a
MN_SPACE = 0.21  # Mn.b
MN_VIA_ENC = 0.005  # Mn.c, Vn.c
MN_ENDCAP = 0.05  # Mn.c1, V1.c1, Vn.c1
MN_AREA = 0.144  # Mn.d

# WELLS AND IMPLANTS
NWELL_W = 0.62  # NW.a
NWELL_SPACE = 0.62  # NW.b
NWELL_PACT_ENC = 0.31  # NW.c
NWELL_NACT_SPACE = 0.31  # NW.d
NWELL_TIE_ENC = 0.24  # NW.e
NWELL_PTIE_SPACE = 0.24  # NW.f
PSD_W = 0.31  # pSD.a
PSD_SPACE = 0.31  # pSD.b
PSD_PACT_ENC = 0.18  # pSD.c, in NWell
PSD_TIE_ENC = 0.03  # pSD.c1, substrate tie
PSD_NACT_SPACE = 0.18  # pSD.d
PSD_NTIE_SPACE = 0.03  # pSD.d1, to N+Activ in NWell
PSD_PGATE_ENC = 0.30  # pSD.i
PSD_NGATE_SPACE = 0.30  # pSD.j
PSD_AREA = 0.25  # pSD.k
LATCHUP_TIE_UM = 20.0  # LU.a, LU.b


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 4)

# METAL2 AND METAL3 PARASITICS
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, style ngspice, lines "defaultareacap allm3
# metal3 11.994" and "defaultsidewall allm3 metal3 37.679 -0.045", and for allm2 metal2 18.180 and
# 40.981 -0.033; magic divides the sidewall value by the edge separation plus the offset, both in um.
M2_AREA_CAP = 18.180e-18  # F/um2
M2_SIDEWALL_CAP = 40.981e-18  # F/um at a separation of 1 um
M2_SIDEWALL_OFFSET = -0.033  # um
M3_AREA_CAP = 11.994e-18
M3_SIDEWALL_CAP = 37.679e-18
M3_SIDEWALL_OFFSET = -0.045
WIRE_CAPS = {
    "Metal2": (M2_AREA_CAP, M2_SIDEWALL_CAP, M2_SIDEWALL_OFFSET),
    "Metal3": (M3_AREA_CAP, M3_SIDEWALL_CAP, M3_SIDEWALL_OFFSET),
}

# LV NMOS GATE OVERLAP
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib, model sg13g2_lv_nmos_psp with
# pre_layout = 1 and the typical corner factor of 1: lov = 2.9423e-08, toxovo = 2.2404e-09, epsroxo = 3.9,
# cfrw = 2e-16 / ng. Overlap over the oxide plus outer fringe, per um of width.
EPSILON_0 = 8.8542e-18  # F/um
NMOS_OVERLAP_CAP = 3.9 * EPSILON_0 * 2.9423e-2 / 2.2404e-3  # F/um, epsroxo lov / toxovo
NMOS_FRINGE_CAP = 2e-16  # F/um, cfrw at one finger

# LV GATE OXIDE AND PMOS OVERLAP
# The same file: toxo = 2.2404e-09 (sg13g2_lv_nmos_psp) and 1.9704e-09 (sg13g2_lv_pmos_psp), and for the PMOS
# lov = 2.5254e-08, toxovo = 1.9704e-09, cfrw = 1e-16 / ng, at pre_layout = 1 and the typical corner factors.
NMOS_OXIDE_CAP = 3.9 * EPSILON_0 / 2.2404e-3  # F/um2, epsroxo / toxo
PMOS_OXIDE_CAP = 3.9 * EPSILON_0 / 1.9704e-3
PMOS_OVERLAP_CAP = 3.9 * EPSILON_0 * 2.5254e-2 / 1.9704e-3  # F/um
PMOS_FRINGE_CAP = 1e-16  # F/um
