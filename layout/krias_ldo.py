"""KRIAS hard macro assembly."""

import os
import sys

import klayout.db as db

from drawing import IDX, LAYOUT, centres, g, label, picture, rect, square, via2, via3, via4_array

GDS = "build/gds"
FLOW_GDS = "build/flow/results/sky130hd/krias_ctrl/base/6_final.gds"
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

# nets of the channel: the block ports that each joins, and the macro edge where it is a pin
NETS = [
    ("VREF", "left", [("bias", "VREF")]),
    ("EN", "left", [("ctrl", "EN")]),
    ("ENP", "left", [("ctrl", "ENP")]),
    ("TRIM3", "left", [("ctrl", "TRIM3")]),
    ("TRIM2", "left", [("ctrl", "TRIM2")]),
    ("TRIM1", "left", [("ctrl", "TRIM1")]),
    ("TRIM0", "left", [("ctrl", "TRIM0")]),
    ("PTRIM3", "right", [("ctrl", "PTRIM3")]),
    ("PTRIM2", "right", [("ctrl", "PTRIM2")]),
    ("PTRIM1", "right", [("ctrl", "PTRIM1")]),
    ("PTRIM0", "right", [("ctrl", "PTRIM0")]),
    ("BEN_A", "", [("ctrl", "BEN_A"), ("bias", "BEN_A")]),
    ("BEN_B", "", [("ctrl", "BEN_B"), ("bias", "BEN_B")]),
    ("BIAS_OK", "", [("ctrl", "BIAS_OK"), ("bias", "BIAS_OK")]),
    ("EN_A", "", [("ctrl", "EN_A"), ("bias", "EN_A"), ("core", "EN_A")]),
    ("EN_B", "", [("ctrl", "EN_B"), ("bias", "EN_B"), ("core", "EN_B")]),
    ("ENP_A", "", [("ctrl", "ENP_A"), ("bias", "ENP_A"), ("core_pix", "EN_A")]),
    ("ENP_B", "", [("ctrl", "ENP_B"), ("bias", "ENP_B"), ("core_pix", "EN_B")]),
    ("PBA", "", [("bias", "PBA"), ("core", "PB")]),
    ("PBP", "", [("bias", "PBP"), ("core_pix", "PB")]),
    ("NBC", "", [("bias", "NBC"), ("core", "NBC"), ("core_pix", "NBC")]),
    ("REFSS", "", [("bias", "REFSS"), ("core", "INP")]),
    ("REFSS_P", "", [("bias", "REFSS_P"), ("core_pix", "INP")]),
    ("FB", "", [("pass", "FB"), ("core", "INN")]),
    ("FB_P", "", [("pass_pix", "FB"), ("core_pix", "INN")]),
    ("PG", "", [("core", "PG"), ("pass", "PG")]),
    ("PG_P", "", [("core_pix", "PG"), ("pass_pix", "PG")]),
] + [
    (f"{prefix}{select}{bit}", "", [("ctrl", f"{prefix}{select}{bit}"), (block, f"{select}{bit}")])
    for prefix, block in (("", "pass"), ("P", "pass_pix"))
    for select in ("SEL", "SELB")
    for bit in range(4)
] + [
    ("VOUT", "left", [("pass", "VOUT")]),
    ("VPIX", "right", [("pass_pix", "VPIX")]),
]
# ports joined inside their block, or left open at this level
INNER = {"VIN", "VSS", "VDD", "FOLD", "FOLDI", "NB", "PB"}
OUTPUTS = ("VOUT", "VPIX")

PITCH = 0.9       # channel track pitch
WIDE = 3.0        # output track width
STUB = 1.0        # pitch of the verticals beside a block
RAIL = 6.0        # VSS rail width
VIN_RAIL = 10.0   # VIN rail width, in the channel
MARGIN = 4.0      # space at the macro's left and right edges
FINGER = 4.0      # supply finger width
GAP = 10.0        # space between blocks in a row
LANDING = 12.0    # room for two supply landings beside a block
EXT = 4.0         # room for a supply landing above or below a block


