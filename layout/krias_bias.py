"""KRIAS bias layout."""

import sys

from drawing import LAYOUT, Mos, Resistors, label, mim, picture, rect, tap_ring, via1, via2, via3, wire

PITCH = 0.9      # column and track pitch
GAP = 1.0        # between device regions
BASE = 3.0       # diffusion bottom of the transistor row
CAP = 29.0       # soft-start MIM unit
LINE_CAP = 22.0  # line decoupling MIM

# order the tracks from the row up: internal nets, ports, then the nets of the MIMs
INTERNAL = ["okp", "okq", "pullup", "hold", "idle", "degen", "SSIN", "SSINP"]
PORTS = ["BEN_A", "BEN_B", "EN_A", "EN_B", "ENP_A", "ENP_B", "VREF", "BIAS_OK",
         "NB", "NBC", "PB", "PBA", "PBP", "REFSS", "REFSS_P", "VIN", "VSS"]
WIDE = {"VIN": 1.6, "VSS": 1.6}

cell = LAYOUT.create_cell("krias_bias")
columns = []     # (x, y, net, side): met3 from y up to the track, or down from the MIMs


def rise(x, y, net, layer):
    """Start a met3 column at a met1 or met2 point."""
    if layer == "met1":
        via1(cell, x, y)
    via2(cell, x, y)
    columns.append((x, y, net, "row"))


def device(x, pol, w, l, sd, gate, straps=None, dummies=False, lvt=False, local=()):
    """One Mos strip with a column for its gate and for each strap, left to right.

    A strap or comb that ends short of its column is extended to it on its own layer."""
    straps = straps or list(dict.fromkeys(sd))
    mos = Mos(cell, x, BASE, pol, w, l, sd, straps, lvt=lvt, dummies=dummies)
    nets = [gate] + [net for net in straps if net not in local]
    for k, net in enumerate(nets):
        cx = x + 0.35 + k * PITCH
        if k == 0:
            lo, hi = mos.gate_x
            rect(cell, "met1", min(lo, cx - 0.145), mos.gate_y - 0.145, max(hi, cx + 0.145), mos.gate_y + 0.145)
            rise(cx, mos.gate_y, net, "met1")
        else:
            left, right, y = mos.strap(net)
            rect(cell, "met2", min(left, cx - 0.16), y - 0.16, max(right, cx + 0.16), y + 0.16)
            rise(cx, y, net, "met2")
    mos.end = max(mos.x1, x + 0.35 + (len(nets) - 1) * PITCH + 0.35)
    return mos


def ring(devices, kind, net):
    """Tap ring around a group of devices, tied up a column at its top right corner."""
    box = (devices[0].x0 - 0.7, BASE - 1.3, devices[-1].end + 0.7, max(m.top for m in devices) + 0.65)
    tap_ring(cell, *box, kind)
    rise(box[2] - 0.145, box[3] - 0.145, net, "met1")
    return box


# place the resistors, soft starts either side of the degeneration
strips = [(0.35, 11.59)] * 8 + [(0.35, 9.52)] * 4 + [(0.35, 11.59)] * 8
res = Resistors(cell, 1.36, 10.0, strips)
tap_ring(cell, *res.box, "p")
rise(res.box[2] - 0.145, res.box[3] - 0.145, "VSS", "met1")

# chain each resistor with both of its ends on top heads
for first, count, ends in ((0, 8, ("SSIN", "REFSS")), (8, 4, ("degen", "VSS")), (12, 8, ("SSINP", "REFSS_P"))):
    for k in range(first, first + count - 1):
        head = res.bottom if (k - first) % 2 == 0 else res.top
        wire(cell, "met1", [head(k), head(k + 1)], 0.3)
    for k, net in ((first, ends[0]), (first + count - 1, ends[1])):
        rise(*res.top(k), net, "met1")

# place the NMOS row: the soft-start switches and clamps next to their resistors,
# the 1 : 4 pair as B B A B B with dummies, the NBC stack, then the start-up logic
x = res.box[2] + 2.0
nmos = []
for w, sd, gate in (
        (1, ["VREF", "SSIN"], "EN_A"),
        (2, ["REFSS", "VSS"], "EN_B"),
        (2, ["REFSS", "VSS", "REFSS_P"], "hold"),
        (2, ["REFSS", "VSS", "REFSS_P"], "idle"),
        (2, ["REFSS_P", "VSS"], "ENP_B"),
        (1, ["VREF", "SSINP"], "ENP_A")):
    nmos.append(device(x, "n", w, 0.5, sd, gate))
    x = nmos[-1].end + GAP
for sd in (["degen", "PB", "degen"], ["VSS", "NB"], ["degen", "PB", "degen"]):
    nmos.append(device(x, "n", 1, 2, sd, "NB", dummies=True))
    x = nmos[-1].end + GAP

