import math

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
F0 = 2.45e9
Q_TARGET = 8.0

# WINDING METAL
# Every coil is met5 shunted by met4 through via4 arrays, because met5 alone (29 mohm/sq,
# 1.26 um) cannot reach Q 8 above about 1.5 nH once its plate capacitance is counted.
# Heights, thicknesses and typical sheet resistances are from the SKY130A magic
# technology file (extract style ngspice, height and resist lines).
MET5_SHEET = 0.029  # ohm/sq
MET4_SHEET = 0.047  # ohm/sq
MET5_THICKNESS = 1.26e-6
MET4_THICKNESS = 0.845e-6
MET4_HEIGHT = 4.0211e-6
MET5_TOP = 5.3711e-6 + 1.26e-6
VIA4_HEIGHT = 0.505e-6

WINDING_SHEET = 1 / (1 / MET5_SHEET + 1 / MET4_SHEET)
WINDING_THICKNESS = MET5_THICKNESS + MET4_THICKNESS  # conducting metal, for eq. (23)
WINDING_HEIGHT = MET4_HEIGHT  # bottom of the winding above the substrate
WINDING_SIDEWALL = MET5_TOP - MET4_HEIGHT  # facing height of two windings, for eq. (20)
WINDING_CONDUCTIVITY = 1 / (WINDING_SHEET * WINDING_THICKNESS)

# Area capacitances, the same file's defaultareacap and defaultoverlap in aF/um2, as F/m2
WINDING_SUB_AREACAP = 8.42e-6  # met4 to substrate
UNDERPASS_AREACAP = 15.03e-6  # met4 over a met1 underpass

# The permittivity between windings follows from the met5 over met4 overlap capacitance
# (68.33 aF/um2) across the via4 height, a relative permittivity of 3.9.
EPS_DIELECTRIC = 68.33e-6 * VIA4_HEIGHT

# SUBSTRATE
# The kit files give no substrate resistivity or thickness. We assume 10 ohm-cm for
# the p- substrate and an effective depth of 300 um to its ground.
SUB_CONDUCTIVITY = 1.0 / 0.1
SUB_THICKNESS = 300e-6
SUB_PERMITTIVITY = 11.7 * EPS0

# MIM
# sky130_fd_pr__cap_mim_m3_1 at the nominal cap corner of the kit's continuous models
# is 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um).
MIM_AREACAP = 2.0e-15  # F/um2
MIM_GROWTH = 0.15  # um

# RES_HIGH_PO
# Nominal body sheet, head resistance and width bias of sky130_fd_pr__res_high_po in the
# kit's continuous models, for w of 0.69 um and above.
POLY_SHEET = 325.0
POLY_HEAD = 345.8312
POLY_WIDTH_BIAS = -0.001  # um
POLY_HEAD_WIDTH = 0.1558  # um
POLY_LENGTH_BIAS = 0.247  # um
