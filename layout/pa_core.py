import math
import sys

import gdstk

# SIZES
# Device sizes of cells/pa_core.sp; a change of size is an edit here.
SWITCH_A_WIDTH = 200
SWITCH_A_FINGERS = 20
SWITCH_B_WIDTH = 800
SWITCH_B_FINGERS = 80
CASCODE_WIDTH = 825
CASCODE_FINGERS = 55
CASCODE_COUNT = 4
DRIVER_A_N_WIDTH = 40
DRIVER_A_N_FINGERS = 8
DRIVER_A_P_WIDTH = 110
DRIVER_A_P_FINGERS = 22
DRIVER_B_N_WIDTH = 160
DRIVER_B_N_FINGERS = 32
DRIVER_B_P_WIDTH = 430
DRIVER_B_P_FINGERS = 86
HEADER_WIDTH = 1600
HEADER_FINGERS = 80
PULLDOWN_WIDTH = 4
PULLDOWN_FINGERS = 1
FEED_RES_WIDTH = 6
FEED_RES_LENGTH = 1
DECAP_A_SIDE = 63
DAMP_A_RES_WIDTH = 9.6
DECAP_B_SIDE = 126
DAMP_B_RES_WIDTH = 96
DAMP_RES_LENGTH = 1
GATE_RES_WIDTH = 2.5
GATE_RES_LENGTH = 1
BYPASS_SIDE = 150
BYPASS_COUNT = 2
UNIT_SIDE = 5.6
BANK_SWITCH_WIDTH = [80, 160, 320, 640]
BANK_SWITCH_FINGERS = [8, 16, 32, 64]
BIAS_RES_WIDTH = 0.35
BIAS_RES_LENGTH = [26.25, 13.1, 6.6, 3.4]
# a third of the bias resistors, so each switched node sits at a quarter of the drain's DC
DIVIDER_RES_LENGTH = [8.75, 4.4, 2.2, 1.1]
BUFFER_N1_WIDTH = 1
BUFFER_P1_WIDTH = 2.5
BUFFER_N2_WIDTH = 4
BUFFER_P2_WIDTH = 10
BUFFER_P2_FINGERS = 2

# Segments of the switch and final driver, left to right. Segment b sits
# on the header's rail vdrvb; segment a on vdrv, fed from vdd.
SEGMENTS = [
    {"gate": "gateb", "switch": (SWITCH_B_WIDTH, SWITCH_B_FINGERS), "n": (DRIVER_B_N_WIDTH, DRIVER_B_N_FINGERS),
     "p": (DRIVER_B_P_WIDTH, DRIVER_B_P_FINGERS), "headed": True},
    {"gate": "gate", "switch": (SWITCH_A_WIDTH, SWITCH_A_FINGERS), "n": (DRIVER_A_N_WIDTH, DRIVER_A_N_FINGERS),
     "p": (DRIVER_A_P_WIDTH, DRIVER_A_P_FINGERS), "headed": False},
]

# Bits of the 3 by 5 unit array, bottom row first: each bit's units share
# the array's centre as their centroid.
BANK_MAP = [
    [3, 1, 3, 2, 3],
    [2, 3, 0, 3, 2],
    [3, 2, 3, 1, 3],
]

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
POLYRES = (66, 13)
RPM = (86, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# RULES
GRID = 0.005
THIN_LENGTH = 0.15
THICK_LENGTH = 0.5
CONTACT_REGION = 0.29
CUT = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2),
       VIA3: (0.2, 0.2), VIA4: (0.8, 0.8)}
DIFF_LICON = 0.06
POLY_LICON = 0.08
TAP_LICON = 0.12
MET1_MCON = 0.06
VIA1_SIDE = 0.055
VIA1_END = 0.085
VIA2_ENC = 0.085
VIA3_ENC = 0.09
VIA4_ENC = 0.31
IMPLANT_ENC = 0.125
NWELL_ENC = 0.18
HVI_ENC = 0.185
HVNTM_ENC = 0.185
NPC_ENC = 0.1

# DEVICE CONSTRUCTION
BAR_GAP = 0.15
POLY_ENDCAP = 0.13
BAR_HEIGHT = 0.45
BAR_METAL_GAP = 0.2
BAR_METAL_HEIGHT = 0.4
RAIL_OFFSET = 0.35
RAIL_WIDTH = 0.5
RING_WIDTH = 0.41
RING_END_GAP = 1.0
RING_SIDE_GAP = 1.2
# Each strap covers a fifth of the finger: more met2 over the fingers only
# couples drain to mid.
STRAP_SHARE = 0.2
TIED_STRAP_FROM = 0.4
LI_STRIPE_END = 0.02
RING_SPACE = 0.63
MIM_MET3_ENC = 0.3
MIM_MET4_INSET = 0.1
MIM_VIA_MARGIN = 0.2
UNIT_VIA_PITCH = 0.4
# Sparse top-plate contacts on the large MIMs: their plate resistance is
# not a figure of the design, and the extraction stays fast.
LARGE_VIA_PITCH = 2.0
POLY_RES_CONTACT_GAP = 0.3
POLY_RES_HEAD = 0.9
HIGH_RES_HEAD = 2.08
HIGH_RES_CONTACT = 2.0
HIGH_RES_RPM_SIDE = 0.46
HIGH_RES_RPM_END = 0.2
HIGH_RES_NPC = 0.095

