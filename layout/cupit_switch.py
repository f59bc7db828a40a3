import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import Canvas, Device, finish, make_devices  # noqa: E402

# SIZES
SWITCH = dict(w=5, l=0.15, nf=8)  # finger width, so w=40 nf=8 in the schematic
CASCODE = dict(w=32, l=0.5, nf=8)  # w=256 nf=8 in the schematic
LIFT = dict(w=5, l=0.15, nf=8)  # w=40 in the schematic, for the lift and for its end switch
END1_P = dict(w=2, l=0.15)
END1_N = dict(w=1, l=0.15)
END2_P = dict(w=0.84, l=1)
END2_N = dict(w=0.42, l=1)
END3_P = dict(w=2, l=0.15)
END3_N = dict(w=1, l=0.15)
BLEED = dict(w=2, l=0.15)
END2_CAP = dict(w=3, l=3)
BLEED_RES = dict(l=13)
CASG_CAP = dict(w=30, l=30)
CASG_RES = dict(l=5)

# PLACEMENT
HALF = 7.0  # axis to the centre of each half
WELL_MARGIN = 2.6  # cascode cell to the deep n-well's edge
WELL_GAP = 3.0  # switch cell to the deep n-well's ring
BAR = 0.5  # source and drain bars on metal 2
BAR_PITCH = 0.9
CASCODE_BAR_PITCH = 1.8  # wider on the cascode, whose X and D bars would otherwise couple by about 70 fF
GAP = 0.25  # half gap between the two spines over a device
X_SPINE = (1.8, 3.3)  # inner spine width over the switch and over the cascode
OUTER_SPINE = (2.05, 3.3)  # S spine over the switch, D spine over the cascode
STRAP = (3.0, 3.4)  # gate strap outside the switch's ring
WELL_TO_NWELL = 4.6  # deep n-well to the lift's own n-well
LIFT_GAP = 1.5  # between the n-wells of the lift and its end switch
CHAIN_START = 3.0  # end switch's strap to the first inverter
CHAIN_PITCH = 4.0
Y_NMOS = -1.6
Y_PMOS = 3.1
Y_GATE = 0.75
CHAIN_VDD = (5.3, 5.7)
Y_RES = -10.8
Y_CAP = -10.2

OUT = "build/gds/cupit_switch.gds"


def bars(canvas, device, inner_reach, outer_reach, pitch=BAR_PITCH):
    """Metal 2 bars across the fingers, odd strips to the inner spine and even ones to the outer."""
    strips = device.strips
    first, last = strips[0][0], strips[-1][2]
    y0, y1 = strips[0][1], strips[0][3]
    centre = y0 + 0.7
    index = 0
    while centre + 0.7 <= y1 + 1e-6:
        bottom, top = centre - BAR / 2, centre + BAR / 2
        canvas.box("m2", first - 0.1, bottom, last + 0.1, top)
        for number, strip in enumerate(strips):
            if number % 2 == index % 2:
                canvas.via("via1", strip[0] - 0.045, centre - 0.16, strip[2] + 0.045, centre + 0.16)
        if index % 2 == 0:
            canvas.via("via2", device.x + GAP + 0.1, bottom, device.x + outer_reach - 0.1, top)
        else:
            canvas.via("via2", device.x - inner_reach + 0.1, bottom, device.x - GAP - 0.1, top)
        centre += pitch
        index += 1


