#!/usr/bin/env python3
# iglrefcal core layout

import argparse
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Integer nanometres on the 5 nm grid
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "m3label": (70, 5),
    "m3pin": (70, 16),
    "via3": (70, 44),
    "m4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

# Device geometry
SOURCE_DRAIN = 500
ISLAND_GAP = 1000
GROUP_GAP = 2500
STUB = 320
TRACK = 320
TRACK_PITCH = 500
FINGER_TARGET = 8000
RING_WIDTH = 500
RING_CLEARANCE = 1200

# res_high_po heads hold a 0.19 x 2.0 um contact slot
RES_HEAD = 2080
RES_SPACE = 480
RES_DUMMIES = 2

# Floorplan
SPINE_WIDTH = 400
RAIL_WIDTH = 1200
SPINE_SPACE = 500
BLOCK_GAP = 3000

PORTS = ["VDD", "VSS", "VCORE", "IPTAT", "IZTC_AMP", "IZTC_DAC", "SLEEP", "SLEEP_B"]

# Left to right in the bus, so that VSS sits next to the blocks and the capacitor
SPINES = [
    "VDD", "pbias", "ctat_gate", "pcas", "sum_drain", "dac_drain", "drain_narrow",
    "start_sense", "sense_gate", "SLEEP_B", "SLEEP", "IZTC_DAC", "amp_mirror", "IZTC_AMP", "IPTAT", "nbias", "ncas",
    "follower_gate", "sense_source", "vgs_node", "drain_wide", "source_wide", "VCORE", "VSS",
]

# Rows from the bottom of each guard ring, in groups. A dummy takes the size of its group's first device.
NFET_ROWS = [
    [("xm1", ["dummy"] * 5), ("xmbn", ["xmbn"])],
    [("xm1", ["dummy", "xm2a", "xm2b", "xm2c", "dummy"]), ("xmz", ["xmz", "xmzs"])],
    [("xm1", ["dummy", "xm2d", "xm1", "xm2e", "dummy"]), ("xm5", ["dummy", "xm5", "xmip", "dummy"])],
    [("xm1", ["dummy", "xm2f", "xm2g", "xm2h", "dummy"]), ("xmc2", ["xmc2", "xm6", "xmbps", "xmqn"])],
    [("xm1", ["dummy"] * 5), ("xoff_nbias", ["xoff_nbias", "xoff_ncas", "xoff_follower", "xoff_mirror"])],
    [("xmas", ["dummy", "xmas", "xmao", "dummy"])],
]

PFET_ROWS = [
    [("xmc3", ["xmc3", "xmc4", "xmc5"]), ("xmbp", ["xmbp", "xmqd", "xmkn", "xmkc", "xmq"]),
     ("xoff_pbias", ["xoff_pbias", "xoff_ctat", "xoff_pcas", "xoff_sense", "xoff_sgate"])],
    [("xmsc", ["dummy", "xmsc", "xmac", "dummy"])],
    [("xmd", ["dummy", "xmd", "xmdc", "dummy"])],
    [("xm5s", ["dummy", "xmbns", "xm5s", "xmsp", "xmdp", "xmap", "dummy"])],
    [("xm4", ["dummy", "xm4", "xm3", "dummy"])],
]


def snap(value):
    return GRID * round(value / GRID)


def microns(text):
    return snap(float(text) * 1000)


