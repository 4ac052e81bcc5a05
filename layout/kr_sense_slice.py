import sys
from pathlib import Path

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# RULES
# Lengths are in nm, from the kit's KLayout deck and Magic's rules. Each sum
# names the rules that set it.
CONTACT = 170                 # licon.1, ct.1
END_REGION = 285              # licon.5c 60 + contact + licon.11 55
INNER_REGION = 280            # 2 x licon.11 + contact
ENDCAP = 130                  # poly.8
BAR_LOW, BAR_HIGH = 100, 370  # gate bar above the diffusion, poly.4 75
GATE_OFFSET = 320             # pc to p-diffusion 235 (licon.9) + half contact
DEVICE_GAP = 320              # next diffusion after a gate contact, licon.9 235
TRACK_PITCH = 420             # via pads 280 wide (via2.4), 140 apart (m2.2)
TRACK_WIDTH = 140             # m2.1, widened to a pad at each via
LINK_PITCH = 700              # met3 pads 330 wide (m3.4), 300 apart (m3.2)
RING = 290                    # tap strip, contact + 2 x 60
RAIL = 500
EDGE = 200                    # ring to the slice edge, so neighbours sit 400 apart
IMPLANT = 125                 # nsd.5a, psd.5a: implant past a tap or diffusion


def contact_rows(length):
    """Bottoms of the contacts that fit a span of diffusion, 60 nm clear at each end."""
    count = (length - 120 + CONTACT) // (2 * CONTACT)
    if count < 1:
        raise ValueError(f"{length} nm of diffusion takes no contact")
    used = (2 * count - 1) * CONTACT
    start = 60 + snap((length - 120 - used) // 2)
    return [start + 2 * CONTACT * i for i in range(count)]


def snap(value):
    return 5 * round(value / 5)


class Row:
    """Devices side by side, with the channel at +y of the local frame."""

    def __init__(self, well, rail_net):
        self.well = well                # "n" for NMOS, "p" for PMOS
        self.rail_net = rail_net
        self.shapes = []
        self.terminals = []             # net, x, low, high in local y, whether an mcon starts it
        self.implant_runs = []          # x ranges that take the row's diffusion implant
        self.wells = []                 # local shapes of other wells
        self.axis = None
        self.cursor = EDGE + RING + 400
        self.low = 0
        self.high = 0

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def clear(self, low, high):
        """Note the lowest and highest a ring may reach."""
        self.low = min(self.low, low)
        self.high = max(self.high, high)

    def run(self, start, stop):
        if self.implant_runs and self.implant_runs[-1][1] == start:
            self.implant_runs[-1][1] = stop
        else:
            self.implant_runs.append([start, stop])

    def contact_column(self, x, bottom, top, net, side=None):
        """Contacts on diffusion, their li strap and the terminal at one end."""
        rows = contact_rows(top - bottom)
        for y in rows:
            self.rect(LICON, x - 85, bottom + y, x + 85, bottom + y + CONTACT)
        strap_low = bottom + rows[0] - 80
        strap_high = bottom + rows[-1] + CONTACT + 80
        self.rect(LI, x - 85, strap_low, x + 85, strap_high)
        side = side or ("rail" if net == self.rail_net else "channel")
        if side == "rail":
            self.terminals.append((net, x, strap_low, strap_low + CONTACT, True))
        elif side == "channel":
            self.terminals.append((net, x, strap_high - CONTACT, strap_high, True))
        return strap_low, strap_high

    def gate_contact(self, x, low, net):
        """Poly contact with its li pad, npc and terminal; low is the contact's bottom."""
        self.rect(LICON, x - 85, low, x + 85, low + CONTACT)
        self.rect(LI, x - 85, low - 80, x + 85, low + CONTACT + 80)
        self.rect(NPC, x - 185, low - 100, x + 185, low + CONTACT + 100)
        if net is not None:
            self.terminals.append((net, x, low, low + CONTACT, True))

    def spacer(self, width):
        start, self.cursor = self.cursor, self.cursor + width
        self.run(start, self.cursor)

    def tie(self):
        """An empty column on the axis of a mirrored group, 450 nm clear of both contacts."""
        x = self.cursor + 130
        self.axis = x
        start, self.cursor = self.cursor, x + 130
        self.run(start, self.cursor)

    def transistor(self, width, length, gate, nets, flip=False):
        """One device, fingers along x, its gate contact beyond the right end.

        A flipped device is the exact mirror image, with the contact beyond
        its left end, for the right half of a mirrored group.
        """
        start = self.cursor
        fingers = len(nets) - 1
        left = start + DEVICE_GAP + GATE_OFFSET if flip else start
        gates = [left + END_REGION + i * (length + INNER_REGION) for i in range(fingers)]
        right = gates[-1] + length + END_REGION
        contact_x = left - GATE_OFFSET if flip else right + GATE_OFFSET
        self.rect(DIFF, left, -width, right, 0)
        columns = [left + 145] + [g + length + 140 for g in gates]
        for x, net in zip(columns, nets):
            self.contact_column(x, -width, 0, net)

        for g in gates:
            self.rect(POLY, g, -width - ENDCAP, g + length, BAR_HIGH)
        if flip:
            self.rect(POLY, contact_x - 165, BAR_LOW, gates[-1] + length, BAR_HIGH)
        else:
            self.rect(POLY, gates[0], BAR_LOW, contact_x + 165, BAR_HIGH)
        self.gate_contact(contact_x, BAR_LOW + 50, gate)

        # A p-tap ring keeps 235 nm from the poly contacts (licon.9).
        self.clear(-width - 270, BAR_LOW + 50 + CONTACT + 235)
        self.cursor = right if flip else contact_x + DEVICE_GAP
        self.run(start, self.cursor)

    def input_pair(self, width, length, plus, minus, drain_plus, drain_minus, tail):
        """Cross-quad input pair in two diffusion rows, each T A dp A T B dn B T.

        The lower row is swapped (B left, A right), so the pair is common
        centroid and its plus half is the mirror image of its minus half about
        the centre column. The lower row's gates and drains leave downwards and
        climb beside the quad, the plus side on the right and the minus side on
        the left. A shorted dummy closes each end of both rows.
        """
        start = self.cursor
        gap = 2 * ENDCAP + 210
        left = start + 130 + 450 + GATE_OFFSET
        gates = [left + END_REGION + i * (length + INNER_REGION) for i in range(6)]
        right = gates[-1] + length + END_REGION
        columns = [left + 145] + [g + length + 140 for g in gates]
        climb = {"minus_gate": left - GATE_OFFSET, "minus_drain": left - GATE_OFFSET - 450,
                 "plus_gate": right + GATE_OFFSET, "plus_drain": right + GATE_OFFSET + 450}
        # The pair contacts clear the dummy poly by 210 nm (poly.2).
        contacts = (columns[1] + 235, columns[5] - 235)
        exits = []

        for lower, top in ((False, 0), (True, -width - gap)):
            bottom = top - width
            self.rect(DIFF, left, bottom, right, top)
            drains = (drain_minus, drain_plus) if lower else (drain_plus, drain_minus)
            regions = [tail, tail, drains[0], tail, drains[1], tail, tail]

            # SOURCES AND DRAINS
            for i, (x, net) in enumerate(zip(columns, regions)):
                upward = (net != tail or i == 3) and not lower
                low, _ = self.contact_column(x, bottom, top, net, side="channel" if upward else "none")
                if lower and net != tail:
                    self.rect(MCON, x - 85, low, x + 85, low + CONTACT)
                    exits.append(("drain", x, low, net))
            for x0, x1 in ((columns[0], columns[1]), (columns[5], columns[6])):
                self.rect(LI, x0 - 85, bottom + width // 2 - 85, x1 + 85, bottom + width // 2 + 85)

            # GATES
            sign = -1 if lower else 1
            edge = bottom if lower else top
            bar = sorted((edge + sign * 340, edge + sign * 610))
            for g in gates:
                self.rect(POLY, g, edge - sign * (width + ENDCAP), g + length, bar[0] if lower else bar[1])
            contact_low = bar[0] + 50
            self.rect(POLY, contacts[0] - 165, bar[0], gates[2] + length, bar[1])
            self.rect(POLY, gates[3], bar[0], contacts[1] + 165, bar[1])
            nets = (minus, plus) if lower else (plus, minus)
            for x, net in zip(contacts, nets):
                self.gate_contact(x, contact_low, None if lower else net)
                if lower:
                    self.rect(MCON, x - 85, contact_low, x + 85, contact_low + CONTACT)
                    exits.append(("gate", x, contact_low, net))

            # DUMMY GATES
            # Each dummy's bar ends in a contact beyond the diffusion, strapped
            # in li to the outer region, which is strapped to the tail.
            for g, x, outer in ((gates[0], left - GATE_OFFSET, columns[0]),
                                (gates[-1], right + GATE_OFFSET, columns[-1])):
                self.rect(POLY, min(x - 165, g), bar[0], max(x + 165, g + length), bar[1])
                self.gate_contact(x, contact_low, None)
                into = edge - sign * 300
                self.rect(LI, min(x, outer) - 85, min(into, contact_low), max(x, outer) + 85,
                          max(into, contact_low + CONTACT))

        # TAIL ACROSS THE GAP
        middle = -width - gap // 2
        self.rect(LI, columns[1] - 85, middle - 85, columns[5] + 85, middle + 85)
        for x in columns[1:6:2]:
            self.rect(LI, x - 85, -width - gap - 100, x + 85, -width + 100)

        # LOWER ROW EXITS
        # Gates leave at the contact level and drains below it, and each drain
        # climbs outside its gate, so nothing crosses.
        drain_level = contact_low - 60 - 140 - 230
        for kind, x, low, net in exits:
            if kind == "drain":
                x_climb = climb["plus_drain"] if net == drain_plus else climb["minus_drain"]
                self.rect(MET1, x - 115, drain_level, x + 115, low + CONTACT + 60)
                self.rect(MET1, min(x, x_climb) - 115, drain_level, max(x, x_climb) + 115, drain_level + 230)
                self.terminals.append((net, x_climb, drain_level, drain_level + 230, False))
            else:
                x_climb = climb["plus_gate"] if net == plus else climb["minus_gate"]
                self.rect(MET1, min(x, x_climb) - 130, low - 60, max(x, x_climb) + 130, low + CONTACT + 60)
                self.terminals.append((net, x_climb, low - 60, low + CONTACT + 60, False))

        self.axis = columns[3]
        self.clear(drain_level - 105 - 140, 340 + 50 + CONTACT + 235)
        self.cursor = climb["plus_drain"] + 130
        self.run(start, self.cursor)

    def followers(self, width, length, gates, sources, drain, flips):
        """Body-tied NMOS followers, each in its own p-well inside one deep n-well.

        Each p-well is a hole in the n-well with a p-tap ring, and the ring is
        strapped to the follower's source in li, which ties the body to the
        source. A flipped pocket is the mirror image of an unflipped one.
        """
        start = self.cursor
        deep_left = start + 1000
        pocket_left = deep_left + 1030
        pockets = []
        for gate, source, flip in zip(gates, sources, flips):
            left = pocket_left + 690
            right = left + 2 * END_REGION + length
            contact_x = right + GATE_OFFSET
            inner = (left - 270, -width - 270, contact_x + 85 + 235, BAR_LOW + 50 + CONTACT + 235)
            pocket_right = inner[2] + RING + 130

            def mx(x, a=pocket_left, b=pocket_right):
                return a + b - x if flip else x

            self.rect(DIFF, mx(left), -width, mx(right), 0)
            self.contact_column(mx(left + 145), -width, 0, source)
            self.contact_column(mx(right - 145), -width, 0, drain)
            self.rect(POLY, mx(left + END_REGION), -width - ENDCAP, mx(left + END_REGION + length), BAR_HIGH)
            self.rect(POLY, mx(left + END_REGION), BAR_LOW, mx(contact_x + 165), BAR_HIGH)
            self.gate_contact(mx(contact_x), BAR_LOW + 50, gate)

            # P-TAP RING AND BODY STRAP
            box = (min(mx(inner[0]), mx(inner[2])), inner[1], max(mx(inner[0]), mx(inner[2])), inner[3])
            tap_ring(self.rect, box, "p")
            self.rect(LI, mx(inner[0] - 230), -505, mx(left + 230), -335)
            self.rect(NSDM, box[0] + IMPLANT, box[1] + IMPLANT, box[2] - IMPLANT, box[3] - IMPLANT)
            pockets.append((pocket_left, inner[1] - RING - 130, pocket_right, inner[3] + RING + 130))
            pocket_left = pocket_right + 1000
        deep = (deep_left, pockets[0][1] - 1030, pockets[-1][2] + 1030, pockets[0][3] + 1030)
        self.wells.append((DNWELL, deep))
        self.wells.extend(("pocket", p) for p in pockets)
        self.clear(deep[1] - 300, deep[3] + 300)
        self.cursor = deep[2] + 1000
        return pockets


def tap_ring(rect, inner, kind):
    """Tap ring around a box, with contacts, li and its implant frame."""
    x0, y0, x1, y1 = inner
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    strips = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
              (outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3])]
    for i, (a, b, c, d) in enumerate(strips):
        rect(TAP, a, b, c, d)
        if i < 2:
            rect(LI, a + 40, b + 60, c - 40, d - 60)
            for x in range(a + 120, c - 120 - CONTACT + 1, 2 * CONTACT):
                rect(LICON, x, b + 60, x + CONTACT, d - 60)
        else:
            rect(LI, a + 60, b + 40, c - 60, d - 40)
            for y in range(y0 + 120, y1 - 120 - CONTACT + 1, 2 * CONTACT):
                rect(LICON, a + 60, y, a + 60 + CONTACT, y + CONTACT)
    # The frame encloses the ring on both sides, so the implant inside the
    # ring starts IMPLANT in from its inner edge.
    implant = PSDM if kind == "p" else NSDM
    rect(implant, outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, y0 + IMPLANT)
    rect(implant, outer[0] - IMPLANT, y1 - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    rect(implant, outer[0] - IMPLANT, y0 + IMPLANT, x0 + IMPLANT, y1 - IMPLANT)
    rect(implant, x1 - IMPLANT, y0 + IMPLANT, outer[2] + IMPLANT, y1 - IMPLANT)


# CIRCUIT
# Pair nets, each the mirror of the other about the slice's axis.
MIRROR = dict([("INP", "INN"), ("DL", "DLB"), ("TIP", "TIN"), ("dp", "dn"), ("outp", "outn"),
               ("fo0", "fo1"), ("fo2", "fo3"), ("OBS0", "OBS1"), ("OBS2", "OBS3"), ("enb0", "enb1"),
               ("enb2", "enb3"), ("mid0", "mid1"), ("mid2", "mid3")])
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# The output inverters are mirror images, although sn and rn are routed as
# two unrelated nets to the NOR latch at one end.
DEVICE_MIRROR = dict(MIRROR, sn="rn", rn="sn")


def mirrored(devices):
    """The right half of a mirrored group, listed left to right, for flipped placement."""
    return [(width, length, DEVICE_MIRROR.get(gate, gate), [DEVICE_MIRROR.get(net, net) for net in nets[::-1]])
            for width, length, gate, nets in devices[::-1]]


def amplifier(bottom, top, sae):
    """StrongARM latch and its output inverters, mirrored about the pair."""
    halves = {top: [(420, 150, "outn", ["sn", "VDD"]),
                    (1000, 500, sae, ["outn", "VDD"]),
                    (1000, 500, sae, ["dp", "VDD"]),
                    (2000, 500, "outp", ["outn", "VDD"])],
              bottom: [(1680, 150, "outn", ["sn", "VSS"]),
                       (2000, 500, "outp", ["outn", "dp"]),
                       (500, 150, sae, ["VSS", "tail"])]}
    for row, devices in halves.items():
        for device in devices:
            row.transistor(*device)
    top.tie()
    bottom.input_pair(1500, 360, "INP", "INN", "dp", "dn", "tail")
    for row, devices in halves.items():
        for device in mirrored(devices):
            row.transistor(*device, flip=True)


def output_latch(bottom, top):
    """NOR latch and the DOUT driver on qb, beside the rn inverter."""
    for row in (bottom, top):
        row.spacer(DEVICE_GAP)
    top.transistor(1260, 150, "qb", ["VDD", "s1"])
    top.transistor(1260, 150, "rn", ["s1", "q"])
    top.transistor(1260, 150, "sn", ["qb", "s2"])
    top.transistor(1260, 150, "q", ["s2", "VDD"])
    top.transistor(1260, 150, "qb", ["VDD", "DOUT"])
    bottom.transistor(640, 150, "rn", ["VSS", "q"])
    bottom.transistor(640, 150, "qb", ["q", "VSS"])
    bottom.transistor(640, 150, "q", ["VSS", "qb"])
    bottom.transistor(640, 150, "sn", ["qb", "VSS"])
    bottom.transistor(640, 150, "qb", ["VSS", "DOUT"])


def sense_enable(bottom, top):
    top.transistor(1680, 150, "SAE", ["VDD", "saeb"])
    top.transistor(840, 150, "saeb", ["VDD", "sae2"])
    top.transistor(840, 150, "sae2", ["VDD", "sae3b"])
    top.transistor(1260, 150, "sae3b", ["VDD", "saed", "VDD"])
    bottom.transistor(840, 150, "SAE", ["VSS", "saeb"])
    bottom.transistor(420, 150, "saeb", ["VSS", "sae2"])
    bottom.transistor(420, 150, "sae2", ["VSS", "sae3b"])
    bottom.transistor(1260, 150, "sae3b", ["VSS", "saed"])


def gate_control(bottom, top):
    """CUT inverter, then the inject and the cut controls, the cut nearest its gates."""
    top.transistor(420, 150, "CUT", ["VDD", "cutb"])
    top.transistor(1680, 150, "cutb", ["VDD", "iop"])
    top.transistor(1680, 150, "saeb", ["iop", "inj_off"])
    top.transistor(840, 150, "INJ", ["inj_off", "VDD"])
    top.transistor(840, 150, "inj_off", ["VDD", "inj_on"])
    top.transistor(1680, 150, "INJ", ["VDD", "cop"])
    top.transistor(1680, 150, "saeb", ["cop", "cut_off"])
    top.transistor(840, 150, "cutb", ["cut_off", "VDD"])
    top.transistor(840, 150, "cut_off", ["VDD", "cut_on"])
    bottom.transistor(420, 150, "CUT", ["VSS", "cutb"])
    bottom.transistor(840, 150, "saeb", ["VSS", "ion"])
    bottom.transistor(840, 150, "cutb", ["ion", "VSS"])
    bottom.transistor(840, 150, "INJ", ["ion", "inj_off"])
    bottom.transistor(420, 150, "inj_off", ["VSS", "inj_on"])
    bottom.transistor(840, 150, "saeb", ["VSS", "con"])
    bottom.transistor(840, 150, "INJ", ["con", "VSS"])
    bottom.transistor(840, 150, "cutb", ["con", "cut_off"])
    bottom.transistor(420, 150, "cut_off", ["VSS", "cut_on"])


def line_gates(bottom, top):
    """Cut and inject gates of both lines, the cut gates outermost."""
    left = {top: [(1500, 150, "cut_off", ["DL", "INP", "DL"]), (1500, 150, "inj_off", ["TIP", "INP", "TIP"])],
            bottom: [(840, 150, "cut_on", ["DL", "INP"]), (840, 150, "inj_on", ["TIP", "INP"])]}
    for row, devices in left.items():
        for device in devices:
            row.transistor(*device)
        row.tie()
        for device in mirrored(devices):
            row.transistor(*device, flip=True)


def followers(bottom, top):
    """Followers of DL, INP, INN and DLB in one deep n-well, their sinks below."""
    pockets = top.followers(840, 600, ["DL", "INP", "INN", "DLB"], ["fo0", "fo2", "fo3", "fo1"], "VDD",
                            [False, False, True, True])
    top.axis = (pockets[1][2] + pockets[2][0]) // 2
    sinks = [(2000, 1000, "VBN", ["fo0", "VSS"]), (2000, 1000, "VBN", ["fo2", "VSS"])]
    for device in sinks:
        bottom.transistor(*device)
    bottom.tie()
    for device in mirrored(sinks):
        bottom.transistor(*device, flip=True)


def observation_gate(bottom, top, i, flip=False):
    """T-switch gate; flipped, it is the mirror image of the unflipped one."""
    enable, enable_bar, middle, source = f"OBS{i}", f"enb{i}", f"mid{i}", f"fo{i}"
    devices = {top: [(420, 150, enable, [enable_bar, "VDD"]),
                     (420, 150, enable_bar, [source, middle]),
                     (420, 500, enable_bar, [middle, "BUS"])],
               bottom: [(420, 150, enable, [enable_bar, "VSS"]),
                        (420, 150, enable, [source, middle]),
                        (420, 150, enable_bar, [middle, "VSS"]),
                        (420, 500, enable, [middle, "BUS"])]}
    for row, group in devices.items():
        for width, length, gate, nets in (group[::-1] if flip else group):
            row.transistor(width, length, gate, nets[::-1] if flip else nets, flip=flip)


def observation_gates(bottom, top):
    observation_gate(bottom, top, 0)
    observation_gate(bottom, top, 2)
    bottom.tie()
    top.tie()
    observation_gate(bottom, top, 3, flip=True)
    observation_gate(bottom, top, 1, flip=True)


def measure(block):
    bottom, top = Row("n", "VSS"), Row("p", "VDD")
    starts = bottom.cursor, top.cursor
    block(bottom, top)
    return bottom.cursor - starts[0], top.cursor - starts[1], bottom.axis, top.axis, starts


def place(bottom, top, block, side):
    """Both rows start and end a block together. The narrower row is padded
    after its devices on the left half and before them on the right half."""
    widths = measure(block)[:2]
    pads = [max(widths) - w for w in widths]
    if side == "right":
        bottom.spacer(pads[0])
        top.spacer(pads[1])
    block(bottom, top)
    if side == "left":
        bottom.spacer(pads[0])
        top.spacer(pads[1])


def centre(bottom, top, block):
    """A mirrored block, padded on both sides so that both rows share its axis."""
    widths_and_axes = measure(block)
    starts = widths_and_axes[4]
    before = (widths_and_axes[2] - starts[0], widths_and_axes[3] - starts[1])
    after = (widths_and_axes[0] - before[0], widths_and_axes[1] - before[1])
    half = max(before + after)
    for row, ahead in ((bottom, before[0]), (top, before[1])):
        row.spacer(half - ahead)
    block(bottom, top)
    for row, behind in ((bottom, after[0]), (top, after[1])):
        row.spacer(half - behind)


class Tier:
    """An NMOS row and a PMOS row with two channels between them. A flipped
    tier has its PMOS row at the bottom, so neighbours share a rail."""

    def __init__(self, left, middle, right=(), groups=(), flipped=False):
        self.left, self.middle, self.right = left, middle, right
        self.groups, self.flipped = groups, flipped
        self.build(0)

    def build(self, indent):
        self.bottom, self.top = Row("n", "VSS"), Row("p", "VDD")
        if indent:
            self.bottom.spacer(indent)
            self.top.spacer(indent)
        for block in self.left:
            place(self.bottom, self.top, block, "left")
        centre(self.bottom, self.top, self.middle)
        self.axis = self.bottom.axis
        for block in self.right:
            place(self.bottom, self.top, block, "right")


# Tracks nearest the rows, in order from the row, for the NMOS and the PMOS
# channel. Overlapping pairs sit between shields, so both nets of a pair see
# the same neighbours, and each channel takes a pair in the other order. The
# switching nets that are their own mirror image come first, so their stubs
# stay short and the pairs' stubs cross them at mirrored places.
AMPLIFIER_GROUPS = ([("saed",), ("tail",), "shield", ("outp",), ("outn",), "shield", ("dp",), ("dn",), "shield",
                     ("INP",), ("INN",), "shield"],
                    [("saed",), "shield", ("outn",), ("outp",), "shield", ("dn",), ("dp",), "shield"])
LINE_GATE_GROUPS = ([("cut_on",), ("cut_off",), ("inj_on",), ("TIP",), ("TIN",), "shield"],
                    [("cut_off",), ("cut_on",), ("inj_off",), ("TIN",), ("TIP",), "shield"])


def sense_slice():
    """The slice as four tiers from the bottom, each mirrored about one axis.

    The amplifier between its SAE buffer and its output latch, then the cut
    and inject gates with their control, then the followers, then the
    observation gates.
    """
    tiers = [Tier([sense_enable], lambda b, t: amplifier(b, t, "saed"), [output_latch], AMPLIFIER_GROUPS,
                  flipped=True),
             Tier([gate_control], line_gates, groups=LINE_GATE_GROUPS),
             Tier([], followers, flipped=True),
             Tier([], observation_gates)]
    axis = max(tier.axis for tier in tiers)
    for tier in tiers:
        tier.build(axis - tier.axis)
    return tiers


# ASSEMBLY
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, net, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.labels.append((layer, net, (x0 + x1) // 2, (y0 + y1) // 2))
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def pack(items, first, occupied=None):
    """Tracks from index first up; items whose spans keep 600 nm apart share a track.

    An item is a list of nets and a list of spans, so a mirrored pair can take
    one track as two spans. occupied holds the spans already on each track.
    """
    occupied = [[] for _ in range(first)] if occupied is None else occupied
    tracks = {}
    for nets, spans in sorted(items, key=lambda item: min(low for low, _ in item[1])):
        k = first
        while True:
            if k == len(occupied):
                occupied.append([])
            if all(low >= high_taken + 600 or low_taken >= high + 600
                   for low, high in spans for low_taken, high_taken in occupied[k]):
                break
            k += 1
        occupied[k].extend(spans)
        tracks.update((net, k) for net in nets)
    return tracks, len(occupied)


def symmetric(xs, axis):
    mirrored = sorted(2 * axis - x for x in xs)
    return all(abs(a - b) <= 300 for a, b in zip(sorted(xs), mirrored))


class Channel:
    """Met2 tracks beside one row, reached by met1 stubs from that row.

    The pair nets and the nets that are their own mirror image lie in a zone
    about the axis. From the row outwards come the shielded groups, then the
    mirrored nets, a shield, and the other nets that enter the zone. Nets that
    stay outside the zone take the first free track, however near the row.
    """

    def __init__(self, row, axis, width):
        self.row, self.axis, self.width = row, axis, width
        self.nets = {}
        for net, x, *_ in row.terminals:
            if net != row.rail_net:
                self.nets.setdefault(net, []).append(x)

    def mirror(self, low, high):
        return 2 * self.axis - high, 2 * self.axis - low

    def assign(self, links, groups, forced):
        spans = {}
        for net, xs in self.nets.items():
            xs = xs + links.get(net, [])
            spans[net] = (0, self.width) if net in forced else (min(xs), max(xs))
        for net in list(spans):
            partner = MIRROR.get(net)
            if partner in spans and net not in forced:
                low, high = self.mirror(*spans[partner])
                spans[net] = (min(spans[net][0], low), max(spans[net][1], high))

        # MIRRORED ZONE
        def self_mirrored(net):
            return symmetric(self.nets[net] + links.get(net, []), self.axis)

        paired = [n for n in spans if n not in forced and (MIRROR.get(n) in spans or self_mirrored(n))]
        reach = max((abs(x - self.axis) for n in paired for x in spans[n]), default=0)
        self.zone = (self.axis - reach - 300, self.axis + reach + 300)

        def enters(span):
            return span[0] < self.zone[1] + 600 and span[1] > self.zone[0] - 600

        # SHIELDED GROUPS
        # A net of a group with no mirror image is made symmetric inside the
        # zone. A shield is left out where no track lies between it and the
        # row or the last shield.
        occupied = []
        self.tracks, self.shields = {}, []

        def shield():
            k = len(occupied)
            if k > 0 and k - 1 not in self.shields:
                self.shields.append(k)
                occupied.append([self.zone])

        for entry in groups:
            if entry == "shield":
                shield()
                continue
            present = [n for n in entry if n in spans]
            if not present:
                continue
            for net in present:
                low, high = spans[net]
                inside = max(low, self.zone[0]), min(high, self.zone[1])
                if net not in forced and MIRROR.get(net) not in spans and inside[0] < inside[1]:
                    image = self.mirror(*inside)
                    spans[net] = (min(low, image[0]), max(high, image[1]))
                self.tracks[net] = len(occupied)
            occupied.append([spans[net] for net in present])

        # MIRRORED AND ASYMMETRIC NETS
        mirrored, entering, outside = [], [], []
        for net in sorted(spans):
            if net in self.tracks:
                continue
            partner = MIRROR.get(net)
            if partner in spans and partner not in self.tracks:
                if net < partner:
                    low, high = spans[net]
                    other_low, other_high = spans[partner]
                    if not (high + 600 <= other_low or other_high + 600 <= low):
                        raise ValueError(f"{net} and {partner} overlap and need a shielded group")
                    mirrored.append(([net, partner], [spans[net], spans[partner]]))
            elif net in forced:
                mirrored.append(([net], [spans[net]]))
            elif self_mirrored(net):
                low, high = spans[net]
                spans[net] = (min(low, self.mirror(low, high)[0]), max(high, self.mirror(low, high)[1]))
                mirrored.append(([net], [spans[net]]))
            elif enters(spans[net]):
                entering.append(([net], [spans[net]]))
            else:
                outside.append(([net], [spans[net]]))
        packed, _ = pack(mirrored, len(occupied), occupied)
        self.tracks.update(packed)
        # Only a pair needs a shield between it and the nets that enter the
        # zone from one side.
        last = len(occupied) - 1
        if entering and any(MIRROR.get(n) in spans for n, k in self.tracks.items() if k == last):
            shield()
        packed, _ = pack(entering, len(occupied), occupied)
        self.tracks.update(packed)
        packed, _ = pack(outside, 0, occupied)
        self.tracks.update(packed)
        self.spans = spans
        self.count = len(occupied)

    def tie_columns(self, inner_left, inner_right):
        """Columns for the shield ties inside the zone, mirrored where possible, clear of every stub."""
        used = [x for _, x, *_ in self.row.terminals]
        low, high = max(self.zone[0], inner_left) + 400, min(self.zone[1], inner_right) - 400
        for offset in range(0, high - low, 50):
            columns = sorted({self.axis - offset, self.axis + offset})
            if all(low <= x <= high and all(abs(x - u) >= 450 for u in used) for x in columns):
                return columns
        raise ValueError("no free column for the shield ties")


def link_slots(channels, axis, inner_left, inner_right):
    """Met3 links through the channels that a net reaches, mirrored for pair nets and symmetric nets.

    A link occupies its slot from the lowest to the highest channel it lands
    in, and passes over the channels and rows between them.
    """
    slots = [x for j in range(200) for x in (axis - 350 - LINK_PITCH * j, axis + 350 + LINK_PITCH * j)
             if inner_left + 500 <= x <= inner_right - 500]
    taken = {x: [] for x in slots}
    reach, terminals = {}, {}
    for i, channel in enumerate(channels):
        for net, xs in channel.nets.items():
            reach.setdefault(net, []).append(i)
            terminals.setdefault(net, []).extend(xs)
    crossing = {net for net, found in reach.items() if len(found) > 1}

    def centre(net):
        return sum(terminals[net]) / len(terminals[net])

    def twofold(net):
        return MIRROR.get(net) in crossing or symmetric(terminals[net], axis)

    def free(x, low, high):
        return x in taken and all(high < a or b < low for a, b in taken[x])

    links = {}
    for net in sorted(crossing, key=lambda n: (not twofold(n), abs(centre(n) - axis), n)):
        if net in links:
            continue
        partner = MIRROR.get(net) if MIRROR.get(net) in crossing else None
        found = reach[net] + (reach[partner] if partner else [])
        low, high = min(found), max(found)
        if twofold(net):
            choices = [x for x in slots if x < axis and free(x, low, high) and free(2 * axis - x, low, high)]
            target = min(centre(net), 2 * axis - centre(net)) if partner else min(terminals[net])
            slot = min(choices, key=lambda x: (abs(x - target), x))
            taken[slot].append((low, high))
            taken[2 * axis - slot].append((low, high))
            if partner:
                near, far = (slot, 2 * axis - slot) if centre(net) <= axis else (2 * axis - slot, slot)
                links[net], links[partner] = [near], [far]
            else:
                links[net] = [slot, 2 * axis - slot]
        else:
            # A net with no mirror image crosses at its terminal farthest from
            # the axis, which lies in the blocks at the ends, so its link
            # passes no mirrored track on one side alone.
            far = max(terminals[net], key=lambda x: abs(x - axis))
            slot = min((x for x in slots if free(x, low, high)), key=lambda x: (abs(x - far), x))
            taken[slot].append((low, high))
            links[net] = [slot]
    return links, reach


def assemble(name, tiers, ports, shared=()):
    """Rings, rails, channels, shields and links around the rows of every tier."""
    drawing = Drawing(name)
    rows = [row for tier in tiers for row in (tier.bottom, tier.top)]
    inner_left = EDGE + RING
    inner_right = snap(max(row.cursor for row in rows) + 400)
    width = inner_right + RING + EDGE
    axis = tiers[0].axis

    # CHANNELS, BOTTOM UP
    channels = []
    for tier in tiers:
        tier.below, tier.above = Channel(tier.bottom, axis, width), Channel(tier.top, axis, width)
        channels.extend([tier.above, tier.below] if tier.flipped else [tier.below, tier.above])
    links, reach = link_slots(channels, axis, inner_left, inner_right)
    forced = {}
    for net in shared:
        if net in reach:
            forced.setdefault(reach[net][0], set()).add(net)

    for tier in tiers:
        for channel, groups in zip((tier.below, tier.above), tier.groups or ([], [])):
            landing = {net: xs for net, xs in links.items() if net in channel.nets}
            channel.assign(landing, groups, forced.get(channels.index(channel), set()))

    pads = {}
    rails = {"VDD": [], "VSS": []}
    offset = EDGE + RAIL // 2
    for tier in tiers:
        offset = draw_tier(drawing, tier, offset, inner_left, inner_right, width, pads, rails)

    # LINKS
    for net, slots in links.items():
        ys = [channels[i].y[channels[i].tracks[net]] for i in reach[net]]
        for x in slots:
            drawing.rect(MET3, x - 150, min(ys) - 165, x + 150, max(ys) + 165)
            for y in ys:
                pads.setdefault(y, []).append((x - 185, x + 185))
                drawing.rect(MET3, x - 165, y - 165, x + 165, y + 165)
                drawing.rect(VIA2, x - 100, y - 100, x + 100, y + 100)

    # RAIL STRAPS
    # VDD rails join on met3 at the left edge and VSS rails at the right.
    for net, x in (("VDD", 350), ("VSS", width - 350)):
        ys = sorted(set(rails[net]))
        if len(ys) < 2:
            continue
        drawing.rect(MET3, x - 150, ys[0] - 165, x + 150, ys[-1] + 165)
        for y in ys:
            drawing.rect(VIA1, x - 75, y - 75, x + 75, y + 75)
            drawing.rect(MET2, x - 185, y - 140, x + 185, y + 140)
            drawing.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
            drawing.rect(MET3, x - 165, y - 165, x + 165, y + 165)

    # VIA PADS
    # Pads closer than 300 nm along a track are merged, so no notch is left
    # between them.
    for y, spans in pads.items():
        spans.sort()
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low <= merged[-1][1] + 300:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            drawing.rect(MET2, low, y - 140, high, y + 140)

    # PORT LABELS
    for net in ports:
        if net in ("VDD", "VSS"):
            y = min(rails[net])
            drawing.label(MET1, net, EDGE, y - RAIL // 2, EDGE + 1000, y + RAIL // 2)
            continue
        channel = next(c for c in channels if net in c.tracks)
        low = channel.spans[net][0]
        low = 0 if channel.spans[net] == (0, width) else low - 200
        y = channel.y[channel.tracks[net]]
        drawing.label(MET2, net, low + 100, y - TRACK_WIDTH // 2, low + 500, y + TRACK_WIDTH // 2)

    drawing.width = width
    drawing.height = offset + RAIL // 2 + EDGE
    return drawing


def draw_tier(drawing, tier, offset, inner_left, inner_right, width, pads, rails):
    """Draw one tier from its lower rail at offset, and return its upper rail."""
    bottom, top, below, above = tier.bottom, tier.top, tier.below, tier.above

    # TRACKS AND ROWS, LOCAL FRAME
    # The lower rail is at 0 and the bottom row's channel comes first. A
    # flipped tier is turned over as it is drawn.
    bottom_base = RING // 2 - bottom.low
    start = bottom_base + bottom.high + RING + 350
    below.local = {k: start + k * TRACK_PITCH for k in range(below.count)}
    top_low = start + (below.count + 1) * TRACK_PITCH
    above.local = {k: top_low + (above.count - 1 - k) * TRACK_PITCH for k in range(above.count)}
    top_base = top_low + (above.count - 1) * TRACK_PITCH + 350 + RING + top.high
    height = top_base - top.low + RING // 2

    def to_global(y):
        return offset + (height - y if tier.flipped else y)

    def rect(layer, x0, y0, x1, y1):
        drawing.rect(layer, x0, to_global(y0), x1, to_global(y1))

    for channel in (below, above):
        channel.y = {k: to_global(y) for k, y in channel.local.items()}

    # ROW SHAPES, RINGS AND WELLS
    for row, base, sign in ((bottom, bottom_base, 1), (top, top_base, -1)):
        def place(layer, x0, y0, x1, y1, base=base, sign=sign):
            rect(layer, x0, base + sign * y0, x1, base + sign * y1)

        for shape in row.shapes:
            place(*shape)
        inner = (inner_left, row.low, inner_right, row.high)
        ring_kind = "p" if row.well == "n" else "n"
        tap_ring(place, inner, ring_kind)
        ring_implant = PSDM if ring_kind == "p" else NSDM
        place(ring_implant, 0, row.low - RING - IMPLANT, inner_left, row.high + RING + IMPLANT)
        place(ring_implant, inner_right, row.low - RING - IMPLANT, width, row.high + RING + IMPLANT)
        # The row's implant starts where the ring's frame ends, IMPLANT inside
        # the ring, and the neighbouring tier's frame reaches no further.
        if row.well == "n":
            place(NSDM, inner_left + IMPLANT, row.low + IMPLANT, inner_right - IMPLANT, row.high - IMPLANT)
            continue
        if row.implant_runs:
            first, last = row.implant_runs[0][0], row.implant_runs[-1][1]
            for run_start, run_stop in row.implant_runs:
                run_start = inner_left + IMPLANT if run_start == first else run_start - 200
                run_stop = inner_right - IMPLANT if run_stop == last else run_stop + 200
                place(PSDM, run_start, row.low + IMPLANT, run_stop, row.high - IMPLANT)
        pockets = [shape for kind, shape in row.wells if kind == "pocket"]
        well_low, well_high = row.low - RING - 180, row.high + RING + 180
        if pockets:
            pocket_low, pocket_high = pockets[0][1], pockets[0][3]
            place(NWELL, 0, well_low, width, pocket_low)
            place(NWELL, 0, pocket_high, width, well_high)
            edges = [0] + [x for p in pockets for x in (p[0], p[2])] + [width]
            for x0, x1 in zip(edges[::2], edges[1::2]):
                place(NWELL, x0, pocket_low, x1, pocket_high)
        else:
            place(NWELL, 0, well_low, width, well_high)
        for kind, shape in row.wells:
            if kind == DNWELL:
                place(DNWELL, *shape)

    # RAILS
    for net, y in ((bottom.rail_net, 0), (top.rail_net, height)):
        rect(MET1, 0, y - RAIL // 2, width, y + RAIL // 2)
        for x in range(inner_left - RING + 120, inner_right + RING - 120 - CONTACT + 1, 500):
            rect(MCON, x, y - 85, x + CONTACT, y + 85)
        rails[net].append(to_global(y))

    # STUBS
    # Stubs and tracks are drawn at minimum width, which keeps their coupling
    # low, and widen to pads at the contacts and vias.
    def via1(x, y):
        rect(MET1, x - 130, y - 160, x + 130, y + 160)
        rect(VIA1, x - 75, y - 75, x + 75, y + 75)
        pads.setdefault(to_global(y), []).append((x - 185, x + 185))

    for channel, base, sign in ((below, bottom_base, 1), (above, top_base, -1)):
        row = channel.row
        for net, x, low, high, with_contact in row.terminals:
            near, far = base + sign * low, base + sign * high
            if with_contact:
                rect(MCON, x - 85, near, x + 85, far)
            if net == row.rail_net:
                end = 0 if sign > 0 else height
                rect(MET1, x - 115, far + sign * 60, x + 115, end)
                continue
            y = channel.local[channel.tracks[net]]
            if with_contact:
                rect(MET1, x - 115, near - sign * 60, x + 115, far + sign * 60)
            rect(MET1, x - 70, near, x + 70, y)
            via1(x, y)

    # TRACKS
    for channel in (below, above):
        for net, (low, high) in channel.spans.items():
            x0, x1 = (0, width) if (low, high) == (0, width) else (low - 200, high + 200)
            y = channel.local[channel.tracks[net]]
            rect(MET2, x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)

    # SHIELDS
    # Across the mirrored zone, tied to the row's own ring through columns
    # that no stub uses.
    for channel, base, sign in ((below, bottom_base, 1), (above, top_base, -1)):
        if not channel.shields:
            continue
        for k in channel.shields:
            y = channel.local[k]
            rect(MET2, channel.zone[0], y - TRACK_WIDTH // 2, channel.zone[1], y + TRACK_WIDTH // 2)
        ring_low = base + sign * (channel.row.high + 60)
        ring_high = base + sign * (channel.row.high + 60 + CONTACT)
        last = channel.local[channel.shields[-1]]
        for x in channel.tie_columns(inner_left, inner_right):
            rect(MCON, x - 85, ring_low, x + 85, ring_high)
            rect(MET1, x - 115, ring_low - sign * 60, x + 115, ring_high + sign * 60)
            rect(MET1, x - 70, ring_low, x + 70, last)
            for k in channel.shields:
                via1(x, channel.local[k])
    return offset + height


SLICE_PORTS = ["DL", "DLB", "TIP", "TIN", "CUT", "INJ", "OBS0", "OBS1", "OBS2", "OBS3",
               "VBN", "BUS", "SAE", "DOUT", "VDD", "VSS"]
SHARED = ["TIP", "TIN", "VBN", "BUS", "SAE", "VDD", "VSS"]


def quad(slice_drawing):
    """Four slices side by side, their shared tracks and rails abutting."""
    cell = gdstk.Cell("kr_sense_quad")
    source = slice_drawing.cell
    pitch = slice_drawing.width / 1000
    for i in range(4):
        for polygon in source.polygons:
            cell.add(polygon.copy().translate(i * pitch, 0))
        for layer, net, x, y in slice_drawing.labels:
            if net in SHARED and i > 0:
                continue
            if net.startswith("OBS"):
                name = f"OBS{4 * i + int(net[3:])}"
            else:
                name = net if net in SHARED else f"{net}{i}"
            cell.add(gdstk.Label(name, (x / 1000 + i * pitch, y / 1000),
                                 layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawing = assemble("kr_sense_slice", sense_slice(), SLICE_PORTS, SHARED)
    write(drawing.cell, folder / "kr_sense_slice.gds")
    write(quad(drawing), folder / "kr_sense_quad.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