def main():
    layout, cells = make_devices({
        "switch": ("sky130_fd_pr__nfet_01v8", dict(SWITCH, viagb=100)),
        "cascode": ("sky130_fd_pr__nfet_g5v0d10v5", dict(CASCODE, viagb=100)),
        "lift": ("sky130_fd_pr__pfet_01v8", dict(LIFT, viagb=100)),
        "end1_p": ("sky130_fd_pr__pfet_01v8", dict(END1_P, viagt=100, topc=0)),
        "end1_n": ("sky130_fd_pr__nfet_01v8", dict(END1_N, viagb=100, botc=0)),
        "end2_p": ("sky130_fd_pr__pfet_01v8", dict(END2_P, viagt=100, topc=0)),
        "end2_n": ("sky130_fd_pr__nfet_01v8", dict(END2_N, viagb=100, botc=0)),
        "end3_p": ("sky130_fd_pr__pfet_01v8", dict(END3_P, viagt=100, topc=0)),
        "end3_n": ("sky130_fd_pr__nfet_01v8", dict(END3_N, viagb=100, botc=0)),
        "bleed": ("sky130_fd_pr__nfet_01v8", dict(BLEED, viagb=100, botc=0)),
        "end2_cap": ("sky130_fd_pr__cap_mim_m3_1", END2_CAP),
        "bleed_res": ("sky130_fd_pr__res_high_po_0p69", dict(BLEED_RES, guard=0)),
        "cap": ("sky130_fd_pr__cap_mim_m3_1", CASG_CAP),
        "res": ("sky130_fd_pr__res_high_po_0p69", dict(CASG_RES, guard=0)),
    }, "build/gds/cupit_switch.devices")
    cascode_box = cells["cascode"].dbbox()
    well_w = 2 * (HALF + cascode_box.right + WELL_MARGIN)
    well_h = cascode_box.height() + 2 * WELL_MARGIN
    wells, _ = make_devices({"well": ("mvdeep_nwell", dict(w=well_w, h=well_h, nwell=[(-1, -well_h / 2, 1, well_h / 2)]))},
                            "build/gds/cupit_switch.well")
    well_cell = layout.create_cell("well")
    well_cell.copy_tree(wells.cell("well"))

    lift_box = cells["lift"].dbbox()
    y_cascode = max(cells["switch"].dbbox().top + WELL_GAP + 0.55, lift_box.top + WELL_TO_NWELL) + well_h / 2
    rail_vss = (-5.0, -4.0)
    rail_s = (-7.0, -5.5)
    rail_top = (y_cascode + well_h / 2 + 1.5, y_cascode + well_h / 2 + 4.5)
    rail_casg = (rail_top[1] + 1.2, rail_top[1] + 2.0)
    x_east = HALF + cascode_box.right + WELL_MARGIN + 4

    # ONE HALF
    # Drawn with the axis on its inner (-x) side, placed as the switch and mirrored as the dump
    half = Canvas(layout, "cupit_switch_half")
    low = half.place(cells["switch"], 0, 0)
    high = half.place(cells["cascode"], 0, y_cascode)
    low.x = high.x = 0
    bars(half, low, X_SPINE[0], OUTER_SPINE[0])
    bars(half, high, X_SPINE[1], OUTER_SPINE[1], CASCODE_BAR_PITCH)

    ring = [b for b in low.metal1 if b[3] < low.diff[1] - 0.2][0]
    half.box("m1", ring[0], rail_vss[0], ring[2], ring[3])

    pwell = [b for b in high.metal1 if b[3] < high.diff[1] - 0.2][0]
    half.stack("m1", "m3", max(-X_SPINE[1], pwell[0]), pwell[1], -GAP, pwell[3])
    half.box("m3", -X_SPINE[0], low.strips[0][1], -GAP, high.strips[0][3])
    half.box("m3", -X_SPINE[1], pwell[1], -GAP, high.strips[0][3])
    half.box("m3", GAP, rail_s[0], OUTER_SPINE[0], low.strips[0][3])
    half.box("m3", GAP, high.strips[0][1], OUTER_SPINE[1], rail_top[1])
    half.box("m3", GAP, rail_top[0], x_east - HALF, rail_top[1])

    # gate pads of the switch, both rows to the strap
    for pads in (low.gates_top, low.gates_bottom):
        half.box("m1", pads[0][0], pads[0][1], STRAP[1], pads[0][3])
    half.box("m1", STRAP[0], low.gates_bottom[0][1], STRAP[1], low.gates_top[0][3])
    half.via("via1", STRAP[0], low.gates_bottom[0][1], STRAP[1], low.gates_bottom[0][1] + 0.4)
    half.box("m2", STRAP[0], -9.0, STRAP[1], low.gates_bottom[0][1] + 0.4)

    # cascode gates up to CASG
    pads = high.gates_top
    half.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    half.via("via1", -0.5, pads[0][1], 0.5, pads[0][3] + 0.1)
    half.box("m2", -0.5, pads[0][1], 0.5, rail_casg[1])

    # TOP CELL
    top = Canvas(layout, "cupit_switch")
    well = top.place(well_cell, 0, y_cascode)
    top.place(half.cell, HALF, 0)
    top.place(half.cell, -HALF, 0, mirror=True)

    # CASG BIAS
    cap_box = cells["cap"].dbbox()
    x_cap = -(well_w / 2 + 0.55 + 3 + cap_box.width() / 2)
    x_west = x_cap - cap_box.width() / 2 - 1
    cap = top.place(cells["cap"], x_cap, y_cascode)
    res = top.place(cells["res"], x_cap, sum(rail_casg) / 2, angle=90)
    west, east = sorted(res.metal1)
    top.via("via1", *east)
    top.box("m2", east[0], rail_casg[0], HALF + 0.5, rail_casg[1])
    top.label("m2", "CASG", -1, rail_casg[0], 1, rail_casg[1])
    top.stack("m1", "m3", *west)
    top.box("m3", west[0], rail_top[0], west[2], west[3])
    plate = max(cap.metal4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top.box("m4", x_cap + 6, plate[3] - 2, x_cap + 9, rail_casg[1])
    top.stack("m2", "m4", x_cap + 6, rail_casg[0], x_cap + 9, rail_casg[1])
    top.box("m3", x_cap - 3, rail_vss[0], x_cap + 3, cap.bbox[1] + 1)
    top.stack("m1", "m3", x_cap - 3, rail_vss[0], x_cap + 3, rail_vss[1])

    # DEEP N-WELL TO VDD
    ring = well.li[0]
    side = (ring[0], ring[1], ring[0] + 0.17, ring[3])
    top.stack("li", "m3", side[0], side[1] + 1, side[2], side[3] - 1)
    top.box("m3", side[0] - 0.3, side[1] + 1, side[2] + 0.3, rail_top[1])

    # X LIFT
    # The lift and its end switch in series beside the switch: odd strips face west (X, then LX) and
    # even strips east (LX, then VDD). VDD comes round underneath on metal 4.
    x_lift = HALF + STRAP[1] + 1 - lift_box.left
    x_end = x_lift + lift_box.width() + LIFT_GAP
    lift = top.place(cells["lift"], x_lift, 0)
    end = top.place(cells["lift"], x_end, 0)
    lift.x, end.x = x_lift, x_end
    bars(top, lift, X_SPINE[0], OUTER_SPINE[0])
    bars(top, end, X_SPINE[0], OUTER_SPINE[0])
    for pads in (lift.gates_top, lift.gates_bottom):
        top.box("m1", HALF + STRAP[0], pads[0][1], pads[-1][2], pads[0][3])
    end_strap = (end.ring[2] + 0.6, end.ring[2] + 1.0)
    for pads in (end.gates_top, end.gates_bottom):
        top.box("m1", pads[0][0], pads[0][1], end_strap[1], pads[0][3])
    top.box("m1", end_strap[0], end.gates_bottom[0][1], end_strap[1], end.gates_top[0][3])
    y_link = (cells["switch"].dbbox().top + 0.3, cells["switch"].dbbox().top + 1.3)
    top.box("m3", x_lift - X_SPINE[0], lift.strips[0][1], x_lift - GAP, y_link[1])
    top.box("m3", HALF - X_SPINE[0], y_link[0], x_lift - GAP, y_link[1])
    top.box("m3", x_lift + GAP, lift.strips[0][1], x_end - GAP, lift.strips[0][3])
    rail_vdd = (-14.0, -12.5)
    top.box("m3", x_end + GAP, rail_vdd[0], x_end + OUTER_SPINE[0], end.strips[0][3])
    rings = [[b for b in device.metal1 if b[3] < device.diff[1] - 0.2][0] for device in (lift, end)]
    top.box("m1", rings[0][0], rings[0][1], rings[1][2], rings[0][3])
    top.stack("m1", "m3", x_end + GAP, rings[1][1], min(rings[1][2], x_end + OUTER_SPINE[0]), rings[1][3])
    top.stack("m3", "m4", x_end + GAP, rail_vdd[0], x_end + OUTER_SPINE[0], rail_vdd[1])
    tie = (side[0] - 0.3, side[2] + 0.3)
    top.box("m4", tie[0], rail_vdd[1] - 1.5, tie[1], y_cascode + well_h / 2 - 1)
    top.via("via3", tie[0], y_cascode - well_h / 2 + 1, tie[1], y_cascode + well_h / 2 - 1)

    # END OF THE LIFT
    # Three inverters from GSW give LEND, N1 also drives the bleed, and the slow middle stage carries the MIM.
    # Each column has its PMOS above its NMOS, the gate line between them, its output on a metal 1 bus to the
    # east and its source tied to the ring in li.
    x_chain = end_strap[1] + CHAIN_START
    columns = [("end1_p", "end1_n"), (None, "bleed"), ("end2_p", "end2_n"), ("end3_p", "end3_n")]
    y_gate = (Y_GATE - 0.15, Y_GATE + 0.15)
    buses = []
    for index, (p_name, n_name) in enumerate(columns):
        x = x_chain + index * CHAIN_PITCH
        n = top.place(cells[n_name], x, Y_NMOS)
        p = top.place(cells[p_name], x, Y_PMOS) if p_name else None
        pads_n = n.gates_top[0]
        top_of_gate = p.gates_bottom[0][3] if p else y_gate[1]
        top.box("m1", pads_n[0], pads_n[1], pads_n[2], top_of_gate)
        n_ring = [b for b in n.metal1 if b[3] < n.diff[1] - 0.2][0]
        top.box("m1", n_ring[0], rail_vss[0], n_ring[2], n_ring[3])
        if p is None:
            buses.append(None)
            bleed = n
            continue
        p_ring = [b for b in p.metal1 if b[1] > p.diff[3] + 0.2][0]
        top.box("m1", p_ring[0], p_ring[1], p_ring[2], CHAIN_VDD[1])
        bus = (max(n.ring[2], p.ring[2]) + 0.5, max(n.ring[2], p.ring[2]) + 0.8)
        for device in (n, p):
            west, east = device.strips[0], device.strips[1]
            strip_li = [b for b in device.li if b[0] >= west[0] - 0.1 and b[2] <= west[2] + 0.1][0]
            centre = (device.diff[1] + device.diff[3]) / 2
            top.box("li", device.ring[0], centre - 0.085, strip_li[2], centre + 0.085)
            top.box("m1", east[0], centre - 0.12, bus[1], centre + 0.12)
        top.box("m1", bus[0], n.strips[0][1] + (n.strips[0][3] - n.strips[0][1]) / 2 - 0.12,
                bus[1], p.strips[0][1] + (p.strips[0][3] - p.strips[0][1]) / 2 + 0.12)
        buses.append(bus)

    # gate stubs: GSW into the first column, N1 into the bleed and the second inverter, N2 into the third
    x_first = x_chain
    top.box("m1", x_first - 1.8, y_gate[0], x_first, y_gate[1])
    top.via("via1", x_first - 1.8, y_gate[0] - 0.02, x_first - 1.4, y_gate[1] + 0.02)
    top.box("m2", x_first - 1.8, -9.0, x_first - 1.4, y_gate[1] + 0.02)
    top.box("m2", HALF + STRAP[0], -9.0, x_first - 1.4, -8.6)
    top.box("m1", buses[0][0], y_gate[0], x_chain + 2 * CHAIN_PITCH, y_gate[1])
    top.box("m1", buses[2][0], y_gate[0], x_chain + 3 * CHAIN_PITCH, y_gate[1])
    top.box("m1", x_chain - 1.0, CHAIN_VDD[0], buses[3][1], CHAIN_VDD[1])

    # bleed: X up to the X link on metal 4, XB down to its resistor on metal 2
    drain, source = bleed.strips[1], bleed.strips[0]
    y_x = bleed.diff[1] + 0.25
    top.stack("m1", "m4", drain[0] - 0.045, y_x - 0.16, drain[2] + 0.045, y_x + 0.16)
    top.box("m3", drain[0] - 0.2, y_x - 0.3, drain[2] + 0.2, y_x + 0.3)
    top.box("m4", drain[0] - 0.3, y_x - 0.16, drain[2] + 0.3, y_link[1])
    top.box("m4", x_lift - 1.5, y_link[0], drain[2] + 0.3, y_link[1])
    top.via("via3", x_lift - 1.5, y_link[0], x_lift - 0.5, y_link[1])
    y_xb = bleed.diff[3] - 0.25
    top.via("via1", source[0] - 0.045, y_xb - 0.16, source[2] + 0.045, y_xb + 0.16)
    x_xb = (x_chain + CHAIN_PITCH - 1.5, x_chain + CHAIN_PITCH - 1.2)
    top.box("m2", x_xb[0], y_xb - 0.16, source[2] + 0.045, y_xb + 0.16)
    res_bleed = top.place(cells["bleed_res"], x_xb[0] + 7.7, Y_RES, angle=90)
    res_west, res_east = sorted(res_bleed.metal1)
    top.box("m2", x_xb[0], res_west[1], x_xb[1], y_xb + 0.16)
    top.via("via1", x_xb[0] - 0.2, res_west[1], min(res_west[2], x_xb[1] + 0.5), res_west[3])
    top.box("m1", res_east[0], res_east[1], res_east[0] + 0.6, rail_vss[1])

    # MIM on N2 under the slow stage, its bottom plate to VSS on metal 4
    x_cap2 = x_chain + 2.5 * CHAIN_PITCH
    cap2 = top.place(cells["end2_cap"], x_cap2, Y_CAP)
    plate2 = max(cap2.metal4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    bottom2 = min(cap2.metal4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top.stack("m1", "m4", buses[2][0], Y_NMOS - 0.4, buses[2][1] + 0.3, Y_NMOS + 0.1)
    top.box("m4", buses[2][0], plate2[1] + 0.5, buses[2][1] + 0.3, Y_NMOS + 0.1)
    top.stack("m1", "m4", bottom2[0] - 0.2, rail_vss[0], bottom2[2] + 0.2, rail_vss[1])
    top.box("m4", bottom2[0] - 0.2, bottom2[1], bottom2[2] + 0.2, rail_vss[1])

    # LEND back to the end switch's strap on metal 3, under the VSS rail
    y_lend = (rail_vss[0] - 1.8, rail_vss[0] - 1.4)
    top.stack("m1", "m3", buses[3][0], Y_NMOS - 0.4, buses[3][1] + 0.3, Y_NMOS + 0.1)
    top.box("m3", buses[3][0], y_lend[0], buses[3][1] + 0.3, Y_NMOS + 0.1)
    top.box("m3", end_strap[0], y_lend[0], buses[3][1] + 0.3, y_lend[1] + 0.2)
    top.box("m3", end_strap[0] - 0.1, y_lend[0], end_strap[1] + 0.1, end.gates_bottom[0][1] + 0.4)
    top.stack("m1", "m3", end_strap[0] - 0.1, end.gates_bottom[0][1], end_strap[1] + 0.1, end.gates_bottom[0][1] + 0.4)

    # VDD of the chain from the metal 4 rail, up its east side
    x_feed = buses[3][1] + 1.5
    chain_east = x_feed + 1.0
    top.box("m1", buses[3][0], CHAIN_VDD[0], chain_east, CHAIN_VDD[1])
    top.stack("m1", "m4", x_feed, CHAIN_VDD[0], chain_east, CHAIN_VDD[1])
    top.box("m4", x_feed, rail_vdd[0], chain_east, CHAIN_VDD[1])
    top.box("m4", tie[0], rail_vdd[0], chain_east, rail_vdd[1])

    # RAILS AND PORTS
    top.box("m1", x_west, rail_vss[0], max(res_east[2], chain_east), rail_vss[1])
    top.label("m1", "VSS", -1, rail_vss[0], 1, rail_vss[1])
    top.box("m3", -HALF - OUTER_SPINE[0], rail_s[0], HALF + OUTER_SPINE[0], rail_s[1])
    top.label("m3", "S", -1, rail_s[0], 1, rail_s[1])
    top.box("m3", x_west, rail_top[0], -HALF - GAP, rail_top[1])
    top.label("m3", "VDD", x_west, rail_top[0], x_west + 1, rail_top[1])
    top.label("m3", "D", x_east - 1, rail_top[0], x_east, rail_top[1])
    top.label("m2", "GSW", HALF + STRAP[0], -9.0, HALF + STRAP[1], -8.5)
    top.label("m2", "GDUMP", -HALF - STRAP[1], -9.0, -HALF - STRAP[0], -8.5)
    top.label("m3", "X", HALF - X_SPINE[0], y_link[0], HALF - GAP, y_link[1])
    top.label("m3", "XD", -HALF + GAP, y_link[0], -HALF + X_SPINE[0], y_link[1])

    finish(layout, top.cell, OUT)


if __name__ == "__main__":
    main()
