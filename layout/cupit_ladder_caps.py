import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import Canvas, finish, make_devices  # noqa: E402

# SIZES
UNIT = 28  # side of one MIM unit, um
COLUMNS = 5
ROWS = 5

# PLACEMENT
BUS = 3.0  # width of the D and OUT buses
BUS_GAP = 1.0  # array edge to a bus
TAP = (0.6, 10.0)  # substrate tap that ties VSS

OUT = "build/gds/cupit_ladder_caps.gds"


def main():
    layout, cells = make_devices({
        "array": ("sky130_fd_pr__cap_mim_m3_1", dict(w=UNIT, l=UNIT, nx=COLUMNS, ny=ROWS)),
        "tap": ("subconn", dict(w=TAP[0], h=TAP[1])),
    }, "build/gds/cupit_ladder_caps.devices")
    top = Canvas(layout, "cupit_ladder_caps")
    array = top.place(cells["array"], 0, 0)
    x0, y0, x1, y1 = array.bbox

    # OUT ON THE TOP PLATES
    # Each column's top plates share one metal 4 strip, and each strip rises to the bus at full width,
    # because the generator's narrow neck at the top would break the wide-metal spacing rule
    plates = [b for b in array.metal4 if b[2] - b[0] > UNIT / 2]
    for plate in plates:
        top.box("m4", plate[0], plate[3] - 1.5, plate[2], y1 + BUS_GAP)
    top.box("m4", x0, y1 + BUS_GAP, x1, y1 + BUS_GAP + BUS)
    top.label("m4", "OUT", -1, y1 + BUS_GAP, 1, y1 + BUS_GAP + BUS)

    # D ON THE BOTTOM PLATES
    # The bottom plates of a column are joined by the generator's narrow metal 4 strip,
    # so the lowest row alone drops to the bus
    lowest = [b for b in array.metal3 if b[1] - y0 < 1]
    for plate in lowest:
        top.box("m3", plate[0], y0 - BUS_GAP, plate[2], plate[1])
    top.box("m3", x0, y0 - BUS_GAP - BUS, x1, y0 - BUS_GAP)
    top.label("m3", "D", -1, y0 - BUS_GAP - BUS, 1, y0 - BUS_GAP)

    # SUBSTRATE TIE
    x_tap = x0 - 3
    tap = top.place(cells["tap"], x_tap, 0)
    strip = tap.li[0]
    top.via("mcon", *strip)
    top.label("m1", "VSS", strip[0] - 0.06, -1, strip[2] + 0.06, 1)

    finish(layout, top.cell, OUT)


if __name__ == "__main__":
    main()
