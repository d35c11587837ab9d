#!/usr/bin/env python3
# ==============================================================================
# pd_half.py   Layout of one half of the CML XOR detector
# ==============================================================================
import sys

from devices import Band, Canvas, Row, band_top, resistor_row, row_width, write_gds

# ==============================================================================
# Device sizes
# ==============================================================================
# Drawn width, length and fingers of every device, from cells/pd_half.spice.
MOS = {
    "pair":        (3.0,  0.15, 2),
    "tail":        (3.6,  1.0,  2),
    "select":      (1.25, 0.5,  1),
    "select_tail": (1.5,  1.0,  1),
}

# res_high_po width and length
RES = {
    "common": (2.0, 11.1),
    "load":   (1.0, 14.2),
}

# Each column is one pair on its own tail: source, drain and gate of
# device A, then drain and gate of device B.
COLUMNS = [
    ("s_sa", "sum_n",  "a_p", "sum_p",  "a_n"),
    ("s_sb", "sum_n",  "b_p", "sum_p",  "b_n"),
    ("s_da", "diff_n", "a_p", "diff_p", "a_n"),
    ("s_db", "diff_p", "b_p", "diff_n", "b_n"),
]
GATES = ["a_p", "a_n", "b_p", "b_n"]
LOADS = ["sum_p", "sum_n", "diff_p", "diff_n"]


def fingers(name):
    width, length, count = MOS[name]
    return width / count, length, count


