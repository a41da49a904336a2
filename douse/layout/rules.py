"""SKY130 layers and the rule values our primitives draw to, in nm."""

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
}
DBU_UM = 0.001
GRID = 5

# Rule names follow sky130A_mr.drc, or sky130A.tech where only Magic checks the rule.

# diffusion and tap
DIFF_SPACE = 270                # difftap.3

# poly
POLY_ENDCAP = 130               # poly.8

# licon
LICON = 170                     # licon.1
LICON_SPACE = 170               # licon.2
LICON_DIFF_ENCLOSURE = 40       # licon.5a
LICON_DIFF_ENCLOSURE_END = 60   # licon.5c, in one direction
LICON_TAP_ENCLOSURE = 120       # licon.7, in one direction
LICON_GATE_SPACE = 55           # licon.11
LICON_POLY_ENCLOSURE_END = 80   # licon.8a, in one direction
POLY_LICON_DIFF_SPACE = 190     # licon.14
POLY_LICON_PDIFF_SPACE = 235    # licon.9 with psdm.5a
NPC_ENCLOSURE = 100             # Magic grows npc by this around every poly contact

# local interconnect
LI_WIDTH = 170                  # li.1
LI_SPACE = 170                  # li.3
LI_ENCLOSURE_END = 80           # li.5, in one direction
LI_AREA = 56100                 # li.6 (nm2)

# mcon and met1
MCON = 170                      # ct.1
MCON_SPACE = 190                # ct.2
MCON_MET1_ENCLOSURE = 30        # m1.4
MCON_MET1_ENCLOSURE_END = 60    # m1.5, in one direction
MET1_SPACE = 140                # m1.2
MET1_AREA = 83000               # m1.6 (nm2)

# via and met2
VIA = 150                       # via.1a
VIA_MET1_ENCLOSURE = 55         # via.4a
VIA_MET1_ENCLOSURE_END = 85     # via.5a, in one direction
VIA_MET2_ENCLOSURE = 55         # m2.4
VIA_MET2_ENCLOSURE_END = 85     # m2.5, in one direction
MET2_SPACE = 140                # m2.2
MET2_AREA = 67600               # m2.6 (nm2)

# via2 and met3
VIA2 = 200                      # via2.1a
VIA2_MET2_ENCLOSURE = 40        # via2.4
VIA2_MET2_ENCLOSURE_END = 85    # via2.5, in one direction
VIA2_MET3_ENCLOSURE = 65        # m3.4
MET3_WIDTH = 300                # m3.1
MET3_AREA = 240000              # m3.6 (nm2)

# wells and implants
NWELL_WIDTH = 840               # nwell.1
NWELL_SPACE = 1270              # nwell.2a
NWELL_ENCLOSURE = 180           # diff/tap.8 (p diffusion), diff/tap.10 (n tap)
IMPLANT_ENCLOSURE = 125         # Magic grows nsdm and psdm by this around diffusion
LVTN_ENCLOSURE = 180            # Magic grows lvtn by this around every lvt gate
