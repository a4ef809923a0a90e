GRID = 5  # nm; Magic reads sky130 GDS on a 5 nm grid

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LOCAL = (67, 20)
MCON = (67, 44)
METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
METAL1_PIN = (68, 16)
VIA = (68, 44)
METAL2 = (69, 20)
METAL2_LABEL = (69, 5)
METAL2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

CUTS = (LICON, MCON, VIA)
LABELS = {METAL1: (METAL1_LABEL, METAL1_PIN), METAL2: (METAL2_LABEL, METAL2_PIN)}

# RULES, IN NM
CONTACT = 170                 # licon.1, ct.1
CONTACT_SPACE = 170           # licon.2
CONTACT_TO_GATE = 55          # licon.11
DIFF_ENCLOSURE = 60           # licon.5c
DIFF_SPACE = 270              # difftap.3
GATE_EXTENSION = 130          # poly.8
POLY_TO_DIFF = 75             # poly.4
POLY_ENCLOSURE = 50           # licon.8
POLY_END_ENCLOSURE = 80       # licon.8a
POLY_CONTACT_TO_PDIFF = 235   # licon.9 with psdm.5a, wider than licon.14
NPC_ENCLOSURE = 100           # licon.9
TAP_END_ENCLOSURE = 120       # licon.7
TAP_HEIGHT = 290
LOCAL_WIDTH = 170             # li.1
LOCAL_SPACE = 170             # li.3
LOCAL_ENCLOSURE = 80          # li.5
MCON_SPACE = 190              # ct.2
METAL1_SPACE = 140            # m1.2
METAL1_ENCLOSURE = 30         # m1.4
METAL1_END_ENCLOSURE = 60     # m1.5
VIA_SIDE = 150                # via.1a
VIA_ENCLOSURE = 55            # via.4a, m2.4
VIA_END_ENCLOSURE = 85        # via.5a, m2.5
METAL2_SPACE = 140            # m2.2
WELL_ENCLOSURE = 180          # difftap.8, difftap.10
NDIFF_TO_WELL = 340           # difftap.9
IMPLANT_ENCLOSURE = 125       # nsd.5a, psd.5a
LVTN_ENCLOSURE = 180          # lvtn.4b

# DERIVED PITCHES
CONTACT_PITCH = CONTACT + CONTACT_SPACE
TAP_CONTACT_PITCH = CONTACT + MCON_SPACE       # one pitch for licon and mcon along a tap
TERMINAL = CONTACT + 2 * CONTACT_TO_GATE       # source or drain length between gates
TRACK = VIA_SIDE + 2 * VIA_ENCLOSURE           # met1 track width, which also takes a via
TRACK_PITCH = TRACK + METAL1_SPACE
COLUMN = TRACK                                 # met2 column width
COLUMN_PITCH = COLUMN + METAL2_SPACE
RAIL = 480
MIDDLE = WELL_ENCLOSURE + NDIFF_TO_WELL        # pdiff to ndiff across the gate bar
GATE_BAR = CONTACT + 2 * POLY_ENCLOSURE
GATE_LOCAL = 250                               # li over the gate contact, tall enough for li.6
GATE_PAD = 400                                 # met1 of the gate port, large enough for m1.6
HALO = 140                                     # half of the widest spacing kept clear at the outline


def on_grid(value):
    return value % GRID == 0


def down(value):
    return value // GRID * GRID


def up(value):
    return -(-value // GRID) * GRID
