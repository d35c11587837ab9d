#!/usr/bin/env python3
# ==============================================================================
# lock_latch.py   Layout of the lock detector's sampling latches
# ==============================================================================
import sys

from devices import Band, Canvas, Row, band_top, mim, resistor_row, row_width, write_gds

# ==============================================================================
# Device sizes
# ==============================================================================
# Drawn width, length and fingers of every device, from cells/lock_latch.spice.
MOS = {
    "tail":     (4.0,  1.0,  2),
    "pair":     (3.0,  0.15, 2),
    "switch":   (2.0,  0.15, 1),
    "reset":    (0.5,  0.15, 1),
    "offset":   (0.42, 2.0,  1),
    "shift":    (1.0,  1.0,  1),
    "enable_p": (1.0,  0.15, 1),
    "enable_n": (0.5,  0.15, 1),
}

# res_high_po width and length
RES = {
    "load":  (0.35, 9.1),
    "shift": (0.35, 19.1),
}

# cap_mim_m3_1 side
CAP = {
    "shift": 7.0,
}

# ==============================================================================
# Latches
# ==============================================================================
# One column a latch: output prefix, positive and negative output, clock
# gates of the track and hold pairs, data gates, switch gates and, for the
# four real latches, the gate of the negative reset device.
LATCHES = [
    ("mq", "mq_p", "mq_n", "clks_n", "clks_p", "d_p",   "d_n",   "en_b", "en_b", "en_b"),
    ("mf", "mf_p", "mf_n", "clks_p", "clks_n", "d_p",   "d_n",   "en_b", "en_b", "en_b"),
    ("sq", "q_p",  "q_n",  "clks_p", "clks_n", "mq_p",  "mq_n",  "en_b", "vss",  "vss"),
    ("sf", "f_p",  "f_n",  "clks_n", "clks_p", "mf_p",  "mf_n",  "en_b", "vss",  "vss"),
    ("da", "da_p", "da_n", "ds_n",   "ds_p",   "clk_p", "clk_n", "vss",  "vss",  None),
    ("db", "db_p", "db_n", "ds_p",   "ds_n",   "clk_p", "clk_n", "vss",  "vss",  None),
    ("dc", "dc_p", "dc_n", "ds_n",   "ds_p",   "vdd",   "vdd",   "vss",  "vss",  None),
    ("dd", "dd_p", "dd_n", "ds_p",   "ds_n",   "vdd",   "vdd",   "vss",  "vss",  None),
]

# Level shifts: input, shifted output
SHIFTS = [("clk_p", "clks_p"), ("clk_n", "clks_n"), ("d_p", "ds_p"), ("d_n", "ds_n")]

# Lines over the pair band, bottom up. The clock and shifted data lines
# run the length of eight columns, so each has a vss shield on both sides.
CHANNEL = ["vss", "ds_p", "vss", "ds_n", "vss", "clk_p", "vss", "clk_n", "vss", "mq_p", "mq_n", "mf_p", "mf_n"]

# The latch and pair whose gate each line drops to. A line starts at its
# net column or output riser.
DROPS = {
    "ds_p":  (4, "clock"),
    "ds_n":  (4, "clock"),
    "clk_p": (4, "data"),
    "clk_n": (4, "data"),
    "mq_p":  (2, "data"),
    "mq_n":  (2, "data"),
    "mf_p":  (3, "data"),
    "mf_n":  (3, "data"),
}

# Net columns left of the latches, right to left
LEFT_NETS = ["clks_p", "clks_n", "ds_p", "ds_n", "d_p", "d_n", "clk_p", "clk_n"]

PAIR_GAP = 0.8
COLUMN_GAP = 1.2


def fingers(name):
    width, length, count = MOS[name]
    return width / count, length, count


