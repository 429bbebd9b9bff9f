import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/core.gds")

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN, LABEL = (30, 2), (30, 25)

PITCH = 0.5  # stub columns and channel tracks
MARGIN = 0.4  # each side of a device
GAP = 1.0  # between regions
BAR = 0.35  # source and drain bars
STUB = 0.2
CUT = 0.19
SPLIT = 1.0  # VSSO rail below the lines' substrate tie


# netlist

def read_cells():
    cells = {}
    for name in sorted(os.listdir(os.path.join(root, "cells"))):
        if not name.endswith(".sp"):
            continue
        current = None
        for line in open(os.path.join(root, "cells", name)):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = cells[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current["lines"].append(words)
    return cells


def number(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def flatten(cells, name, prefix, nets, devices):
    for words in cells[name]["lines"]:
        params = dict(word.split("=") for word in words if "=" in word)
        words = [word for word in words if "=" not in word]
        local = [nets.get(net, prefix + net) for net in words[1:-1]]
        if words[-1].startswith("sg13_lv_"):
            devices[prefix + words[0]] = {
                "kind": words[-1][8:], "w": number(params["w"]), "l": number(params["l"]),
                "ng": int(params.get("ng", 1)), "d": local[0], "g": local[1], "s": local[2]}
        else:
            inner = dict(zip(cells[words[-1]]["ports"], local))
            flatten(cells, words[-1], prefix + words[0] + ".", inner, devices)
    return devices


cells = read_cells()
ports = cells["core"]["ports"]
devices = flatten(cells, "core", "", {port: port for port in ports}, {})


# shapes

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None
pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    # landing pads are long in y to meet the minimum metal area
    for level in range(low, high):
        square(VIA[level], x, y, CUT)
        if level + 1 < high:
            box(METAL[level + 1], x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def device_cell(kind, w, l, ng):
    key = (kind, round(w, 9), round(l, 9), ng)
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    return pcells[key]


def shapes_of(cell, layer):
    return sorted((shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each()), key=lambda one: one.left)


def distinct(found):
    # the kit's cells draw some strips and gates twice
    return [one for index, one in enumerate(found) if index == 0 or abs(one.left - found[index - 1].left) > 1e-6]


# devices
# each device faces its band's channel with its gate contact, then its drain bar, its active
# area and its source bar; one stub column a terminal runs to the channel, on Metal2 from the
# row below it and on Metal4 from the row above

def footprint(name):
    if name.startswith("tap"):
        return 1.0 + 2 * MARGIN
    device = devices[name]
    return max(device["ng"] * (device["l"] * 1e6 + 0.38) + 0.3, 3 * PITCH) + 2 * MARGIN


def place(name, x0, row, band, flip=False):
    """Draw one device with its footprint from x0; return its stubs as (net, x, y, side)."""
    above = band["above"] == row
    side = "top" if above else "bottom"
    rail = band["rails"][row]
    base = band["bottom"] + band["height"] + 1.8 if above else band["bottom"] - 1.8

    def at(y):
        return base + y if above else base - y

    inner = footprint(name) - 2 * MARGIN
    columns = [x0 + MARGIN + inner / 2 + (k - 1) * PITCH for k in range(3)]
    if flip:
        columns.reverse()
    source_x, gate_x, drain_x = columns

    # a tie tap is a stub from the tie strip, for the rail or for a shield track
    if name.startswith("tap"):
        return [(name.partition(":")[2] or rail, gate_x, at(tie_y[row] + 0.25), side)]

    # a source on the rail has no stub, so the gate takes its column, away from the drain
    device = devices[name]
    if device["s"] == rail:
        gate_x = source_x
    cell = device_cell(device["kind"], device["w"], device["l"], device["ng"])
    active = pya.DBox()
    for found in shapes_of(cell, ACTIV):
        active += found
    finger = active.height()
    left = x0 + MARGIN + (inner - active.width()) / 2
    right = left + active.width()

    def across(x):
        return right - x if flip else left + x

    rotation = {(True, False): pya.DTrans.R0, (False, False): pya.DTrans.M0,
                (True, True): pya.DTrans.M90, (False, True): pya.DTrans.R180}[above, flip]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, right if flip else left, base)))

    # source bar beyond the active area, drain bar on the channel side
    # a drain on the rail runs its strips through to the source bar as well
    tied = device["d"] == device["s"] == rail
    strips = distinct([strip for strip in shapes_of(cell, METAL[1]) if strip.height() >= finger - 0.1])
    for index, strip in enumerate(strips):
        if index % 2 == 0 or tied:
            box(METAL[1], across(strip.left), at(strip.bottom), across(strip.right), at(finger + 0.25 + BAR))
        if index % 2 == 1:
            box(METAL[1], across(strip.left), at(strip.top), across(strip.right), at(-0.25 - BAR))
    sources = [across(strip.center().x) for strip in (strips if tied else strips[0::2])]
    drains = [across(strip.center().x) for strip in strips[1::2]]
    box(METAL[1], min(sources + [source_x - 0.145]) - 0.08, at(finger + 0.25),
        max(sources + [source_x + 0.145]) + 0.08, at(finger + 0.25 + BAR))
    box(METAL[1], min(drains + [drain_x - 0.145]) - 0.08, at(-0.25),
        max(drains + [drain_x + 0.145]) + 0.08, at(-0.25 - BAR))

    # gates joined by a poly bar
    edges = []
    for gate in distinct(shapes_of(cell, GATPOLY)):
        edges += [across(gate.left), across(gate.right)]
        box(GATPOLY, across(gate.left), at(0), across(gate.right), at(-1.2))
    box(GATPOLY, min(edges + [gate_x - 0.15]), at(-0.9), max(edges + [gate_x + 0.15]), at(-1.2))
    square(CONT, gate_x, at(-1.05), 0.16)
    box(METAL[1], gate_x - 0.15, at(-0.87), gate_x + 0.15, at(-1.23))

    # a source on the rail is strapped to the tie strip
    stubs = [(device["g"], gate_x, at(-1.05), side)]
    if device["s"] == rail:
        box(METAL[1], source_x - 0.15, at(finger + 0.25), source_x + 0.15, at(tie_y[row] + 0.25))
    else:
        stubs.append((device["s"], source_x, at(finger + 0.25 + BAR / 2), side))
    if not tied:
        stubs.append((device["d"], drain_x, at(-0.25 - BAR / 2), side))
    return stubs