def read_block(path, name):
    """Read a GDS into the shared layout and return its top cell by name."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    LAYOUT.read(path, options)
    cell = LAYOUT.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    return cell


def read_ctrl():
    """The routed control block, with its standard cells taken from the kit."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    before = {cell.name for cell in LAYOUT.each_cell()}
    LAYOUT.read(KIT_CELLS, options)
    kit = {cell.name for cell in LAYOUT.each_cell()} - before
    LAYOUT.read(FLOW_GDS, options)
    ctrl = LAYOUT.cell("krias_ctrl")
    used = set(ctrl.called_cells())

    # drop the kit cells that the block does not use
    for index in [LAYOUT.cell(name).cell_index() for name in kit if LAYOUT.cell(name) is not None]:
        if index not in used and index != ctrl.cell_index() and LAYOUT.cell(index).is_top():
            LAYOUT.delete_cell(index)
    return ctrl


def ports_of(cell):
    """{name: (layer, x, y, shape box)} of a cell's labels, names in upper case without brackets."""
    ports = {}
    for layer in ("met1", "met2", "met3", "met4", "met5"):
        metal = [shape.dbbox() for shape in cell.shapes(IDX[layer]).each()]
        metal += [shape.dbbox() for shape in cell.shapes(IDX[layer + ".pin"]).each()]
        for text in cell.shapes(IDX[layer + ".label"]).each():
            point = text.dtext.position()
            name = text.dtext.string.upper().replace("[", "").replace("]", "")
            boxes = [box for box in metal if box.contains(point)]
            assert boxes, f"{cell.name}: label {name} is on no {layer}"
            ports[name] = (layer, point.x, point.y, max(boxes, key=lambda box: box.area()))
    return ports


def port_sides(cell):
    """The nearest edge of every port of a cell, as placed unmirrored."""
    box = cell.dbbox()
    sides = []
    for name, (_, x, y, _) in ports_of(cell).items():
        if name in INNER:
            continue
        distances = {"down": y - box.bottom, "up": box.top - y, "left": x - box.left, "right": box.right - x}
        sides.append(min(distances, key=distances.get))
    return sides


class Placed:
    """A block placed in the macro, with its ports in macro coordinates."""

    def __init__(self, name, cell, x, y, mirror=False):
        box = cell.dbbox()
        if mirror:
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(g(x - box.left), g(y + box.top)))
        else:
            self.trans = db.DTrans(db.DVector(g(x - box.left), g(y - box.bottom)))
        self.name, self.cell, self.box = name, cell, self.trans * box
        self.ports = {}
        for port, (layer, px, py, shape) in ports_of(cell).items():
            self.ports[port] = (layer, self.trans * db.DPoint(px, py), self.trans * shape)

    def insert(self, top):
        """Place the block's instance in the macro."""
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        return self

    def facing(self, port):
        """The side of the block nearest a port."""
        _, point, _ = self.ports[port]
        distances = {"down": point.y - self.box.bottom, "up": self.box.top - point.y,
                     "left": point.x - self.box.left, "right": self.box.right - point.x}
        return min(distances, key=distances.get)