def pair_sequence(source, drain_a, drain_b, gate_a, gate_b, count):
    """Pair on a common source, fingers in ABBA order, end dummies."""
    sequence = [source, None, source]
    for k in range(count // 2):
        order = [(drain_a, gate_a), (drain_b, gate_b)]
        if k % 2:
            order.reverse()
        for drain, gate in order:
            sequence += [gate, drain, gate, source]
    return sequence + [None, source]


PAIR_WIDTH = row_width(2 * MOS["pair"][2] + 2, MOS["pair"][1])
COLUMN = 3 * PAIR_WIDTH + 2 * PAIR_GAP
PITCH = COLUMN + COLUMN_GAP
# Column offsets: the output risers sit in the gap left of the data pair
# and right of the cross pair; the loads are one array at half the pitch.
RISE_P = PAIR_WIDTH + PAIR_GAP / 2
RISE_N = COLUMN + 0.5
LOAD_P = (RISE_P + RISE_N) / 2 - PITCH / 4
LOAD_N = LOAD_P + PITCH / 2


def riser(c, x, points):
    """met3 line at x, stacked down to each (y, layer) on its way."""
    for y, layer in points:
        if layer != "met3":
            c.stack(x, y, layer, "met3")
    ys = [y for y, _ in points]
    c.wire("met3", x, min(ys), x, max(ys))


def across(c, layer, x1, x2, y):
    if layer == "met1":
        c.box("met1", min(x1, x2) - 0.16, y - 0.115, max(x1, x2) + 0.16, y + 0.115)
    else:
        c.wire(layer, x1, y, x2, y)


# ==============================================================================
# Drawing
# ==============================================================================
def latch(name="lock_latch"):
    c = Canvas(name)

    # bands, bottom up
    wf_tail = fingers("tail")[0]
    tail = Band(c, "n", band_top(0.0, wf_tail, 2), wf_tail, 2, 1)
    wf_pair = fingers("pair")[0]
    pair = Band(c, "n", band_top(tail.bus[-1] + 1.4, wf_pair, 5), wf_pair, 5, 6)
    heights = [pair.bus[-1] + 0.9 + k * 0.6 for k in range(len(CHANNEL))]
    channel = {net: y for net, y in zip(CHANNEL, heights) if net != "vss"}
    shields = [y for net, y in zip(CHANNEL, heights) if net == "vss"]
    reset = Band(c, "n", band_top(heights[-1] + 1.0, 0.5, 2), 0.5, 2, 3)
    load_y = reset.bus[-1] + 3.5
    load_length = RES["load"][1]
    wf_switch = fingers("switch")[0]
    switch = Band(c, "p", band_top(load_y + load_length + 4.0, wf_switch, 2), wf_switch, 2, 2)

    origins = [k * PITCH for k in range(len(LATCHES))]
    right = origins[-1] + COLUMN
    vss_x, vdd_x = right + 1.45, right + 2.35
    pads = {}
    tail_rows = []

    for k, (prefix, out_p, out_n, g1, g2, d1, d2, gsp, gsn, grn) in enumerate(LATCHES):
        x = origins[k]
        tail_net, track, hold = f"{prefix}_tail", f"{prefix}_track", f"{prefix}_hold"
        top_p, top_n = f"{prefix}_top_p", f"{prefix}_top_n"
        clock_p = "clks_p" if k < 4 else "ds_p"
        clock_n = "clks_n" if k < 4 else "ds_n"
        buses = [clock_p, clock_n, d1, d2 if d2 != d1 else None, out_p, out_n]
        tracks = [tail_net, track, hold, out_n, out_p]

        # tail on nbias
        wf, length, count = fingers("tail")
        sequence = ["vss", None, "vss"] + ["nbias", tail_net, "nbias", "vss"] * (count // 2) + [None, "vss"]
        tails = Row(tail, x, length, wf, sequence, ["nbias"], [tail_net], "vss")
        tail_rows.append(tails)

        # clock, data and cross pairs
        wf, length, count = fingers("pair")
        clock = Row(pair, x, length, wf, pair_sequence(tail_net, track, hold, g1, g2, count),
                    buses, tracks, "vss")
        data = Row(pair, clock.x1 + PAIR_GAP, length, wf, pair_sequence(track, out_n, out_p, d1, d2, count),
                   buses, tracks, "vss")
        cross = Row(pair, data.x1 + PAIR_GAP, length, wf, pair_sequence(hold, out_n, out_p, out_p, out_n, count),
                    buses, tracks, "vss")
        pads[k] = {"clock": clock, "data": data}
        rise_p, rise_n = x + RISE_P, x + RISE_N
        pair.join_track(1, clock.track_span(track)[0], data.track_span(track)[1])
        pair.join_track(2, clock.track_span(hold)[0], cross.track_span(hold)[1])
        pair.join_track(3, data.track_span(out_n)[0], rise_n)
        pair.join_track(4, rise_p, cross.track_span(out_p)[1])
        across(c, "met1", rise_p, cross.bus_span(out_p)[0], pair.bus[4])
        across(c, "met1", cross.bus_span(out_n)[1], rise_n, pair.bus[5])

        # tail drain up to the clock pair
        x_tail = tails.track_span(tail_net)[0]
        riser(c, x_tail, [(tail.slot[0], "met2"), (pair.slot[0], "met2")])

        # level shift sinks under the first latch of each group
        if k in (0, 4):
            wf, length, _ = fingers("shift")
            first, second = ("clks_p", "clks_n") if k == 0 else ("ds_p", "ds_n")
            shift = Row(tail, x + 7.2, length, wf, [first, "nbias", "vss", "nbias", second], ["nbias"],
                        [first, second], "vss")
            tail_rows.append(shift)
            for index, net in enumerate((first, second)):
                riser(c, shift.track_span(net)[0], [(tail.slot[index], "met2"), (pair.bus[index], "met1")])

        # reset and offset devices of the real latches
        points_p = [(pair.slot[4], "met2"), (pair.bus[4], "met1")]
        points_n = [(pair.slot[3], "met2"), (pair.bus[5], "met1")]
        if grn is not None:
            wf, length, _ = fingers("reset")
            clear = Row(reset, x + 4.6, length, wf, [out_p, "en_b", "vss", grn, out_n], ["en_b", "vss", "nbias"],
                        [out_p, out_n], "vss")
            wf, length, _ = fingers("offset")
            offset = Row(reset, x + 6.8, length, wf, [out_p, "nbias", "vss"], ["en_b", "vss", "nbias"],
                         [out_p, out_n], "vss")
            reset.join_track(0, rise_p, offset.track_span(out_p)[1])
            reset.join_track(1, clear.track_span(out_n)[0], rise_n)
            points_p.append((reset.slot[0], "met2"))
            points_n.append((reset.slot[1], "met2"))
            pads[k]["clear"], pads[k]["offset"] = clear, offset

        # outputs up to the loads
        for net, rise, points in ((out_p, rise_p, points_p), (out_n, rise_n, points_n)):
            if net in channel:
                points.append((channel[net], "met2"))
            points.append((load_y - 1.14, "met3"))
            riser(c, rise, points)
        if prefix in ("sq", "sf"):
            c.label("met3", out_p, rise_p, pair.bus[4] + 0.6)
            c.label("met3", out_n, rise_n, pair.bus[5] + 0.6)

        # switches
        wf, length, _ = fingers("switch")
        top = Row(switch, x + 7.5, length, wf, [top_p, gsp, "vdd", gsn, top_n], ["en_b", "vss"], [top_p, top_n], "vdd")
        pads[k]["switch"] = top

        # loads, one array with the other latches
        for rise, offset_x in ((rise_p, LOAD_P), (rise_n, LOAD_N)):
            xl = x + offset_x
            c.wire("met3", rise, load_y - 1.14, xl, load_y - 1.14)
            c.stack(xl, load_y - 1.14, "met1", "met3")
        for xl, net, slot in ((x + LOAD_P, top_p, 0), (x + LOAD_N, top_n, 1)):
            riser(c, xl, [(load_y + load_length + 1.14, "met1"), (switch.slot[slot], "met2")])
            x1, x2, _ = top.track_span(net)
            switch.join_track(slot, min(x1, xl), max(x2, xl))

    # load array, dummy strips tied to vdd
    width = RES["load"][0]
    centres = [origins[0] + LOAD_P - PITCH / 2]
    for x in origins:
        centres += [x + LOAD_P, x + LOAD_N]
    centres.append(centres[-1] + PITCH / 2)
    heads = resistor_row(c, centres[0] - width / 2, load_y, width, [load_length] * len(centres), PITCH / 2)
    for index in (0, len(heads) - 1):
        (bx, by), (tx, ty) = heads[index]
        c.wire("met1", bx, by, tx, switch.rail, 0.37)
    far_right = centres[-1] + 1.0

    # bus joins along the pair band
    def span(net, kind, columns):
        rows = [pads[k][kind] for k in columns if net in pads[k][kind].bus_x]
        return min(r.bus_span(net)[0] for r in rows), max(r.bus_span(net)[1] for r in rows)

    columns_x = {net: -4.8 - index * 0.9 for index, net in enumerate(LEFT_NETS)}
    for index, net in enumerate(("clks_p", "clks_n")):
        pair.join_bus(index, columns_x[net] - 0.16, span(net, "clock", range(4))[1])
    for index, net in enumerate(("ds_p", "ds_n")):
        pair.join_bus(index, *span(net, "clock", range(4, 8)))
    for index, net in enumerate(("d_p", "d_n")):
        pair.join_bus(2 + index, columns_x[net] - 0.16, span(net, "data", range(2))[1])
    for index, net in enumerate(("clk_p", "clk_n")):
        pair.join_bus(2 + index, *span(net, "data", range(4, 6)))
    x1, x2 = span("vdd", "data", range(6, 8))
    pair.join_bus(2, x1, vdd_x)

    # channel lines and their drops
    rises = {}
    for k, (prefix, out_p, out_n, *_rest) in enumerate(LATCHES):
        rises[out_p], rises[out_n] = origins[k] + RISE_P, origins[k] + RISE_N
    for net, (k, kind) in DROPS.items():
        row = pads[k][kind]
        index = row.bus_index[net]
        x_drop = (row.bus_span(net)[0] + row.bus_span(net)[1]) / 2
        start = rises.get(net, columns_x.get(net))
        across(c, "met2", start, x_drop, channel[net])
        riser(c, x_drop, [(channel[net], "met2"), (pair.bus[index], "met1")])
    for y in shields:
        across(c, "met2", columns_x["clk_p"] - 0.4, vss_x, y)

    # reset and switch band buses
    x_en_b, x_en, x_nbias = -1.4, -3.7, -0.6
    reset.join_bus(0, x_en_b, span("en_b", "clear", range(4))[1])
    reset.join_bus(1, span("vss", "clear", range(2, 4))[0], vss_x)
    reset.join_bus(2, x_nbias, span("nbias", "offset", range(4))[1])
    switch.join_bus(0, x_en_b, span("en_b", "switch", range(4))[1])
    switch.join_bus(1, span("vss", "switch", range(2, 8))[0], vss_x)

    # enable inverter
    wf, length, _ = fingers("enable_n")
    enable_n = Row(reset, -3.0, length, wf, ["vss", "en", "en_b"], ["en_b", "en", "nbias"], ["en_b"], "vss")
    wf, length, _ = fingers("enable_p")
    enable_p = Row(switch, -3.0, length, wf, ["vdd", "en", "en_b"], ["en_b", "en"], ["en_b"], "vdd")
    for band, row in ((reset, enable_n), (switch, enable_p)):
        band.join_track(0, row.track_span("en_b")[0], x_en_b)
        across(c, "met1", x_en, row.bus_span("en")[1], band.bus[1])
    riser(c, x_en_b, [(reset.slot[0], "met2"), (reset.bus[0], "met1"), (switch.slot[0], "met2"),
                     (switch.bus[0], "met1")])
    riser(c, x_en, [(reset.bus[1], "met1"), (switch.bus[1], "met1")])
    c.label("met3", "en", x_en, (reset.bus[1] + switch.bus[1]) / 2)

    # nbias from the tails to the offset devices
    tail.join_bus(0, x_nbias, max(row.bus_span("nbias")[1] for row in tail_rows))
    riser(c, x_nbias, [(tail.bus[0], "met1"), (reset.bus[2], "met1")])

    # rails, n-well and the vss and vdd columns at the right
    left_end = -21.0
    tail.join_rail(left_end, vss_x)
    pair.join_rail(-0.3, vss_x)
    reset.join_rail(-3.3, vss_x)
    switch.join_rail(-3.3, far_right)
    switch.well(-3.5, far_right + 0.3)
    riser(c, vss_x, [(tail.rail, "met1"), (pair.rail, "met1"), (reset.rail, "met1"), (reset.bus[1], "met1"),
                     (switch.bus[1], "met1")] + [(y, "met2") for y in shields])
    riser(c, vdd_x, [(pair.bus[2], "met1"), (switch.rail, "met1")])

    # level shifts
    shifts(c, tail, pair, channel, columns_x)

    # ports
    c.label("met1", "vss", left_end + 0.5, tail.rail)
    c.label("met1", "vdd", far_right - 0.5, switch.rail)
    c.label("met1", "nbias", x_nbias, tail.bus[0])
    return c


def shifts(c, tail, pair, channel, columns_x):
    """Level-shift resistors and capacitors left of the latches."""
    # net columns, tapped by the pair band's buses and the channel lines
    taps = {net: [] for net in LEFT_NETS}
    for index, net in enumerate(("clks_p", "clks_n", "d_p", "d_n")):
        taps[net].append((pair.bus[index], "met1"))
    for net in ("ds_p", "ds_n", "clk_p", "clk_n"):
        taps[net].append((channel[net], "met2"))

    # resistors between dummy strips; the dummies go to the tail rail
    width, length = RES["shift"]
    pitch = width + 1.0
    x0 = -13.0 - 5 * pitch
    base = tail.bus[-1] + 3.9
    heads = resistor_row(c, x0, base, width, [length] * 6, pitch)
    for index in (0, 5):
        (bx, by), (tx, ty) = heads[index]
        c.wire("met1", bx, by, tx, ty, 0.37)
        riser(c, bx, [(tail.rail, "met1"), (by, "met1")])
    for index, (low, high) in enumerate(SHIFTS):
        (bx, by), (tx, ty) = heads[index + 1]
        y_low = by - 0.6 * (4 - index)
        y_high = ty + 0.6 * (4 - index)
        c.stack(bx, by, "met1", "met2")
        c.wire("met2", bx, by, bx, y_low)
        across(c, "met2", bx, columns_x[low], y_low)
        taps[low].append((y_low, "met2"))
        c.stack(tx, ty, "met1", "met2")
        c.wire("met2", tx, ty, tx, y_high)
        across(c, "met2", tx, columns_x[high], y_high)
        taps[high].append((y_high, "met2"))

    # capacitors in one column, bottom plate on the input
    side = CAP["shift"]
    cap_x = x0 - 0.355 - 1.5 - 0.3 - side
    for index, (low, high) in enumerate(SHIFTS):
        y = tail.rail + 6.0 + index * (side + 1.8)
        via_y = y + side - 1.5
        mim(c, cap_x, y, side, via_y)
        count = int((side - 0.8 - 0.2) / 0.6) + 1
        strap = cap_x + side / 2 + (count - 1) * 0.3 + 0.2
        c.wire("met4", strap - 0.3, via_y, columns_x[high], via_y)
        taps[high].append((via_y, "met4"))
        tab_x = cap_x + side + 0.3 + 0.4
        tab_y = y + 3.0
        c.box("met3", cap_x + side, tab_y - 0.3, tab_x + 0.2, tab_y + 0.3)
        c.stack(tab_x, tab_y, "met2", "met3")
        across(c, "met2", tab_x, columns_x[low], tab_y)
        taps[low].append((tab_y, "met2"))

    for net, points in taps.items():
        x = columns_x[net]
        for y, layer in points:
            if layer == "met4":
                c.stack(x, y, "met3", "met4")
            elif layer != "met3":
                c.stack(x, y, layer, "met3")
        ys = [y for y, _ in points]
        c.wire("met3", x, min(ys), x, max(ys))
    for net in ("clk_p", "clk_n", "d_p", "d_n"):
        c.label("met3", net, columns_x[net], channel["clk_p"])


def main(argv):
    return write_gds(latch(), argv, "lock_latch")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
