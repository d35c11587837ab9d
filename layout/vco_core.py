#!/usr/bin/env python3
# ==============================================================================
# vco_core.py   Layout of the VCO core
# ==============================================================================
import sys

from devices import REGION, Band, Canvas, Row, band_top, mim, resistor_row, row_width, write_gds

# ==============================================================================
# Device sizes
# ==============================================================================
# Drawn width, length and fingers of every device, from cells/vco_core.spice.
# Devices that share a diffusion row must keep one finger width.
MOS = {
    # fine control
    "ca":   (20.0,  0.15, 8),
    "ta":   (4.0,   1.0,  2),
    "pa":   (12.0,  0.2,  4),
    "df":   (1.2,   0.3,  1),
    # coarse code and kick
    "logn": (0.42,  0.15, 1),
    "logp": (0.84,  0.15, 1),
    "kp":   (0.42,  8.0,  1),
    "ks":   (2.0,   1.0,  1),
    # ring stage
    "in":   (15.0,  0.15, 6),
    "cc":   (8.0,   0.15, 4),
    "tail": (15.0,  1.0,  6),
    "fine": (2.25,  0.3,  1),
    "sw1":  (6.0,   0.5,  4),
    "sw2":  (3.0,   0.5,  2),
    "sw3":  (3.0,   0.5,  2),
    # driver and edge combining
    "drv":  (10.0,  0.15, 4),
    "dtl":  (20.0,  1.0,  8),
    "st":   (20.0,  0.15, 8),
    "stl":  (25.0,  1.0,  10),
    "bias": (4.0,   1.0,  2),
    "cg":   (20.0,  0.15, 8),
}

# res_high_po width and length
RES = {
    "deg":  (0.35, 20.6),
    "rc":   (0.69, 2.07),
    "rl":   (0.69, 3.13),
    "dc":   (0.69, 4.19),
    "dl":   (0.69, 3.13),
    "cgb":  (0.35, 10.34),
    "cgg":  (0.35, 4.06),
    "out":  (5.73, 19.88),
}

# cap_mim_m3_1 side
CAP = {
    "fix":  6.87,
    "c1":   5.58,
    "c2":   3.24,
    "c3":   3.09,
    "kick": 2.0,
}

# ==============================================================================
# Floorplan
# ==============================================================================
# Heights of the bands, from the bottom rail up. Every stage uses the same
# heights, so rails, buses and global lines run straight through the row.
def finger_width(name):
    width, _, count = MOS[name]
    return width / count


TAIL_W = max(finger_width(name) for name in ("tail", "dtl", "stl", "ta", "ks", "bias"))
PAIR_W = max(finger_width(name) for name in ("in", "fine", "cc", "drv", "st", "ca", "cg"))
SWITCH_W = finger_width("sw1")
TALLEST_CAP = max(CAP.values())

SLICE = 37.0
TAIL_TOP = band_top(0.0, TAIL_W, 3)
# Control and summing lines through the row, with vss shields
GLOBAL_Y = {net: TAIL_TOP + 1.95 + k * 0.9
            for k, net in enumerate(("g_fast", "shield_g", "g_slow", "shield", "sum_x", "sum_y"))}
PAIR_TOP = band_top(GLOBAL_Y["sum_y"] + 0.7, PAIR_W, 4)
CHANNEL_Y = PAIR_TOP + 2.55
CHANNEL_PITCH = 1.0
# Every ring track has a vss shield on each side. Without them the two outer
# tracks, which have one moving neighbour where the others have two, set a
# different stage delay and spread the output periods by 6 ps over a ring cycle.
CHANNEL_ORDER = ["vss", "ring1_p", "vss", "ring2_n", "vss", "ring3_p", "vss", "ring1_n", "vss", "ring2_p", "vss",
                 "ring3_n", "vss"]
CHANNEL_TOP = CHANNEL_Y + (len(CHANNEL_ORDER) - 1) * CHANNEL_PITCH
STUB_Y = CHANNEL_TOP + 0.5
VDD_Y = CHANNEL_TOP + 1.0
LOAD_Y = VDD_Y + 3.2
JOG_Y = LOAD_Y + max(RES["dc"][1], RES["rl"][1]) + 2.2
CAP_Y = JOG_Y + 4.0
SWITCH_TOP = band_top(CAP_Y + TALLEST_CAP + 1.3, SWITCH_W, 4)
UPPER_VSS_Y = SWITCH_TOP + 2.45
CAP_TOP_Y = UPPER_VSS_Y + 0.7 + TALLEST_CAP
CAP_ORDER = ["fix", "c1", "c2", "c3", "kick"]
CAP_SPAN = sum(CAP[name] + 0.6 for name in CAP_ORDER) + 1.2 * (len(CAP_ORDER) - 1)
# The rows are shifted so that the c1 tabs of the two rows, which meet near
# the centre, stay 1.2 um apart as bottom plates must.
CAP_SHIFT = max(1.0, 1.17 + CAP_SPAN / 2 - CAP["fix"] - CAP["c1"] - 1.5)
TRUNK = CAP_SPAN / 2 + CAP_SHIFT + 0.61
SLICE = max(SLICE, 2 * TRUNK + 3.2)


