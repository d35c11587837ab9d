#!/usr/bin/env python3
# ==============================================================================
# bias.py   Layout of the swing-regulated bias cell
# ==============================================================================
import sys

from devices import Band, Canvas, Row, band_top, mim, resistor_row, write_gds

# ==============================================================================
# Device sizes
# ==============================================================================
# Total width, length and fingers of every device, from cells/bias.spice.
# Parallel copies in the schematic (XM2a-d, XMp2a-d) are one entry.
MOS = {
    # constant-gm core and start-up
    "m1":   (2.0,   1.0,  1),
    "m2":   (8.0,   1.0,  4),
    "m3":   (8.0,   0.5,  4),
    "m4":   (8.0,   0.5,  4),
    "sp":   (0.84,  1.0,  1),
    "se":   (0.42,  0.15, 1),
    "sn":   (2.0,   0.15, 1),
    "sd":   (0.42,  0.15, 1),
    "s":    (2.0,   0.15, 1),
    # enable and power-down
    "ie":   (0.42,  0.15, 1),
    "ip":   (0.84,  0.15, 1),
    "pg":   (1.0,   0.15, 1),
    "pc":   (1.0,   0.15, 1),
    "pa":   (1.0,   0.15, 1),
    "po":   (1.0,   0.15, 1),
    "pp":   (1.0,   0.15, 1),
    "pn":   (4.0,   0.15, 2),
    # swing reference and replica
    "dsw":  (20.0,  0.5,  5),
    "c":    (24.0,  0.15, 6),
    "r":    (3.0,   1.0,  1),
    # error amplifier
    "aa":   (8.0,   1.0,  4),
    "ab":   (8.0,   1.0,  4),
    "ta":   (4.0,   1.0,  2),
    "tb":   (4.0,   1.0,  2),
    "la":   (16.0,  1.0,  4),
    "lb":   (16.0,  1.0,  4),
    # amplifier kick
    "kp":   (0.42,  4.0,  1),
    "ks":   (1.0,   1.0,  1),
    "kd":   (0.42,  0.15, 1),
    "ki":   (0.42,  0.15, 1),
    "kj":   (0.84,  0.15, 1),
    "k":    (6.0,   0.5,  2),
    # nbias driver
    "x":    (2.7,   0.5,  1),
    "p1":   (16.0,  0.5,  4),
    "p2":   (64.0,  0.5,  16),
    "m6":   (20.0,  1.0,  5),
}

# res_high_po width and length of one strip
RES = {
    "div":  (0.69, 40.0),
    "ring": (0.69, 3.13),
    "z":    (0.69, 20.0),
    "s":    (1.0,  30.0),
}

# cap_mim_m3_1 side
CAP_SIDE = 15.0

# ==============================================================================
# Floorplan
# ==============================================================================
# Bands from the bottom up: kind, tallest finger, source and drain tracks,
# gate buses. Every net keeps one slot or bus across its band, so all runs
# to the columns on the left are straight. ncore runs between nets that stay
# low while the supply ramps: coupled up from pgate, dtop or en, it reads as
# a started core to the start-up circuit, which then holds back.
BANDS = [
    ("driver_n", "n", 4.0, ["rdrain", "rep", "nbias", "pdrv"], ["tap", "nbias", "amp_out"]),
    ("core_n", "n", 2.0, ["pgate", "amp_d", "amp_out", "src", "ncore", "asrc_a", "asrc_b"], ["ncore", "rep", "tap"]),
    ("mirror_p", "p", 4.0, ["pdrv", "pgate", "amp_d", "amp_out", "dtop", "nbias", "ncore"],
     ["pdrv", "amp_d", "pgate", "enb", "knb"]),
    ("logic_p", "p", 1.0, ["kn", "st", "stp", "knb", "enb", "pgate", "amp_d", "pdrv"], ["en", "enb", "ncore", "kn"]),
    ("logic_n", "n", 2.0, ["knb", "pgate", "amp_cz", "enb", "ncore", "nbias", "st", "kn"],
     ["kn", "st", "en", "enb", "ncore", "nbias"]),
]

# Port columns first. The start-up node st and the kick's sense node kn
# are charged by weak pull-ups, so they take no column: each joins its two
# bands by a short met3 jumper beside its rows (LOCAL), and stp stays
# inside its band.
COLUMN_NETS = ["vss", "vdd", "en", "nbias", "enb", "ncore", "src", "pgate", "dtop", "tap", "asrc_a", "asrc_b",
               "amp_d", "pdrv", "amp_out", "rdrain", "rep", "knb", "amp_cz"]
