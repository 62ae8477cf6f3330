# SKY130 layout rules used by the generators, in nm.  Each value is the rule of the
# same name in the SkyWater SKY130 PDK documentation (Periphery Rules), as coded in
# the DRC section of the kit's Magic technology file.  Magic draws contacts and vias
# as the cut plus its enclosure, so the via sizes below are the drawn Magic sizes.

GRID = 5                          # x.1, manufacturing grid

DIFF_WIDTH = 150                  # diff/tap.1
DIFF_SPACE = 270                  # diff/tap.3
NWELL_WIDTH = 840                 # nwell.1
NWELL_SPACE = 1270                # nwell.2a
NWELL_PDIFF_ENCLOSURE = 180       # diff/tap.8
NWELL_NTAP_ENCLOSURE = 180        # diff/tap.10
NDIFF_NWELL_SPACE = 340           # diff/tap.9
PTAP_NWELL_SPACE = 130            # diff/tap.11

POLY_WIDTH = 150                  # poly.1a
POLY_SPACE = 210                  # poly.2
POLY_DIFF_SPACE = 75              # poly.4
DIFF_GATE_EXTENSION = 250         # poly.7
POLY_ENDCAP = 130                 # poly.8

LICON = 170                       # licon.1
LICON_SPACE = 170                 # licon.2
DIFF_LICON_ENCLOSURE = 40         # licon.5a
DIFF_LICON_ENCLOSURE_END = 60     # licon.5c, on one pair of opposite sides
TAP_LICON_ENCLOSURE_END = 120     # licon.7
LICON_GATE_SPACE = 55             # licon.11
POLY_LICON_ENCLOSURE = 50         # licon.8
POLY_LICON_ENCLOSURE_END = 80     # licon.8a
PC_DIFF_SPACE = 190               # licon.14
PC_PDIFF_SPACE = 235              # licon.9 with psdm.5a

LI_WIDTH = 170                    # li.1
LI_SPACE = 170                    # li.3
LI_LICON_ENCLOSURE_END = 80       # li.5
LI_AREA = 56100                   # li.6, nm2

MCON = 170                        # mcon.1
MCON_SPACE = 190                  # mcon.2
M1_MCON_ENCLOSURE = 30            # met1.4
M1_MCON_ENCLOSURE_END = 60        # met1.5

M1_WIDTH = 140                    # met1.1
M1_SPACE = 140                    # met1.2
M1_AREA = 83000                   # met1.6, nm2

VIA1 = 260                        # via.1a plus twice via.4a, as drawn
VIA1_ENCLOSURE_END = 30           # via.5a and met2.5, beyond the drawn via
M2_WIDTH = 140                    # met2.1
M2_SPACE = 140                    # met2.2
M2_AREA = 67600                   # met2.6, nm2

VIA2 = 280                        # via2.1a plus twice via2.4, as drawn
VIA2_M2_ENCLOSURE_END = 45        # via2.4a, beyond the drawn via
VIA2_M3_ENCLOSURE = 25            # met3.4, beyond the drawn via
M3_WIDTH = 300                    # met3.1
M3_SPACE = 300                    # met3.2
M3_AREA = 240000                  # met3.6, nm2

# contacted transistor pitch along a diffusion strip
GATE_PITCH = LICON + 2 * LICON_GATE_SPACE + POLY_WIDTH