def dummy(model, rail):
    """A shorted dummy shaped like one finger of model."""
    name = f"dummy{sum(key.startswith('dummy') for key in devices)}"
    device = devices[model]
    devices[name] = dict(device, w=device["w"] / device["ng"], ng=1, d=rail, g=rail, s=rail)
    return name


def halves(name):
    device = devices.pop(name)
    for side in "ab":
        devices[f"{name}.{side}"] = dict(device, w=device["w"] / 2, ng=device["ng"] // 2)


def width(names):
    return sum(footprint(name) for name in names)


# floorplan
# two bands, each a row of pmos and a row of nmos on either side of its routing channel: the
# lines and their gates above, with the pmos on top, and the H-bridge below, turned over so
# that both nmos rows share one substrate tie

# H-bridge: shared devices on the OUTP/OUTN axis, then each leg outwards from its input stage
# to its output pair, mirrored, and half of each decoupling capacitor at the outer ends; the
# leg of N is on the left, below the negative lobe
halves("xbridge.xdcs")
halves("xbridge.xdcp")
leg = (["xbridge.xenpc", "xbridge.xenpd", "xbridge.xb1pp", "xbridge.xb2pp", "xbridge.xdrpp",
        "xbridge.xgppp", "xbridge.xgnpc", "xbridge.xgnpd", "xbridge.xoutpp", "tap", "xbridge.xdcs.a"],
       ["tap:VSSO", "xbridge.xenpa", "xbridge.xenpb", "xbridge.xb1pn", "xbridge.xb2pn", "xbridge.xdrpn",
        "xbridge.xgppn", "xbridge.xgnpa", "xbridge.xgnpb", "xbridge.xoutpn", "tap:VSSO", "xbridge.xdcp.a"])
shared = (["xbridge.xpdbp", "xbridge.xhdr"], ["xbridge.xpdbn", "xbridge.xftr", "xbridge.xfto"])
other_leg = {"xenpa": "xenna", "xenpb": "xennb", "xenpc": "xennc", "xenpd": "xennd", "xb1pn": "xb1nn",
             "xb1pp": "xb1np", "xb2pn": "xb2nn", "xb2pp": "xb2np", "xdrpn": "xdrnn", "xdrpp": "xdrnp",
             "xgppn": "xgpnn", "xgppp": "xgpnp", "xgnpa": "xgnna", "xgnpb": "xgnnb", "xgnpc": "xgnnc",
             "xgnpd": "xgnnd", "xoutpp": "xoutnp", "xoutpn": "xoutnn", "xdcs.a": "xdcs.b", "xdcp.a": "xdcp.b"}


def mirrored(name):
    return name if name.startswith("tap") else "xbridge." + other_leg[name.split(".", 1)[1]]


def select(prefix, turned=False):
    # the armed nand, the select's inverse, then the trigger branch and the ring branch, each
    # with its data device on the tap side of its enable
    return (["tap"] + [prefix + name for name in ("xnap1", "xnap2", "xsbp", "xarp1", "xarp2", "xfbp2", "xfbp1")],
            ["tap"] + [prefix + name for name in ("xnan1", "xnan2", "xsbn", "xarn1", "xarn2", "xfbn2", "xfbn1")],
            turned)


def stage(line, number, turned=False):
    first, second = ("t1", "t2") if number == 1 else ("q1", "q2")
    names = [f"xs{number}{{}}s", f"xs{number}{{}}", f"x{first}{{}}", f"x{second}{{}}"]
    return tuple([f"xline{line}." + name.format(kind) for name in names] for kind in "pn") + (turned,)


def lobe(side):
    # turned over, so that the inputs face the lines and the output faces away
    return (["tap"] + [f"xglitch.xp{k}{side}" for k in "123456"],
            ["tap"] + [f"xglitch.xn{k}{side}" for k in "123456"], True)


# one row from left to right: the glitch generator's header and decoupling, the dummy loads on c,
# the negative lobe, the select of line 2, the arm latch, the positive lobe, the select of line 1
# and the ring tap, then the starved stages. Every timing net leaves the stages to the left, so
# the blocks that take the most of them sit nearest, and the ring loop closes through the select
# of line 1 beside the first stage.
regions = [(["tap", "xglitch.xhdr", "xglitch.xdcp"], ["tap", "xglitch.xdcn"], False),
           (["tap", "xdring.xp1", "xdring.xp2", "xdsel.xringp", "xdsel.xgapp"],
            ["tap", "xdring.xn1", "xdring.xn2", "xdsel.xringn", "xdsel.xgapn"], False),
           lobe("n"), select("xline2.xsel.", turned=True),
           (["tap", "xgp2", "xgp1"], ["tap", "xgn2", "xgn1"], False),
           (["tap"] + [f"xarm.xp{k}" for k in range(1, 6)], ["tap"] + [f"xarm.xn{k}" for k in range(1, 6)], False),
           lobe("p"), select("xline1.xsel."),
           (["tap", "xring.xp1", "xring.xp2"], ["tap", "xring.xn1", "xring.xn2"], False)]

# starved stages in the order line 1, line 2, line 2, line 1 (ABBA), so the starvers of both
# lines share one centroid; each stage keeps its switch and threshold pair beside it, and
# shorted dummies of the starver close both rows. The second
# stages are turned over, which keeps the centroids together and puts both line outputs and
# the inner net of line 2 near the middle of the row.
ends = [[dummy("xline1.xs1ps", "VDD")], [dummy("xline1.xs1ns", "VSS")]]
regions.append((["tap"] + ends[0], ["tap:shield"] + ends[1], False))
matched = [stage(1, 1), stage(2, 1), stage(2, 2, turned=True), stage(1, 2, turned=True)]
regions += matched
ends = [[dummy("xline1.xs1ps", "VDD")], [dummy("xline1.xs1ns", "VSS")]]
regions.append((ends[0], ends[1] + ["tap:shield"], False))

# tie strips beyond the tallest device of each row
tie_y = {kind[0]: 1.0 + max(max(device["w"] / device["ng"] * 1e6, 0.3) for device in devices.values()
                            if device["kind"] == kind) for kind in ("pmos", "nmos")}


def bridge(band):
    stubs = []
    half = max(width(row) for row in leg)
    middle = max(width(row) for row in shared)
    axis = half + middle / 2
    for row, outward, centre in (("p", leg[0], shared[0]), ("n", leg[1], shared[1])):
        position = axis - width(centre) / 2
        for name in centre:
            stubs += place(name, position, row, band)
            position += footprint(name)
        left, right = axis - middle / 2, axis + middle / 2
        for name in outward:
            left -= footprint(name)
            stubs += place(mirrored(name), left, row, band)
            stubs += place(name, right, row, band, flip=True)
            right += footprint(name)
    return stubs, 2 * half + middle


def lines(band):
    stubs = []
    x = 0.0
    for pmos, nmos, turned in regions:
        if (pmos, nmos, turned) == matched[0]:
            band["matched"] = [x, x]
        # a stage's narrower nmos row lines up with its pmos row away from the starvers
        extent = max(width(pmos), width(nmos))
        for row, names in (("p", pmos), ("n", nmos)):
            position = x + extent - width(names) if (pmos, nmos, turned) in matched and not turned else x
            for name in reversed(names) if turned else names:
                stubs += place(name, position, row, band, flip=turned)
                position += footprint(name)
        x += extent + GAP
        if (pmos, nmos, turned) == matched[-1]:
            band["matched"][1] = x - GAP
    return stubs, x - GAP


# channels
# One Metal3 track a net in each band. Each starved stage keeps its nets on the same tracks,
# with only its own nets beside the starved node, and the bias and shield tracks run over every
# stage. The lines' inputs, inner nets and outputs and the lobe nets are quiet: no other net runs
# on the next track beside them, nor in the lines band on the one after, because a neighbour
# 0.3 um away adds about 0.14 fF/um and one 0.8 um away about 0.05 fF/um. A stub that runs beside
# the stub of another terminal of its device loads it the more the lower its track, so the
# switch inputs of both lines lie above the line outputs, line 1 taking the lowest and the
# highest of their three tracks. The bridge legs' nets share tracks. The other nets fill from the
# bottom, or from the top when only the upper row uses them, so their stubs stay short. Nets of
# both bands meet on Metal5: the supply at the left edge, each lobe net above its own output and PD.

fixed_tracks = {
    "lines": {"bottom": ["VSS", "VBN", "s{}n", "n{} p", "t1 q1 n", "shield", "", "", "b", "", "", "c", "",
                         "", "tap1 xline2.m1", "", "", "tap2", "", "", "xline1.m1 A_IN", "",
                         "arm"],
              "top": ["VBP", "s{}p", "VDD"]},
    "bridge": {"bottom": ["VDDO", "", "p", "", "n", "", "VSSO"], "top": []}}
trunks = {}
straps = {"VDDO": -1.5, "VSSO": -2.7}
through = ["VBN", "VBP", "shield"]
quiet = {"tap1", "tap2", "b", "b_gap", "c", "xline1.m1", "xline2.m1", "p", "n"}


def fixed_track(net, band):
    names = {net, net.split(".")[-1]} if net.startswith("xline") else {net}
    for where, tracks in fixed_tracks[band["name"]].items():
        for index, line in enumerate(tracks):
            if names & {pattern.format(k) for pattern in line.split() for k in (1, 2)}:
                return where, index
    return None


def twin(net):
    if net in ("OUTP", "OUTN"):
        return "OUTN" if net == "OUTP" else "OUTP"
    if net.startswith("xbridge.") and net.endswith(("_p", "_n")):
        return net[:-1] + ("n" if net.endswith("_p") else "p")
    return None


def trunk(net):
    """The x at which a lobe net drops to the bridge, the middle of its bridge stubs held within its lines stubs."""
    upper, lower = ([x for one, x, _, _ in band["stubs"] if one == net] for band in bands)
    return min(max((min(lower) + max(lower)) / 2, min(upper)), max(upper))


def tracks_for(stubs, band):
    by_net = {}
    for net, x, y, side in stubs:
        by_net.setdefault(net, []).append((x, y, side))
    spans = {}
    for net, points in by_net.items():
        xs = [x for x, _, _ in points] + ([trunks[net]] if net in trunks else [])
        xs += [straps[net] - 0.4] if net in straps else []
        spans[net] = (min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 0.6))
    for net in through if "matched" in band else []:
        if net in spans:
            spans[net] = (min(spans[net][0], band["matched"][0]), max(spans[net][1], band["matched"][1]))

    # the inner net of line 2 runs on to where that of line 1 ends, so the lines load alike
    if "xline2.m1" in spans:
        spans["xline2.m1"] = (spans["xline2.m1"][0], max(spans["xline2.m1"][1], spans["xline1.m1"][1]))

    stacks = {"bottom": [], "top": []}
    index_of = {}

    def clear(span, others):
        return all(right + 0.3 < span[0] or span[1] + 0.3 < left for (left, right), _ in others)

    def free(net, where, index, reach):
        stack = stacks[where]
        steps = [step for step in range(-reach, reach + 1) if step]
        beside = [one for step in steps if 0 <= index + step < len(stack) for one in stack[index + step]]
        if net not in quiet:
            beside = [one for one in beside if one[1] in quiet]
        return (index >= len(stack) or clear(spans[net], stack[index])) and clear(spans[net], beside)

    def take(net, where, index):
        stack = stacks[where]
        stack.extend([] for _ in range(index + 1 - len(stack)))
        stack[index].append((spans[net], net))
        index_of[net] = (where, index)

    for net in by_net:
        if fixed_track(net, band):
            if not free(net, *fixed_track(net, band), 1):
                raise SystemExit(f"{net} overlaps another net on its track or beside it")
            take(net, *fixed_track(net, band))
    reach = 2 if band["name"] == "lines" else 1
    for net in sorted(by_net, key=lambda net: spans[net]):
        if net in index_of:
            continue
        where = "top" if all(side == "top" for _, _, side in by_net[net]) else "bottom"
        group = [net] + ([twin(net)] if twin(net) in by_net else [])
        index = 0
        while not all(free(one, where, index, reach) for one in group):
            index += 1
        for one in group:
            take(one, where, index)

    # spare tracks between the stacks keep a quiet net at the top of the lower one alone
    spare = 2 if any(net in quiet for _, net in stacks["bottom"][-1]) else 1
    count = len(stacks["bottom"]) + spare + len(stacks["top"])
    index_of = {net: index if where == "bottom" else count - 1 - index for net, (where, index) in index_of.items()}
    return by_net, spans, index_of, count