def assemble(blocks, ctrl):
    top = LAYOUT.create_cell("krias_ldo")
    core, core_pix, bias = blocks["krias_core"], blocks["krias_core_pix"], blocks["krias_bias"]
    passes = blocks["krias_pass"], blocks["krias_pass_pix"]

    # place the pass blocks on the lower row, ports facing up
    row_y = RAIL + EXT
    x = MARGIN
    placed = {}
    for key, cell in zip(("pass", "pass_pix"), passes):
        sides = port_sides(cell)
        x += (sides.count("left") + sides.count("down")) * STUB + (LANDING + WIDE if "left" in sides else 0.0)
        placed[key] = Placed(key, cell, x, row_y, sides.count("down") > sides.count("up")).insert(top)
        x = placed[key].box.right + GAP + sides.count("right") * STUB + (LANDING + WIDE if "right" in sides else 0.0)
    low_top = max(placed[key].box.top for key in ("pass", "pass_pix"))

    # assign the tracks, outputs wide at the bottom and the other nets of the lower row next
    # Verticals from the lower row then end below most of those from the upper row.
    # An output that leaves its pass block at the bottom goes straight down to the macro's edge instead.
    direct = [(net, members[0]) for net, _, members in NETS
              if net in OUTPUTS and placed[members[0][0]].facing(members[0][1]) == "down"]
    nets = [entry for entry in NETS if entry[0] not in dict(direct)]
    tracks = {}
    y = low_top + EXT + 2.0
    lower = [net for net, _, members in nets if any(key.startswith("pass") for key, _ in members)]
    for net in [net for net in OUTPUTS if net in lower]:
        tracks[net] = y + WIDE / 2
        y += WIDE + 1.0
    for net in [net for net in lower if net not in OUTPUTS] + [net for net, _, _ in nets if net not in lower]:
        tracks[net] = y
        y += PITCH

    # place the upper row, bottoms on the channel: core, bias, control and pixel core
    # A block whose ports lie on its top edge is mirrored to face the channel, and the
    # space to the left of each block grows with the verticals and supply landings it takes.
    # A block is then moved right until its columns into the channel clear the lower row's.
    floor = y + 1.5
    rising = [column for key in ("pass", "pass_pix") for column in channel_columns(placed[key], nets, tracks, "up")]
    x = MARGIN
    for key, cell in (("core", core), ("bias", bias), ("ctrl", ctrl), ("core_pix", core_pix)):
        sides = port_sides(cell)
        mirror = sides.count("up") > sides.count("down")
        x += sides.count("left") * STUB + (LANDING if "left" in sides else 0.0)
        leftmost = x
        while True:
            block = Placed(key, cell, x, floor + (2.0 if key == "ctrl" else 0.0), mirror)
            falling = channel_columns(block, nets, tracks, "down")
            if not any(clash(a, b) for a in falling for b in rising):
                break
            x += 0.1
            assert x - leftmost < 120.0, f"{key} finds no place whose columns clear the lower row's"
        placed[key] = block.insert(top)
        x = placed[key].box.right + GAP + sides.count("right") * STUB
    width = max(block.box.right for block in placed.values()) + MARGIN
    height = max(block.box.top for block in placed.values()) + 2.0 + RAIL

    # join the ports facing the channel first, then the side ports, whose verticals take free slots
    joins = [(net, key, port) for net, _, members in nets for key, port in members]
    for net, key, port in joins:
        assert port in placed[key].ports, f"{key} has no port {port}"
    for key, block in placed.items():
        for port in block.ports:
            assert port in INNER or (key, port) in {member for _, _, members in NETS for member in members}, \
                f"{key} port {port} is joined to nothing"
    joins.sort(key=lambda join: placed[join[1]].facing(join[2]) in ("left", "right"))
    verticals = []
    side_slots = {}
    lanes = 0
    xs = {net: [] for net, _, _ in nets}
    for net, block_key, port in joins:
        block = placed[block_key]
        layer, point, shape = block.ports[port]
        side = block.facing(port)
        y_track = tracks[net]
        wide = net in OUTPUTS
        if side == "down" and block.box.top <= low_top:
            # under the lower block on a met2 lane, then up beside it
            assert layer == "met3", f"{block_key} {port}: a port on the lower row's bottom edge must be on met3"
            lane = g(block.box.bottom - 1.0 - lanes * PITCH)
            lanes += 1
            drop = (point.x, 0.5, lane, shape.bottom, net)
            rect(top, "met3", point.x - 0.25, lane - 0.25, point.x + 0.25, shape.bottom + 0.5)
            via2(top, point.x, lane)
            slot = side_slots.get((block_key, "left"), 0)
            while True:
                vx = g(block.box.left - 1.75 - slot * STUB)
                vertical = (vx, 0.5, lane, y_track, net)
                if not any(clash(vertical, other) for other in verticals + [drop]):
                    break
                slot += 1
            side_slots[(block_key, "left")] = slot + 1
            verticals.append(drop)
            rect(top, "met2", vx - 0.2, lane - 0.2, point.x + 0.2, lane + 0.2)
            via2(top, vx, lane)
            rect(top, "met3", vx - 0.2, lane, vx + 0.2, y_track)
            half = 0.25
        elif side in ("left", "right"):
            # a stub out of the side on the port's metal, then down beside the block on met3
            assert layer in ("met2", "met4"), f"{block_key} {port}: a side port must be on met2 or met4"
            sign = -1 if side == "left" else 1
            edge_x = block.box.left if side == "left" else block.box.right
            slot = side_slots.get((block_key, side), 0)
            half = WIDE / 2 if wide else 0.25
            while True:
                vx = g(edge_x + sign * (1.5 + half + slot * STUB))
                if wide:
                    lo, hi = min(y_track - WIDE / 2, shape.bottom), max(y_track + WIDE / 2, shape.top)
                else:
                    lo, hi = sorted((y_track, point.y))
                vertical = (vx, 2 * half, lo, hi, net)
                if not any(clash(vertical, other) for other in verticals):
                    break
                slot += 1
            side_slots[(block_key, side)] = slot + (int(2 * half / STUB) + 1 if wide else 1)
            if wide:
                # carry an output at its port's full height and land it on a via array
                rect(top, layer, min(shape.center().x, vx + half), shape.bottom, max(shape.center().x, vx - half), shape.top)
                rect(top, "met3", vx - half, lo, vx + half, hi)
                cut = "via2" if layer == "met2" else "via3"
                for cx in centres(vx - half, vx + half, 0.2, 0.5, 0.2):
                    for cy in centres(shape.bottom, shape.top, 0.2, 0.5, 0.2):
                        square(top, cut, cx, cy, 0.2)
            else:
                rect(top, layer, min(shape.right, vx), point.y - 0.2, max(shape.left, vx), point.y + 0.2)
                (via2 if layer == "met2" else via3)(top, vx, point.y)
                rect(top, "met3", vx - 0.2, y_track, vx + 0.2, point.y)
        else:
            vx = point.x
            toward = -1 if side == "down" else 1
            edge_y = block.box.bottom if side == "down" else block.box.top
            half = column_half(layer, shape, wide)
            if layer == "met2":
                # leave the block on met2, then up to met3 just outside it
                turn = edge_y + toward * 0.8
                rect(top, "met2", vx - 0.15, min(point.y, turn), vx + 0.15, max(point.y, turn))
                via2(top, vx, turn)
                start = turn
            else:
                assert layer == "met3", f"{block_key} {port}: a port facing the channel must be on met2 or met3"
                start = point.y
            lo, hi = sorted((start, y_track))
            if wide:
                lo, hi = min(lo, y_track - WIDE / 2), max(hi, y_track + WIDE / 2)
            rect(top, "met3", vx - half, lo, vx + half, hi)
            vertical = (vx, 2 * half, lo, hi, net)

        # drop onto the track
        if wide:
            for cx in centres(vx - half, vx + half, 0.2, 0.5, 0.2):
                for cy in centres(y_track - WIDE / 2, y_track + WIDE / 2, 0.2, 0.5, 0.2):
                    square(top, "via2", cx, cy, 0.2)
        else:
            via2(top, vx, y_track)
        for other in verticals:
            assert not clash(vertical, other), f"verticals of {net} and {other[4]} meet at x = {vx:.2f}"
        verticals.append(vertical)
        xs[net].append(vx)

    # draw the tracks, out to the macro's edge where the net is a pin
    for net, edge, _ in nets:
        ends = xs[net] + ([0.0] if edge == "left" else [width] if edge == "right" else [])
        half = WIDE / 2 if net in OUTPUTS else 0.2
        reach = WIDE / 2 + 0.25 if net in OUTPUTS else 0.25
        left = 0.0 if edge == "left" else min(ends) - reach
        right = width if edge == "right" else max(ends) + reach
        rect(top, "met2", left, tracks[net] - half, right, tracks[net] + half)
        if edge:
            label(top, "met2", 0.5 if edge == "left" else width - 0.5, tracks[net], net)

    # take the direct outputs straight down to the bottom edge on their own metal
    for net, (key, port) in direct:
        layer, point, shape = placed[key].ports[port]
        rect(top, layer, shape.left, 0, shape.right, shape.bottom + 1.0)
        label(top, layer, point.x, 0.5, net)

    # join FOLD to FOLDI inside each core
    for key in ("core", "core_pix"):
        _, fold, _ = placed[key].ports["FOLD"]
        _, foldi, _ = placed[key].ports["FOLDI"]
        rect(top, "met3", min(fold.x, foldi.x) - 0.3, fold.y, max(fold.x, foldi.x) + 0.3, foldi.y)

    # run VSS along the top and bottom edges, joined down the right edge, and VIN along the channel
    middle = (low_top + floor) / 2
    vin_rail = db.DBox(0, middle - VIN_RAIL / 2, width - RAIL - 3.0, middle + VIN_RAIL / 2)
    vss_rails = [db.DBox(0, 0, width, RAIL), db.DBox(0, height - RAIL, width, height), db.DBox(width - RAIL, 0, width, height)]
    for box in vss_rails + [vin_rail]:
        rect(top, "met5", box.left, box.bottom, box.right, box.top)
    label(top, "met5", width / 2, RAIL / 2, "VSS")
    label(top, "met5", RAIL / 2, vin_rail.center().y, "VIN")

    # drop a finger from each rail onto every block's supply
    # The rails and the control block's own met5 straps count as obstacles of their nets.
    fingers = [(box, "VSS") for box in vss_rails] + [(vin_rail, "VIN")]
    for port, net in (("VDD", "VIN"), ("VSS", "VSS")):
        fingers.append((placed["ctrl"].ports[port][2], net))
    for key, block in placed.items():
        for net in ("VIN", "VSS"):
            port = "VDD" if key == "ctrl" and net == "VIN" else net
            assert port in block.ports, f"{key} has no {net} port"
            layer, point, shape = block.ports[port]
            upper = block.box.bottom > vin_rail.top
            side = block.facing(port)
            if side in ("left", "right"):
                # a side port is carried out past the block's verticals and landed there
                sign = -1 if side == "left" else 1
                edge_x = block.box.left if side == "left" else block.box.right
                fx = g(edge_x + sign * (2.5 + side_slots.get((key, side), 0) * STUB + (2.0 if net == "VSS" else 7.6)))
                rect(top, layer, min(fx, shape.center().x), shape.bottom, max(fx, shape.center().x), shape.top)
                span = (point.y - max(shape.height(), 1.42) / 2, point.y + max(shape.height(), 1.42) / 2)
                widths = (FINGER / 2, 0.8)
            elif layer != "met5":
                # a port on the top or bottom edge is carried just past it and landed there
                fx = supply_x(net, point, shape)
                edge_y = block.box.top if side == "up" else block.box.bottom
                sign = 1 if side == "up" else -1
                span = tuple(sorted((edge_y + sign * 0.5, edge_y + sign * (EXT - 0.5))))
                rect(top, layer, max(shape.left, fx - FINGER / 2), min(span[0], shape.bottom), min(shape.right, fx + FINGER / 2), max(span[1], shape.top))
                widths = (min(FINGER, max(shape.width(), 1.6)) / 2, 0.8)
            else:
                fx = supply_x(net, point, shape)
                span = (max(shape.bottom, point.y - FINGER / 2), min(shape.top, point.y + FINGER / 2))
                widths = (min(FINGER, max(shape.width(), 1.6)) / 2, 0.8)

            # take the widest finger that keeps its distance from the other net
            for half in widths:
                land = (fx - half, span[0], fx + half, span[1])
                if net == "VIN":
                    reach = (vin_rail.top, land[3]) if upper else (land[1], vin_rail.bottom)
                else:
                    reach = (land[1], height - RAIL) if upper else (RAIL, land[3])
                finger = db.DBox(fx - half, reach[0], fx + half, reach[1])
                if all(net == other_net or not finger.enlarged(db.DVector(1.6, 1.6)).overlaps(other)
                       for other, other_net in fingers):
                    break
            else:
                raise AssertionError(f"no room for the {net} finger of {key} at x = {fx:.2f}")
            fingers.append((finger, net))

            # land the finger on the port's metal
            stack(top, layer, land)
            rect(top, "met5", finger.left, finger.bottom, finger.right, finger.top)

    rect(top, "boundary", 0, 0, width, height)
    return top


