"""tx_core layout."""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BLOCKS = ["clock_receiver", "delay_cell", "impulse_former", "bpsk_modulator",
          "output_driver_p", "output_driver_n", "tx_core"]

# GDS layers of the sky130 kit
DIFF, TAP, NWELL, POLY, LICON, LI, MCON = (65, 20), (65, 44), (64, 20), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, HVI, LVTN, HVNTM, LVID = (93, 44), (94, 20), (95, 20), (75, 20), (125, 44), (125, 20), (81, 60)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

FINGER = 5.0      # widest finger
SD = 0.29         # contacted source or drain strip between gates
STRIP = 0.26      # met1 over a strip
PITCH = 0.4       # stub grid; NMOS stubs on even points, PMOS on odd
TRACKS = 17       # met2 tracks in the channel

# Vertical frame of the NMOS half; the PMOS half is its mirror about the channel's middle.
TAP_DIFF = (0.10, 0.51)
TAP_M1 = (0.15, 0.46)
BUS = (0.60, 0.90)          # rail-side bus of a device whose "a" net is no rail
D0 = 1.10                   # bottom of every diffusion
RAIL = (-1.0, 1.0)          # met3 rail
GATE_M1 = (0.21, 0.44)     # met1 gate bar above the diffusion's top
TOP_N = D0 + FINGER + GATE_M1[1]  # top of the highest gate bar
CH0 = TOP_N + 0.30          # centre of track 0
MID = CH0 + (TRACKS - 1) * PITCH / 2   # the channel's middle

# The driver rows are drawn in the same frame and mirrored about a horizontal line at
# y = base / 2. The P row's line is the middle of the p-tap strip, so it shares the strip and
# the VSS rail with the first row. The N row keeps its own, 1 um below the VDDP rail.
BASE_P = TAP_DIFF[0] + TAP_DIFF[1]
BASE_N = BASE_P - (2 * MID + 3.0)


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------- netlists

class Device:
    def __init__(self, name, nets, model, w, l):
        self.name, self.model, self.w, self.l = name, model, w, l
        self.d, self.g, self.s, self.b = nets

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def native(self):
        return "nvt" in self.model


def read_blocks():
    """{subckt: (ports, {device name: Device})}, sizes as the files give them now."""
    blocks = {}
    for name in BLOCKS:
        lines = (SPICE / f"{name}.spice").read_text().splitlines()
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                blocks[current] = (words[2:], {})
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0].upper() == "X" and len(words) > 5 and "sky130_fd_pr__" in words[5]:
                values = dict(re.findall(r"(\w+)=(\S+)", line))
                blocks[current][1][words[0]] = Device(words[0], words[1:5], words[5].split("__")[1],
                                                      float(values["w"]), float(values["l"]))
    for _, devices in blocks.values():
        merge_parts(devices)
    return blocks


def merge_parts(devices):
    """Fold the parallel parts of a device (NAME_2, NAME_3, ...) into NAME, one drawing of their sum.

    The PDK's own model bins stop at 100 um, so a wider device is written as parts.
    """
    for name in [name for name in devices if re.fullmatch(r".+_\d+", name)]:
        part, whole = devices.pop(name), devices[name.rsplit("_", 1)[0]]
        if (part.model, part.l, part.g, part.b, {part.d, part.s}) != (whole.model, whole.l, whole.g, whole.b, {whole.d, whole.s}):
            raise SystemExit(f"{name} is not a parallel part of {whole.name}")
        whole.w = round(whole.w + part.w, 6)


def fingers(width):
    """(count, finger width) with fingers of at most about FINGER um on the 5 nm grid."""
    first = max(1, math.ceil(width / FINGER - 1e-9))
    for count in range(first, first + 6):
        if abs(width / count - snap(width / count)) < 1e-6:
            return count, snap(width / count)
    return first, snap(width / first)


# ---------------------------------------------------------------- drawing