def track_y(index):
    return 0.6 + PITCH * index


# every device of the netlist is placed exactly once
named = [name for pmos, nmos, _ in regions for name in pmos + nmos] + sum(leg + shared, [])
named += [mirrored(name) for name in sum(leg, [])]
named = [name for name in named if not name.startswith("tap")]
if sorted(named) != sorted(devices):
    raise SystemExit(f"placed but not in the netlist: {sorted(set(named) - set(devices))}; "
                     f"in the netlist but not placed: {sorted(set(devices) - set(named))}; "
                     f"placed twice: {sorted({name for name in named if named.count(name) > 1})}")

# the first pass counts the tracks, the second draws with each channel sized to them. The
# bridge band hangs below the lines with its VSSO rail beside their substrate tie strip, which
# is the only one in the core: Magic joins every net that ties the common substrate into one,
# so a VSSO tie would short VSSO to VSS, and the bridge's nmos bodies take VSS through it.
bands = [{"name": "lines", "above": "p", "draw": lines, "bottom": 0.0, "height": 0.0,
          "rails": {"p": "VDD", "n": "VSS"}},
         {"name": "bridge", "above": "n", "draw": bridge, "bottom": 0.0, "height": 0.0,
          "rails": {"p": "VDDO", "n": "VSSO"}}]
