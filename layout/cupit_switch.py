import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import Canvas, Device, finish, make_devices  # noqa: E402

# SIZES
SWITCH = dict(w=5, l=0.15, nf=8)  # finger width, so w=40 nf=8 in the schematic
CASCODE = dict(w=32, l=0.5, nf=8)  # w=256 nf=8 in the schematic
LIFT = dict(w=5, l=0.15, nf=4)  # w=20 in the schematic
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
    rail_vss = (-4.6, -3.6)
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
    # Beside the switch, its gate on the GSW strap; VDD comes round underneath on metal 4
    x_lift = HALF + STRAP[1] + 1 - lift_box.left
    lift = top.place(cells["lift"], x_lift, 0)
    lift.x = x_lift
    bars(top, lift, X_SPINE[0], OUTER_SPINE[0])
    for pads in (lift.gates_top, lift.gates_bottom):
        top.box("m1", HALF + STRAP[0], pads[0][1], pads[-1][2], pads[0][3])
    y_link = (cells["switch"].dbbox().top + 0.3, cells["switch"].dbbox().top + 1.3)
    top.box("m3", x_lift - X_SPINE[0], lift.strips[0][1], x_lift - GAP, y_link[1])
    top.box("m3", HALF - X_SPINE[0], y_link[0], x_lift - GAP, y_link[1])
    rail_vdd = (-12.0, -10.5)
    top.box("m3", x_lift + GAP, rail_vdd[0], x_lift + OUTER_SPINE[0], lift.strips[0][3])
    ring = [b for b in lift.metal1 if b[3] < lift.diff[1] - 0.2][0]
    top.stack("m1", "m3", x_lift + GAP, ring[1], min(ring[2], x_lift + OUTER_SPINE[0]), ring[3])
    top.stack("m3", "m4", x_lift + GAP, rail_vdd[0], x_lift + OUTER_SPINE[0], rail_vdd[1])
    tie = (side[0] - 0.3, side[2] + 0.3)
    top.box("m4", tie[0], rail_vdd[0], x_lift + OUTER_SPINE[0], rail_vdd[1])
    top.box("m4", tie[0], rail_vdd[0], tie[1], y_cascode + well_h / 2 - 1)
    top.via("via3", tie[0], y_cascode - well_h / 2 + 1, tie[1], y_cascode + well_h / 2 - 1)

    # RAILS AND PORTS
    top.box("m1", x_west, rail_vss[0], HALF + STRAP[0] - 0.3, rail_vss[1])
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