LOCAL = ["st", "kn", "stp"]
PORTS = ["vdd", "vss", "en", "nbias"]
COLUMN_X0 = 0.5
COLUMN_PITCH = 0.9
ROW_X0 = COLUMN_X0 + len(COLUMN_NETS) * COLUMN_PITCH + 2.0
ROW_GAP = 0.8
BAND_GAP = 1.5
LANE_PITCH = 0.6
ARRAY_GAP = 3.0


def fingers(name, count=None):
    """Finger width and length of a table entry, checked against its finger count."""
    width, length, total = MOS[name]
    assert count is None or count == total, f"{name}: {count} fingers drawn, {total} in the table"
    return width / total, length


def units(source, pattern, gate, drains):
    """Two-finger units on a shared source in pattern order, one drain net a
    unit, with an end dummy on each side."""
    sequence = [source, None, source]
    for key in pattern:
        sequence += [gate, drains[key], gate, source]
    return sequence + [None, source]


def count_gates(sequence, gate, drain):
    """Fingers of one device in a sequence, for the size checks."""
    regions, gates = sequence[0::2], sequence[1::2]
    return sum(1 for k, net in enumerate(gates) if net == gate and drain in (regions[k], regions[k + 1]))


# ==============================================================================
# Primitives of this cell
# ==============================================================================
class Columns:
    """Vertical met3 lines, one a net, left of the bands."""

    def __init__(self, canvas, nets):
        self.canvas = canvas
        self.x = {net: COLUMN_X0 + k * COLUMN_PITCH for k, net in enumerate(nets)}
        self.y = {net: [] for net in nets}

    def tap(self, net, x_from, y, layer):
        """Run a wire on met1 or met2 from x_from to the column and drop a via stack."""
        x = self.x[net]
        width = 0.29 if layer == "met1" else None
        self.canvas.wire(layer, x_from, y, x, y, width)
        self.canvas.stack(x, y, layer, "met3")
        self.y[net].append(y)

    def finish(self):
        for net, ys in self.y.items():
            if ys:
                low, high = min(ys), max(ys)
                if high - low < 1.0:
                    low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
                self.canvas.wire("met3", self.x[net], low, self.x[net], high)


def place_rows(band, specs):
    """Rows left to right from ROW_X0. specs are (length, finger width, sequence)."""
    rows, x = [], ROW_X0
    for length, width, sequence in specs:
        row = Row(band, x, length, width, sequence, band.bus_nets, band.track_nets, band.rail_net)
        rows.append(row)
        x = row.x1 + ROW_GAP

        # The tap strip's li ends flush with its licons in y, so it must
        # reach 0.08 um past the end licons in x, which some row widths miss.
        band.canvas.box("li", row.x0 - 0.1, band.rail - 0.085, row.x1 + 0.1, band.rail + 0.085)
    return rows


def tie_band(c, band, rows, columns, jumpers):
    """Take every track, bus and the rail of a band to its column. A local
    net is joined along the band and, if it leaves the band, dropped to met3
    in the gap after its last row, for its jumper."""
    for net in LOCAL:
        users = [row for row in rows if net in row.regions or net in row.bus_x]
        if not users:
            continue
        x_via = max(row.x1 for row in users) + ROW_GAP / 2
        ends = [x_via] if net in jumpers else []
        if any(net in row.regions for row in users):
            index = band.track_nets.index(net)
            xs = [x for row in users if net in row.regions for x in row.track_span(net)[:2]]
            band.join_track(index, min(xs + ends), max(xs + ends))
            if ends:
                c.stack(x_via, band.slot[index], "met2", "met3")
                jumpers[net].append((x_via, band.slot[index]))
        if any(net in row.bus_x for row in users):
            index = band.bus_nets.index(net)
            spans = [row.bus_span(net) for row in users if net in row.bus_x]
            band.join_bus(index, min([x for x, _, _ in spans] + ends), max([x for _, x, _ in spans] + ends))
            if ends:
                c.stack(x_via, band.bus[index], "met1", "met3")
                jumpers[net].append((x_via, band.bus[index]))

    for index, net in enumerate(band.track_nets):
        xs = [row.track_span(net)[1] for row in rows if net in row.regions]
        if xs and net not in LOCAL:
            columns.tap(net, max(xs), band.slot[index], "met2")
    for index, net in enumerate(band.bus_nets):
        xs = [row.bus_span(net)[1] for row in rows if net in row.bus_x]
        if xs and net not in LOCAL:
            columns.tap(net, max(xs), band.bus[index], "met1")
    band.join_rail(ROW_X0, rows[-1].x1)
    columns.tap(band.rail_net, ROW_X0, band.rail, "met1")