for final in (False, True):
    top = layout.create_cell("core")
    for band in bands:
        band["stubs"], band["length"] = band["draw"](band)
    trunks.update({net: trunk(net) for net in ("p", "n", "PD")})
    for band in bands:
        band["nets"], band["spans"], band["index"], count = tracks_for(band["stubs"], band)
        band["height"] = track_y(count - 1) + 0.6
    if not final:
        layout.delete_cell(top.cell_index())
    bands[1]["bottom"] = -2.3 - 2 * tie_y["n"] - 1.8 - bands[1]["height"] - SPLIT

for band in bands:
    for net, points in band["nets"].items():
        y = band["bottom"] + track_y(band["index"][net])
        box(METAL[3], band["spans"][net][0], y - STUB / 2, band["spans"][net][1], y + STUB / 2)
        for x, terminal, side in points:
            if side == "top":
                stack(x, terminal, 1, 4)
                box(METAL[4], x - STUB / 2, terminal + 0.145, x + STUB / 2, y - 0.145)
                square(VIA[3], x, y, CUT)
            else:
                square(VIA[1], x, terminal, CUT)
                box(METAL[2], x - STUB / 2, terminal - 0.145, x + STUB / 2, y + 0.145)
                square(VIA[2], x, y, CUT)

# nets of both bands
for net, x in trunks.items():
    ends = [band["bottom"] + track_y(band["index"][net]) for band in bands]
    for y in ends:
        stack(x, y, 3, 5)
    box(METAL[5], x - STUB / 2, min(ends) - 0.145, x + STUB / 2, max(ends) + 0.145)