# place the NBC stack as two strips joined on their shared nbc2 strap
stack_low = device(x, "n", 0.5, 20, ["VSS", "nbc1", "nbc2"], "NBC", ["nbc2", "VSS", "nbc1"], local=("nbc1", "nbc2"))
stack_high = device(stack_low.end + GAP, "n", 0.5, 20, ["nbc2", "nbc3", "NBC"], "NBC", ["nbc2", "NBC", "nbc3"],
                    local=("nbc2", "nbc3"))
y = stack_low.strap("nbc2")[2]
rect(cell, "met2", stack_low.strap("nbc2")[1] - 0.3, y - 0.16, stack_high.strap("nbc2")[0] + 0.3, y + 0.16)
nmos += [stack_low, stack_high]
x = stack_high.end + GAP

# place the current sense, the start-up, the disable clamps and the bias-ready gate
nmos.append(device(x, "n", 2, 2, ["VSS", "idle"], "NB"))
x = nmos[-1].end + GAP
for l, sd, gate in (
        (1, ["hold", "VSS"], "NBC"),
        (0.5, ["hold", "VSS", "NB"], "BEN_B"),
        (0.5, ["NBC", "VSS", "BIAS_OK"], "BEN_B"),
        (0.5, ["idle", "VSS"], "BEN_B"),
        (8, ["PB", "VSS"], "hold"),
        (8, ["PB", "VSS"], "idle"),
        (0.5, ["BIAS_OK", "VSS"], "hold"),
        (0.5, ["BIAS_OK", "VSS"], "idle")):
    nmos.append(device(x, "n", 0.5, l, sd, gate))
    x = nmos[-1].end + GAP

# place the switches of the cores' PB lines
for sd, gate in ((["PB", "PBA"], "EN_A"), (["PB", "PBP"], "ENP_A")):
    nmos.append(device(x, "n", 1, 0.5, sd, gate))
    x = nmos[-1].end + GAP
nbox = ring(nmos, "p", "VSS")

# place the PMOS row in one well: the mirror pair side by side, the NBC source,
# the pull-up of the current sense, then the logic
x = nbox[2] + 2.5
pmos = [device(x, "p", 2, 2, ["PB", "VIN", "NB"], "PB", dummies=True)]
for w, l, sd, gate, straps, local in (
        (0.5, 8, ["VIN", "NBC"], "PB", None, ()),
        (0.5, 20, ["VIN", "lk", "idle"], "BEN_B", ["lk", "VIN", "idle"], ("lk",))):
    pmos.append(device(pmos[-1].end + GAP, "p", w, l, sd, gate, straps, local=local))
for w, l, sd, gate in (
        (0.5, 0.5, ["PB", "VIN"], "BEN_A"),
        (0.5, 0.5, ["VIN", "pullup"], "BEN_B"),
        (0.5, 1, ["pullup", "hold"], "NBC"),
        (0.5, 0.5, ["VIN", "okp"], "hold"),
        (0.5, 0.5, ["okp", "okq"], "BEN_B"),
        (0.5, 0.5, ["okq", "BIAS_OK"], "idle"),
        (0.5, 0.5, ["PBA", "VIN"], "EN_A"),
        (0.5, 0.5, ["PBP", "VIN"], "ENP_A")):
    pmos.append(device(pmos[-1].end + GAP, "p", w, l, sd, gate))
pbox = ring(pmos, "n", "VIN")
width = pbox[2] + 1.5

# lay the channel tracks above the tallest group
tracks = {}
y = max(res.box[3], nbox[3], pbox[3]) + 1.5
for net in INTERNAL + PORTS:
    half = WIDE.get(net, 0.5) / 2
    y += half
    tracks[net] = y
    y += half + PITCH - 0.5
channel_top = y

# place the MIMs above the channel, each soft start as 3 x 2 units on one VSS plate
floor = channel_top + 2.5
blocks = {"REFSS": 1.0, "REFSS_P": 1.0 + 3 * (CAP + 2.0) + 2.0}
for net, x0 in blocks.items():
    units = [(x0 + i * (CAP + 2.0), floor + j * (CAP + 2.0)) for i in range(3) for j in range(2)]
    for ux, uy in units:
        mim(cell, ux, uy, CAP, CAP)
    x1 = x0 + 3 * CAP + 4.0
    rect(cell, "met3", x0 - 0.2, floor - 0.2, x1 + 0.2, floor + 2 * CAP + 2.2)
    # join the top plates across the gaps
    for i in range(2):
        gx = x0 + (i + 1) * (CAP + 2.0)
        for j in range(2):
            rect(cell, "met4", gx - 2.2, floor + j * (CAP + 2.0) + 10.0, gx + 0.2, floor + j * (CAP + 2.0) + 19.0)
    for i in range(3):
        cx = x0 + i * (CAP + 2.0) + CAP / 2
        rect(cell, "met4", cx - 4.5, floor + CAP - 0.2, cx + 4.5, floor + CAP + 2.2)