# centre of the latch, from the left edge of a stage
MIDDLE = (0.5 + row_width(2 * MOS["in"][2] + 2, MOS["in"][1]) + 0.8 + row_width(4, MOS["fine"][1]) + 0.8
          + row_width(2 * MOS["cc"][2] + 2, MOS["cc"][1]) / 2)
LEFT_COLUMNS = 17.5
LEFT = max(36.0, LEFT_COLUMNS + 15 * 0.9 + 3.2 + TRUNK - MIDDLE)


def channel_y(net_index):
    return CHANNEL_Y + net_index * CHANNEL_PITCH


def pair_sequence(source, drain_a, drain_b, gate_a, gate_b, fingers):
    """Pair on a common source, fingers in ABBA order, end dummies."""
    sequence = [source, None, source]
    for k in range(fingers // 2):
        order = [(drain_a, gate_a), (drain_b, gate_b)]
        if k % 2:
            order.reverse()
        for drain, gate in order:
            sequence += [gate, drain, gate, source]
    return sequence + [None, source]


def fingers(name, multiple=1, single=False):
    """Finger width, length and count of a table entry, checked against the drawing."""
    width, length, count = MOS[name]
    assert count % multiple == 0 and (count == 1 or not single), f"{name}: fingers do not suit its row"
    return width / count, length, count


def reach(c, row, net, x):
    """Extend a row's track along its slot to x."""
    x1, x2, y = row.track_span(net)
    c.wire("met2", min(x1, x), y, max(x2, x), y)


def load_array(canvas, centre, load_name, common_name, pitch):
    """Two loads either side of their common resistor, dummies at the ends.

    The loads' tops join the common resistor's top, and the dummies and the
    common resistor's foot go to the vdd rail. Returns the heads.
    """
    width, load = RES[load_name]
    common = RES[common_name][1]
    x0 = centre - 2 * pitch - width / 2
    heads = resistor_row(canvas, x0, LOAD_Y, width, [load, load, common, load, load], pitch, align_top=True)
    top_y = heads[1][1][1]
    canvas.wire("met1", heads[1][1][0], top_y, heads[3][1][0], top_y, 0.37)
    for index in (0, 4):
        (bx, by), (tx, ty) = heads[index]
        canvas.wire("met1", bx, by, tx, ty, 0.37)
        canvas.stack(bx, by, "met1", "met2")
        canvas.wire("met2", bx, by, bx, VDD_Y)
    bx, by = heads[2][0]
    canvas.stack(bx, by, "met1", "met2")
    canvas.wire("met2", bx, by, bx, VDD_Y)
    return heads


def stage(c, bands, x, k):
    """One ring stage with its driver and steering pair, origin x."""
    prev = 3 if k == 1 else k - 1
    ring_p, ring_n = f"ring{k}_p", f"ring{k}_n"
    in_p, in_n = f"ring{prev}_p", f"ring{prev}_n"
    src, cc, dsrc, st = f"src{k}", f"cc{k}", f"dsrc{k}", f"st{k}"
    drv_p, drv_n = f"drv{k}_p", f"drv{k}_n"
    tail, pair, switch = bands["tail"], bands["pair"], bands["switch"]
    pins = {}

    # tails on nbias
    wf, length, _ = fingers("tail", 2)
    sequence = ["vss", None, "vss"]
    for net, name in ((src, "tail"), (dsrc, "dtl"), (st, "stl")):
        assert abs(MOS[name][0] / MOS[name][2] - wf) < 1e-6 and MOS[name][2] % 2 == 0
        sequence += ["nbias", net, "nbias", "vss"] * (MOS[name][2] // 2)
    sequence += [None, "vss"]
    tails = Row(tail, x + 0.5, length, wf, sequence, ["nbias"], [src, dsrc, st], "vss")

    # pairs
    wf, length, count = fingers("in", 2)
    inputs = Row(pair, x + 0.5, length, wf, pair_sequence(src, ring_p, ring_n, in_p, in_n, count),
                 [in_n, in_p], [src, ring_p, ring_n], "vss")
    wf, length, _ = fingers("fine", single=True)
    fine = Row(pair, inputs.x1 + 0.8, length, wf, [src, None, src, "g_fast", "vss", "g_slow", cc, None, cc],
               ["g_fast", "g_slow"], [src, None, None, cc], "vss")
    wf, length, count = fingers("cc", 2)
    latch = Row(pair, fine.x1 + 0.8, length, wf, pair_sequence(cc, ring_n, ring_p, ring_p, ring_n, count),
                [ring_p, ring_n], [None, ring_p, ring_n, cc], "vss")
    wf, length, count = fingers("drv", 2)
    driver = Row(pair, latch.x1 + 0.8, length, wf, pair_sequence(dsrc, drv_n, drv_p, ring_p, ring_n, count),
                 [ring_p, ring_n], [dsrc, drv_p, drv_n], "vss")
    wf, length, count = fingers("st", 2)
    steer = Row(pair, driver.x1 + 2.0, length, wf, pair_sequence(st, "sum_x", "sum_y", drv_p, drv_n, count),
                [drv_p, drv_n], [st, "sum_x", "sum_y"], "vss")
    middle = (latch.x0 + latch.x1) / 2
    offset = RES["rl"][0] + 1.0
    out_x = {ring_p: middle - offset, ring_n: middle + offset}

    # joins along the pair band
    pair.join_track(0, inputs.track_span(src)[1], fine.track_span(src)[0])
    pair.join_track(1, inputs.track_span(ring_p)[0], max(out_x[ring_p], latch.track_span(ring_p)[1]))
    pair.join_track(2, inputs.track_span(ring_n)[0], max(out_x[ring_n], latch.track_span(ring_n)[1]))
    pair.join_track(3, fine.track_span(cc)[0], latch.track_span(cc)[1])
    for net in (ring_p, ring_n):
        index = latch.bus_index[net]
        x1 = min(latch.bus_span(net)[0], out_x[ring_p] - 0.2)
        pair.join_bus(index, x1, driver.bus_span(net)[1])

    # tail sources up to the pairs
    for net, xs in ((src, inputs.x0 + 2.0), (dsrc, driver.x0 + 1.0), (st, steer.x0 + 4.0)):
        low = tail.slot[tails.track_index[net]]
        high = pair.slot[0]
        reach(c, tails, net, xs)
        c.stack(xs, low, "met2", "met3")
        c.stack(xs, high, "met2", "met3")
        c.wire("met3", xs, low, xs, high)
    c.wire("met2", driver.x0 + 1.0, pair.slot[0], driver.track_span(dsrc)[0], pair.slot[0])

    # steering drains down to the summing lines
    for net, xs in (("sum_x", steer.x1 - 3.2), ("sum_y", steer.x1 - 1.6)):
        slot = pair.slot[steer.track_index[net]]
        reach(c, steer, net, xs)
        c.stack(xs, slot, "met2", "met3")
        c.stack(xs, GLOBAL_Y[net], "met2", "met3")
        c.wire("met3", xs, slot, xs, GLOBAL_Y[net])
        pins[net] = xs

    # fine gates down to the control lines
    for net, xs in (("g_fast", fine.x0 + 0.7), ("g_slow", fine.x1 - 0.7)):
        y = pair.bus[fine.bus_index[net]]
        c.box("met1", min(xs, fine.bus_span(net)[0]) - 0.16, y - 0.115, max(xs, fine.bus_span(net)[1]) + 0.16, y + 0.115)
        c.stack(xs, y, "met1", "met3")
        c.stack(xs, GLOBAL_Y[net], "met2", "met3")
        c.wire("met3", xs, y, xs, GLOBAL_Y[net])
        pins[net] = xs

    # driver outputs to the steering gates, up through the channel
    drive_x = {drv_p: driver.x1 + 0.5, drv_n: driver.x1 + 1.5}
    for net, xs in drive_x.items():
        index = driver.track_index[net]
        c.wire("met2", driver.track_span(net)[1], pair.slot[index], xs, pair.slot[index])
        c.stack(xs, pair.slot[index], "met2", "met4")
        bus = pair.bus[steer.bus_index[net]]
        c.box("met1", xs - 0.16, bus - 0.115, steer.bus_span(net)[0], bus + 0.115)
        c.stack(xs, bus, "met1", "met4")

    # ring outputs: latch drains and gates, driver gates
    for net, xs in out_x.items():
        slot = pair.slot[latch.track_index[net]]
        bus = pair.bus[latch.bus_index[net]]
        c.stack(xs, slot, "met2", "met4")
        c.stack(xs, bus, "met1", "met4")

    # ring inputs on the input pair gates. They cross the whole channel, as
    # the outputs do, so that every track is crossed alike.
    centre = (inputs.x0 + inputs.x1) / 2
    in_x = {in_p: centre - 0.8, in_n: centre + 0.8}
    for net, xs in in_x.items():
        bus = pair.bus[inputs.bus_index[net]]
        c.stack(xs, bus, "met1", "met4")
        c.wire("met4", xs, bus, xs, STUB_Y)
        c.stack(xs, channel_y(CHANNEL_ORDER.index(net)), "met3", "met4")
    pins["channel_x"] = sorted(list(in_x.values()) + list(out_x.values()))

    # ring loads, common resistor in the middle
    pitch = offset
    heads = load_array(c, middle, "rl", "rc", pitch)
    for net, index in ((ring_p, 1), (ring_n, 3)):
        xs = out_x[net]
        bx, by = heads[index][0]
        assert abs(bx - xs) < 1e-6
        c.stack(xs, by, "met1", "met4")
        c.stack(xs, channel_y(CHANNEL_ORDER.index(net)), "met3", "met4")

    # driver loads
    dheads = load_array(c, steer.x0 - 0.3, "dl", "dc", pitch)
    for net, index in ((drv_p, 1), (drv_n, 3)):
        hx, hy = dheads[index][0]
        xs = drive_x[net]
        slot = pair.slot[driver.track_index[net]]
        c.path("met4", [(xs, slot), (xs, VDD_Y + 0.8), (hx, VDD_Y + 0.8), (hx, hy)])
        c.stack(hx, hy, "met1", "met4")

    # ring outputs up to their capacitors; each output also runs a dangling
    # copy of the other's jog above the upper row, so the two are alike
    # when turned about the centre of the capacitor block
    trunk = {ring_p: middle - TRUNK, ring_n: middle + TRUNK}
    mirror_y = CAP_Y + CAP_TOP_Y - JOG_Y
    for net, other in ((ring_p, ring_n), (ring_n, ring_p)):
        slot = pair.slot[latch.track_index[net]]
        c.path("met4", [(out_x[net], slot), (out_x[net], JOG_Y), (trunk[net], JOG_Y), (trunk[net], mirror_y),
                        (2 * middle - out_x[other], mirror_y)])
    pins["trunk"] = trunk
    switches = capacitors(c, switch, k, middle, trunk)
    pins["kick_x"] = switches.get("kick_x")
    return pins


def capacitors(c, switch, k, middle, trunk):
    """Coarse and fixed capacitors of both outputs, and their switches.

    The n side is the p side turned about the centre of the switch band, so
    both outputs see the same plates, bars and tabs.
    """
    order = CAP_ORDER
    plates = [CAP[name] + 0.6 for name in order]
    lefts, position = [], middle - CAP_SPAN / 2 + CAP_SHIFT
    for plate in plates:
        lefts.append(position)
        position += plate + 1.2

    # switches, an even number of fingers each
    wf, length, _ = fingers("sw1")
    rows = {}
    for side in ("p", "n"):
        bottoms = [f"bot{k}{side}{index}" for index in (1, 2, 3)]
        sequence = ["vss", None, "vss"]
        for net, sel, name in zip(bottoms, ("sel1", "sel2", "sel3"), ("sw1", "sw2", "sw3")):
            count = MOS[name][2]
            assert abs(MOS[name][0] / count - wf) < 1e-6 and count % 2 == 0 and MOS[name][1] == length
            sequence += [sel, net, sel, "vss"] * (count // 2)
        sequence += [None, "vss"]
        width = (len(sequence) // 2) * (REGION + length) + REGION
        x0 = middle + 0.6 if side == "p" else middle - 0.6 - width
        rows[side] = Row(switch, x0, length, wf, sequence, ["sel1", "sel2", "sel3"], bottoms, "vss")
    switch.join_bus(0, rows["n"].bus_span("sel1")[1], rows["p"].bus_span("sel1")[0])
    switch.join_bus(1, rows["n"].bus_span("sel2")[1], rows["p"].bus_span("sel2")[0])
    switch.join_bus(2, rows["n"].bus_span("sel3")[1], rows["p"].bus_span("sel3")[0])

    for side in ("p", "n"):
        mirror = side == "n"
        net = f"ring{k}_{side}"
        row = rows[side]
        for index, name in enumerate(order):
            size = CAP[name]
            left = lefts[index]
            if mirror:
                left = 2 * middle - left - (size + 0.6)
            cx = left + 0.3
            cy = CAP_TOP_Y - size if mirror else CAP_Y
            bar_y = cy + size - 0.7 if mirror else cy + 0.7
            mim(c, cx, cy, size, bar_y)

            # top plate bar to the trunk
            tx = trunk[net]
            c.box("met4", min(tx, cx + 0.5) - 0.15, bar_y - 0.25, max(tx, cx + size - 0.5) + 0.15, bar_y + 0.25)

            # bottom plate tab down or up into the switch band
            tab_x = cx + 0.6 if mirror else cx + size - 0.6
            if name in ("c1", "c2", "c3"):
                bottom = f"bot{k}{side}{name[1]}"
                y = switch.slot[row.track_index[bottom]]
                x1, x2, _ = row.track_span(bottom)
                c.wire("met2", min(x1, tab_x), y, max(x2, tab_x), y)
            elif name == "kick" and k == 1 and side == "p":
                y = switch.slot[3]
                rows["kick_x"] = tab_x
            elif mirror:
                y = UPPER_VSS_Y
            else:
                y = switch.rail
            edge = cy - 0.3 if mirror else cy + size + 0.3
            c.box("met3", tab_x - 0.4, min(edge, y - 0.2), tab_x + 0.4, max(edge, y + 0.2))
            c.stack(tab_x, y, "met2", "met3")
            if y == switch.rail:
                c.via(tab_x, y, "met1")
    return rows


class Columns:
    """Vertical met3 lines, one a net, that gather wires beside a block."""

    def __init__(self, canvas, x0, nets, pitch=0.9):
        self.canvas = canvas
        self.x = {net: x0 + k * pitch for k, net in enumerate(nets)}
        self.y = {net: [] for net in nets}

    def tap(self, net, x_from, y, layer):
        """Run a wire on layer from x_from to the column and drop a via stack."""
        x = self.x[net]
        if layer == "met3":
            self.canvas.wire("met3", x_from, y, x, y)
        else:
            width = 0.29 if layer == "met1" else None
            self.canvas.wire(layer, x_from, y, x, y, width)
            self.canvas.stack(x, y, layer, "met3")
        self.y[net].append(y)

    def finish(self):
        for net, ys in self.y.items():
            if ys:
                self.canvas.wire("met3", self.x[net], min(ys), self.x[net], max(ys))


def split_pair(pair, x, name, nets_a, nets_b, tracks):
    """Two devices on separate sources as four islands in ABBA order.

    nets_a and nets_b are (source, drain, gate) of each device; the outer
    islands carry the end dummies. Returns the islands.
    """
    wf, length, count = fingers(name, 2)
    half = count // 2
    gates = [nets_a[2], nets_b[2]]
    islands = []
    for index, (source, drain, gate) in enumerate([nets_a, nets_b, nets_b, nets_a]):
        sequence = [source]
        for finger in range(half):
            sequence += [gate, drain if finger % 2 == 0 else source]
        if index == 0:
            sequence = [source, None] + sequence
        if index == 3:
            sequence = sequence + [None, source]
        row = Row(pair, x, length, wf, sequence, gates, tracks, "vss")
        islands.append(row)
        x = row.x1 + 0.8
    return islands


def join_islands(pair, islands, tracks, gates):
    """Join the islands' tracks and gate buses along the band."""
    for index, net in enumerate(tracks):
        pair.join_track(index, islands[0].region_x(0), islands[-1].region_x(len(islands[-1].regions) - 1))
    for index, net in enumerate(gates):
        left = min(row.bus_span(net)[0] for row in islands if net in row.bus_x)
        right = max(row.bus_span(net)[1] for row in islands if net in row.bus_x)
        pair.join_bus(index, left, right)


def left_block(c, bands, columns):
    """Control pair and mirrors, coarse decode and kick, left of stage 1."""
    tail, pair = bands["tail"], bands["pair"]

    # control tails and the kick sense device on nbias
    wf, length, count = fingers("ta", 2)
    sequence = ["vss", None, "vss"]
    for net in ("ctl_sa", "ctl_sb"):
        sequence += ["nbias", net, "nbias", "vss"] * (count // 2)
    tails = Row(tail, 0.5, length, wf, sequence + [None, "vss"], ["nbias"], ["ctl_sa", "ctl_sb", "sense"], "vss")
    wf, length, _ = fingers("ks", single=True)
    sense = Row(tail, tails.x1 + 0.8, length, wf, ["vss", "nbias", "sense"], ["nbias"],
                ["ctl_sa", "ctl_sb", "sense"], "vss")
    tail.join_bus(0, tails.bus_span("nbias")[1], sense.bus_span("nbias")[0])
    for row, net in ((tails, "ctl_sa"), (tails, "ctl_sb"), (sense, "sense")):
        x1, x2, y = row.track_span(net)
        columns.tap(net, x2, y, "met2")

    # control pair, islands in ABBA order
    tracks = ["ctl_sa", "ctl_a", "ctl_sb", "ctl_b"]
    islands = split_pair(pair, 0.5, "ca", ("ctl_sa", "ctl_a", "vc_p"), ("ctl_sb", "ctl_b", "vc_n"), tracks)
    join_islands(pair, islands, tracks, ("vc_p", "vc_n"))
    pair.join_rail(0.5, islands[-1].x1)
    c.label("met1", "vc_p", islands[0].bus_span("vc_p")[0] + 0.1, pair.bus[0])
    c.label("met1", "vc_n", islands[1].bus_span("vc_n")[0] + 0.1, pair.bus[1])

    for net in tracks:
        columns.tap(net, islands[0].region_x(0), pair.slot[tracks.index(net)], "met2")

    # mirrors
    wf, length, count = fingers("pa", 4)
    mirror = Band(c, "p", band_top(pair.bus[-1] + 3.5, wf, 4), wf, 4, 2)
    sequence = ["vdd", None, "vdd"]
    for drain, gate in (("ctl_a", "ctl_a"), ("g_fast", "ctl_a"), ("ctl_b", "ctl_b"), ("g_slow", "ctl_b"),
                        ("g_slow", "ctl_b"), ("ctl_b", "ctl_b"), ("g_fast", "ctl_a"), ("ctl_a", "ctl_a")):
        sequence += [gate, drain, gate, "vdd"] * (count // 4)
    sequence += [None, "vdd"]
    mirrors = Row(mirror, 0.5, length, wf, sequence, ["ctl_a", "ctl_b"], ["ctl_a", "g_fast", "ctl_b", "g_slow"], "vdd")
    mirror.well(0.2, mirrors.x1 + 0.3)
    for net in ("ctl_a", "g_fast", "ctl_b", "g_slow"):
        x1, x2, y = mirrors.track_span(net)
        columns.tap(net, x2, y, "met2")
    for net in ("ctl_a", "ctl_b"):
        x1, x2, y = mirrors.bus_span(net)
        columns.tap(net, x2, y, "met1")
    columns.tap("vdd", mirrors.x1, mirror.rail, "met1")

    # coarse decode and kick driver, pfets
    wf, length, _ = fingers("logp", single=True)
    logic_p = Band(c, "p", band_top(mirror.bus[-1] + 1.6, wf, 5), wf, 5, 3)
    tracks = ["sel1", "nor_m", "sel2", "sel3", "kick"]
    buses = ["coarse1", "coarse0", "sense"]
    rows = []
    x = 0.5
    for sequence in (["sel1", "coarse0", "nor_m", "coarse1", "vdd", "coarse1", "sel2"],
                     ["sel3", "coarse1", "vdd", "coarse0", "sel3"],
                     ["kick", "sense", "vdd"]):
        rows.append(Row(logic_p, x, length, wf, sequence, buses, tracks, "vdd"))
        x = rows[-1].x1 + 0.8
    logic_p.well(0.2, rows[-1].x1 + 0.3)
    logic_p.join_rail(0.5, rows[-1].x1)
    _tap_rows(columns, logic_p, rows, tracks, buses)
    columns.tap("vdd", rows[-1].x1, logic_p.rail, "met1")

    # kick sense pull-ups
    wf, length, _ = fingers("logn", single=True)
    pull = Band(c, "p", band_top(logic_p.bus[-1] + 1.6, wf, 1), wf, 1, 2)
    enable = Row(pull, 0.5, length, wf, ["vdd", "en", "sense"], ["en", "vss"], ["sense"], "vdd")
    wf, length, _ = fingers("kp", single=True)
    weak = Row(pull, enable.x1 + 0.8, length, wf, ["vdd", "vss", "sense"], ["en", "vss"], ["sense"], "vdd")
    pull.well(0.2, weak.x1 + 0.3)
    pull.join_rail(0.5, weak.x1)
    pull.join_track(0, enable.track_span("sense")[0], weak.track_span("sense")[1])
    columns.tap("sense", weak.x1, pull.slot[0], "met2")
    columns.tap("vss", weak.bus_span("vss")[1], pull.bus[1], "met1")
    columns.tap("vdd", weak.x1, pull.rail, "met1")
    c.label("met1", "en", enable.bus_span("en")[0] + 0.1, pull.bus[0])
    c.box("met1", enable.bus_span("en")[0], pull.bus[0] - 0.115, enable.bus_span("en")[1] + 0.3, pull.bus[0] + 0.115)

    # coarse decode and kick driver, nfets
    wf, length, _ = fingers("logn", single=True)
    diode_wf, diode_length, _ = fingers("df", single=True)
    logic_n = Band(c, "n", band_top(pull.bus[-1] + 1.4, max(wf, diode_wf), 7), max(wf, diode_wf), 7, 5)
    tracks = ["g_fast", "sel2", "sel1", "nand_m", "sel3", "kick", "g_slow"]
    buses = ["g_fast", "coarse1", "coarse0", "sense", "g_slow"]
    rows = []
    x = 0.5
    for sequence in (["sel2", "coarse1", "vss", "coarse1", "sel1", "coarse0", "vss", "coarse1", "nand_m",
                      "coarse0", "sel3"],
                     ["vss", "sense", "kick"]):
        rows.append(Row(logic_n, x, length, wf, sequence, buses, tracks, "vss"))
        x = rows[-1].x1 + 0.8

    # control diodes
    rows.append(Row(logic_n, x, diode_length, diode_wf,
                    ["g_fast", None, "g_fast", "g_fast", "vss", "g_slow", "g_slow", None, "g_slow"],
                    buses, tracks, "vss"))
    logic_n.join_rail(0.5, rows[-1].x1)
    for net in ("coarse1", "coarse0"):
        x1, _, y = rows[0].bus_span(net)
        c.label("met1", net, x1 + 0.1, y)
    _tap_rows(columns, logic_n, rows, tracks, buses)
    columns.tap("vss", rows[-1].x1, logic_n.rail, "met1")

    # degeneration resistor, left of every row so that no wire crosses it;
    # its heads reach the two leftmost columns on met3
    width, length = RES["deg"]
    heads = resistor_row(c, -1.5 - width, pair.bus[-1] + 3.0, width, [length])
    for net, (hx, hy) in zip(("ctl_sa", "ctl_sb"), heads[0]):
        c.stack(hx, hy, "met1", "met3")
        columns.tap(net, hx, hy, "met3")


def right_block(c, bands, columns, x0):
    """Common-gate pair, its gate bias and the output loads."""
    tail, pair = bands["tail"], bands["pair"]

    # gate bias sink on nbias
    wf, length, count = fingers("bias", 2)
    sequence = ["vss", None, "vss"] + ["nbias", "cg_bias", "nbias", "vss"] * (count // 2) + [None, "vss"]
    sink = Row(tail, x0, length, wf, sequence, ["nbias"], ["cg_bias"], "vss")
    x1, x2, y = sink.track_span("cg_bias")
    columns.tap("cg_bias", x1, y, "met2")

    # common-gate pair, islands in ABBA order
    tracks = ["sum_x", "out_p", "sum_y", "out_n"]
    islands = split_pair(pair, x0, "cg", ("sum_x", "out_p", "cg_x"), ("sum_y", "out_n", "cg_y"), tracks)
    join_islands(pair, islands, tracks, ("cg_x", "cg_y"))
    for index, net in enumerate(tracks):
        columns.tap(net, islands[0].region_x(0), pair.slot[index], "met2")
    for index, net in enumerate(("cg_x", "cg_y")):
        left = min(row.bus_span(net)[0] for row in islands if net in row.bus_x)
        columns.tap(net, left, pair.bus[index], "met1")
    x_end = islands[-1].x1

    # output loads and gate resistors, dummies on vdd
    width, length = RES["out"]
    heads = resistor_row(c, x0 + 0.5, pair.bus[-1] + 4.3, width, [length] * 4, width + 1.0)
    for net, (bottom, top) in zip(("vdd", "out_p", "out_n", "vdd"), heads):
        if net == "vdd":
            c.wire("met1", bottom[0], bottom[1], top[0], top[1], 0.37)
        else:
            c.stack(bottom[0], bottom[1], "met1", "met2")
            drop = 0.8 if net == "out_n" else 0.0
            c.wire("met2", bottom[0], bottom[1], bottom[0], bottom[1] - drop)
            columns.tap(net, bottom[0], bottom[1] - drop, "met2")
        c.stack(top[0], top[1], "met1", "met2")
        c.wire("met2", top[0], top[1], top[0], top[1] + 0.6)
    c.wire("met2", heads[0][1][0], heads[0][1][1] + 0.6, heads[-1][1][0], heads[-1][1][1] + 0.6)
    columns.tap("vdd", heads[0][1][0], heads[0][1][1] + 0.6, "met2")

    # the gate and bias rows stack above the loads, clear of their heads
    gates_y = pair.bus[-1] + 4.3 + RES["out"][1] + 8.0
    width, length = RES["cgg"]
    gates = resistor_row(c, x0 + 0.5, gates_y, width, [length] * 4, width + 1.0)
    for net, (bottom, top) in zip(("vdd", "cg_x", "cg_y", "vdd"), gates):
        if net == "vdd":
            c.wire("met1", bottom[0], bottom[1], top[0], top[1], 0.37)
            c.stack(top[0], top[1], "met1", "met2")
        else:
            c.stack(bottom[0], bottom[1], "met1", "met2")
            c.stack(top[0], top[1], "met1", "met2")
    c.wire("met2", gates[0][1][0], gates[0][1][1] + 0.6, gates[-1][1][0], gates[-1][1][1] + 0.6)
    for index in (0, 3):
        c.wire("met2", gates[index][1][0], gates[index][1][1], gates[index][1][0], gates[index][1][1] + 0.6)
    columns.tap("vdd", gates[0][1][0], gates[0][1][1] + 0.6, "met2")
    c.wire("met2", gates[1][1][0], gates[1][1][1] - 0.5, gates[2][1][0], gates[2][1][1] - 0.5)
    for index in (1, 2):
        c.wire("met2", gates[index][1][0], gates[index][1][1], gates[index][1][0], gates[index][1][1] - 0.5)
    columns.tap("cg_bias", gates[1][1][0], gates[1][1][1] - 0.5, "met2")
    columns.tap("cg_x", gates[1][0][0], gates[1][0][1], "met2")
    c.wire("met2", gates[2][0][0], gates[2][0][1], gates[2][0][0], gates[2][0][1] - 0.7)
    columns.tap("cg_y", gates[2][0][0], gates[2][0][1] - 0.7, "met2")

    width, length = RES["cgb"]
    bias = resistor_row(c, x0 + 0.5, gates_y + 13.0, width, [length])
    (bx, by), (tx, ty) = bias[0]
    c.stack(bx, by, "met1", "met2")
    columns.tap("cg_bias", bx, by, "met2")
    c.stack(tx, ty, "met1", "met2")
    columns.tap("vdd", tx, ty, "met2")
    return max(x_end, heads[-1][0][0] + 1.0)


def _tap_rows(columns, band, rows, tracks, buses):
    """Join each track and bus of a band of small rows and take it to its column."""
    for net in tracks:
        spans = [row.track_span(net) for row in rows if net in row.regions]
        if not spans:
            continue
        y = spans[0][2]
        band.join_track(tracks.index(net), min(s[0] for s in spans), max(s[1] for s in spans))
        if net in columns.x:
            columns.tap(net, max(s[1] for s in spans), y, "met2")
    for net in buses:
        spans = [row.bus_span(net) for row in rows if net in row.bus_x]
        if not spans:
            continue
        y = spans[0][2]
        band.join_bus(buses.index(net), min(s[0] for s in spans), max(s[1] for s in spans))
        columns.tap(net, max(s[1] for s in spans), y, "met1")


def core(name="vco_core"):
    c = Canvas(name)
    bands = {
        "tail": Band(c, "n", TAIL_TOP, TAIL_W, 3, 1),
        "pair": Band(c, "n", PAIR_TOP, PAIR_W, 4, 2),
        "switch": Band(c, "n", SWITCH_TOP, SWITCH_W, 4, 3),
    }
    tail, pair, switch = bands["tail"], bands["pair"], bands["switch"]
    x_last = LEFT + 3 * SLICE
    stages = [stage(c, bands, LEFT + (k - 1) * SLICE, k) for k in (1, 2, 3)]
    # Static lines sit between the control lines, which move in antiphase.
    left = Columns(c, LEFT_COLUMNS, ["ctl_sa", "ctl_sb", "coarse1", "ctl_a", "coarse0", "ctl_b", "en", "sense",
                                     "kick", "sel1", "g_fast", "sel2", "sel3", "g_slow", "vdd", "vss"])
    left_block(c, bands, left)

    # rails and nbias straight through
    tail.join_rail(0.5, x_last)
    pair.join_rail(0.5, x_last)
    tail.join_bus(0, 0.5, x_last)
    for band in (tail, pair):
        left.tap("vss", left.x["vss"], band.rail, "met1")
    c.label("met1", "nbias", 0.7, tail.bus[0])
    c.label("met1", "vss", 0.7, tail.rail)

    # lines from the left columns through the row
    for net in ("g_fast", "g_slow"):
        c.wire("met2", left.x[net], GLOBAL_Y[net], max(pins[net] for pins in stages), GLOBAL_Y[net])
        left.tap(net, left.x[net], GLOBAL_Y[net], "met2")
    for net in ("sum_x", "sum_y"):
        c.wire("met2", min(pins[net] for pins in stages), GLOBAL_Y[net], x_last, GLOBAL_Y[net])
    for net in ("shield_g", "shield"):
        c.wire("met2", left.x["vss"], GLOBAL_Y[net], x_last, GLOBAL_Y[net])
        left.tap("vss", left.x["vss"], GLOBAL_Y[net], "met2")
    c.wire("met2", left.x["vdd"], VDD_Y, x_last, VDD_Y, 1.0)
    left.tap("vdd", left.x["vdd"], VDD_Y, "met2")
    c.label("met2", "vdd", left.x["vdd"] + 1.0, VDD_Y)
    switch.join_rail(left.x["vss"], x_last)
    left.tap("vss", left.x["vss"], switch.rail, "met1")
    c.wire("met2", left.x["vss"], UPPER_VSS_Y, x_last, UPPER_VSS_Y)
    left.tap("vss", left.x["vss"], UPPER_VSS_Y, "met2")
    for index, net in enumerate(("sel1", "sel2", "sel3")):
        switch.join_bus(index, left.x[net] - 0.2, x_last)
        left.tap(net, left.x[net], switch.bus[index], "met1")
    kick_x = stages[0]["kick_x"]
    c.wire("met2", left.x["kick"], switch.slot[3], kick_x, switch.slot[3])
    left.tap("kick", left.x["kick"], switch.slot[3], "met2")

    # ring channel, shields tied to vss at the left
    xs = [x for pins in stages for x in pins["channel_x"]]
    for index, net in enumerate(CHANNEL_ORDER):
        start = left.x["vss"] if net == "vss" else min(xs) - 1.0
        c.wire("met3", start, channel_y(index), max(xs) + 1.0, channel_y(index))
        if net == "vss":
            left.y["vss"].append(channel_y(index))

    # right end
    right = Columns(c, x_last + 0.6, ["vss", "vdd", "sum_x", "sum_y", "cg_bias", "cg_x", "cg_y", "out_p", "out_n"])
    x_end = right_block(c, bands, right, x_last + 9.5)
    tail.join_rail(x_last, x_end)
    pair.join_rail(x_last, x_end)
    tail.join_bus(0, x_last, x_end - 1.0)
    for band in (tail, pair):
        right.tap("vss", right.x["vss"], band.rail, "met1")
    for net in ("sum_x", "sum_y"):
        right.tap(net, x_last, GLOBAL_Y[net], "met2")
    right.tap("vdd", x_last, VDD_Y, "met2")
    for net in ("out_p", "out_n"):
        c.label("met3", net, right.x[net], pair.slot[0])

    # the outer trunks must clear the met3 columns
    assert stages[0]["trunk"]["ring1_p"] - left.x["vss"] >= 3.0
    assert right.x["vss"] - stages[2]["trunk"]["ring3_n"] >= 3.0

    left.finish()
    right.finish()
    return c, bands, stages


def main(argv):
    return write_gds(core()[0], argv, "vco_core")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