def stack(cell, layer, box):
    """Pads and via arrays from a metal up to met5 over one box."""
    order = ["met2", "met3", "met4", "met5"]
    assert layer in order, f"no stack from {layer}"
    for lower, cut, upper in (("met2", "via2", "met3"), ("met3", "via3", "met4")):
        if order.index(layer) <= order.index(lower):
            rect(cell, lower, *box)
            rect(cell, upper, *box)
            for x in centres(box[0], box[2], 0.2, 0.5, 0.2):
                for y in centres(box[1], box[3], 0.2, 0.5, 0.2):
                    square(cell, cut, x, y, 0.2)
    if layer != "met5":
        via4_array(cell, *box)


def column_half(layer, shape, wide):
    """Half the width of the met3 column that takes a channel-facing port to its track."""
    if layer == "met2":
        return 0.25
    return shape.width() / 2 if wide else max(shape.width(), 0.5) / 2


def channel_columns(block, nets, tracks, side):
    """The verticals that a block's joined ports facing the channel on one side take to their tracks."""
    columns = []
    for net, _, members in nets:
        for key, port in members:
            if key == block.name and block.facing(port) == side:
                layer, point, shape = block.ports[port]
                half = column_half(layer, shape, net in OUTPUTS)
                columns.append((point.x, 2 * half, point.y, tracks[net], net))
    return columns