def read_netlist(path):
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        model_index = next(i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
        params = dict(token.split("=", 1) for token in tokens[model_index + 1:])
        devices[tokens[0].lower()] = {
            "name": tokens[0].lower(),
            "nodes": tokens[1:model_index],
            "model": tokens[model_index],
            "w": microns(params["w"]),
            "l": microns(params["l"]),
        }
    return devices


def resistor_chains(devices):
    groups = {}
    for name, device in devices.items():
        match = re.fullmatch(r"x(r\d+)_\d+", name)
        if match and device["model"].startswith("sky130_fd_pr__res_high_po"):
            groups.setdefault(match.group(1), []).append(device)
    chains = {}
    for group, units in groups.items():
        for unit in units:
            if (unit["w"], unit["l"]) != (units[0]["w"], units[0]["l"]):
                sys.exit(f"{unit['name']}: every unit of {group} must have the same size")
        for first, second in zip(units, units[1:]):
            if first["nodes"][1] != second["nodes"][0]:
                sys.exit(f"{first['name']} and {second['name']} are not in series")
        chains[group] = {"units": units, "start": units[0]["nodes"][0], "end": units[-1]["nodes"][1]}
    return chains


def spread(counts):
    total = sum(counts.values())
    placed = {group: 0 for group in counts}
    order = []
    for position in range(total):
        group = max(counts, key=lambda g: ((position + 0.5) * counts[g] / total - placed[g], counts[g]))
        placed[group] += 1
        order.append(group)
    return order


def interleave(counts):
    # Mirror half of the array about its centre, which holds the one group of odd count
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        return spread(counts)
    half = spread({group: count // 2 for group, count in counts.items() if count > 1})
    return half + odd + half[::-1]


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.spine_x = {}
        self.spine_taps = {}
        self.local_x = {}
        self.local_taps = {}

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} corner {value} nm is off the grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{layer} box has no area")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        columns = (x1 - x0 + space) // (size + space)
        rows = (y1 - y0 + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {layer} cut")
        left = x0 + snap((x1 - x0 - columns * size - (columns - 1) * space) / 2)
        bottom = y0 + snap((y1 - y0 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return bottom, bottom + rows * size + (rows - 1) * space

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)

    # Wiring helpers
    def track(self, net, y, right, local=False):
        spines, taps = (self.local_x, self.local_taps) if local else (self.spine_x, self.spine_taps)
        spine = spines[net]
        self.box("m2", spine - 250, y - TRACK // 2, right, y + TRACK // 2)
        self.via2(spine, y)
        taps.setdefault(net, []).append(y)

    def spine(self, x, taps, width):
        low, high = min(taps) - 300, max(taps) + 300
        self.box("m3", x - width // 2, low, x + width // 2, high)
        return snap((low + high) / 2)

    def strap(self, net, y):
        # Metal 4 from a local spine to the main one, over the blocks between them
        left, right = sorted((self.spine_x[net], self.local_x[net]))
        self.box("m4", left - 250, y - 250, right + 250, y + 250)
        self.via3(left, y)
        self.via3(right, y)
        self.spine_taps.setdefault(net, []).append(y)
        self.local_taps.setdefault(net, []).append(y)

    def stub(self, x, y_from, y_to):
        low, high = sorted((y_from, y_to))
        if y_to > y_from:
            high += 160
        else:
            low -= 160
        self.box("m1", x - STUB // 2, low, x + STUB // 2, high)
        self.via1(x, y_to)

    def mosfet(self, x, y, finger_width, length, fingers, kind, nets):
        drain, gate, source = nets
        width = fingers * length + (fingers + 1) * SOURCE_DRAIN
        top = y + finger_width
        self.box("diff", x, y, x + width, top)
        self.box("nsdm" if kind == "n" else "psdm", x - 125, y - 125, x + width + 125, top + 125)
        stubs = []

        # Source and drain strips
        for index in range(fingers + 1):
            center = x + index * (SOURCE_DRAIN + length) + SOURCE_DRAIN // 2
            low, high = self.cuts("licon", 170, 170, center - 85, y + 60, center + 85, top - 60)
            li_low, li_high = low - 80, high + 80
            if li_high - li_low < 500:
                li_low = li_high - 500
            self.box("li", center - 85, li_low, center + 85, li_high)
            mcon_low, _ = self.cuts("mcon", 170, 190, center - 85, li_low, center + 85, li_high)
            stubs.append((center, mcon_low - 60, source if index % 2 == 0 else drain))

        # Gates, each contacted above the diffusion
        centers = []
        for index in range(fingers):
            left = x + SOURCE_DRAIN + index * (SOURCE_DRAIN + length)
            center = snap(left + length / 2)
            centers.append(center)
            self.box("poly", left, y - 150, left + length, top + 550)
            self.box("licon", center - 85, top + 300, center + 85, top + 470)
            self.box("li", center - 165, top + 220, center + 165, top + 550)
            self.box("mcon", center - 85, top + 300, center + 85, top + 470)
            stubs.append((center, top + 240, gate))
        self.box("npc", centers[0] - 185, top + 200, centers[-1] + 185, top + 570)
        return width, stubs

    def resistor_unit(self, center, y, width, length):
        top = y + 2 * RES_HEAD + length
        half = width // 2
        self.box("poly", center - half, y, center + half, top)
        self.box("polyres", center - half, y + RES_HEAD, center + half, top - RES_HEAD)
        self.box("npc", center - half - 95, y - 95, center + half + 95, top + 95)
        pads = []
        for head_low in (y, top - RES_HEAD):
            slot_low = head_low + (80 if head_low == y else 0)
            self.box("licon", center - 95, slot_low, center + 95, slot_low + 2000)
            li_low = head_low if head_low == y else head_low - 80
            self.box("li", center - half, li_low, center + half, li_low + RES_HEAD + 80)
            low, high = self.cuts("mcon", 170, 190, center - 265, slot_low, center + 265, slot_low + 2000)
            self.box("m1", center - 310, low - 60, center + 310, high + 60)
            pads.append((low - 60, high + 60))
        return top, pads

    def ring(self, x0, y0, x1, y1, kind, bars):
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [
            (x0, y0, x1, y0 + RING_WIDTH),
            (x0, y1 - RING_WIDTH, x1, y1),
            (x0, y0 + RING_WIDTH, x0 + RING_WIDTH, y1 - RING_WIDTH),
            (x1 - RING_WIDTH, y0 + RING_WIDTH, x1, y1 - RING_WIDTH),
        ]
        # Bars across the ring keep every diffusion within the latch-up distance of a tap
        sides += [(x0 + RING_WIDTH, bar, x1 - RING_WIDTH, bar + RING_WIDTH) for bar in bars]
        for a, b, c, d in sides:
            self.box("tap", a, b, c, d)
            self.box(implant, a - 125, b - 125, c + 125, d + 125)
            self.box("li", a, b, c, d)
            self.box("m1", a, b, c, d)
            inset = (165, 200) if d - b > c - a else (200, 165)
            for layer, space in (("licon", 170), ("mcon", 190)):
                self.cuts(layer, 170, space, a + inset[0], b + inset[1], c - inset[0], d - inset[1])

    def label(self, net, x, y, layer):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=datatype))


def finger_plan(device, target):
    fingers = max(1, round(device["w"] / target))
    finger_width = snap(device["w"] / fingers)
    if abs(finger_width * fingers - device["w"]) > 0.001 * device["w"]:
        sys.exit(f"{device['name']}: {fingers} fingers cannot make w={device['w']} nm on the grid")
    return fingers, finger_width


def place_row(drawing, devices, x0, y0, groups, rail, ring_tie):
    x = x0
    stubs = []
    lvt_runs = []
    tallest = 0
    for reference, names in groups:
        shape = devices[reference]
        kind = "p" if "pfet" in shape["model"] else "n"
        _, dummy_width = finger_plan(shape, FINGER_TARGET)

        # Devices left to right
        for name in names:
            if name == "dummy":
                fingers, finger_width, length = 1, dummy_width, shape["l"]
                nets = (rail, rail, rail)
                lvt = shape["model"].endswith("_lvt")
            else:
                device = devices[name]
                fingers, finger_width = finger_plan(device, FINGER_TARGET)
                length = device["l"]
                drain, gate, source, _ = device["nodes"]
                nets = (drain, gate, source)
                lvt = device["model"].endswith("_lvt")
            width, device_stubs = drawing.mosfet(x, y0, finger_width, length, fingers, kind, nets)
            stubs += device_stubs
            tallest = max(tallest, finger_width)
            if lvt:
                if lvt_runs and lvt_runs[-1][1] == x - ISLAND_GAP:
                    lvt_runs[-1][1] = x + width
                else:
                    lvt_runs.append([x, x + width])
            x += width + ISLAND_GAP
        x += GROUP_GAP - ISLAND_GAP
    for left, right in lvt_runs:
        drawing.box("lvtn", left - 300, y0 - 300, right + 300, y0 + tallest + 850)

    # Channel above the row, one track a net
    order = [rail] + [net for _, _, net in stubs if net != rail]
    order = list(dict.fromkeys(order))
    track_y = {net: y0 + tallest + 1100 + index * TRACK_PITCH for index, net in enumerate(order)}
    for center, start, net in stubs:
        drawing.stub(center, start, track_y[net])
    for net in order:
        right = max(center for center, _, n in stubs if n == net) + 250
        drawing.track(net, track_y[net], right)
    drawing.via1(ring_tie, track_y[rail])
    return x - GROUP_GAP, track_y[order[-1]] + TRACK // 2


def place_block(drawing, devices, x0, y0, rows, kind):
    rail = "VSS" if kind == "n" else "VDD"
    y = y0 + RING_WIDTH + RING_CLEARANCE
    right = x0
    bars = []
    for index, groups in enumerate(rows):
        if index:
            bars.append(y - 1100)
        row_right, channel_top = place_row(
            drawing, devices, x0 + RING_WIDTH + RING_CLEARANCE, y, groups, rail, x0 + RING_WIDTH // 2)
        right = max(right, row_right)
        y = channel_top + RING_CLEARANCE + 300
    x1 = right + RING_CLEARANCE + RING_WIDTH
    y1 = y - 300 + RING_WIDTH
    drawing.ring(x0, y0, x1, y1, "p" if kind == "n" else "n", bars)
    if kind == "p":
        drawing.box("nwell", x0 - 300, y0 - 300, x1 + 300, y1 + 300)
    return x1, y1


def place_resistors(drawing, chains, x0, y0, local):
    units = [unit for chain in chains.values() for unit in chain["units"]]
    width, length = units[0]["w"], units[0]["l"]
    if any((unit["w"], unit["l"]) != (width, length) for unit in units):
        sys.exit("R1, R3 and R4 must share one unit size to be interleaved")
    order = interleave({group: len(chain["units"]) for group, chain in chains.items()})
    slots = [None] * RES_DUMMIES + order + [None] * RES_DUMMIES
    pitch = width + RES_SPACE
    centers = [x0 + width // 2 + index * pitch for index in range(len(slots))]

    # Connections of each head: "top" or "bottom" to a chain link or to a net
    links = {"top": [], "bottom": []}
    nets = {"top": {}, "bottom": {}}
    for group, chain in chains.items():
        positions = [index for index, slot in enumerate(slots) if slot == group]
        count = len(positions)

        # Links alternate between top and bottom heads
        for k in range(count - 1):
            side = "top" if k % 2 == 0 else "bottom"
            links[side].append((group, positions[k], positions[k + 1]))
        nets["bottom"].setdefault(chain["start"], []).append(positions[0])
        last_side = "top" if (count - 1) % 2 == 0 else "bottom"
        nets[last_side].setdefault(chain["end"], []).append(positions[-1])
    for index, slot in enumerate(slots):
        if slot is None:
            nets["top"].setdefault("VSS", []).append(index)
            nets["bottom"].setdefault("VSS", []).append(index)

    # Tracks, chain links nearest the heads
    groups = sorted(chains)
    lanes = {}
    for side in ("top", "bottom"):
        names = [("link", g) for g in groups if any(link[0] == g for link in links[side])]
        names += [("net", net) for net in sorted(nets[side], key=SPINES.index)]
        lanes[side] = {name: index for index, name in enumerate(names)}
    bottom_lanes = len(lanes["bottom"])
    base = y0 + 1000 + bottom_lanes * TRACK_PITCH

    top = None
    pads = []
    for center in centers:
        top, unit_pads = drawing.resistor_unit(center, base, width, length)
        pads.append(unit_pads)

    def lane_y(side, name):
        index = lanes[side][name]
        if side == "top":
            return top + 800 + index * TRACK_PITCH
        return base - 800 - index * TRACK_PITCH

    def head(side, index):
        low, high = pads[index][1] if side == "top" else pads[index][0]
        return high if side == "top" else low

    for side in ("top", "bottom"):
        for group, first, second in links[side]:
            y = lane_y(side, ("link", group))
            for index in (first, second):
                drawing.stub(centers[index], head(side, index), y)
            drawing.box("m2", centers[first] - 250, y - TRACK // 2, centers[second] + 250, y + TRACK // 2)
        for net, indices in nets[side].items():
            y = lane_y(side, ("net", net))
            for index in indices:
                drawing.stub(centers[index], head(side, index), y)
            drawing.track(net, y, max(centers[index] for index in indices) + 250, local)

    # Implant and marker over the array
    half = width // 2
    drawing.box("psdm", centers[0] - half - 110, base - 110, centers[-1] + half + 110, top + 110)
    drawing.box("rpm", centers[0] - half - 290, base - 200, centers[-1] + half + 290, top + 200)
    top_lanes = len(lanes["top"])
    return centers[-1] + half, top + 800 + top_lanes * TRACK_PITCH, base


def place_capacitor(drawing, device, x0, y0):
    top_plate, bottom_plate = device["nodes"]
    width, length = device["w"], device["l"]
    drawing.box("capm", x0, y0, x0 + width, y0 + length)
    drawing.box("m3", x0 - 200, y0 - 200, x0 + width + 200, y0 + length + 200)
    drawing.box("m4", x0 + 195, y0 + 195, x0 + width - 195, y0 + length - 195)
    drawing.cuts("via3", 200, 200, x0 + 300, y0 + 300, x0 + width - 300, y0 + length - 300)

    # Bottom plate to its spine on metal 3
    middle = snap(y0 + length / 2)
    spine = drawing.spine_x[bottom_plate]
    drawing.box("m3", spine, middle - 1000, x0, middle + 1000)
    drawing.spine_taps.setdefault(bottom_plate, []).append(middle)

    # Top plate to its spine on metal 4
    spine = drawing.spine_x[top_plate]
    strap = y0 + length - 2000
    drawing.box("m4", spine - 200, strap - 500, x0 + 1000, strap + 500)
    drawing.via3(spine, strap)
    drawing.spine_taps.setdefault(top_plate, []).append(strap)


def draw(netlist, name):
    devices = read_netlist(netlist)
    chains = resistor_chains(devices)
    drawing = Drawing(name)

    # Spine positions in the bus
    x = 0
    for net in SPINES:
        width = RAIL_WIDTH if net in ("VDD", "VSS") else SPINE_WIDTH
        drawing.spine_x[net] = x + width // 2
        x += width + SPINE_SPACE
    block_x = x + BLOCK_GAP

    # Nfet block, with the resistor array and its own small bus to the right
    nfet_right, nfet_top = place_block(drawing, devices, block_x, 0, NFET_ROWS, "n")
    array_nets = sorted({"VSS"} | {chain["start"] for chain in chains.values()}
                        | {chain["end"] for chain in chains.values()}, key=SPINES.index)
    x = nfet_right + BLOCK_GAP
    for net in array_nets:
        drawing.local_x[net] = x + SPINE_WIDTH // 2
        x += SPINE_WIDTH + SPINE_SPACE
    array_right, array_top, array_base = place_resistors(drawing, chains, x + 1000, 0, True)

    # Straps cross the nfet block over its bottom row of dummies, clear of the pair
    for index, net in enumerate(array_nets):
        drawing.strap(net, array_base + 2000 + index * 1500)
    for net in array_nets:
        drawing.spine(drawing.local_x[net], drawing.local_taps[net], SPINE_WIDTH)

    # Pfet block in its well above both, with the compensation capacitor beside it
    pfet_y = max(nfet_top, array_top) + BLOCK_GAP
    pfet_right, pfet_top = place_block(drawing, devices, block_x, pfet_y, PFET_ROWS, "p")
    capacitors = [device for device in devices.values() if device["model"].startswith("sky130_fd_pr__cap_mim")]
    for capacitor in capacitors:
        place_capacitor(drawing, capacitor, pfet_right + BLOCK_GAP, pfet_y)

    # Spines, labelled with their nets
    for net in SPINES:
        taps = drawing.spine_taps.get(net)
        if not taps:
            sys.exit(f"net {net} reaches no spine")
        width = RAIL_WIDTH if net in ("VDD", "VSS") else SPINE_WIDTH
        center = drawing.spine_x[net]
        middle = drawing.spine(center, taps, width)
        if net in PORTS:
            drawing.box("m3pin", center - width // 2, middle - 500, center + width // 2, middle + 500)
            drawing.label(net, center, middle, "m3pin")
        else:
            drawing.label(net, center, middle, "m3label")
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draw iglrefcal_core")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "netlist" / "iglrefcal_core.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gds" / "iglrefcal_core.gds")
    args = parser.parse_args()

    drawing = draw(args.netlist, "iglrefcal_core")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(args.out)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