# place the line decoupling beside the soft starts, PB to VIN and NB, NBC to VSS
line_x = blocks["REFSS_P"] + 3 * CAP + 4.0 + 2.5
line_caps = {"PB": (line_x, floor), "NB": (line_x + LINE_CAP + 2.0, floor),
             "NBC": (line_x + LINE_CAP + 2.0, floor + LINE_CAP + 2.0)}
for net, (cx, cy) in line_caps.items():
    mim(cell, cx, cy, LINE_CAP, LINE_CAP)
nx, ny = line_caps["NB"]
rect(cell, "met3", nx - 0.2, ny - 0.2, nx + LINE_CAP + 0.2, ny + 2 * LINE_CAP + 2.2)
width = max(width, nx + LINE_CAP + 1.5)
top = floor + 2 * CAP + 3.5


def tab(net, x, y_plate):
    """Take a top plate out on met4 to a via3 below its capm and drop a column to the track."""
    rect(cell, "met4", x - 0.25, floor - 1.85, x + 0.25, y_plate)
    via3(cell, x, floor - 1.6)
    columns.append((x, floor - 1.6, net, "mim"))


def plate(net, x):
    """Drop a column from a bottom plate's lower edge to the track."""
    rect(cell, "met3", x - 0.25, floor - 1.0, x + 0.25, floor)
    columns.append((x, floor - 0.75, net, "mim"))


def clear(x):
    """The nearest x at or right of x that no column comes within a pitch of."""
    while any(abs(x - cx) < PITCH for cx, _, _, _ in columns):
        x += 0.1
    return x


# tie the plates to the channel, each clear of the row's columns
for net, x0 in blocks.items():
    tab(net, clear(x0 + CAP / 2), floor + 1.0)
    plate("VSS", clear(x0 + CAP + 1.0))
tab("PB", clear(line_x + LINE_CAP / 2), floor + 1.0)
plate("VIN", clear(line_x + 2.0))
tab("NB", clear(nx + LINE_CAP / 2), floor + 1.0)
plate("VSS", clear(nx + 2.0))
# take NBC's plate down past the NB unit's right edge, clear of its capm
ncx, ncy = line_caps["NBC"]
rect(cell, "met4", ncx + LINE_CAP - 1.0, ncy + 1.0, ncx + LINE_CAP + 1.2, ncy + 1.5)
rect(cell, "met4", ncx + LINE_CAP + 0.7, floor - 1.85, ncx + LINE_CAP + 1.2, ncy + 1.5)
nbc_x = clear(ncx + LINE_CAP + 0.95)
rect(cell, "met4", ncx + LINE_CAP + 0.7, floor - 1.85, nbc_x + 0.25, floor - 1.35)
via3(cell, nbc_x, floor - 1.6)
columns.append((nbc_x, floor - 1.6, "NBC", "mim"))

# run every column to its track
spans = []
for cx, cy, net, side in columns:
    ty = tracks[net]
    lo, hi = sorted((cy, ty))
    rect(cell, "met3", cx - 0.15, lo, cx + 0.15, hi)
    via3(cell, cx, ty)
    spans.append((cx, lo - 0.25, hi + 0.25, net))
for a in spans:
    for b in spans:
        clash = a[3] != b[3] and abs(a[0] - b[0]) < 0.8 and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3
        assert not clash, f"columns of {a[3]} and {b[3]} meet at x = {a[0]:.2f}"

# draw the tracks, the ports out to the left edge
for net, ty in tracks.items():
    xs = [cx for cx, _, n, _ in columns if n == net]
    half = WIDE.get(net, 0.5) / 2
    left = 0.0 if net in PORTS else min(xs) - 0.25
    rect(cell, "met4", left, ty - half, max(xs) + 0.25 if net not in PORTS else width, ty + half)
    if net in PORTS:
        label(cell, "met4", 0.5, ty, net)
rect(cell, "boundary", 0, 0, width, top)


def main(argv):
    out = argv[1] if len(argv) > 1 and not argv[1].startswith("--") else "build/gds/krias_bias.gds"
    LAYOUT.write(out)
    print(f"layout: wrote {out}, krias_bias {width:.1f} x {top:.1f} um, {len(columns)} columns")
    if "--png" in argv:
        png = argv[argv.index("--png") + 1]
        picture(out, png)
        print(f"layout: wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