def clash(a, b):
    """Two met3 verticals (x, width, y_low, y_high, net) closer than the rules allow.

    Verticals of one net clash too unless they share their centre, since a near miss leaves a notch."""
    same = a[4] == b[4] and abs(a[0] - b[0]) < 1e-6
    return (not same and abs(a[0] - b[0]) < (a[1] + b[1]) / 2 + 0.3
            and min(a[2], a[3]) < max(b[2], b[3]) + 0.3 and min(b[2], b[3]) < max(a[2], a[3]) + 0.3)


def supply_x(net, point, shape):
    """Where a block's supply finger lands: on wide rails, apart for the two nets."""
    if shape.width() >= 3 * FINGER:
        return g(shape.left + (4.0 if net == "VSS" else 12.0))
    return g(shape.center().x)


def main(argv):
    out = argv[1] if len(argv) > 1 and not argv[1].startswith("--") else f"{GDS}/krias_ldo.gds"
    blocks = {}
    for name in ("krias_core", "krias_core_pix", "krias_bias", "krias_pass", "krias_pass_pix"):
        blocks[name] = read_block(os.path.join(GDS, f"{name}.gds"), name)
        print(f"layout: read {name}")
    ctrl = read_ctrl()
    print("layout: read krias_ctrl from the flow, standard cells from the kit")
    top = assemble(blocks, ctrl)
    strip_labels_below(top)
    for cell in [c for c in LAYOUT.each_cell() if c.is_top() and c.cell_index() != top.cell_index()]:
        LAYOUT.delete_cell_rec(cell.cell_index())
    LAYOUT.write(out)
    box = top.dbbox()
    print(f"layout: wrote {out}, krias_ldo {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")
    for layer in ("met2", "met4", "met5"):
        for text in top.shapes(IDX[layer + ".label"]).each():
            point = text.dtext.position()
            print(f"layout: pin {text.dtext.string} on {layer} at ({point.x:.2f}, {point.y:.2f})")
    if "--png" in argv:
        png = argv[argv.index("--png") + 1]
        picture(out, png)
        print(f"layout: wrote {png}")


def strip_labels_below(top):
    """Remove every text below the top cell, since Magic joins same-named labels once it flattens."""
    for cell in LAYOUT.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in LAYOUT.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)


if __name__ == "__main__":
    main(sys.argv)
