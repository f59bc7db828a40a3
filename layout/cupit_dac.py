import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import Canvas, finish, fingers, make_devices  # noqa: E402

# SIZES
UNIT = dict(w=64, l=1, nf=1)  # w=64 nf=4 in the schematic, one finger for one extracted device
PMOS = dict(w=32, l=0.5, nf=1)  # w=32 nf=2 in the schematic
STEER_WIDTH = 8  # steering pair of bit n: 2**n * 8 um at l=0.15
STEER_FINGER = 16
SD_SWITCH = dict(w=5, l=0.15, nf=8)  # w=40 nf=8 in the schematic
SD_CASCODE = dict(w=32, l=0.5, nf=8)  # w=256 nf=8 in the schematic
NBIAS_CAP = dict(w=30, l=30)

# COUNTS
FIXED = 16
BITS = 5
COPIES = 8  # mirror of IREF into the PMOS diode
DIODES = 8  # diode units on NBIAS
PMOS_PAIRS = 8  # PMOS diode and mirror units

# ARRAY
# The active units fill ROWS by COLUMNS places, the leftover places hold dummies, and a ring of dummies surrounds them
ROWS = 3
COLUMNS = 17

# PLACEMENT
COLUMN_GAP = 0.6
PMOS_GAP = 1.5
TRACK = 0.6  # metal 2 track in a channel
TRACK_PITCH = 1.0
CHANNEL_CLEAR = 0.6  # device cell to the first track
VERTICAL = 1.5  # metal 3 vertical that gathers one net's tracks
VERTICAL_PITCH = 2.5

OUT = "build/gds/cupit_dac.gds"

EAST = ["S", "P4", "P3", "P2", "P1", "P0", "VSS"]
WEST = ["VSS", "VDD", "IREF", "PB", "NBIAS"]  # from the grid outward; NBIAS sits next to its capacitor