def jumper(c, points, y_cross):
    """met3 from the drops of the lower band up to y_cross, across, and up
    to the drops of the upper band."""
    lower = [(x, y) for x, y in points if y < y_cross]
    upper = [(x, y) for x, y in points if y > y_cross]
    x_low, x_high = lower[0][0], upper[0][0]
    assert all(x == x_low for x, _ in lower) and all(x == x_high for x, _ in upper)
    c.path("met3", [(x_low, min(y for _, y in lower)), (x_low, y_cross), (x_high, y_cross),
                    (x_high, max(y for _, y in upper))])


# ==============================================================================
# Transistor rows
# ==============================================================================
def logic_n_rows():
    wf_pn, l_pn = fingers("pn", 2)
    wf_s, l_s = fingers("s", 1)
    assert fingers("sn", 1) == (wf_s, l_s)
    wf_pc, l_pc = fingers("pc", 1)
    assert fingers("po", 1) == (wf_pc, l_pc)
    wf_sd, l_sd = fingers("sd", 1)
    assert fingers("kd", 1) == fingers("ie", 1) == fingers("ki", 1) == (wf_sd, l_sd)
    wf_ks, l_ks = fingers("ks", 1)
    return [
        (l_s, wf_s, ["st", "ncore", "vss", "st", "pgate"]),
        (l_sd, wf_sd, ["st", "enb", "vss", "enb", "kn"]),
        (l_ks, wf_ks, ["vss", "nbias", "kn"]),
        (l_sd, wf_sd, ["enb", "en", "vss", "kn", "knb"]),
        (l_pc, wf_pc, ["ncore", "enb", "vss", "enb", "amp_cz"]),
        (l_pn, wf_pn, ["nbias", "enb", "vss", "enb", "nbias"]),
    ]


def driver_n_rows():
    wf_c, l_c = fingers("c", 6)
    wf_r, l_r = fingers("r", 1)
    wf_6, l_6 = fingers("m6", 5)
    wf_x, l_x = fingers("x", 1)
    replica = ["rdrain"] + ["tap", "rep", "tap", "rdrain"] * 3
    diode = ["vss"] + ["nbias", "nbias", "nbias", "vss"] * 2 + ["nbias", "nbias"]
    assert count_gates(replica, "tap", "rep") == 6 and count_gates(diode, "nbias", "nbias") == 5
    return [
        (l_c, wf_c, replica),
        (l_r, wf_r, ["vss", "nbias", "rdrain"]),
        (l_6, wf_6, diode),
        (l_x, wf_x, ["vss", "amp_out", "pdrv"]),
    ]


def core_n_rows():
    # constant-gm pair, 2:1:2 with the diode in the middle
    wf, length = fingers("m2", 4)
    assert fingers("m1", 1) == (wf, length)
    rows = [
        (length, wf, ["src", None, "src", "ncore", "pgate", "ncore", "src"]),
        (length, wf, ["vss", None, "vss", "ncore", "ncore", None, "ncore"]),
        (length, wf, ["src", "ncore", "pgate", "ncore", "src", None, "src"]),
    ]

    # amplifier tails, one finger each in ABBA order
    wf, length = fingers("ta", 2)
    assert fingers("tb", 2) == (wf, length)
    rows.append((length, wf, ["asrc_a", None, "asrc_a", "ncore", "vss", "ncore", "asrc_b", "ncore", "vss", "ncore",
                              "asrc_a", None, "asrc_a"]))

    # amplifier pair on separate sources, islands in ABBA order
    wf, length = fingers("aa", 4)
    assert fingers("ab", 4) == (wf, length)
    side_a = ["asrc_a", "rep", "amp_d", "rep", "asrc_a"]
    middle_b = ["asrc_b"] + ["tap", "amp_out", "tap", "asrc_b"] * 2
    rows += [
        (length, wf, ["asrc_a", None] + side_a),
        (length, wf, middle_b),
        (length, wf, side_a + [None, "asrc_a"]),
    ]
    return rows