class Canvas:
    """A cell with rectangles in the NMOS frame; flip mirrors y for the PMOS half.

    A row below the first one is drawn in the same frame and mirrored to y = base - y.
    """

    def __init__(self, cell, base=None):
        self.cell, self.base = cell, base

    def y(self, y, flip=False):
        y = 2 * MID - y if flip else y
        return y if self.base is None else self.base - y

    def rect(self, layer, x0, y0, x1, y1, flip=False):
        y0, y1 = self.y(y0, flip), self.y(y1, flip)
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, flip=False):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, flip)

    def label(self, layer, text, x, y, flip=False):
        self.cell.add(gdstk.Label(text, (x, self.y(y, flip)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def place(self, cell, x, mirror=False):
        """A reference to cell at x, mirrored in x if asked, in this canvas's row."""
        if self.base is None:
            self.cell.add(gdstk.Reference(cell, (x, 0), rotation=math.pi if mirror else 0, x_reflection=mirror))
        else:
            self.cell.add(gdstk.Reference(cell, (x, self.base), rotation=math.pi if mirror else 0,
                                          x_reflection=not mirror))


def contacts(start, end, pitch, size):
    """Centres of contacts of this size that fit between start and end (edges), spread evenly."""
    room = end - start - size
    count = max(1, int(room / pitch + 1e-9) + 1)
    step = room / (count - 1) if count > 1 else 0
    return [snap(start + size / 2 + i * step) if count > 1 else snap((start + end) / 2) for i in range(count)]


def grid_at_or_above(x, odd):
    offset = PITCH if odd else 0.0
    return offset + 2 * PITCH * math.ceil((x - offset) / (2 * PITCH) - 1e-9)


def grid_near(x, odd):
    offset = PITCH if odd else 0.0
    return offset + 2 * PITCH * round((x - offset) / (2 * PITCH))


class Mos:
    """One transistor of parallel fingers, its left diffusion edge at x.

    a: the rail-side strips ('rail' joins them to the tap strip, else a met1 bus under the device);
    b: the channel-side strips, joined by a met2 bus, which ends in a via at self.tap_x.
    """

    def __init__(self, canvas, x, device, a_rail, b_rail=False):
        self.canvas, self.device, self.flip = canvas, device, device.pmos
        self.count, self.wf = getattr(device, "split", None) or fingers(device.w)
        self.length = L = snap(device.l)
        self.x0 = x
        self.strips = [x + SD / 2 + i * (L + SD) for i in range(self.count + 1)]
        self.x1 = x + self.count * L + (self.count + 1) * SD
        self.d1 = D0 + self.wf
        self.a_rail, self.b_rail = a_rail, b_rail
        # Grid points: the gate stub and the b bus's via.
        odd = self.flip
        self.tap_x = grid_at_or_above(self.strips[-1] + 0.45, odd)
        self.gate_x = grid_near((self.strips[0] + self.strips[-1]) / 2, odd)
        if self.gate_x > self.tap_x - 2 * PITCH:
            self.gate_x = self.tap_x - 2 * PITCH
        self.right = self.tap_x + 0.13   # rightmost metal of the device so far
        self.draw()

    def r(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, y0, x1, y1, self.flip)

    def draw(self):
        dev, L, wf, d1 = self.device, self.length, self.wf, self.d1
        self.r(DIFF, self.x0, D0, self.x1, d1)
        implant = PSDM if dev.pmos else NSDM
        self.r(implant, self.x0 - 0.125, D0 - 0.125, self.x1 + 0.125, d1 + 0.125)
        # gates and the bar that joins them
        for i in range(self.count):
            gx = self.x0 + SD + i * (L + SD)
            self.r(POLY, gx, D0 - 0.13, gx + L, d1 + 0.49)
        self.r(POLY, self.strips[0], d1 + 0.16, self.strips[-1], d1 + 0.49)
        xs = contacts(self.strips[0] + 0.05, self.strips[-1] - 0.05, 0.36, 0.17)
        if self.strips[-1] - self.strips[0] < 0.27:
            xs = [(self.strips[0] + self.strips[-1]) / 2]
        for cx in xs:
            self.r(LICON, cx - 0.085, d1 + 0.24, cx + 0.085, d1 + 0.41)
            self.r(MCON, cx - 0.085, d1 + 0.24, cx + 0.085, d1 + 0.41)
        self.r(LI, xs[0] - 0.165, d1 + 0.24, xs[-1] + 0.165, d1 + 0.41)
        self.r(NPC, xs[0] - 0.185, d1 + 0.14, xs[-1] + 0.185, d1 + 0.51)
        self.gate_lo, self.gate_hi = min(xs[0] - 0.145, self.gate_x - 0.13), max(xs[-1] + 0.145, self.gate_x + 0.13)
        self.r(MET1, self.gate_lo, d1 + GATE_M1[0], self.gate_hi, d1 + GATE_M1[1])
        # source and drain strips
        ys = contacts(D0 + 0.06, d1 - 0.06, 0.36, 0.17)
        via_y = d1 - 0.2 if wf >= 0.5 else (D0 + d1) / 2
        self.via_y = via_y
        for i, sx in enumerate(self.strips):
            for cy in ys:
                self.r(LICON, sx - 0.085, cy - 0.085, sx + 0.085, cy + 0.085)
                self.r(MCON, sx - 0.085, cy - 0.085, sx + 0.085, cy + 0.085)
            self.r(LI, sx - 0.085, ys[0] - 0.165, sx + 0.085, ys[-1] + 0.165)
            top = max(ys[-1] + 0.145, via_y + 0.16)
            bottom = ys[0] - 0.145
            if i % 2 == 0 or self.b_rail:
                bottom = TAP_M1[0] + 0.1 if self.a_rail else BUS[0]
                self.r(MET1, sx - STRIP / 2, bottom, sx + STRIP / 2, ys[-1] + 0.145)
            else:
                self.r(MET1, sx - STRIP / 2, min(bottom, via_y - 0.16), sx + STRIP / 2, top)
                self.r(VIA1, sx - 0.075, via_y - 0.075, sx + 0.075, via_y + 0.075)
        a_strips = self.strips[0::2]
        if not self.a_rail:
            self.bus_lo, self.bus_hi = a_strips[0] - STRIP / 2, a_strips[-1] + STRIP / 2
            self.r(MET1, self.bus_lo, BUS[0], self.bus_hi, BUS[1])
        if not self.b_rail:
            first = self.strips[1]
            self.r(MET2, first - 0.16, via_y - 0.13, self.tap_x + 0.16, via_y + 0.13)
            self.r(VIA1, self.tap_x - 0.075, via_y - 0.075, self.tap_x + 0.075, via_y + 0.075)
        if dev.native:
            gx0, gx1 = self.x0 + SD, self.x1 - SD
            self.r(LVTN, gx0 - 0.18, D0 - 0.18, gx1 + 0.18, d1 + 0.18)
            self.r(LVID, gx0 - 0.1, D0 - 0.1, gx1 + 0.1, d1 + 0.1)
            self.r(HVNTM, self.x0 - 0.185, D0 - 0.185, self.x1 + 0.185, d1 + 0.185)
            self.r(HVI, self.x0 - 0.6, D0 - 0.4, self.x1 + 0.6, d1 + 0.8)

    # -- connections

    def b_stub(self):
        """(x, y) where a met1 stub from the b bus starts."""
        return self.tap_x, self.via_y - 0.16

    def gate_stub(self):
        return self.gate_x, self.d1 + GATE_M1[0]

    def b_down(self):
        """Take the b bus down to the level of the rail-side buses, at tap_x."""
        self.r(MET1, self.tap_x - 0.13, BUS[0], self.tap_x + 0.13, self.via_y + 0.16)

    def bus_to(self, x):
        """Stretch the rail-side bus to reach a vertical met1 line at x."""
        self.bus_lo, self.bus_hi = min(self.bus_lo, x - 0.13), max(self.bus_hi, x + 0.13)
        self.r(MET1, self.bus_lo, BUS[0], self.bus_hi, BUS[1])

    def a_stub(self):
        """A stub from the rail-side bus up past the device, one grid step right of tap_x."""
        x = self.tap_x + 2 * PITCH
        self.bus_to(x)
        self.right = x + 0.13
        return x, BUS[0]

    def gate_rail(self):
        """Tie the gate to the own side's tap strip, left of the device."""
        x = grid_at_or_above(self.x0 - 0.9, self.flip)
        x = x if x <= self.strips[0] - 0.4 else x - 2 * PITCH
        self.r(MET1, x - 0.13, TAP_M1[0] + 0.1, x + 0.13, self.d1 + GATE_M1[1])
        self.r(MET1, x - 0.13, self.d1 + GATE_M1[0], self.gate_lo, self.d1 + GATE_M1[1])
        return x


class Block:
    """One row or cell: two cursors along it, stubs and tracks."""

    def __init__(self, cell, base=None):
        self.canvas = Canvas(cell, base)
        self.cursor = {False: 0.0, True: 0.0}     # NMOS, PMOS
        self.pins = {}                            # net: [(x, y_start, pmos)]
        self.tracks = {}
        self.reach = {}
        self.landings = {}

    def place(self, device, a_rail, b_rail=False, at=None):
        x = self.cursor[device.pmos] if at is None else max(at, self.cursor[device.pmos])
        mos = Mos(self.canvas, x, device, a_rail, b_rail)
        self.cursor[device.pmos] = mos.right + 0.5
        return mos

    def align(self):
        x = max(self.cursor.values())
        self.cursor = {False: x, True: x}
        return x

    def pin(self, net, point, pmos):
        self.pins.setdefault(net, []).append((*point, pmos))

    def push(self, mos):
        self.cursor[mos.device.pmos] = max(self.cursor[mos.device.pmos], mos.right + 0.5)

    def tie_across(self, mos):
        """Join a gate to the far side's tap strip: an NMOS gate to the PMOS rail, or the reverse."""
        x, y = mos.gate_stub()
        self.canvas.rect(MET1, x - 0.13, y, x + 0.13, 2 * MID - TAP_M1[0] - 0.1, mos.flip)
        other = not mos.flip
        self.cursor[other] = max(self.cursor[other], x + 0.9)

    def route(self, assignment, nets=None, reach=None):
        """Stubs into the channel and one met2 track a net, at the track numbers given.

        reach stretches a track to at least the span given, to match it to another drawing's.
        """
        reach = {**self.reach, **(reach or {})}
        for net in nets or list(self.pins):
            if net not in assignment:
                raise SystemExit(f"net {net} has no track")
            y = CH0 + assignment[net] * PITCH
            xs = []
            for x, start, pmos in self.pins.pop(net):
                end = 2 * MID - y if pmos else y
                self.canvas.rect(MET1, x - 0.13, start, x + 0.13, end + 0.16, pmos)
                self.canvas.rect(VIA1, x - 0.075, end - 0.075, x + 0.075, end + 0.075, pmos)
                xs.append(x)
            lo, hi = min(xs + [reach.get(net, xs)[0]]) - 0.2, max(xs + [reach.get(net, xs)[-1]]) + 0.2
            self.canvas.rect(MET2, lo, y - 0.13, hi, y + 0.13)
            self.tracks[net] = (assignment[net], lo, hi)

    def land(self, net, x):
        """Reserve a via stack from the net's track up to met4 at x."""
        self.landings[net] = x
        lo, hi = self.reach.get(net, (x, x))
        self.reach[net] = (min(lo, x), max(hi, x))

    def draw_landings(self, assignment):
        """Via stacks for the landings, and the chip point of each one's met4 end.

        A via2 pad is taller than a track. On an edge track it grows out of the channel;
        elsewhere check() makes sure both neighbouring tracks are clear.
        """
        ends = {}
        for net, x in self.landings.items():
            track = assignment[net]
            y = CH0 + track * PITCH
            lo, hi = {0: (y - 0.33, y + 0.13), TRACKS - 1: (y - 0.13, y + 0.33)}.get(track, (y - 0.2, y + 0.2))
            self.canvas.rect(MET2, x - 0.185, lo, x + 0.185, hi)
            self.canvas.square(VIA2, x, (lo + hi) / 2, 0.2)
            self.canvas.rect(MET3, x - 0.2, (lo + hi) / 2 - 0.2, x + 0.7, (lo + hi) / 2 + 0.2)
            self.canvas.square(VIA3, x + 0.5, (lo + hi) / 2, 0.2)
            ends[net] = (x, self.canvas.y((lo + hi) / 2))
        return ends

    def span(self, net):
        xs = [x for x, _, _ in self.pins[net]]
        return min(xs), max(xs)

    def check(self):
        """No two nets on one track may overlap."""
        spans = sorted((track, lo, hi, net) for net, (track, lo, hi) in self.tracks.items())
        for (t1, lo1, hi1, n1), (t2, lo2, hi2, n2) in zip(spans, spans[1:]):
            if t1 == t2 and lo2 < hi1 + 0.14:
                raise SystemExit(f"nets {n1} and {n2} overlap on track {t1}")

        # A pad on an inner track is taller than the track and needs both neighbours clear.
        for net, x in self.landings.items():
            track = self.tracks[net][0]
            if track in (0, TRACKS - 1):
                continue
            for other_net, (other, lo, hi) in self.tracks.items():
                if abs(other - track) == 1 and lo < x + 0.5 and hi > x - 0.5:
                    raise SystemExit(f"net {other_net} runs past the landing of {net} on track {track}")


# ---------------------------------------------------------------- gates

RAILS = {"VSS", "VDDV", "VDDP", "VDDN"}


def other(device, net):
    """The source or drain net of device that is not net."""
    return device.s if device.d == net else device.d


def rail_of(device):
    return device.s if device.s in RAILS else device.d


def inverter(block, n, p, nm=str):
    block.align()
    mn = block.place(n, a_rail=True)
    mp = block.place(p, a_rail=True, at=mn.x0)
    for mos in (mn, mp):
        block.pin(nm(mos.device.g), mos.gate_stub(), mos.flip)
        block.pin(nm(other(mos.device, rail_of(mos.device))), mos.b_stub(), mos.flip)
    return mn, mp


def own_rail(device):
    return device.g == ("VSS" if not device.pmos else rail_of(device))


def tie_gate(block, mos, nm):
    """A gate on a track; one on its own side's rail is also tied to the tap strip."""
    if own_rail(mos.device):
        mos.gate_rail()
    block.pin(nm(mos.device.g), mos.gate_stub(), mos.flip)


def room(device):
    """Extra space left of a device whose gate goes down to its own tap strip."""
    return 0.9 if own_rail(device) else 0.0


def stack(block, lower, upper, nm):
    """Two devices in series from the rail: lower's b bus meets upper's rail-side bus."""
    if own_rail(upper):
        raise SystemExit(f"{upper.name}: no room to tie the gate of an upper series device to its rail")
    first = block.place(lower, a_rail=True, at=block.cursor[lower.pmos] + room(lower))
    first.b_down()
    second = block.place(upper, a_rail=False)
    second.bus_to(first.tap_x)
    mid = other(lower, rail_of(lower))
    tie_gate(block, first, nm)
    tie_gate(block, second, nm)
    block.pin(nm(other(upper, mid)), second.b_stub(), second.flip)


def parallel(block, one, two, nm):
    for device in (one, two):
        mos = block.place(device, a_rail=True, at=block.cursor[device.pmos] + room(device))
        tie_gate(block, mos, nm)
        block.pin(nm(other(device, rail_of(device))), mos.b_stub(), mos.flip)


def series_first(one, two):
    """The pair ordered rail side first."""
    return (one, two) if rail_of(one) in RAILS else (two, one)


def nand2(block, n_rail, n_out, p_one, p_two, nm=str):
    start = block.align()
    stack(block, n_rail, n_out, nm)
    block.cursor[True] = start
    parallel(block, p_one, p_two, nm)


def nor2(block, p_rail, p_out, n_one, n_two, nm=str):
    start = block.align()
    stack(block, p_rail, p_out, nm)
    block.cursor[False] = start
    parallel(block, n_one, n_two, nm)


def transmission_gate(block, n, p, nm=str):
    """An always-on gate: NMOS gate at the PMOS rail, PMOS gate at VSS."""
    block.align()
    mn = Mos(block.canvas, block.cursor[False], n, a_rail=False)
    block.pin(nm(n.s), mn.a_stub(), False)
    block.pin(nm(n.d), mn.b_stub(), False)
    block.push(mn)
    block.tie_across(mn)
    mp = Mos(block.canvas, max(block.cursor.values()), p, a_rail=False)
    block.pin(nm(p.s), mp.a_stub(), True)
    block.pin(nm(p.d), mp.b_stub(), True)
    block.push(mp)
    block.tie_across(mp)


def switched_capacitor(block, switch, capacitor, nm=str, tie_control=False):
    """Native switch from a node to a MOS capacitor whose gate is the PMOS rail."""
    sw = block.place(switch, a_rail=False, at=block.cursor[False] + 0.9)
    node = other(switch, capacitor.s)
    block.pin(nm(node), sw.b_stub(), False)
    if tie_control:
        sw.gate_rail()
    else:
        block.pin(nm(switch.g), sw.gate_stub(), False)
    cap = block.place(capacitor, a_rail=False, at=block.cursor[True])
    cap.b_down()
    sw.bus_to(cap.x0)
    cap.bus_to(cap.tap_x)
    block.tie_across(cap)
    return sw, cap


def dummy(block):
    """Dummies at a row end: every terminal on the rail."""
    block.align()
    for pmos in (False, True):
        device = Device("dummy", ["x"] * 4, "pfet_01v8" if pmos else "nfet_01v8", 1.0, 0.15)
        mos = Mos(block.canvas, block.cursor[pmos] + 0.9, device, a_rail=True, b_rail=True)
        mos.gate_rail()
        block.push(mos)


# ---------------------------------------------------------------- blocks

def up(x):
    return 2 * PITCH * math.ceil(x / (2 * PITCH) - 1e-9)


def bank(devices):
    """Parallel instances of one size drawn as one device, a finger each."""
    first = devices[0]
    for device in devices[1:]:
        if (device.model, device.w, device.l, device.g, device.b) != (first.model, first.w, first.l, first.g, first.b) \
                or {device.d, device.s} != {first.d, first.s}:
            raise SystemExit(f"{device.name} differs from {first.name}, so they can't be drawn as one device")
    drawn = Device(first.name, [first.d, first.g, first.s, first.b], first.model, first.w * len(devices), first.l)
    drawn.split = (len(devices), first.w)
    return drawn


def path_cell(blocks):
    """delay_cell and the two equal taper stages after it: one cell, placed twice."""
    cell = gdstk.Cell("edge_path")
    block = Block(cell)
    delay = blocks["delay_cell"][1]
    former = blocks["impulse_former"][1]
    taper = ("1", "2")
    for stage in taper:
        for one, two in ((f"XMPT{stage}", f"XMPR{stage}"), (f"XMNT{stage}", f"XMNR{stage}")):
            if (former[one].w, former[one].l) != (former[two].w, former[two].l):
                raise SystemExit(f"impulse_former: {one} and {two} differ, so the two paths can't be one drawing")
    inverter(block, delay["XMN1"], delay["XMP1"])
    block.align()
    switches = bank([device for name, device in sorted(delay.items()) if name.startswith("XMS")])
    sw, cap = switched_capacitor(block, switches, delay["XMC"])
    local = {"AT": "OUT", "T1": "TAPER", "T2": "EDGE"}
    for stage in taper:
        inverter(block, former[f"XMNT{stage}"], former[f"XMPT{stage}"], local.get)
    return cell, block, sw, up(block.align())


def build(blocks):
    lib = gdstk.Library("lorimp", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tx_core")
    lib.add(top)
    core = Block(top)
    rx = blocks["clock_receiver"][1]
    for stage in ("1", "2", "T", "R"):
        inverter(core, rx["XMN" + stage], rx["XMP" + stage])

    # edge paths, dummies at both ends
    dummy(core)
    path, drawn, sw, width = path_cell(blocks)
    lib.add(path)
    x_t = up(core.align() + 0.4)
    x_r = x_t + width
    for x, names in ((x_t, {"IN": "CKT", "OUT": "AT", "TAPER": "T1", "EDGE": "T2", "CTRL": "VCTRL"}),
                     (x_r, {"IN": "CKR", "OUT": "AR", "TAPER": "R1", "EDGE": "R2", "CTRL": None})):
        top.add(gdstk.Reference(path, (x, 0)))
        for net, pins in drawn.pins.items():
            if names[net]:
                core.pins.setdefault(names[net], []).extend((px + x, py, pmos) for px, py, pmos in pins)
    # the reference path's switch gate goes to VSS, left of its switch
    tie = grid_at_or_above(sw.strips[0] - 0.4 - 2 * PITCH, False)
    tie = tie + x_r
    gy = sw.d1
    core.canvas.rect(MET1, tie - 0.13, TAP_M1[0] + 0.1, tie + 0.13, gy + GATE_M1[1])
    core.canvas.rect(MET1, tie - 0.13, gy + GATE_M1[0], sw.gate_lo + x_r, gy + GATE_M1[1])
    core.cursor = {False: x_r + width, True: x_r + width}
    dummy(core)

    # last taper stages, then the inverted delay stage
    former = blocks["impulse_former"][1]
    for stage in ("T3", "R3", "D1", "D2", "Y"):
        if "XMN" + stage in former:
            inverter(core, former["XMN" + stage], former["XMP" + stage])

    m = blocks["bpsk_modulator"][1]
    inverter(core, m["XMNSX"], m["XMPSX"])
    transmission_gate(core, m["XMNTX"], m["XMPTX"])
    inverter(core, m["XMNSY"], m["XMPSY"])
    transmission_gate(core, m["XMNTY"], m["XMPTY"])
    inverter(core, m["XMNI"], m["XMPI"])
    nand2(core, m["XMNP2"], m["XMNP1"], m["XMPP1"], m["XMPP2"])
    inverter(core, m["XMNP3"], m["XMPP3"])
    nand2(core, m["XMNN2"], m["XMNN1"], m["XMPN1"], m["XMPN2"])
    inverter(core, m["XMNN3"], m["XMPN3"])
    nand2(core, m["XMNXP2"], m["XMNXP1"], m["XMPXP1"], m["XMPXP2"])
    nand2(core, m["XMNYP2"], m["XMNYP1"], m["XMPYP1"], m["XMPYP2"])
    nor2(core, m["XMPXN2"], m["XMPXN1"], m["XMNXN1"], m["XMNXN2"])
    nor2(core, m["XMPYN2"], m["XMPYN1"], m["XMNYN1"], m["XMNYN2"])
    front = core.align()

    # drivers in their own rows below
    rows_below = {}
    for name, rail, base in (("output_driver_p", "VDDP", BASE_P), ("output_driver_n", "VDDN", BASE_N)):
        block = Block(top, base)
        driver(block, lib, name, *blocks[name])
        rows_below[name] = (block, rail, block.align())

    # Land each driver's inputs either side of the middle of its own pins, so the X and Y
    # inputs get tracks of equal length in the driver rows.
    middle = {}
    for name, (block, *_) in rows_below.items():
        x_in, y_in = blocks[name][0][:2]
        middle[name] = (block.span(x_in)[0] + block.span(y_in)[1]) / 2, x_in, y_in
    (m_p, xp, yp), (m_n, xn, yn) = middle["output_driver_p"], middle["output_driver_n"]

    # Keep the four met4 columns at least 1.6 um apart whatever the two middles are.
    near, far = 0.8, 2.4 + abs(m_n - m_p)
    column = {"VCTRL": 0.0, xn: m_n - far, xp: m_p - near, yp: m_p + near, yn: m_n + far}

    # land the selects past their rows' own inverters, SELP furthest right
    sel_p, sel_n = blocks["output_driver_p"][0][2], blocks["output_driver_n"][0][2]
    column[sel_n] = max(rows_below["output_driver_n"][2], column[yn] + 1.6)
    column[sel_p] = max(rows_below["output_driver_p"][2], column[sel_n] + 1.6)
    for name, (block, *_) in rows_below.items():
        for net in (*blocks[name][0][:3], "VCTRL"):
            block.land(net, column[net])

    # In the first row they land past its last gate, and their met4 runs there along the
    # track's own height. A column further left lands on a higher track, so no two cross.
    x_land = up(max(front, *column.values()) + 0.8)
    landing = {"VCTRL": 0.0}
    for step, net in enumerate((sel_p, sel_n, yn, yp, xp, xn)):
        landing[net] = x_land + 1.6 * step
    for net, x in landing.items():
        core.land(net, x)

    # Stretch the shorter of each pair's tracks in the first row to its partner's length,
    # met4 included. Nothing else uses their tracks there.
    for pair in ((xp, yp), (xn, yn)):
        length = {net: 2 * landing[net] - core.span(net)[0] - column[net] for net in pair}
        short, longer = sorted(pair, key=length.get)
        core.reach[short] = (core.span(short)[0] - (length[longer] - length[short]), landing[short])

    # tracks, rails and the met4 between the rows
    end = max(max(landing.values()) + 0.8, *(x for *_, x in rows_below.values()))
    below = {}
    for block, *_ in rows_below.values():
        block.route(DRIVER_TRACK)
        block.check()
        for net, (x, y) in block.draw_landings(DRIVER_TRACK).items():
            below.setdefault(net, []).append(y)
    core.route(TRACK)
    core.check()
    for net, (x, y) in core.draw_landings(TRACK).items():
        core.canvas.rect(MET4, column[net] + 0.3, min(below[net]) - 0.2, column[net] + 0.7, y + 0.2)
        core.canvas.rect(MET4, column[net] + 0.3, y - 0.2, x + 0.7, y + 0.2)
    rows(core, "VDDV", front, end)
    for block, rail, right in rows_below.values():
        rows(block, rail, right, end, tap=block.canvas.base != BASE_P)
    straps(core, BASE_N, end)

    # port labels
    for block, net in ((core, "CLK"), (core, "DATA"), (core, "EN"), (core, "VCTRL"),
                       (rows_below["output_driver_p"][0], "DRVP"), (rows_below["output_driver_n"][0], "DRVN")):
        track, lo, hi = block.tracks[net]
        block.canvas.label(MET2, net, lo + 0.15, CH0 + track * PITCH)
    return lib


def tuned_path(cell, d, path, tie):
    """One path of a driver up to its second tuned stage, drawn with that path's devices."""
    block = Block(cell)
    local = {f"{path}{net}": net for net in ("A", "B", "C", "G")}
    local.update({tie: "T", d[f"XMN{path}1"].g: "IN"})
    nm = lambda net: local.get(net, net)
    nor = rail_of(d["XMPGX"]) not in RAILS
    series, shunt = ("XMP", "XMN") if nor else ("XMN", "XMP")

    # first tuned stage
    inverter(block, d[f"XMN{path}1"], d[f"XMP{path}1"], nm)
    switched_capacitor(block, d[f"XMS{path}1"], d[f"XMC{path}1"], nm)

    # replica of the output gate
    lower, upper = series_first(d[f"{series}R{path}A"], d[f"{series}R{path}B"])
    (nor2 if nor else nand2)(block, lower, upper, d[f"{shunt}R{path}A"], d[f"{shunt}R{path}B"], nm)

    # buffer, the same kind of gate with the select as its second input
    lower, upper = series_first(d[f"{series}B{path}A"], d[f"{series}B{path}S"])
    (nor2 if nor else nand2)(block, lower, upper, d[f"{shunt}B{path}A"], d[f"{shunt}B{path}S"], nm)

    # second tuned stage
    inverter(block, d[f"XMN{path}2"], d[f"XMP{path}2"], nm)
    switched_capacitor(block, d[f"XMS{path}2"], d[f"XMC{path}2"], nm)
    return block, up(block.align())


def shapes(cell):
    return sorted((p.layer, p.datatype, *(round(v, 3) for v in p.bounding_box()[0]),
                   *(round(v, 3) for v in p.bounding_box()[1])) for p in cell.polygons)


def driver(core, lib, name, ports, d):
    """The X path, the output gate, and the Y path mirrored, so XG and YG reach the gate alike.

    Each second tuned stage is sized for the gate input it drives, so the two paths may differ.
    Where they give the same shapes they share one device cell. A replica may tie either gate
    of its series pair, so each path has its own wiring cell, with its tracks stretched to the
    union of both paths' spans. The select inverters sit right of the Y path.
    """
    x_in, y_in, rail = ports[0], ports[1], ports[5]
    nor = rail_of(d["XMPGX"]) not in RAILS
    tie = "VSS" if nor else rail
    select = d[f"{'XMP' if nor else 'XMN'}BXS"].g
    devices = {"X": gdstk.Cell(f"{name}_path"), "Y": gdstk.Cell(f"{name}_path_y")}
    drawn = {path: tuned_path(devices[path], d, path, tie) for path in devices}
    if shapes(devices["X"]) == shapes(devices["Y"]):
        devices["Y"] = devices["X"]
    width = {path: drawn[path][1] for path in drawn}

    # local tracks, alike in both paths
    local = ("A", "B", "C", "T")
    reach = {net: (min(block.span(net)[0] for block, _ in drawn.values()),
                   max(block.span(net)[1] for block, _ in drawn.values())) for net in local}
    wires = {}
    for path, (block, _) in drawn.items():
        wires[path] = block.canvas.cell = gdstk.Cell(f"{name}_{path.lower()}_wires")
        block.route(DRIVER_TRACK, local, reach)
    lib.add(*{cell.name: cell for cell in devices.values()}.values(), *wires.values())

    # output gate between the two paths
    x_x = core.align()
    core.cursor = {False: x_x + width["X"], True: x_x + width["X"]}
    series, shunt = ("XMP", "XMN") if nor else ("XMN", "XMP")
    lower, upper = series_first(d[f"{series}GX"], d[f"{series}GY"])
    gates = {"XG": f"{x_in}_G", "YG": f"{y_in}_G"}
    (nor2 if nor else nand2)(core, lower, upper, d[f"{shunt}GX"], d[f"{shunt}GY"], lambda net: gates.get(net, net))
    x_y = up(core.align() + 0.4) + width["Y"]

    # place the paths, the Y path mirrored about its right edge
    for path, x, mirror in (("X", x_x, False), ("Y", x_y, True)):
        block = drawn[path][0]
        start = ports[0] if path == "X" else ports[1]
        names = {"IN": start, "G": f"{start}_G", "VCTRL": "VCTRL", select: select}
        move = (lambda px: x - px) if mirror else (lambda px: x + px)
        for net, (track, lo, hi) in block.tracks.items():
            core.tracks[f"{start}_{net}"] = (track, min(move(lo), move(hi)), max(move(lo), move(hi)))
        for net, pins in block.pins.items():
            core.pins.setdefault(names[net], []).extend((move(px), py, pmos) for px, py, pmos in pins)
        for cell in (devices[path], wires[path]):
            core.canvas.place(cell, x, mirror)
    core.cursor = {False: x_y + 0.9, True: x_y + 0.9}

    # select inverters, from the port to the buffers' shared input
    for key in sorted(key for key in d if key.startswith("XMNSEL")):
        inverter(core, d[key], d["XMP" + key[3:]])

    # stretch the shorter of the XG and YG tracks to the other's length
    spans = {net: core.span(net) for net in (f"{x_in}_G", f"{y_in}_G")}
    short, longer = sorted(spans, key=lambda net: spans[net][1] - spans[net][0])
    extra = (spans[longer][1] - spans[longer][0]) - (spans[short][1] - spans[short][0])
    lo, hi = spans[short]
    core.reach[short] = (lo, hi + extra) if short.startswith(x_in) else (lo - extra, hi)


def rows(block, rail, right, end, tap=True):
    """Tap strips, well, met3 rails and their via stacks of one row; the p-tap strip runs to end."""
    c = block.canvas
    start, end = -1.2, end + 0.6
    if tap:
        c.rect(TAP, start, *TAP_DIFF[:1], end, TAP_DIFF[1])
        c.rect(PSDM, start - 0.125, TAP_DIFF[0] - 0.125, end + 0.125, TAP_DIFF[1] + 0.125)
        strip(c, start, end, False)
        c.rect(MET3, start, RAIL[0], end, RAIL[1])
        c.label(MET3, "VSS", start + 0.5, 0.0)
    lo, hi = -0.6, right + 0.3
    c.rect(TAP, lo, *TAP_DIFF[:1], hi, TAP_DIFF[1], flip=True)
    c.rect(NSDM, lo - 0.125, TAP_DIFF[0] - 0.125, hi + 0.125, TAP_DIFF[1] + 0.125, flip=True)
    c.rect(NWELL, lo - 0.3, TAP_DIFF[0] - 0.3, hi + 0.3, TOP_N + 0.1, flip=True)
    strip(c, lo, hi, True)
    c.rect(MET3, lo, RAIL[0], hi, RAIL[1], flip=True)
    c.label(MET3, rail, lo + 0.5, 0.0, flip=True)


def straps(core, base, end):
    """met4 straps at both ends from the shared VSS rail to the lowest row's own."""
    for x in (-0.9, end + 0.1):
        core.canvas.rect(MET4, x - 0.3, base - 0.7, x + 0.3, 0.7)
        for y in (0.0, base):
            for dy in (-0.4, 0.0, 0.4):
                core.canvas.square(VIA3, x, y + dy, 0.2)


def strip(c, lo, hi, flip):
    """Contacts along a tap strip, its met1, and via stacks up to the rail every 1.6 um."""
    for x in contacts(lo + 0.1, hi - 0.1, 0.36, 0.17):
        c.square(LICON, x, 0.305, 0.17, flip)
        c.square(MCON, x, 0.305, 0.17, flip)
    c.rect(LI, lo + 0.02, 0.185, hi - 0.02, 0.425, flip)
    c.rect(MET1, lo, TAP_M1[0], hi, TAP_M1[1], flip)
    for x in contacts(lo + 0.3, hi - 0.3, 1.6, 0.37):
        c.square(VIA1, x, 0.305, 0.15, flip)
        c.square(VIA2, x, 0.305, 0.2, flip)
        c.square(MET2, x, 0.305, 0.37, flip)


# Track of each net in the first row's channel (0 nearest the NMOS half). The nets that
# go down to the drivers take every other track from 6 up, so their landings have clear
# neighbours past the last gate, in the order of their met4 columns.
TRACK = {
    "VCTRL": 0, "CKT": 1, "CKR": 2, "CLK": 3, "N1": 4, "N2": 5,
    "AT": 3, "AR": 3, "T1": 4, "R1": 4, "T2": 5, "R2": 6, "BT": 7, "X": 8, "D1": 9, "D2": 10, "Y": 11,
    "XB": 1, "XD": 2, "YB": 3, "YD": 4, "DATA": 5, "DATAB": 8, "EN": 9, "SELPB": 13, "SELNB": 7,
    "SELP": 6, "SELN": 8, "YN": 10, "YP": 12, "XP": 14, "XN": 16,
}

# The same in the driver rows. SELB in the P row and SELL in the N row reach both buffers.
DRIVER_TRACK = {
    "VCTRL": 0, "A": 1, "T": 2, "B": 3, "C": 4, "XP_G": 5, "XN_G": 5, "DRVP": 6, "DRVN": 6, "YP_G": 7, "YN_G": 7,
    "SELL": 8, "SELB": 9, "XP": 16, "YP": 16, "SELP": 16, "XN": 16, "YN": 16, "SELN": 16,
}


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    blocks = read_blocks()
    lib = build(blocks)
    lib.write_gds(out / "tx_core.gds")
    box = lib.cells[0].bounding_box()
    print(f"tx_core: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um in {out / 'tx_core.gds'}")


if __name__ == "__main__":
    main()