# FLOORPLAN
COLUMN_WIDTH = 1.0
COLUMN_PITCH = 2.4
STACK_GAP = 2.0
BYPASS_GAP = 4.5
PLATE_GROW = 1.0
MIM_MET3_SPACE = 1.3
PAD_WIDTH = 1.0
STUB_WIDTH = 1.0
# 1.1 um between unit plates keeps each MIM 1.34 um from its neighbour's plate
UNIT_MET3_GAP = 1.1
BUS_HEIGHT = 0.5
BUS_SPACE = 0.4
CHANNEL_MARGIN = 0.5
JOINER_GAP = 2.0
JOINER_WIDTH = 0.6
JOINER_PITCH = 1.6
BIAS_PITCH = 2.6
DRAIN_STRAP_WIDTH = 10.0
# The common node's strap to Lm: met5, 12 um wide, for about 60 mA peak at
# 2.44 GHz.
MID_STRAP_WIDTH = 12.0
BLOCK_GAP = 3.0
BUFFER_GAP = 1.5
DRIVER_GAP = 1.0
GATE_BAR_HEIGHT = 1.5
JOG_HEIGHT = 0.5
FEED_OFFSET = 2.0
# Rings of neighbouring segments stand apart, so that their cut arrays do not
# overlap; the pfet rows' wells are joined across the gap.
SEGMENT_GAP = 2 * (RING_SIDE_GAP + RING_WIDTH) + RING_SPACE
PULLDOWN_GAP = 1.0
DECAP_GAP = 3.0
DECAP_INSET = 2.0
DAMP_LANDING = 2.0
RISER_WIDTH = 5.0
MESH_WIDTH = 2.0
RISER_WIDTH_BUFFER = 0.6
LINE_PITCH = 1.3
LINE_SPACE = 0.5
DROP_WIDTH = 1.0
FOOT_GAP = 1.0
FOOT_HEIGHT = 1.0
TRUNK_GAP = 3.0
BIAS_STACK = 2.5
BIAS_DRAIN_X = 2.5
DRAIN_BAR_WIDTH = 0.8
VIA4_LANDING = 1.6
TRUNK_WIDTH = 2.0


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def box(self, layer, r, grow=0.0):
        return self.rect(layer, r[0] - grow, r[1] - grow, r[2] + grow, r[3] + grow)

    def cuts(self, layer, r, margin_x, margin_y, pitch=None):
        size, space = CUT[layer]
        step = pitch if pitch else size + space
        width = r[2] - r[0] - 2 * margin_x
        height = r[3] - r[1] - 2 * margin_y
        nx = int(math.floor((width - size) / step + 1e-6)) + 1
        ny = int(math.floor((height - size) / step + 1e-6)) + 1
        if nx < 1 or ny < 1:
            raise ValueError("no room for %s cuts in %s" % (layer, r))
        x0 = snap(r[0] + (r[2] - r[0] - (nx - 1) * step - size) / 2)
        y0 = snap(r[1] + (r[3] - r[1] - (ny - 1) * step - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * step
                y = y0 + j * step
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def via(self, lower, r):
        """Cuts from metal `lower` to the one above, in the overlap r, with both metals drawn."""
        if lower == MET1:
            self.box(MET1, r)
            self.box(MET2, r)
            self.cuts(VIA1, r, VIA1_END, VIA1_END)
        elif lower == MET2:
            self.box(MET2, r)
            self.box(MET3, r)
            self.cuts(VIA2, r, VIA2_ENC, VIA2_ENC)
        elif lower == MET3:
            self.box(MET3, r)
            self.box(MET4, r)
            self.cuts(VIA3, r, VIA3_ENC, VIA3_ENC)
        elif lower == MET4:
            self.box(MET4, r)
            self.box(MET5, r)
            self.cuts(VIA4, r, VIA4_ENC, VIA4_ENC)
        elif lower == LI:
            self.box(LI, r)
            self.box(MET1, r)
            self.cuts(MCON, r, MET1_MCON, MET1_MCON)

    def stack(self, lower, upper, r):
        order = [LI, MET1, MET2, MET3, MET4, MET5]
        for layer in order[order.index(lower):order.index(upper)]:
            self.via(layer, r)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


# TRANSISTORS
class Row:
    """One row of fingers: sources and drains alternate, the first stripe is a source."""


def transistor_row(lay, kind, x, y, finger, fingers, drain_up=True, tied=False):
    """A tied row has its sources run down to the ring in met1 and its gate bar on top only."""
    thick = kind == "nthick"
    channel = THICK_LENGTH if thick else THIN_LENGTH
    pitch = channel + CONTACT_REGION
    length = fingers * pitch + CONTACT_REGION
    row = Row()
    row.diff = lay.rect(DIFF, x, y, x + length, y + finger)
    p_type = kind == "p"
    lay.box(PSDM if p_type else NSDM, row.diff, IMPLANT_ENC)
    if thick:
        lay.box(HVNTM, row.diff, HVNTM_ENC)

    # gates and their bars
    first_gate = x + CONTACT_REGION
    last_gate = x + CONTACT_REGION + (fingers - 1) * pitch + channel
    bar_x0 = min(first_gate, (first_gate + last_gate) / 2 - 0.2)
    bar_x1 = max(last_gate, (first_gate + last_gate) / 2 + 0.2)
    for j in range(fingers):
        gx = first_gate + j * pitch
        lay.rect(POLY, gx, y - (POLY_ENDCAP if tied else BAR_GAP), gx + channel, y + finger + BAR_GAP)
    row.bars = []
    for sign in (1,) if tied else (1, -1):
        if sign > 0:
            b0 = y + finger + BAR_GAP
        else:
            b0 = y - BAR_GAP - BAR_HEIGHT
        bar = lay.rect(POLY, bar_x0, b0, bar_x1, b0 + BAR_HEIGHT)
        lay.cuts(LICON, bar, POLY_LICON, POLY_LICON)
        lay.box(NPC, bar, NPC_ENC)
        centre = b0 + BAR_HEIGHT / 2
        li = lay.rect(LI, bar_x0, centre - 0.125, bar_x1, centre + 0.125)
        lay.cuts(MCON, li, MET1_MCON, 0.04)
        if sign > 0:
            m0 = y + finger + BAR_METAL_GAP
        else:
            m0 = y - BAR_METAL_GAP - BAR_METAL_HEIGHT
        row.bars.append(lay.rect(MET1, x - RAIL_OFFSET - RAIL_WIDTH, m0,
                                 x + length + RAIL_OFFSET + RAIL_WIDTH, m0 + BAR_METAL_HEIGHT))
    row.rails = []
    for rx in (x - RAIL_OFFSET - RAIL_WIDTH, x + length + RAIL_OFFSET):
        rail = lay.rect(MET2, rx, row.bars[-1][1], rx + RAIL_WIDTH, row.bars[0][3])
        for bar in row.bars:
            lay.cuts(VIA1, overlap(rail, bar), VIA1_END, VIA1_SIDE)
        row.rails.append(rail)

    # source and drain stripes with their straps
    low = (x - 0.02, y, x + length + 0.02, y + finger * STRAP_SHARE)
    high = (x - 0.02, y + finger * (1 - STRAP_SHARE), x + length + 0.02, y + finger)
    if tied:
        row.source_strap = None
        row.drain_strap = lay.rect(MET2, x - 0.02, y + finger * TIED_STRAP_FROM, x + length + 0.02, y + finger)
    else:
        row.source_strap = lay.box(MET2, high if not drain_up else low)
        row.drain_strap = lay.box(MET2, low if not drain_up else high)
    row.stripes = []
    for i in range(fingers + 1):
        xc = x + CONTACT_REGION / 2 + i * pitch
        lay.cuts(LICON, (xc - 0.085, y, xc + 0.085, y + finger), 0, DIFF_LICON)
        li = lay.rect(LI, xc - 0.085, y - LI_STRIPE_END, xc + 0.085, y + finger + LI_STRIPE_END)
        lay.cuts(MCON, (xc - 0.085, y, xc + 0.085, y + finger), 0, MET1_MCON)
        m1 = lay.rect(MET1, xc - 0.13, y, xc + 0.13, y + finger)
        if tied and i % 2 == 0:
            lay.rect(MET1, xc - 0.13, y - RING_END_GAP - RING_WIDTH / 2, xc + 0.13, y)
        strap = row.source_strap if i % 2 == 0 else row.drain_strap
        if strap:
            lay.cuts(VIA1, overlap(m1, strap), VIA1_SIDE, VIA1_END)
        row.stripes.append(m1)

    # ring of substrate or well taps
    inner = (x - RING_SIDE_GAP, y - RING_END_GAP, x + length + RING_SIDE_GAP, y + finger + RING_END_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for side in sides:
        lay.box(TAP, side)
        lay.box(LI, side)
        lay.box(MET1, side)
        lay.box(NSDM if p_type else PSDM, side, IMPLANT_ENC)
        lay.cuts(LICON, side, TAP_LICON, TAP_LICON)
        lay.cuts(MCON, side, MET1_MCON, MET1_MCON)
    # a well or thick-oxide area cannot have a hole, so it covers the ring whole
    if p_type:
        lay.box(NWELL, outer, NWELL_ENC)
    if thick:
        lay.box(HVI, outer, HVI_ENC)
    row.ring = outer
    row.ring_sides = sides
    row.length = length
    row.finger = finger
    return row


# CAPACITORS
def mim(lay, x, y, width, length, via_pitch, grow=0.0, below=0.0):
    """MIM whose bottom plate is grown by `grow` all round and by `below` under its lower edge."""
    capm = lay.rect(CAPM, x, y, x + width, y + length)
    enc = MIM_MET3_ENC + grow
    plate = lay.rect(MET3, x - enc, y - enc - below, x + width + enc, y + length + enc)
    lay.cuts(VIA3, capm, MIM_VIA_MARGIN, MIM_VIA_MARGIN, via_pitch)
    top = lay.rect(MET4, x + MIM_MET4_INSET, y + MIM_MET4_INSET,
                   x + width - MIM_MET4_INSET, y + length - MIM_MET4_INSET)
    return capm, plate, top


# RESISTORS
def poly_resistor(lay, x, y, width, length):
    """res_generic_po along y: body from y to y + length, heads below and above."""
    heads = []
    lay.rect(POLY, x, y - POLY_RES_CONTACT_GAP - POLY_RES_HEAD, x + width,
             y + length + POLY_RES_CONTACT_GAP + POLY_RES_HEAD)
    lay.rect(POLYRES, x, y, x + width, y + length)
    for h0 in (y - POLY_RES_CONTACT_GAP - POLY_RES_HEAD, y + length + POLY_RES_CONTACT_GAP):
        head = (x, h0, x + width, h0 + POLY_RES_HEAD)
        lay.cuts(LICON, head, POLY_LICON, POLY_LICON)
        lay.box(NPC, head, NPC_ENC)
        li = lay.box(LI, head)
        lay.cuts(MCON, li, MET1_MCON, MET1_MCON)
        heads.append(lay.box(MET1, head))
    return heads


def high_resistor(lay, x, y, length):
    """res_high_po along x: body from x to x + length, heads left and right."""
    w = BIAS_RES_WIDTH
    x0 = x - HIGH_RES_HEAD
    x1 = x + length + HIGH_RES_HEAD
    poly = lay.rect(POLY, x0, y, x1, y + w)
    lay.rect(POLYRES, x, y, x + length, y + w)
    lay.box(NPC, poly, HIGH_RES_NPC)
    marker = (x0 - HIGH_RES_RPM_END, y - HIGH_RES_RPM_SIDE, x1 + HIGH_RES_RPM_END, y + w + HIGH_RES_RPM_SIDE)
    lay.box(RPM, marker)
    lay.box(PSDM, marker)
    heads = []
    for c0 in (x - HIGH_RES_CONTACT, x + length):
        lay.rect(LICON, c0, y + (w - 0.19) / 2, c0 + HIGH_RES_CONTACT, y + (w + 0.19) / 2)
        li = lay.rect(LI, c0 - 0.08, y, c0 + HIGH_RES_CONTACT + 0.08, y + w)
        lay.cuts(MCON, li, MET1_MCON, 0.09)
        heads.append(lay.rect(MET1, c0 - 0.08, y - 0.03, c0 + HIGH_RES_CONTACT + 0.08, y + w + 0.03))
    return heads


def tie_down(lay, region, upper):
    """Cut stack from metal1 up to `upper` over a region that both ends cover."""
    lay.stack(MET1, upper, region)


# SWITCH AND CASCODE
def diff_length(kind, fingers):
    channel = THICK_LENGTH if kind == "nthick" else THIN_LENGTH
    return fingers * (channel + CONTACT_REGION) + CONTACT_REGION


def centred_row(lay, kind, span, y, size, **options):
    """Row of total width and fingers `size`, centred in the x span."""
    width, fingers = size
    x = (span[0] + span[1] - diff_length(kind, fingers)) / 2
    return transistor_row(lay, kind, x, y, width / fingers, fingers, **options)


def segment_spans():
    """x spans of the segments' columns, each as wide as its widest row, centred on the cascode."""
    widths = []
    for seg in SEGMENTS:
        rows = [("n", seg["switch"]), ("n", seg["n"]), ("p", seg["p"])]
        if seg["headed"]:
            rows.append(("p", (HEADER_WIDTH, HEADER_FINGERS)))
        widths.append(max(diff_length(kind, fingers) for kind, (_, fingers) in rows))
    x = -(sum(widths) + SEGMENT_GAP * (len(widths) - 1)) / 2
    spans = []
    for width in widths:
        spans.append((x, x + width))
        x += width + SEGMENT_GAP
    return spans


def fits(layer, a, b, margin):
    """The overlap of a and b holds one cut of `layer` with its margin."""
    common = overlap(a, b)
    size = CUT[layer][0] + 2 * margin
    return common[2] - common[0] >= size and common[3] - common[1] >= size


def build_stack(lay):
    spans = segment_spans()
    switches = [centred_row(lay, "n", span, 0, seg["switch"]) for seg, span in zip(SEGMENTS, spans)]
    cascode_finger = CASCODE_WIDTH / CASCODE_FINGERS
    cascode_length = diff_length("nthick", CASCODE_FINGERS)
    pitch = cascode_finger + 2 * RING_END_GAP + RING_WIDTH
    first = max(s.ring[3] for s in switches) + STACK_GAP + RING_WIDTH + RING_END_GAP
    cascodes = [transistor_row(lay, "nthick", -cascode_length / 2, first + k * pitch,
                               cascode_finger, CASCODE_FINGERS) for k in range(CASCODE_COUNT)]

    # met3 columns: mid between the rows, drain up to the strap, vss down to the bar
    rows = switches + cascodes
    span0 = min(row.diff[0] for row in rows)
    span1 = max(row.diff[2] for row in rows)
    cascode_span = (cascodes[0].diff[0], cascodes[0].diff[2])
    landing = (cascode_span[0], cascodes[-1].ring[3] + 1.0, cascode_span[1], cascodes[-1].ring[3] + 3.0)
    vss_bar_y1 = switches[0].ring[1] + RING_WIDTH
    vss_bar_y0 = switches[0].ring[1] - STACK_GAP - RING_WIDTH
    # met4 bar of the common node under the cascode's drain, where the mid strap leaves
    mid_bar = (span0, switches[0].drain_strap[1], span1, cascodes[0].source_strap[3])
    stack = {"switches": switches, "cascodes": cascodes, "spans": spans, "mid": [], "landing": landing,
             "vss_bar": (vss_bar_y0, vss_bar_y1), "mid_bar": mid_bar}
    for k, (x0, x1) in enumerate(columns(span0, span1, COLUMN_WIDTH, COLUMN_PITCH)):
        reach = (x0, -1e6, x1, 1e6)
        on_cascode = fits(VIA2, reach, cascodes[0].source_strap, VIA2_ENC)
        if k % 2 == 0:
            top = cascodes[-1].source_strap[3] if on_cascode else mid_bar[3]
            column = lay.rect(MET3, x0, mid_bar[1], x1, top)
            for row in rows:
                strap = row.drain_strap if row in switches else row.source_strap
                if fits(VIA2, column, strap, VIA2_ENC):
                    lay.cuts(VIA2, overlap(column, strap), VIA2_ENC, VIA2_ENC)
            lay.cuts(VIA3, overlap(column, mid_bar), VIA3_ENC, VIA3_ENC)
            stack["mid"].append(column)
            continue
        if on_cascode:
            column = lay.rect(MET3, x0, cascodes[0].drain_strap[1], x1, landing[3])
            for row in cascodes:
                lay.cuts(VIA2, overlap(column, row.drain_strap), VIA2_ENC, VIA2_ENC)
            lay.via(MET3, (x0, landing[1], x1, landing[3]))
        for switch in switches:
            if fits(VIA2, reach, switch.source_strap, VIA2_ENC):
                column = lay.rect(MET3, x0, vss_bar_y0, x1, switch.source_strap[3])
                lay.cuts(VIA2, overlap(column, switch.source_strap), VIA2_ENC, VIA2_ENC)
    lay.box(MET4, landing)
    lay.cuts(VIA4, landing, VIA4_ENC, VIA4_ENC)
    lay.box(MET5, landing)
    lay.box(MET4, mid_bar)
    # switch rings onto the vss bar, between the gate rails
    for switch in switches:
        tie_down(lay, (switch.diff[0], switch.ring[1], switch.diff[2], vss_bar_y1), MET3)
    return stack


# CASCODE GATE BYPASS
def build_bypass(lay, stack, half):
    """Bypass capacitors whose inner plate edges clear +-half by the bypass gap."""
    cascodes = stack["cascodes"]
    top = cascodes[-1].ring[3]
    pads = []
    plates = []
    for side in [-1, 1][:BYPASS_COUNT]:
        toward = -side
        inner = side * (half + BYPASS_GAP)
        x0 = min(inner, inner + side * BYPASS_SIDE)
        capm, plate, _ = mim(lay, x0, top - BYPASS_SIDE, BYPASS_SIDE, BYPASS_SIDE, LARGE_VIA_PITCH, PLATE_GROW)
        plates.append(plate)
        plate_edge = plate[2] if side < 0 else plate[0]
        plate_inner = plate_edge - toward * PLATE_GROW
        capm_edge = capm[2] if side < 0 else capm[0]
        pad_near = plate_edge + toward * MIM_MET3_SPACE
        pad_far = pad_near + toward * PAD_WIDTH
        for row in cascodes:
            rail = row.rails[0] if side < 0 else row.rails[1]
            ring_side = row.ring_sides[2] if side < 0 else row.ring_sides[3]
            # gate stub: rail, met2 across the ring, met3 pad, met4 to the top plate
            y0 = row.diff[1] + row.finger * 0.2
            y1 = y0 + STUB_WIDTH
            lay.rect(MET2, pad_near, y0, rail[2] if side < 0 else rail[0], y1)
            pad = (min(pad_near, pad_far), y0, max(pad_near, pad_far), y1)
            lay.via(MET2, pad)
            lay.via(MET3, pad)
            lay.rect(MET4, pad_near, y0, capm_edge + side * MIM_MET4_INSET, y1)
            pads.append(pad)
            # ring stub: ring side, met2 to the bottom plate
            y0 = row.diff[1] + row.finger * 0.7
            y1 = y0 + STUB_WIDTH
            stub = lay.rect(MET2, plate_inner, y0, ring_side[2] if side < 0 else ring_side[0], y1)
            lay.cuts(VIA1, overlap(stub, ring_side), VIA1_END, VIA1_END)
            lay.cuts(VIA2, (min(plate_inner, plate_edge), y0, max(plate_inner, plate_edge), y1), VIA2_ENC, VIA2_ENC)
        # vss bar joins the bottom plate
        y0, y1 = stack["vss_bar"]
        lay.rect(MET3, 0, y0, plate_edge, y1)
    return {"pads": pads, "plates": plates}


def columns(x0, x1, width, pitch):
    count = int((x1 - x0 - width) / pitch) + 1
    start = (x0 + x1) / 2 - ((count - 1) * pitch + width) / 2
    return [(start + k * pitch, start + k * pitch + width) for k in range(count)]


# FINAL DRIVER
def build_driver(lay, stack):
    vss0, vss1 = stack["vss_bar"]
    n_top = vss0 - RING_END_GAP
    n_finger = max(width / fingers for width, fingers in (seg["n"] for seg in SEGMENTS))
    gate_y1 = n_top - n_finger - RING_END_GAP - RING_WIDTH - DRIVER_GAP
    gate_y0 = gate_y1 - GATE_BAR_HEIGHT
    jog_y1 = gate_y0 - DRIVER_GAP / 2
    jog_y0 = jog_y1 - JOG_HEIGHT
    p_top = jog_y0 - DRIVER_GAP / 2 - RING_WIDTH - RING_END_GAP
    p_finger = max(width / fingers for width, fingers in (seg["p"] for seg in SEGMENTS))
    rail_y1 = p_top - p_finger - RING_END_GAP - RING_WIDTH - DRIVER_GAP
    rail_y0 = rail_y1 - GATE_BAR_HEIGHT

    # each segment: its switch's gate bar, nfet under the switch, pfet down to its rail
    segments = []
    for seg, span, switch in zip(SEGMENTS, stack["spans"], stack["switches"]):
        width, fingers = seg["n"]
        nmos = centred_row(lay, "n", span, n_top - width / fingers, seg["n"], drain_up=False)
        tie_down(lay, (nmos.diff[0], vss0, nmos.diff[2], vss0 + RING_WIDTH), MET3)
        width, fingers = seg["p"]
        pmos = centred_row(lay, "p", span, p_top - width / fingers, seg["p"])
        gate_bar = lay.rect(MET3, min(switch.rails[0][0], nmos.diff[0], pmos.diff[0]), gate_y0,
                            max(switch.rails[1][2], nmos.diff[2], pmos.diff[2]), gate_y1)
        for rail in switch.rails:
            ext = lay.rect(MET2, rail[0], gate_bar[1], rail[2], rail[1])
            lay.cuts(VIA2, overlap(ext, gate_bar), VIA2_ENC, VIA2_ENC)
        rail_bar = lay.rect(MET3, pmos.diff[0], rail_y0, pmos.diff[2], rail_y1)
        # gate columns to the bar, source columns to vss and the rail
        for k, (x0, x1) in enumerate(columns(nmos.diff[0], nmos.diff[2], COLUMN_WIDTH, COLUMN_PITCH)):
            if k % 2 == 0:
                column = lay.rect(MET3, x0, gate_bar[1], x1, nmos.drain_strap[3])
                lay.cuts(VIA2, overlap(column, nmos.drain_strap), VIA2_ENC, VIA2_ENC)
            else:
                column = lay.rect(MET3, x0, nmos.source_strap[1], x1, vss1)
                lay.cuts(VIA2, overlap(column, nmos.source_strap), VIA2_ENC, VIA2_ENC)
        for k, (x0, x1) in enumerate(columns(pmos.diff[0], pmos.diff[2], COLUMN_WIDTH, COLUMN_PITCH)):
            if k % 2 == 0:
                column = lay.rect(MET3, x0, pmos.drain_strap[1], x1, gate_bar[3])
                lay.cuts(VIA2, overlap(column, pmos.drain_strap), VIA2_ENC, VIA2_ENC)
            else:
                column = lay.rect(MET3, x0, rail_bar[1], x1, pmos.source_strap[3])
                lay.cuts(VIA2, overlap(column, pmos.source_strap), VIA2_ENC, VIA2_ENC)
        lay.label(MET3, seg["gate"], (gate_bar[0] + gate_bar[2]) / 2, (gate_bar[1] + gate_bar[3]) / 2)
        segments.append({"span": span, "nmos": nmos, "pmos": pmos, "gate_bar": gate_bar, "rail_bar": rail_bar,
                         "headed": seg["headed"]})

    # well rings of the segments joined
    for low, high in zip(segments, segments[1:]):
        ring = low["pmos"].ring
        lay.rect(MET1, ring[2] - RING_WIDTH, ring[1], high["pmos"].ring[0] + RING_WIDTH, ring[3])
        lay.rect(NWELL, ring[2], ring[1] - NWELL_ENC, high["pmos"].ring[0], ring[3] + NWELL_ENC)

    # input: left rails of every row joined under the gate bars
    lefts = [s[kind].rails[0] for s in segments for kind in ("nmos", "pmos")]
    lay.rect(MET2, min(r[0] for r in lefts), jog_y0, max(r[2] for r in lefts), jog_y1)
    for s in segments:
        n_rail = s["nmos"].rails[0]
        p_rail = s["pmos"].rails[0]
        lay.rect(MET2, n_rail[0], jog_y0, n_rail[2], n_rail[1])
        lay.rect(MET2, p_rail[0], p_rail[3], p_rail[2], jog_y1)
    p_rail = segments[0]["pmos"].rails[0]
    lay.label(MET2, "in", (p_rail[0] + p_rail[2]) / 2, (p_rail[1] + p_rail[3]) / 2)
    lay.label(MET3, "vss", 0, (vss0 + vss1) / 2)

    headed = next(s for s in segments if s["headed"])
    fed = next(s for s in segments if not s["headed"])
    if headed["span"][0] > fed["span"][0]:
        raise ValueError("the header's vdrv bar runs right: the headed segment must be on the left")

    # header under segment b, its drains up to vdrvb and its sources down to vdrv
    width, fingers = HEADER_WIDTH, HEADER_FINGERS
    h_top = headed["rail_bar"][1] - DRIVER_GAP - RING_WIDTH - RING_END_GAP
    header = centred_row(lay, "p", headed["span"], h_top - width / fingers, (width, fingers))
    pmos = fed["pmos"]
    fx = pmos.ring[2] + FEED_OFFSET
    vdrv_bar = lay.rect(MET3, header.diff[0], header.ring[1] - DRIVER_GAP - GATE_BAR_HEIGHT,
                        fx + FEED_RES_WIDTH, header.ring[1] - DRIVER_GAP)
    vdrv = lay.rect(MET3, fed["rail_bar"][0], vdrv_bar[1], fx + FEED_RES_WIDTH, fed["rail_bar"][3])
    for k, (x0, x1) in enumerate(columns(header.diff[0], header.diff[2], COLUMN_WIDTH, COLUMN_PITCH)):
        if k % 2 == 0:
            column = lay.rect(MET3, x0, header.drain_strap[1], x1, headed["rail_bar"][3])
            lay.cuts(VIA2, overlap(column, header.drain_strap), VIA2_ENC, VIA2_ENC)
        else:
            column = lay.rect(MET3, x0, vdrv_bar[1], x1, header.source_strap[3])
            lay.cuts(VIA2, overlap(column, header.source_strap), VIA2_ENC, VIA2_ENC)
    # header's well ring up to segment b's
    above = headed["pmos"].ring
    for side in header.ring_sides[2:]:
        lay.rect(MET1, side[0], header.ring[3] - RING_WIDTH, side[2], above[1] + RING_WIDTH)

    # pull-down left of the header, its gate on the header's, its drain up to gateb
    finger = PULLDOWN_WIDTH / PULLDOWN_FINGERS
    x1 = header.ring[0] - PULLDOWN_GAP - RING_SIDE_GAP - RING_WIDTH
    pulldown = transistor_row(lay, "n", x1 - diff_length("n", PULLDOWN_FINGERS), header.diff[3] - finger,
                              finger, PULLDOWN_FINGERS, tied=True)
    bar = pulldown.bars[0]
    pset = lay.rect(MET2, pulldown.rails[1][0], bar[1], header.rails[0][2], bar[3])
    lay.label(MET2, "pset", (pset[0] + pset[2]) / 2, (pset[1] + pset[3]) / 2)
    gate_bar = headed["gate_bar"]
    (x0, x1), = columns(pulldown.diff[0], pulldown.diff[2], COLUMN_WIDTH, COLUMN_PITCH)
    column = lay.rect(MET3, x0, pulldown.drain_strap[1], x1, gate_bar[3])
    lay.cuts(VIA2, overlap(column, pulldown.drain_strap), VIA2_ENC, VIA2_ENC)
    lay.rect(MET3, x0, gate_bar[1], gate_bar[0], gate_bar[3])

    # feed resistor from the well ring (vdd) to vdrv
    fy = fed["rail_bar"][1] + POLY_RES_CONTACT_GAP + POLY_RES_HEAD + 0.3
    low, high = poly_resistor(lay, fx, fy, FEED_RES_WIDTH, FEED_RES_LENGTH)
    tie_down(lay, low, MET3)
    lay.rect(MET1, pmos.ring[2] - RING_WIDTH, high[1], high[0], high[3])

    return {"pmos": pmos, "pulldown": pulldown, "vdrv": vdrv, "vdrvb": headed["rail_bar"],
            "bottom": vdrv_bar[1], "left": pulldown.ring[0], "right": fx + FEED_RES_WIDTH}


def damped_decap(lay, x, top, side, damp_width, riser_x, rail):
    """MIM from x, its top edge at `top`, top plate up to the rail in met4, bottom plate to vss
    through the damping resistor; returns the resistor's vss head."""
    capm, plate, _ = mim(lay, x, top - side, side, side, LARGE_VIA_PITCH, below=DAMP_LANDING)
    riser = lay.rect(MET4, riser_x, capm[3] - MIM_MET4_INSET - 1.0, riser_x + RISER_WIDTH, rail[3])
    lay.cuts(VIA3, overlap(riser, rail), VIA3_ENC, VIA3_ENC)
    dy = plate[1] + 0.4 - POLY_RES_CONTACT_GAP - DAMP_RES_LENGTH
    low, high = poly_resistor(lay, x + (side - damp_width) / 2, dy, damp_width, DAMP_RES_LENGTH)
    tie_down(lay, high, MET3)
    return low


def build_decaps(lay, driver, bypass):
    top = min(driver["bottom"], min(p[1] for p in bypass["plates"])) - DECAP_GAP
    # decap a under vdrv, decap b to its left under vdrvb
    vdrv = driver["vdrv"]
    x_a = vdrv[0] - DECAP_INSET
    x_b = x_a - DECAP_GAP - DECAP_B_SIDE
    vdrvb = driver["vdrvb"]
    lows = [damped_decap(lay, x_a, top, DECAP_A_SIDE, DAMP_A_RES_WIDTH, vdrv[0], vdrv),
            damped_decap(lay, x_b, top, DECAP_B_SIDE, DAMP_B_RES_WIDTH,
                         (vdrvb[0] + vdrvb[2] - RISER_WIDTH) / 2, vdrvb)]

    # damping resistors' vss heads to the left bypass plate
    left = bypass["plates"][0]
    trunk = lay.rect(MET2, left[0], min(low[1] for low in lows), left[0] + PLATE_GROW, (left[1] + left[3]) / 2)
    lay.cuts(VIA2, overlap(trunk, left), VIA2_ENC, VIA2_ENC)
    for low in lows:
        lay.rect(MET2, left[0], low[1], low[0] + 1.0, low[3])
        lay.cuts(VIA1, (low[0], low[1], low[0] + 1.0, low[3]), VIA1_END, VIA1_END)

    # pull-down's ring to the left bypass plate
    pulldown = driver["pulldown"]
    ring_side = pulldown.ring_sides[2]
    y0 = (pulldown.diff[1] + pulldown.diff[3] - STUB_WIDTH) / 2
    plate_edge = left[2]
    stub = lay.rect(MET2, plate_edge - PLATE_GROW, y0, ring_side[2], y0 + STUB_WIDTH)
    lay.cuts(VIA1, overlap(stub, ring_side), VIA1_END, VIA1_END)
    lay.cuts(VIA2, (plate_edge - PLATE_GROW, y0, plate_edge, y0 + STUB_WIDTH), VIA2_ENC, VIA2_ENC)


# BANK
def build_bank(lay, stack, bypass):
    landing = stack["landing"]
    channel = 2 * CHANNEL_MARGIN + 4 * BUS_HEIGHT + 3 * BUS_SPACE
    pitch_x = UNIT_SIDE + 2 * MIM_MET3_ENC + UNIT_MET3_GAP
    pitch_y = UNIT_SIDE + 2 * MIM_MET3_ENC + channel + UNIT_MET3_GAP
    rows = len(BANK_MAP) + 2
    cols = len(BANK_MAP[0]) + 2
    x_start = -(cols * pitch_x - UNIT_MET3_GAP) / 2 + MIM_MET3_ENC
    y_start = landing[3] + BLOCK_GAP + MIM_MET3_ENC + channel
    units = {}
    for r in range(rows):
        for c in range(cols):
            x = x_start + c * pitch_x
            y = y_start + r * pitch_y
            units[r, c] = mim(lay, x, y, UNIT_SIDE, UNIT_SIDE, UNIT_VIA_PITCH, below=channel)

    # bit buses in each core row's channel, tapped by its units
    core_x0 = units[1, 1][1][0]
    right = units[0, cols - 1][1][2]
    joiners = [(right + JOINER_GAP + j * JOINER_PITCH, right + JOINER_GAP + j * JOINER_PITCH + JOINER_WIDTH)
               for j in range(4)]
    buses = {}
    for r in range(1, rows - 1):
        floor = units[r, 0][1][1]
        for bit in range(4):
            y0 = floor + CHANNEL_MARGIN + bit * (BUS_HEIGHT + BUS_SPACE)
            buses[r, bit] = lay.rect(MET2, core_x0, y0, joiners[-1][1] + 0.1, y0 + BUS_HEIGHT)
            jx = joiners[bit]
            lay.cuts(VIA2, (jx[0], y0, jx[1], y0 + BUS_HEIGHT), VIA2_ENC, VIA2_ENC)
        for c in range(1, cols - 1):
            plate = units[r, c][1]
            bus = buses[r, BANK_MAP[r - 1][c - 1]]
            lay.cuts(VIA2, overlap(plate, bus), VIA2_ENC, VIA2_ENC)

    # drain mesh on met4 over the core, a spine under the met5 strap
    for r in range(1, rows - 1):
        capm = units[r, 1][0]
        mid = (capm[1] + capm[3]) / 2
        lay.rect(MET4, units[r, 1][2][0], mid - MESH_WIDTH / 2, units[r, cols - 2][2][2], mid + MESH_WIDTH / 2)
    centre = units[1, cols // 2][0]
    spine_x = (centre[0] + centre[2]) / 2
    low = units[1, cols // 2][0]
    high = units[rows - 2, cols // 2][0]
    spine = (spine_x - MESH_WIDTH / 2, (low[1] + low[3]) / 2, spine_x + MESH_WIDTH / 2, (high[1] + high[3]) / 2)
    lay.box(MET4, spine)
    lay.cuts(VIA4, spine, VIA4_ENC, VIA4_ENC)

    # dummies: top plate shorted to the bottom plate, a met4 ring to vss
    for (r, c), (capm, plate, top) in units.items():
        if 1 <= r <= rows - 2 and 1 <= c <= cols - 2:
            continue
        short = (top[0], plate[1] + 0.3, top[2], capm[1] - 0.3)
        lay.rect(MET4, top[0], short[1], top[2], top[3])
        lay.cuts(VIA3, short, VIA3_ENC, VIA3_ENC)
    for r in (0, rows - 1):
        capm = units[r, 0][0]
        mid = (capm[1] + capm[3]) / 2
        lay.rect(MET4, units[r, 0][2][0], mid - MESH_WIDTH / 2, units[r, cols - 1][2][2], mid + MESH_WIDTH / 2)
    for c in (0, cols - 1):
        capm = units[0, c][0]
        mid = (capm[0] + capm[2]) / 2
        lay.rect(MET4, mid - MESH_WIDTH / 2, units[0, c][2][1], mid + MESH_WIDTH / 2, units[rows - 1, c][2][3])
    left = bypass["plates"][0]
    corner = units[0, 0][0]
    drop_x1 = left[2] - PLATE_GROW - MIM_MET3_ENC - 2.0
    drop = (drop_x1 - MESH_WIDTH, left[3] - PLATE_GROW, drop_x1, (corner[1] + corner[3]) / 2 + MESH_WIDTH / 2)
    lay.box(MET4, drop)
    lay.rect(MET4, drop[0], drop[3] - MESH_WIDTH, (corner[0] + corner[2]) / 2, drop[3])
    lay.cuts(VIA3, (drop[0], left[3] - PLATE_GROW, drop[2], left[3]), VIA3_ENC, VIA3_ENC)

    bank = {"joiners": joiners, "buses": buses, "top": units[rows - 1, 0][1][3],
            "bottom": units[0, 0][1][1], "right": right, "bus_floor": buses[1, 0][1]}
    return bank


# BANK SWITCHES AND THEIR GATE BUFFERS
def riser(lay, x0, x1, target, line):
    """met3 column from a met2 shape up to its met4 line."""
    column = lay.rect(MET3, x0, min(target[1], line[1]), x1, max(target[3], line[3]))
    lay.cuts(VIA2, overlap(column, target), VIA2_ENC, VIA2_ENC)
    lay.cuts(VIA3, overlap(column, line), VIA3_ENC, VIA3_ENC)


def build_bank_switches(lay, stack, bypass, bank):
    x0 = bank["joiners"][-1][1] + BLOCK_GAP + RING_SIDE_GAP + RING_WIDTH
    finger = BANK_SWITCH_WIDTH[0] / BANK_SWITCH_FINGERS[0]
    pitch = finger + 2 * (RING_END_GAP + RING_WIDTH) + RING_SPACE
    y0 = bank["bottom"] + RING_WIDTH + RING_END_GAP
    switches = []
    for bit in range(4):
        row = transistor_row(lay, "nthick", x0, y0 + bit * pitch,
                             BANK_SWITCH_WIDTH[bit] / BANK_SWITCH_FINGERS[bit], BANK_SWITCH_FINGERS[bit], tied=True)
        strap = row.drain_strap
        jx = bank["joiners"][bit]
        lay.rect(MET4, jx[0], strap[1], row.diff[2] - 0.2, strap[3])
        lay.cuts(VIA3, (jx[0], strap[1], jx[1], strap[3]), VIA3_ENC, VIA3_ENC)
        lay.rect(MET3, jx[0], min(bank["bus_floor"], strap[1]), jx[1], max(bank["bus_floor"], strap[3]))
        for cx0, cx1 in columns(row.diff[0], row.diff[2] - 0.2, COLUMN_WIDTH, COLUMN_PITCH):
            square = (cx0, strap[1], cx1, strap[3])
            lay.via(MET2, square)
            lay.via(MET3, square)
        rail = row.rails[0]
        lay.label(MET2, "g%d" % bit, (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
        switches.append(row)

    # rings joined in met1 across the gaps between the rows
    for low, high in zip(switches, switches[1:]):
        lay.rect(MET1, low.ring[0], low.ring[3] - RING_WIDTH, min(low.ring[2], high.ring[2]), high.ring[1] + RING_WIDTH)

    # one thick-oxide area over the rows of unequal length
    lay.rect(HVI, switches[0].ring[0] - HVI_ENC, switches[0].ring[1] - HVI_ENC,
             max(row.ring[2] for row in switches) + HVI_ENC, switches[-1].ring[3] + HVI_ENC)

    # bottom ring down to the right bypass plate
    right = bypass["plates"][-1]
    first = switches[0]
    drop_x0 = max(first.diff[0], right[0] + VIA2_ENC)
    drop = lay.rect(MET2, drop_x0, right[3] - PLATE_GROW, drop_x0 + DROP_WIDTH, first.ring[1] + RING_WIDTH)
    lay.cuts(VIA1, (drop[0], first.ring[1], drop[2], first.ring[1] + RING_WIDTH), VIA1_END, VIA1_END)
    lay.cuts(VIA2, (drop[0], right[3] - PLATE_GROW, drop[2], right[3]), VIA2_ENC, VIA2_ENC)
    return switches, drop


def build_buffers(lay, switches, drop):
    x_start = max(row.ring[2] for row in switches) + BUFFER_GAP
    kinds = [("p", BUFFER_P2_WIDTH / BUFFER_P2_FINGERS, BUFFER_P2_FINGERS),
             ("n", BUFFER_N2_WIDTH, 1),
             ("p", BUFFER_P1_WIDTH, 1),
             ("n", BUFFER_N1_WIDTH, 1)]
    groups = []
    for bit, switch in enumerate(switches):
        x = x_start
        devices = []
        for kind, finger, fingers in kinds:
            x += RING_SIDE_GAP + RING_WIDTH
            row = transistor_row(lay, kind, x, switch.diff[1], finger, fingers, tied=True)
            devices.append(row)
            x = row.ring[2] + BUFFER_GAP
        p2, n2, p1, n1 = devices
        base = switch.diff[1] + switch.finger
        lines = {}
        for k, name in enumerate(("g", "nb", "b")):
            y = base - LINE_PITCH * (3 - k) + LINE_SPACE
            lines[name] = (y, y + LINE_PITCH - LINE_SPACE)

        def run(name, shapes):
            y0, y1 = lines[name]
            lay.rect(MET4, min(s[0] for s in shapes), y0, max(s[1] for s in shapes), y1)
            for x0, x1, target in shapes:
                riser(lay, x0, x1, target, (x0, y0, x1, y1))

        def drain_column(row):
            centre = (row.diff[0] + row.diff[2]) / 2
            return (centre - RISER_WIDTH_BUFFER / 2, centre + RISER_WIDTH_BUFFER / 2, row.drain_strap)

        def rail_column(rail):
            return (rail[0], rail[2], rail)

        run("g", [rail_column(switch.rails[1]), drain_column(p2), drain_column(n2)])
        run("nb", [drain_column(p1), drain_column(n1), rail_column(p2.rails[0]), rail_column(n2.rails[0])])
        run("b", [rail_column(p1.rails[0]), rail_column(n1.rails[0])])
        rail = n1.rails[1]
        lay.label(MET2, "b%d" % bit, (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
        groups.append(devices)

    # supply strips over the ring sides, vss down to the bank switches' drop
    low = groups[0]
    high = groups[-1]
    foot_y1 = low[0].ring[1] - FOOT_GAP
    foot = lay.rect(MET2, drop[0], foot_y1 - FOOT_HEIGHT, low[3].ring_sides[2][2], foot_y1)
    vdd_y0 = high[0].ring[3] + FOOT_GAP
    vdd_line = lay.rect(MET2, low[0].ring_sides[2][0], vdd_y0, high[-1].ring[2] + TRUNK_GAP, vdd_y0 + FOOT_HEIGHT)
    for k, device in enumerate(low):
        side = device.ring_sides[2]
        if k % 2 == 1:
            strip = lay.rect(MET2, side[0], foot[1], side[2], high[k].ring[3])
        else:
            strip = lay.rect(MET2, side[0], low[k].ring[1] + RING_WIDTH, side[2], vdd_line[3])
        for group in groups:
            ring = group[k]
            for ring_side in ring.ring_sides[:3]:
                common = overlap(strip, ring_side)
                if common[3] > common[1]:
                    lay.cuts(VIA1, common, VIA1_END, VIA1_END)
    return vdd_line


# BIAS RESISTORS
def resistor_rows(lay, bank, y0, lengths, labelled):
    """One high_po resistor a bit, from a common head at BIAS_DRAIN_X to the bit's joiner on met3;
    returns each resistor's head."""
    lefts = []
    for bit in range(4):
        y = y0 + bit * BIAS_PITCH
        left, right = high_resistor(lay, BIAS_DRAIN_X, y, lengths[bit])
        lefts.append(left)
        jx = bank["joiners"][bit]
        line = lay.rect(MET2, min(right[0], jx[0]), right[1], max(right[2], jx[1]), right[3])
        lay.cuts(VIA1, right, VIA1_END, VIA1_END)
        lay.cuts(VIA2, (jx[0], line[1], jx[1], line[3]), VIA2_ENC, VIA2_ENC)
        joiner = lay.rect(MET3, jx[0], bank["bus_floor"], jx[1], line[3])
        if labelled:
            lay.label(MET3, "n%d" % bit, (joiner[0] + joiner[2]) / 2, (line[1] + line[3]) / 2)
    return lefts


def build_bias(lay, bank, top):
    y0 = top + BLOCK_GAP + BIAS_STACK
    lefts = resistor_rows(lay, bank, y0, BIAS_RES_LENGTH, labelled=True)
    # drain heads joined and stacked up to the strap
    bar = lay.rect(MET1, lefts[0][0], y0 - BIAS_STACK, lefts[0][0] + DRAIN_BAR_WIDTH, lefts[-1][3])
    landing = (bar[0] - VIA4_LANDING + DRAIN_BAR_WIDTH, y0 - BIAS_STACK, bar[0] + DRAIN_BAR_WIDTH, y0 - BIAS_STACK + VIA4_LANDING)
    lay.stack(MET1, MET5, landing)
    return lefts[-1][3]


def build_divider(lay, bank, switches, bottom):
    """Resistors from each switched node to vss, in rows above the bias resistors."""
    lefts = resistor_rows(lay, bank, bottom + BIAS_PITCH, DIVIDER_RES_LENGTH, labelled=False)
    # vss heads joined, then over the bias rows down to the top bank switch's ring
    bar = lay.rect(MET1, lefts[0][0], lefts[0][1], lefts[0][0] + DRAIN_BAR_WIDTH, lefts[-1][3] + BIAS_STACK)
    ring = switches[-1].ring
    drop_x0 = ring[2] - RING_WIDTH - DROP_WIDTH
    top = (bar[0], bar[3] - DROP_WIDTH, drop_x0 + DROP_WIDTH, bar[3])
    lay.rect(MET2, *top)
    lay.cuts(VIA1, (bar[0], top[1], bar[2], top[3]), VIA1_END, VIA1_END)
    column = lay.rect(MET3, drop_x0, ring[3] - RING_WIDTH, drop_x0 + DROP_WIDTH, top[3])
    lay.cuts(VIA2, (drop_x0, top[1], drop_x0 + DROP_WIDTH, top[3]), VIA2_ENC, VIA2_ENC)
    lay.stack(MET1, MET3, (drop_x0, ring[3] - RING_WIDTH, drop_x0 + DROP_WIDTH, ring[3]))
    return bar[3]


# TOP
def build():
    lay = Layout("pa_core")
    stack = build_stack(lay)
    driver = build_driver(lay, stack)
    bypass = build_bypass(lay, stack, max(stack["cascodes"][0].ring[2], driver["right"], -driver["left"]))
    build_decaps(lay, driver, bypass)
    bank = build_bank(lay, stack, bypass)
    switches, drop = build_bank_switches(lay, stack, bypass, bank)
    vdd_line = build_buffers(lay, switches, drop)
    bias_top = build_divider(lay, bank, switches, build_bias(lay, bank, max(bank["top"], vdd_line[3])))

    # cascode gate feed beside the right bypass capacitor
    plate = bypass["plates"][-1]
    capm_x1 = plate[2] - PLATE_GROW - MIM_MET3_ENC
    gx = plate[2] + MIM_MET3_SPACE
    gy = (plate[1] + plate[3]) / 2
    low, high = poly_resistor(lay, gx, gy, GATE_RES_WIDTH, GATE_RES_LENGTH)
    lay.stack(MET1, MET4, high)
    lay.rect(MET4, capm_x1 - MIM_MET4_INSET, high[1], high[2], high[3])

    # vdd trunk from the driver's well ring to the buffers
    trunk_x0 = max(vdd_line[2], gx + GATE_RES_WIDTH + TRUNK_GAP)
    pmos = driver["pmos"]
    hook_side = pmos.ring_sides[3]
    hook_y = (hook_side[1] + hook_side[3]) / 2
    hook = lay.rect(MET2, hook_side[0], hook_y - 0.5, trunk_x0, hook_y + 0.5)
    lay.cuts(VIA1, overlap(hook, hook_side), VIA1_END, VIA1_END)
    trunk = lay.rect(MET2, trunk_x0, hook[1], trunk_x0 + TRUNK_WIDTH, vdd_line[3])
    lay.rect(MET2, vdd_line[0], vdd_line[1], trunk_x0, vdd_line[3])
    lay.cuts(VIA1, low, VIA1_END, VIA1_END)
    lay.rect(MET2, low[0], low[1], trunk_x0, low[3])
    lay.label(MET2, "vdd", (trunk[0] + trunk[2]) / 2, (trunk[1] + trunk[3]) / 2)

    # drain strap on met5 from the cascode over the bank to the pad side
    landing = stack["landing"]
    strap = lay.rect(MET5, -DRAIN_STRAP_WIDTH / 2, landing[1], DRAIN_STRAP_WIDTH / 2, bias_top + BLOCK_GAP)
    lay.label(MET5, "drain", 0, strap[3] - DRAIN_STRAP_WIDTH / 2)
    pad = bypass["pads"][0]
    lay.label(MET3, "cg", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

    # mid strap on met5 from the switch's drains to the left edge, over the left bypass capacitor and
    # away from the drain strap
    bar = stack["mid_bar"]
    edge = lay.cell.bounding_box()[0][0]
    strap = lay.rect(MET5, edge, bar[3] - MID_STRAP_WIDTH, bar[2], bar[3])
    lay.cuts(VIA4, bar, VIA4_ENC, VIA4_ENC)
    lay.label(MET5, "mid", edge + MID_STRAP_WIDTH / 2, (strap[1] + strap[3]) / 2)
    return lay


def main():
    lay = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