def mirror_p_rows():
    # 1:4 output mirror, the diode's units at a quarter and three quarters
    wf, length = fingers("p2", 16)
    assert fingers("p1", 4) == (wf, length)
    output = units("vdd", "BBABBBBABB", "pdrv", {"A": "pdrv", "B": "nbias"})

    # amplifier loads and the core's 1:1 mirror, ABBA
    wf_l, l_l = fingers("la", 4)
    assert fingers("lb", 4) == (wf_l, l_l)
    loads = units("vdd", "ABBA", "amp_d", {"A": "amp_d", "B": "amp_out"})
    wf_m, l_m = fingers("m3", 4)
    assert fingers("m4", 4) == (wf_m, l_m)
    core = units("vdd", "ABBA", "pgate", {"A": "pgate", "B": "ncore"})

    wf_d, l_d = fingers("dsw", 5)
    switch = ["vdd"] + ["enb", "dtop", "enb", "vdd"] * 2 + ["enb", "dtop"]
    wf_k, l_k = fingers("k", 2)
    assert count_gates(output, "pdrv", "pdrv") == 4 and count_gates(output, "pdrv", "nbias") == 16
    assert count_gates(switch, "enb", "dtop") == 5
    return [
        (length, wf, output),
        (l_l, wf_l, loads),
        (l_m, wf_m, core),
        (l_d, wf_d, switch),
        (l_k, wf_k, ["vdd", "knb", "amp_out", "knb", "vdd"]),
    ]


def logic_p_rows():
    wf_pg, l_pg = fingers("pg", 1)
    assert fingers("pa", 1) == fingers("pp", 1) == (wf_pg, l_pg)
    wf_ip, l_ip = fingers("ip", 1)
    assert fingers("kj", 1) == (wf_ip, l_ip)
    wf_se, l_se = fingers("se", 1)
    wf_sp, l_sp = fingers("sp", 1)
    wf_kp, l_kp = fingers("kp", 1)
    return [
        (l_se, wf_se, ["vdd", "enb", "stp"]),
        (l_sp, wf_sp, ["stp", "ncore", "st"]),
        (l_kp, wf_kp, ["vdd", "enb", "kn"]),
        (l_ip, wf_ip, ["enb", "en", "vdd", "kn", "knb"]),
        (l_pg, wf_pg, ["pgate", "en", "vdd", "en", "amp_d"]),
        (l_pg, wf_pg, ["vdd", "en", "pdrv"]),
    ]


ROWS = {
    "logic_n": logic_n_rows,
    "driver_n": driver_n_rows,
    "core_n": core_n_rows,
    "mirror_p": mirror_p_rows,
    "logic_p": logic_p_rows,
}


# ==============================================================================
# Resistors and capacitor
# ==============================================================================
def link(c, heads, pairs, end):
    """Join the bottom (end 0) or top (end 1) heads of strip pairs on met1."""
    for left, right in pairs:
        (x1, y1), (x2, _) = heads[left][end], heads[right][end]
        c.wire("met1", x1, y1, x2, y1, 0.37)


def tie_dummy(c, heads, index):
    (bx, by), (tx, ty) = heads[index]
    c.wire("met1", bx, by, tx, ty, 0.37)