# ==============================================================================
# Drawing
# ==============================================================================
def half(name="pd_half"):
    c = Canvas(name)
    sources = [column[0] for column in COLUMNS]

    # tails on nbias, one row with end dummies
    wf, length, count = fingers("tail")
    tail = Band(c, "n", band_top(0.0, wf, 5), wf, 5, 1)
    sequence = ["vss", None, "vss"]
    for net in sources:
        sequence += ["nbias", net, "nbias", "vss"] * (count // 2)
    sequence += [None, "vss"]
    tails = Row(tail, 0.5, length, wf, sequence, ["nbias"], sources, "vss")

    # pairs, ABBA with end dummies, one column each
    wf, length, count = fingers("pair")
    pair = Band(c, "n", band_top(tail.bus[-1] + 1.4, wf, 3), wf, 3, 4)
    columns = []
    x = 0.5
    for source, drain_a, gate_a, drain_b, gate_b in COLUMNS:
        sequence = [source, None, source]
        for k in range(count // 2):
            order = [(drain_a, gate_a), (drain_b, gate_b)]
            if k % 2:
                order.reverse()
            for drain, gate in order:
                sequence += [gate, drain, gate, source]
        sequence += [None, source]
        slots = [source] + (["sum_n", "sum_p"] if source.startswith("s_s") else ["diff_n", "diff_p"])
        columns.append(Row(pair, x, length, wf, sequence, GATES, slots, "vss"))
        x = columns[-1].x1 + 0.8
    right = columns[-1].x1
    middle = (0.5 + right) / 2
    for index, net in enumerate(GATES):
        pair.join_bus(index, min(row.bus_span(net)[0] for row in columns if net in row.bus_x),
                      max(row.bus_span(net)[1] for row in columns if net in row.bus_x))
    for net in ("sum_n", "sum_p", "diff_n", "diff_p"):
        spans = [row.track_span(net) for row in columns if net in row.regions]
        pair.join_track(1 + net.endswith("_p"), min(s[0] for s in spans), max(s[1] for s in spans))

    # tail drains up to the pair sources
    for index, (row, source) in enumerate(zip(columns, sources)):
        x = (row.x0 + row.x1) / 2
        low = tail.slot[index]
        x1, x2, _ = tails.track_span(source)
        c.wire("met2", min(x1, x), low, max(x2, x), low)
        c.stack(x, low, "met2", "met3")
        c.stack(x, pair.slot[0], "met2", "met3")
        c.wire("met3", x, low, x, pair.slot[0])

    # selector tail beside the pair tails
    wf, length, _ = fingers("select_tail")
    sink = Row(tail, tails.x1 + 0.8, length, wf, ["vss", "nbias", "s_o"], ["nbias"],
               [None, None, None, None, "s_o"], "vss")
    tail.join_bus(0, tails.bus_span("nbias")[1], sink.bus_span("nbias")[0])

    # selector, end dummies on the common source so that x and y are alike
    wf, length, _ = fingers("select")
    select = Band(c, "n", band_top(pair.bus[-1] + 1.4, wf, 3), wf, 3, 4)
    sequence = ["s_o", None, "s_o", "diff_p", "x", "diff_n", "s_o", "sum_p", "y", "sum_n", "s_o", None, "s_o"]
    width = row_width(6, length)
    chooser = Row(select, middle - width / 2, length, wf, sequence, LOADS, ["x", "s_o", "y"], "vss")

    # selector source up from its tail, right of the pairs
    x = max(right, sink.x1) + 1.0
    low = tail.slot[4]
    c.wire("met2", sink.track_span("s_o")[0], low, x, low)
    c.stack(x, low, "met2", "met3")
    c.stack(x, select.slot[1], "met2", "met3")
    c.wire("met3", x, low, x, select.slot[1])
    c.wire("met2", chooser.track_span("s_o")[0], select.slot[1], x, select.slot[1])

    # one vss, joined left of the rows
    left = -0.1
    for band, end in ((tail, sink.x1), (pair, right), (select, chooser.x1)):
        band.join_rail(left - 0.3, end)
    c.wire("met1", left, tail.rail, left, select.rail, 0.6)

    # loads between dummy strips, common resistor at the right
    rwidth, rlength = RES["load"]
    pitch = 2.4
    base = select.bus[-1] + 4.3
    rx0 = middle - 2.5 * pitch - rwidth / 2
    heads = resistor_row(c, rx0, base, rwidth, [rlength] * 6, pitch)
    cwidth, clength = RES["common"]
    common = resistor_row(c, rx0 + 5 * pitch + rwidth + 2.0, base + rlength - clength, cwidth, [clength])
    top_y = heads[0][1][1] + 0.9
    for index, (bottom, top) in enumerate(heads):
        c.stack(top[0], top[1], "met1", "met2")
        c.wire("met2", top[0], top[1], top[0], top_y)
        if index in (0, 5):
            c.wire("met1", bottom[0], bottom[1], top[0], top[1], 0.37)
            continue

        # drains up to the loads and the selector gates
        net = LOADS[index - 1]
        x = bottom[0]
        slot = pair.slot[1 + net.endswith("_p")]
        spans = [row.track_span(net) for row in columns if net in row.regions]
        c.wire("met2", min(x, min(s[0] for s in spans)), slot, max(x, max(s[1] for s in spans)), slot)
        c.stack(x, slot, "met2", "met3")
        c.stack(x, bottom[1], "met1", "met3")
        c.wire("met3", x, slot, x, bottom[1])
        bus = select.bus[chooser.bus_index[net]]
        x1, x2, _ = chooser.bus_span(net)
        c.box("met1", min(x1, x - 0.16), bus - 0.115, max(x2, x + 0.16), bus + 0.115)
        c.stack(x, bus, "met1", "met3")
    (cbottom, ctop), = common
    c.stack(ctop[0], ctop[1], "met1", "met2")
    c.wire("met2", ctop[0], ctop[1], ctop[0], top_y)
    c.wire("met2", heads[0][1][0] - 0.2, top_y, ctop[0] + 0.2, top_y, 0.4)
    c.stack(cbottom[0], cbottom[1], "met1", "met2")

    # ports
    c.label("met2", "vdd", cbottom[0], cbottom[1])
    c.label("met1", "vss", left, tail.rail)
    c.label("met1", "nbias", tails.bus_span("nbias")[0] + 0.1, tail.bus[0])
    for index, net in enumerate(GATES):
        row = columns[0] if net in columns[0].bus_x else columns[1]
        c.label("met1", net, row.bus_span(net)[0] + 0.1, pair.bus[index])
    c.label("met2", "x", chooser.region_x(2), select.slot[0])
    c.label("met2", "y", chooser.region_x(4), select.slot[2])
    return c


def main(argv):
    return write_gds(half(), argv, "pd_half")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
