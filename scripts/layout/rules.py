"""SKY130 layout rules that the SKRIL generators use, in um.

Values are those of the kit's Magic and KLayout decks, whose rule names
follow each group.
"""

# Every vertex on the manufacturing grid (x.1b)
GRID = 0.005

# Diffusion (difftap.2, difftap.3, poly.7)
DIFF_SPACING = 0.27
TRANSISTOR_MIN_WIDTH = 0.42
DIFF_GATE_EXTENSION = 0.25

# Diffusion keeps half the spacing from the cell's left and right edges, so
# that it clears any neighbour, mirrored or not.
DIFF_EDGE_MARGIN = DIFF_SPACING / 2

# Poly (poly.1a, poly.2, poly.4, poly.8)
POLY_WIDTH = 0.15
POLY_SPACING = 0.21
POLY_DIFF_SPACING = 0.075
POLY_ENDCAP = 0.13

# A gate's diffusion keeps this far from the cell's top and bottom edges,
# so that its endcap clears the endcap of the mirrored row beyond the rail.
GATE_EDGE_MARGIN = POLY_SPACING / 2 + POLY_ENDCAP

# licon (licon.1, .2, .5, .8, .8a, .11, .14, and licon.9 with psdm.5a)
LICON_SIZE = 0.17
LICON_SPACING = 0.17
LICON_GATE_SPACING = 0.055
DIFF_LICON_ENCLOSURE = 0.04
DIFF_LICON_ENCLOSURE_ONE_DIRECTION = 0.06
POLY_LICON_ENCLOSURE = 0.05
POLY_LICON_ENCLOSURE_ONE_DIRECTION = 0.08
POLY_LICON_NDIFF_SPACING = 0.19
POLY_LICON_PDIFF_SPACING = 0.235

# npc (npc.1, .2, .4, licon.13, .15); a poly contact is open without it.
NPC_LICON_ENCLOSURE = 0.1
NPC_WIDTH = 0.27
NPC_SPACING = 0.27
NPC_GATE_SPACING = 0.09
NPC_DIFF_LICON_SPACING = 0.09

# li1 (li.1, li.3, li.5, li.6)
LI_WIDTH = 0.17
LI_SPACING = 0.17
LI_AREA = 0.0561
LI_LICON_ENCLOSURE_ONE_DIRECTION = 0.08

# mcon and met1 (ct.1, ct.2, m1.1, m1.2, m1.4, m1.5, m1.6)
MCON_SIZE = 0.17
MCON_SPACING = 0.19
MET1_WIDTH = 0.14
MET1_SPACING = 0.14
MET1_AREA = 0.083
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_ENCLOSURE_ONE_DIRECTION = 0.06

# via and met2 (via.1a, .2, .4a, via1.5a, m2.1, .2, .4, .5, .6)
VIA_SIZE = 0.15
VIA_SPACING = 0.17
MET1_VIA_ENCLOSURE = 0.055
MET1_VIA_ENCLOSURE_ONE_DIRECTION = 0.085
MET2_WIDTH = 0.14
MET2_SPACING = 0.14
MET2_AREA = 0.0676
MET2_VIA_ENCLOSURE = 0.055
MET2_VIA_ENCLOSURE_ONE_DIRECTION = 0.085

# Layers that the row template does not name
LAYERS = {
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
}