def common_centroid(rows=ROWS, columns=COLUMNS, fixed=FIXED, bits=BITS):
    """Net of each place: every group as pairs mirrored through the centre, spread over the array."""
    groups = [("S", fixed)] + [(f"P{bit}", 2 ** bit) for bit in reversed(range(bits))]
    places = rows * columns
    active = sum(count for _, count in groups)
    if active > places or rows % 2 == 0 or columns % 2 == 0:
        raise SystemExit(f"{active} units do not fit {rows} by {columns} places with one centre")
    groups.append(("DUMMY", places - active))
    centre = (rows // 2, columns // 2)
    odd = [name for name, count in groups if count % 2]
    if len(odd) != 1:
        raise SystemExit(f"exactly one group must take the centre, found {odd}")
    pairs = {name: count // 2 for name, count in groups}
    half = [(row, column) for row in range(rows) for column in range(columns) if row * columns + column < places // 2]

    # Spread each group's pairs over the half array by largest remainder
    order = []
    taken = {name: 0 for name in pairs}
    total = sum(pairs.values())
    for step in range(total):
        name = max(pairs, key=lambda n: (pairs[n] * (step + 1) / total - taken[n], pairs[n]))
        taken[name] += 1
        order.append(name)
    nets = {centre: odd[0]}
    for (row, column), name in zip(half, order):
        nets[(row, column)] = name
        nets[(rows - 1 - row, columns - 1 - column)] = name
    return nets


def main():
    steer_specs = {}
    for bit in range(BITS):
        width = STEER_WIDTH * 2 ** bit
        finger = min(width, STEER_FINGER)
        steer_specs[f"steer{bit}"] = ("sky130_fd_pr__nfet_01v8", dict(w=finger, l=0.15, nf=width // finger, viagb=100))
    layout, cells = make_devices({
        "unit": ("sky130_fd_pr__nfet_01v8", dict(UNIT, viagt=100)),
        "pmos": ("sky130_fd_pr__pfet_01v8", dict(PMOS, viagt=100)),
        "sd_switch": ("sky130_fd_pr__nfet_01v8", dict(SD_SWITCH, viagb=100)),
        "sd_cascode": ("sky130_fd_pr__nfet_g5v0d10v5", dict(SD_CASCODE, viagb=100)),
        "cap": ("sky130_fd_pr__cap_mim_m3_1", NBIAS_CAP),
        **steer_specs,
    }, "build/gds/cupit_dac.devices")
    top = Canvas(layout, "cupit_dac")

    # ROWS
    # Each place is (device, gate, drain, source); a drain of None ties the whole device to its source
    nets = common_centroid()
    dummy = ("unit", "VSS", None, "VSS")
    rows = [[dummy] * (COLUMNS + 2)]
    for row in range(ROWS):
        places = [dummy]
        for column in range(COLUMNS):
            net = nets[(row, column)]
            places.append(dummy if net == "DUMMY" else ("unit", "NBIAS", net, "VSS"))
        rows.append(places + [dummy])
    rows.append([dummy] * (COLUMNS + 2))
    rows.append([("unit", "IREF", "IREF", "VSS")] + [("unit", "IREF", "PB", "VSS")] * COPIES)
    rows.append([("unit", "NBIAS", "NBIAS", "VSS")] * DIODES)
    pmos = []
    for index in range(PMOS_PAIRS):
        first, second = ("PB", "NBIAS") if index % 2 == 0 else ("NBIAS", "PB")
        pmos += [("pmos", "PB", first, "VDD"), ("pmos", "PB", second, "VDD")]
    rows.append(pmos)

    # Tracks of the channel above each row: its gate, its source, then the drains of the row above it
    drains_order = ["S", "P4", "P3", "P2", "P1", "P0", "IREF", "PB", "NBIAS"]
    channels = []
    for index, places in enumerate(rows):
        gate = sorted({p[1] for p in places if p[2] is not None}) or ["NBIAS"]
        source = sorted({p[3] for p in places})
        above = rows[index + 1] if index + 1 < len(rows) else []
        drains = [n for n in drains_order if any(p[2] == n for p in above)]
        if index <= ROWS:
            drains = ["S"] + [f"P{bit}" for bit in reversed(range(BITS))]
        channels.append([("gate", n) for n in gate] + [("source", n) for n in source] + [("drain", n) for n in drains])

    # PLACEMENT OF THE ROWS
    y = 0.0
    placed = []  # (row index, device, x, place)
    track_y = []  # per channel: {net: (y0, y1)}
    spans = {}
    for index, places in enumerate(rows):
        cell = cells[places[0][0]]
        box = cell.dbbox()
        gap = PMOS_GAP if places[0][0] == "pmos" else COLUMN_GAP
        pitch = box.width() + gap
        y_row = y - box.bottom
        x0 = -(len(places) - 1) * pitch / 2
        for column, place in enumerate(places):
            x = x0 + column * pitch
            placed.append((index, top.place(cells[place[0]], x, y_row), x, place))
        y = y_row + box.top + CHANNEL_CLEAR
        tracks = {}
        for role in channels[index]:
            tracks[role] = (y, y + TRACK)
            y += TRACK_PITCH
        track_y.append(tracks)
        y += CHANNEL_CLEAR - (TRACK_PITCH - TRACK)
        spans[index] = (x0 - pitch / 2, x0 + (len(places) - 1) * pitch + pitch / 2)

    grid_west = min(s[0] for s in spans.values())
    grid_east = max(s[1] for s in spans.values())
    x_west = {net: grid_west - 2 - VERTICAL / 2 - i * VERTICAL_PITCH for i, net in enumerate(WEST)}
    x_east = {net: grid_east + 2 + VERTICAL / 2 + i * VERTICAL_PITCH for i, net in enumerate(EAST)}

    # UNITS
    for index, device, x, (_, gate, drain, source) in placed:
        wide = (device.strips[-1][2] - device.strips[0][0]) / 2 + 0.1
        left, right = (-wide, -0.25), (0.25, wide)
        fingers(top, device, x, left, None if drain is None else right)

        pads = device.gates_top
        top.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
        pad = min((p for p in pads if (p[0] + p[2]) / 2 > x - 0.01), key=lambda p: p[0])
        gx = (pad[0] + pad[2]) / 2
        above = track_y[index]
        if drain is None:
            top.stack("m1", "m3", gx - 0.16, pad[1], gx + 0.16, pad[3] + 0.09)
            top.box("m3", x - 0.25, pad[1] - 0.05, gx + 0.2, pad[3] + 0.14)  # wider than the stack's metal 3 to leave no 5 nm notch
        else:
            top.via("via1", gx - 0.16, pad[1], gx + 0.16, pad[3] + 0.09)
            top.box("m2", gx - 0.16, pad[1], gx + 0.16, above[("gate", gate)][1])

        ring = [b for b in device.metal1 if b[1] > device.diff[3] + 0.4][0]
        top.stack("m1", "m3", max(ring[0], x - wide), ring[1], x - 0.6, ring[3])
        strips = device.strips
        level = above[("source", source)]
        top.box("m3", x + left[0], strips[0][1], x + left[1], level[1])
        top.via("via2", x + left[0] + 0.1, level[0], x + left[1] - 0.1, level[1])
        if drain is not None:
            below = track_y[index - 1][("drain", drain)]
            top.box("m3", x + right[0], below[0], x + right[1], strips[0][3])
            top.via("via2", x + right[0] + 0.1, below[0], x + right[1] - 0.1, below[1])

    # TRACKS AND VERTICALS
    y_top = y
    for index, tracks in enumerate(track_y):
        west_edge, east_edge = spans[index]
        if index + 1 < len(rows):
            west_edge = min(west_edge, spans[index + 1][0])
            east_edge = max(east_edge, spans[index + 1][1])
        for (role, net), (y0, y1) in tracks.items():
            a = x_west[net] - VERTICAL / 2 if net in x_west else west_edge
            b = x_east[net] + VERTICAL / 2 if net in x_east else east_edge
            top.box("m2", a, y0, b, y1)
            for side in (x_west, x_east):
                if net in side:
                    top.via("via2", side[net] - VERTICAL / 2, y0, side[net] + VERTICAL / 2, y1)
    reach = {}
    for tracks in track_y:
        for (role, net), (y0, y1) in tracks.items():
            low, high = reach.get(net, (y0, y1))
            reach[net] = (min(low, y0), max(high, y1))

    # NBIAS CAPACITOR
    # Below the west verticals: VSS lands on the bottom plate's metal 3, NBIAS drops onto the top plate on metal 4
    cap_box = cells["cap"].dbbox()
    x_cap = x_west["NBIAS"] + cap_box.width() / 2 - 3
    y_cap = -3 - cap_box.top
    cap = top.place(cells["cap"], x_cap, y_cap)
    plate = max(cap.metal4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    y_nbias = cap.bbox[3] + 2.0
    top.box("m3", x_west["NBIAS"] - VERTICAL / 2, y_nbias, x_west["NBIAS"] + VERTICAL / 2, reach["NBIAS"][1])
    top.stack("m3", "m4", x_west["NBIAS"] - VERTICAL / 2, y_nbias, x_west["NBIAS"] + VERTICAL / 2, y_nbias + 1)
    top.box("m4", x_west["NBIAS"] - VERTICAL / 2, plate[3] - 2, x_west["NBIAS"] + VERTICAL / 2, y_nbias + 1)
    reach["NBIAS"] = (y_nbias, reach["NBIAS"][1])
    top.box("m3", x_west["VSS"] - VERTICAL / 2, cap.bbox[3] - 1, x_west["VSS"] + VERTICAL / 2, reach["VSS"][1])

    # STEERING PAIRS
    # Beside the east verticals: P links on metal 4 above the middle of each pair, S and SD links below it
    steer = [cells[f"steer{bit}"] for bit in range(BITS)]
    widest = max(c.dbbox().width() for c in steer)
    x_on = x_east["VSS"] + VERTICAL / 2 + 3 + widest / 2
    x_off = x_on + widest + 4
    x_sd = x_off + widest / 2 + 4 + VERTICAL / 2
    y_middle = (reach["S"][0] + reach["S"][1]) / 2
    pair_pitch = max(c.dbbox().height() for c in steer) + 4
    x_collect = x_east["VSS"] + VERTICAL / 2 + 1.2
    for bit in range(BITS):
        y_pair = y_middle + (bit - (BITS - 1) / 2) * pair_pitch
        half = max(1.2, cells[f"steer{bit}"].dbbox().width() / 2 - 0.6)
        left, right = (-half, -0.25), (0.25, half)
        for x, gate in ((x_on, f"B{bit}"), (x_off, f"BN{bit}")):  # on device towards S, off device towards SD
            device = top.place(steer[bit], x, y_pair)
            fingers(top, device, x, left, right)
            for span in (left, right):
                top.box("m3", x + span[0], device.strips[0][1], x + span[1], device.strips[0][3])
            strap = device.ring[2] + 0.6
            for pads in (device.gates_top, device.gates_bottom):
                top.box("m1", pads[0][0], pads[0][1], strap + 0.4, pads[0][3])
            top.box("m1", strap, device.gates_bottom[0][1], strap + 0.4, device.gates_top[0][3])
            top.via("via1", strap, device.gates_top[0][3] - 0.32, strap + 0.4, device.gates_top[0][3])
            top.label("m2", gate, strap, device.gates_top[0][3] - 0.32, strap + 0.4, device.gates_top[0][3] + 1.0)
            ring = [b for b in device.metal1 if b[3] < device.diff[1] - 0.2][0]
            top.box("m1", x_collect, ring[1], ring[2], ring[3])
            top.stack("m3", "m4", x + right[0], y_pair + 0.6, x + right[1], y_pair + 1.4)
            top.stack("m3", "m4", x + left[0], y_pair - 1.4, x + left[1], y_pair - 0.6)
        vss_high = ring[3]
        top.box("m4", x_east[f"P{bit}"] - VERTICAL / 2, y_pair + 0.6, x_off + right[1], y_pair + 1.4)
        top.stack("m3", "m4", x_east[f"P{bit}"] - VERTICAL / 2, y_pair + 0.6, x_east[f"P{bit}"] + VERTICAL / 2, y_pair + 1.4)
        top.box("m4", x_east["S"] - VERTICAL / 2, y_pair - 1.4, x_on + left[1], y_pair - 0.6)
        top.stack("m3", "m4", x_east["S"] - VERTICAL / 2, y_pair - 1.4, x_east["S"] + VERTICAL / 2, y_pair - 0.6)
        top.box("m4", x_off + left[0], y_pair - 1.4, x_sd + VERTICAL / 2, y_pair - 0.6)
        top.stack("m3", "m4", x_sd - VERTICAL / 2, y_pair - 1.4, x_sd + VERTICAL / 2, y_pair - 0.6)
        for net in (f"P{bit}", "S"):
            low, high = reach[net]
            reach[net] = (min(low, y_pair - 1.5), max(high, y_pair + 1.5))

    # Steering rings gather on a metal 1 strap that joins the VSS vertical beside row 0, clear of every track
    top.box("m1", x_collect, 2.0, x_collect + 0.5, vss_high)
    top.box("m1", x_east["VSS"] - VERTICAL / 2, 2.0, x_collect + 0.5, 3.0)
    top.stack("m1", "m3", x_east["VSS"] - VERTICAL / 2, 2.0, x_east["VSS"] + VERTICAL / 2, 3.0)
    reach["VSS"] = (2.0, reach["VSS"][1])

    # DUMP NODE
    # A copy of the switch half, its cascode alone in a deep n-well with the isolated p-well on SDX
    sd_box = cells["sd_cascode"].dbbox()
    margin = 2.6
    well_w = sd_box.width() + 2 * margin
    well_h = sd_box.height() + 2 * margin
    wells, _ = make_devices({"sd_well": ("mvdeep_nwell", dict(w=well_w, h=well_h))}, "build/gds/cupit_dac.well")
    well_cell = layout.create_cell("sd_well")
    well_cell.copy_tree(wells.cell("sd_well"))
    x_block = x_sd + VERTICAL / 2 + 3 + well_w / 2 + 0.55
    y_switch = 8.0
    y_cascode = y_switch + cells["sd_switch"].dbbox().top + 3.55 + well_h / 2
    switch = top.place(cells["sd_switch"], x_block, y_switch)
    cascode = top.place(cells["sd_cascode"], x_block, y_cascode)
    well = top.place(well_cell, x_block, y_cascode)
    fingers(top, switch, x_block, (-2.05, -0.25), (0.25, 1.8))
    fingers(top, cascode, x_block, (-3.3, -0.25), (0.25, 3.3))
    top.box("m3", x_block + 0.25, switch.strips[0][1], x_block + 1.8, cascode.strips[0][3])
    body = [b for b in cascode.metal1 if b[3] < cascode.diff[1] - 0.2][0]
    top.stack("m1", "m3", x_block + 0.25, body[1], min(body[2], x_block + 3.3), body[3])
    top.box("m3", x_block + 0.25, body[1], x_block + 3.3, cascode.strips[0][3])
    top.label("m3", "SDX", x_block + 0.25, switch.bbox[3] + 1, x_block + 1.8, switch.bbox[3] + 1.5)
    top.box("m3", x_block - 2.05, switch.strips[0][1] - 2.5, x_block - 0.25, switch.strips[0][3])
    top.box("m3", x_sd - VERTICAL / 2, switch.strips[0][1] - 2.5, x_block - 0.25, switch.strips[0][1] - 1.0)
    sd_high = max(reach["S"][1], y_middle + pair_pitch * BITS / 2)
    top.box("m3", x_sd - VERTICAL / 2, switch.strips[0][1] - 2.5, x_sd + VERTICAL / 2, sd_high)
    top.label("m3", "SD", x_sd - VERTICAL / 2, sd_high - 1, x_sd + VERTICAL / 2, sd_high)

    ring = [b for b in switch.metal1 if b[3] < switch.diff[1] - 0.2][0]
    top.box("m1", x_collect, ring[1], ring[2], ring[3])

    # VDD of the dump node: rail over the well's top ring, joined to the west VDD vertical over the grid
    ring_top = max(well.li, key=lambda b: b[3])
    top.stack("li", "m3", ring_top[0] + 1, ring_top[3] - 0.17, ring_top[2] - 1, ring_top[3])
    top.box("m3", x_block - 3.3, cascode.strips[0][1], x_block - 0.25, ring_top[3])
    pads = cascode.gates_top
    top.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    top.stack("m1", "m3", x_block - 1.2, pads[0][1], x_block - 0.5, pads[0][3] + 0.1)
    x_vdd = well.bbox[2] + 3
    y_vdd = max(y_top, ring_top[3]) + 3
    top.stack("m3", "m4", ring_top[0] + 1, ring_top[3] - 1.2, ring_top[2] - 1, ring_top[3])
    top.box("m4", ring_top[0] + 1, ring_top[3] - 1.2, x_vdd + VERTICAL / 2, ring_top[3])
    gate_strap = switch.ring[2] + 0.6
    for pads in (switch.gates_top, switch.gates_bottom):
        top.box("m1", pads[0][0], pads[0][1], gate_strap + 0.4, pads[0][3])
    top.box("m1", gate_strap, switch.gates_bottom[0][1], gate_strap + 0.4, switch.gates_top[0][3])
    top.stack("m1", "m4", gate_strap, switch.gates_top[0][3] - 0.6, x_vdd + VERTICAL / 2, switch.gates_top[0][3])
    top.box("m4", x_vdd - VERTICAL / 2, switch.gates_top[0][3] - 0.6, x_vdd + VERTICAL / 2, y_vdd + VERTICAL)
    top.box("m4", x_west["VDD"] - VERTICAL / 2, y_vdd, x_vdd + VERTICAL / 2, y_vdd + VERTICAL)
    top.stack("m3", "m4", x_west["VDD"] - VERTICAL / 2, y_vdd, x_west["VDD"] + VERTICAL / 2, y_vdd + VERTICAL)
    reach["VDD"] = (reach["VDD"][0], y_vdd + VERTICAL)

    # VERTICALS AND PORTS
    for side in (x_west, x_east):
        for net, xv in side.items():
            low, high = reach[net]
            top.box("m3", xv - VERTICAL / 2, low, xv + VERTICAL / 2, high)
    for net in WEST:
        top.label("m3", net, x_west[net] - VERTICAL / 2, reach[net][1] - 1, x_west[net] + VERTICAL / 2, reach[net][1])
    for net in EAST[:-1]:
        top.label("m3", net, x_east[net] - VERTICAL / 2, reach[net][1] - 1, x_east[net] + VERTICAL / 2, reach[net][1])

    finish(layout, top.cell, OUT)


if __name__ == "__main__":
    main()