# tie strips, rails and wells; the bridge's rails run on to its straps at the left edge
rail_y = {}
for band in bands:
    for row in "pn":
        above = band["above"] == row
        base = band["bottom"] + band["height"] + 1.8 if above else band["bottom"] - 1.8
        face = 1 if above else -1
        y1, y2 = sorted((base + face * tie_y[row], base + face * (tie_y[row] + 0.5)))
        rail = band["rails"][row]
        rail_y[rail] = (y1 + y2) / 2
        left = min([-0.5] + [x - 0.4 for net, x in straps.items() if net in band["rails"].values()])
        box(METAL[1], left, rail_y[rail] - 0.2, band["length"] + 0.5, rail_y[rail] + 0.2)
        if rail == "VSSO":
            continue
        box(ACTIV, -0.5, y1, band["length"] + 0.5, y2)
        for k in range(int((band["length"] + 0.6) / 0.36)):
            square(CONT, -0.3 + 0.36 * k, rail_y[rail], 0.16)
        if row == "n":
            box(PSD, -0.53, y1 + 0.03, band["length"] + 0.53, y2 - 0.03)
        else:
            box(NWELL, -0.8, base - face * 0.5, band["length"] + 0.8, base + face * (tie_y[row] + 0.8))

# straps of the bridge's supply: its rail and its track joined on Metal2 through 2 by 2 cuts
for net, x in straps.items():
    track = bands[1]["bottom"] + track_y(bands[1]["index"][net])
    rail = rail_y[net]
    box(METAL[1], x - 0.4, rail - 0.4, x + 0.4, rail + 0.4)
    box(METAL[2], x - 0.4, min(rail, track) - 0.4, x + 0.4, max(rail, track) + 0.4)
    box(METAL[3], x - 0.4, track - 0.4, x + 0.4, track + 0.4)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            square(VIA[1], x + dx, rail + dy, CUT)
            square(VIA[2], x + dx, track + dy, CUT)

# ports
for port in ports:
    band = next(band for band in bands if port in band["nets"])
    left, right = band["spans"][port]
    y = band["bottom"] + track_y(band["index"][port])
    box(PIN, left, y - STUB / 2, right, y + STUB / 2)
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(port, pya.DTrans(left + 0.15, y)))

os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
layout.write(target)
extent = top.dbbox()
print(f"wrote {target}: {extent.width():.1f} x {extent.height():.1f} um")
