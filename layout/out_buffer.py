#!/usr/bin/env python3
# ==============================================================================
# out_buffer.py   Layout of the CML output buffer
# ==============================================================================
import sys

from devices import Band, Canvas, Row, band_top, resistor_row, write_gds

# ==============================================================================
# Device sizes
# ==============================================================================
# Drawn width, length and fingers of every device, from cells/out_buffer.spice.
MOS = {
    "pair": (30.0, 0.15, 4),
    "tail": (60.0, 1.0,  8),
}

# res_high_po width and length
RES = {
    "load": (1.41, 1.84),
}


def fingers(name):
    width, length, count = MOS[name]
    return width / count, length, count


# ==============================================================================
# Drawing
# ==============================================================================
def buffer(name="out_buffer"):
    c = Canvas(name)

    # tail on nbias, end dummies
    wf, length, count = fingers("tail")
    tail = Band(c, "n", band_top(0.0, wf, 1), wf, 1, 1)
    sequence = ["vss", None, "vss"] + ["nbias", "tail", "nbias", "vss"] * (count // 2) + [None, "vss"]
    sink = Row(tail, 0.5, length, wf, sequence, ["nbias"], ["tail"], "vss")

    # switching pair, ABBA with end dummies, centred over the tail
    wf, length, count = fingers("pair")
    pair = Band(c, "n", band_top(tail.bus[-1] + 1.4, wf, 3), wf, 3, 2)
    sequence = ["tail", None, "tail"]
    for k in range(count // 2):
        order = [("out_n", "in_p"), ("out_p", "in_n")]
        if k % 2:
            order.reverse()
        for drain, gate in order:
            sequence += [gate, drain, gate, "tail"]
    sequence += [None, "tail"]
    width = (len(sequence) // 2) * (0.36 + length) + 0.36
    x0 = (sink.x0 + sink.x1) / 2 - width / 2
    switch = Row(pair, x0, length, wf, sequence, ["in_p", "in_n"], ["tail", "out_p", "out_n"], "vss")

    # tail up to the pair's sources
    x = (sink.x0 + sink.x1) / 2
    for band, row in ((tail, sink), (pair, switch)):
        y = band.slot[row.track_index["tail"]]
        x1, x2, _ = row.track_span("tail")
        c.wire("met2", min(x1, x), y, max(x2, x), y)
        c.stack(x, y, "met2", "met3")
    c.wire("met3", x, tail.slot[0], x, pair.slot[0])

    # one vss, joined left of the rows
    left = sink.x0 - 0.6
    tail.join_rail(left - 0.3, sink.x1)
    pair.join_rail(left - 0.3, switch.x1)
    c.wire("met1", left, tail.rail, left, pair.rail, 0.6)

    # loads between dummy strips
    rwidth, rlength = RES["load"]
    pitch = rwidth + 1.0
    rx0 = x - 1.5 * pitch - rwidth / 2
    heads = resistor_row(c, rx0, pair.bus[-1] + 4.3, rwidth, [rlength] * 4, pitch)
    vdd_y = heads[0][1][1] + 0.9
    for net, (bottom, top) in zip(("vdd", "out_p", "out_n", "vdd"), heads):
        if net == "vdd":
            c.wire("met1", bottom[0], bottom[1], top[0], top[1], 0.37)
        else:
            track = pair.slot[switch.track_index[net]]
            c.stack(bottom[0], bottom[1], "met1", "met3")
            c.stack(bottom[0], track, "met2", "met3")
            c.wire("met3", bottom[0], track, bottom[0], bottom[1])
            x1, x2, _ = switch.track_span(net)
            c.wire("met2", min(x1, bottom[0]), track, max(x2, bottom[0]), track)
            c.label("met3", net, bottom[0], bottom[1] - 1.0)
        c.stack(top[0], top[1], "met1", "met2")
        c.wire("met2", top[0], top[1], top[0], vdd_y)
    c.wire("met2", heads[0][1][0] - 0.5, vdd_y, heads[-1][1][0] + 0.5, vdd_y, 0.6)

    # ports
    c.label("met2", "vdd", heads[0][1][0], vdd_y)
    c.label("met1", "vss", left, tail.rail)
    c.label("met1", "nbias", sink.bus_span("nbias")[0] + 0.1, tail.bus[0])
    for index, net in enumerate(("in_p", "in_n")):
        c.label("met1", net, switch.bus_span(net)[0] + 0.1, pair.bus[index])
    return c


def main(argv):
    return write_gds(buffer(), argv, "out_buffer")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