def passives(c, x0, y0):
    """Ring-load units, divider and degeneration, core resistor, zero
    resistor and MIM, left to right on one baseline. Returns the heads that
    leave the block, as (x, y, net) below and above it."""
    below, above = [], []

    # twelve ring-load units in series from vdd down to rep, dummies on vdd;
    # rep leaves at the left, nearest its column
    width, length = RES["ring"]
    pitch = width + 1.0
    heads = resistor_row(c, x0, y0, width, [length] * 14, pitch)
    link(c, heads, [(k, k + 1) for k in range(1, 12, 2)], 1)
    link(c, heads, [(k, k + 1) for k in range(2, 11, 2)] + [(12, 13)], 0)
    for index in (0, 13):
        tie_dummy(c, heads, index)
    below += [(*heads[0][0], "vdd"), (*heads[1][0], "rep"), (*heads[12][0], "vdd")]
    x = x0 + 13 * pitch + width + ARRAY_GAP

    # five divider units and the three degeneration strips, dummies at the ends
    width, length = RES["div"]
    pitch = width + 1.0
    heads = resistor_row(c, x, y0, width, [length] * 10, pitch)
    link(c, heads, [(1, 2), (3, 4), (6, 7)], 1)
    link(c, heads, [(2, 3), (4, 5), (7, 8)], 0)
    for index in (0, 9):
        tie_dummy(c, heads, index)
    below += [(*heads[0][0], "vss"), (*heads[1][0], "dtop"), (*heads[2][0], "tap"), (*heads[6][0], "asrc_a"),
              (*heads[9][0], "vss")]
    above += [(*heads[5][1], "vss"), (*heads[8][1], "asrc_b")]
    x += 9 * pitch + width + ARRAY_GAP

    # core resistor
    width, length = RES["s"]
    heads = resistor_row(c, x, y0, width, [length])
    below.append((*heads[0][0], "src"))
    above.append((*heads[0][1], "vss"))
    x += width + ARRAY_GAP

    # zero resistor and the compensation MIM, whose top plate is reached on met4
    width, length = RES["z"]
    heads = resistor_row(c, x, y0, width, [length])
    below.append((*heads[0][0], "amp_out"))
    (zx, zy) = heads[0][1]
    above.append((zx, zy, "amp_cz"))
    x += width + ARRAY_GAP
    strap_y = y0 + CAP_SIDE - 0.8
    mim(c, x, y0, CAP_SIDE, strap_y)
    c.stack(zx, zy, "met1", "met4")
    c.path("met4", [(zx, zy), (zx, strap_y), (x + 0.5, strap_y)])

    # bottom plate tab down to the lanes
    tab_x = x + 1.0
    c.box("met3", tab_x - 0.4, y0 - 2.0, tab_x + 0.4, y0 - 0.3)
    below.append((tab_x, y0 - 1.6, "vss_plate"))
    return below, above


def lanes(c, columns, exits, y_first, step):
    """Take each exit to its column on its own met2 lane. The leftmost exit
    gets the lane nearest the block, so no drop crosses a lane that reaches
    past it."""
    for index, (x, y, net) in enumerate(sorted(exits)):
        lane = y_first + index * step
        if net == "vss_plate":
            c.stack(x, y, "met2", "met3")
            net = "vss"
        else:
            c.stack(x, y, "met1", "met2")
        c.wire("met2", x, y, x, lane)
        columns.tap(net, x, lane, "met2")


# ==============================================================================
# Cell
# ==============================================================================
def bias(name="bias"):
    c = Canvas(name)
    columns = Columns(c, COLUMN_NETS)

    # transistor bands
    rail = 1.0
    bands = {}
    jumpers = {"st": [], "kn": []}
    for band_name, kind, tallest, tracks, buses in BANDS:
        band = Band(c, kind, band_top(rail, tallest, len(tracks)), tallest, len(tracks), len(buses))
        band.track_nets, band.bus_nets = tracks, buses
        band.rail_net = "vss" if kind == "n" else "vdd"
        rows = place_rows(band, ROWS[band_name]())
        tie_band(c, band, rows, columns, jumpers)
        bands[band_name] = (band, rows)
        rail = band.bus[-1] + BAND_GAP

    # start-up and kick jumpers between the logic bands
    cross = bands["logic_p"][0].bus[-1] + 0.5
    jumper(c, jumpers["st"], cross)
    jumper(c, jumpers["kn"], cross + 0.5)

    # one n-well over both pfet bands
    lower, lower_rows = bands["mirror_p"]
    upper, upper_rows = bands["logic_p"]
    right = max(row.x1 for row in lower_rows + upper_rows)
    c.box("nwell", ROW_X0 - 0.3, lower.rail - 0.4, right + 0.3, upper.top + 0.3)

    # passives above the bands
    y_passive = rail - BAND_GAP + 11.0
    below, above = passives(c, ROW_X0, y_passive)
    lanes(c, columns, below, y_passive - 3.2, -LANE_PITCH)
    lanes(c, columns, above, y_passive + RES["div"][1] + 3.2, LANE_PITCH)

    columns.finish()
    for net in PORTS:
        c.label("met3", net, columns.x[net], min(columns.y[net]) + 1.0)
    return c


def main(argv):
    return write_gds(bias(), argv, "bias")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
