import json
import math
import os
import sys

import klayout.db as db

SIZES_FILE = os.environ.get("SIZES_FILE", "build/sg13g2/sizes.json")
PLAN_FILE = os.path.join(os.path.dirname(SIZES_FILE), "plan.json")
GDS_FILE = os.environ.get("GDS_FILE", "build/sg13g2/correlator.gds")
REPORT_FILE = os.path.join(os.path.dirname(GDS_FILE), "wiring.json")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

# shapes of the device cells that carry no connection and would read as unlabelled pins
DROPPED = [(8, 2), (5, 2), (31, 2), (63, 0)]

# placement table
PLACE = {
    "grid": 0.005,
    "finger_pitch": 0.38,
    "column_offset": 0.15,
    "gate_offset": 0.34,
    "diffusion_beyond": 0.30,
    "segment_gap": 0.30,
    "track_width": 0.24,
    "track_pitch": 0.48,
    "track_start": 0.22,
    "track_inside": 0.15,
    "track_outside": 0.40,
    "short_cover": 0.40,
    "rail_width": 0.24,
    "rail_pitch": 0.48,
    "head_reach": 0.42,
    "head_size": 0.30,
    "head_metal": (0.21, 0.44),
    "column_pad": (0.21, 0.30),
    "via_size": 0.19,
    "via_pad": (0.29, 0.24),
    "route_margin": 0.20,
    "channel_width": 0.40,
    "channel_gap": 0.30,
    "wide_gap": 0.80,
    "via_pitch": 0.60,
    "tap_height": 0.36,
    "tap_contact_pitch": 0.36,
    "tap_select": 0.10,
    "tap_pad": (0.40, 0.40),
    "row_gap": 0.30,
    "well_gap": 0.70,
    "well_enclosure": 0.31,
    "pin_stub": 1.00,
    "edge_margin": 0.50,
}

# vertical channels, left to right; nets that share a channel never overlap in height
CHANNELS = [["vss"], ["rf_p"], ["lo_p"], ["xp"], ["out_p"], ["tail", "vdd"], ["out_n"], ["xn"], ["lo_n"], ["rf_n"],
            ["ibias", "rst"]]

# the supply's channel is wide, so that the load rows see one supply, and the outputs', the sources' and the tail's are
# wide for their resistance, which costs more detection after extraction than their capacitance
WIDE_CHANNELS = {"vdd": 2.00, "tail": 2.00, "out_p": 2.00, "out_n": 2.00, "xp": 0.80, "xn": 0.80}

# tracks inside each array, from its top and from its bottom edge inward, where None leaves a track empty
TRACK_PLAN = {
    "mirror": {"top": ["tail"], "bottom": ["vss", "ibias"]},
    "input": {"top": ["xp", None, "xn"], "bottom": ["tail", "vss"]},
    "quad": {"top": ["out_p", None, "out_n"], "bottom": ["xp", None, "xn", "vss"]},
    "reset": {"top": [], "bottom": ["out_p", None, "out_n"]},
    "load_cross": {"top": [], "bottom": ["out_p", "vdd", "out_n"]},
    "load_diode": {"top": [], "bottom": ["out_p", "vdd", "out_n"]},
}

# gate rails, nearest first
RAIL_ORDER = ["out_p", "out_n", "ibias", "vss", "vdd"]

# nets whose drain columns are short in each array
SHORT_COLUMNS = {"input": {"xp", "xn"}}

# arrays whose fingers get a gate contact at both ends; the others are contacted at the top
BOTH_ENDS = {"input", "quad"}

# nets routed as matched pairs, with equal spans in every array
MATCHED_PAIRS = [("out_p", "out_n"), ("xp", "xn"), ("rf_p", "rf_n"), ("lo_p", "lo_n")]

# ports reached from the bottom edge, all others from the top edge
BOTTOM_PORTS = {"vss", "ibias", "rf_p", "rf_n"}

# the track order of each row group's first row, swapped in every second row
FIRST_FLIP = {"mirror": 0, "input": 0, "quad": 0, "reset": 1, "load_cross": 0, "load_diode": 1}


def on_grid(value):
    return round(math.floor(value / PLACE["grid"] + 0.5 + 1e-6) * PLACE["grid"], 6)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def centered(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centered("via1", x, y, PLACE["via_size"], PLACE["via_size"])
        self.centered("metal2", x, y, *PLACE["via_pad"])

    def via2(self, x, y):
        self.centered("via2", x, y, PLACE["via_size"], PLACE["via_size"])
        self.centered("metal3", x, y, PLACE["via_pad"][1], PLACE["via_pad"][0])


def channel_width(net):
    return WIDE_CHANNELS.get(net, PLACE["channel_width"])


def channel_x(net):
    x, found, previous = 0.0, None, 0.0
    for slot in CHANNELS:
        width = max(channel_width(n) for n in slot)
        if x > 0.0:
            wide = max(width, previous) > PLACE["channel_width"]
            x += PLACE["wide_gap"] if wide else PLACE["channel_gap"]
        if net in slot:
            found = x + width / 2
        x += width
        previous = width
    if found is None:
        raise ValueError(f"net {net} has no channel")
    return on_grid(found - x / 2)


def channel_vias(net):
    x = channel_x(net)
    count = max(1, int((channel_width(net) - PLACE["channel_width"]) / PLACE["via_pitch"]) + 1)
    return [x + (i - (count - 1) / 2) * PLACE["via_pitch"] for i in range(count)]


def swap_pairs(nets):
    nets = list(nets)
    for first, second in MATCHED_PAIRS:
        if first in nets and second in nets:
            i, j = nets.index(first), nets.index(second)
            nets[i], nets[j] = second, first
    return nets


def ordered(nets, flip):
    result = [net for net in RAIL_ORDER if net in nets] + sorted(net for net in nets if net not in RAIL_ORDER)
    return swap_pairs(result) if flip else result


def add_span(spans, key, x):
    low, high = spans.get(key, (x, x))
    spans[key] = (min(low, x), max(high, x))


def match_spans(spans):
    for first, second in MATCHED_PAIRS:
        for kind in ("track", "top", "bottom"):
            a, b = (kind, first), (kind, second)
            if a in spans and b in spans:
                union = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
                spans[a] = spans[b] = union


class Array:
    """One row of fingers of equal width and length, placed about x = 0 and its own middle."""

    def __init__(self, row, sizes, flip):
        self.name = row["array"]
        self.polarity = row["polarity"]
        devices = {d["name"]: d for d in sizes["devices"]}
        named = [f[0] for f in row["fingers"] if f[0] != "dummy"]
        if not named:
            raise ValueError(f"row {row['group']} {row['index']} holds only dummies")
        groups = {devices[name]["group"] for name in named}
        shapes = {(sizes["groups"][g]["model"], sizes["groups"][g]["w"], sizes["groups"][g]["l"]) for g in groups}
        if len(shapes) != 1:
            raise ValueError(f"row {row['group']} {row['index']} mixes finger shapes {sorted(shapes)}")
        self.model, self.w, self.l = shapes.pop()
        self.pitch = on_grid(PLACE["finger_pitch"] + self.l)
        self.half = self.w / 2
        self.fingers = row["fingers"]
        self.plan_segments(row["diffusions"])
        self.plan_tracks(flip)
        self.plan_gates(flip)
        self.plan_spans()

    def plan_segments(self, diffusions):
        count = sum(len(columns) - 1 for columns in diffusions)
        if count != len(self.fingers):
            raise ValueError(f"{self.name}: {count} fingers in the diffusions against {len(self.fingers)}")
        self.origins, self.columns, self.gates, self.sides = [], [], [], []
        x, k = 0.0, 0
        for columns in diffusions:
            for j, column in enumerate(columns):
                self.columns.append((x + PLACE["column_offset"] + j * self.pitch, column["net"]))
            for j in range(len(columns) - 1):
                finger = self.fingers[k]
                self.origins.append(x + j * self.pitch)
                self.gates.append((x + PLACE["gate_offset"] + self.l / 2 + j * self.pitch, finger[0], finger[1]))
                self.sides.append((x + PLACE["column_offset"] + j * self.pitch, x + PLACE["column_offset"] + (j + 1) * self.pitch))
                if finger[2] != columns[j]["net"] or finger[3] != columns[j + 1]["net"]:
                    raise ValueError(f"{self.name}: finger {k} runs from {finger[2]} to {finger[3]}, "
                                     f"its columns from {columns[j]['net']} to {columns[j + 1]['net']}")
                k += 1
            x += (len(columns) - 1) * self.pitch + PLACE["diffusion_beyond"] + PLACE["segment_gap"]
        shift = on_grid(-(x - PLACE["segment_gap"]) / 2)
        self.origins = [on_grid(o + shift) for o in self.origins]
        self.columns = [(on_grid(c + shift), net) for c, net in self.columns]
        self.gates = [(on_grid(g + shift), device, net) for g, device, net in self.gates]
        self.sides = [(on_grid(a + shift), on_grid(b + shift)) for a, b in self.sides]
        self.diffusion = (self.origins[0], self.origins[-1] + self.pitch + PLACE["diffusion_beyond"])
        self.span = self.columns[-1][0] - self.columns[0][0]

    def plan_tracks(self, flip):
        plan = TRACK_PLAN[self.name]
        nets = {net for _, net in self.columns}
        self.tracks = {}
        for side in ("top", "bottom"):
            order = swap_pairs(plan[side]) if flip else plan[side]
            y = self.half - PLACE["track_start"] if side == "top" else -self.half + PLACE["track_start"]
            step = -PLACE["track_pitch"] if side == "top" else PLACE["track_pitch"]
            for net in order:
                if net in nets:
                    self.tracks[net] = on_grid(y)
                if net in nets or net is None:
                    y += step
        missing = nets - set(self.tracks)
        if missing:
            raise ValueError(f"the track plan of {self.name} has no track for {' '.join(sorted(missing))}")

        # a diffusion too narrow for its tracks takes them below it, where no gate contact lies
        inside = self.half - PLACE["track_inside"]
        if any(abs(y) > inside for y in self.tracks.values()):
            if plan["top"] or self.name in BOTH_ENDS:
                raise ValueError(f"the {self.name} diffusion, {self.w} um wide, is too narrow for its tracks")
            y = -self.half - PLACE["track_outside"]
            for net in swap_pairs(plan["bottom"]) if flip else plan["bottom"]:
                if net in nets:
                    self.tracks[net] = on_grid(y)
                if net in nets or net is None:
                    y -= PLACE["track_pitch"]

    def plan_gates(self, flip):
        sides = ("top", "bottom") if self.name in BOTH_ENDS else ("top",)
        nets = sorted({net for _, device, net in self.gates if device != "dummy"})
        self.heads = {}
        self.rails = {}
        for side in sides:
            sign = 1 if side == "top" else -1
            head = sign * (self.half + PLACE["head_reach"])
            order = ordered(nets, flip if side == "top" else not flip)
            y = head
            rails = {}
            for previous, net in zip([None] + order, order):
                if previous is not None and {previous, net} == {"out_p", "out_n"}:
                    y += sign * PLACE["rail_pitch"]
                rails[net] = on_grid(y)
                y += sign * PLACE["rail_pitch"]
            self.heads[side] = on_grid(head)
            self.rails[side] = rails
        reach = [abs(y) for rails in self.rails.values() for y in rails.values()]
        self.top = max(max(reach) + PLACE["rail_width"] / 2, self.half + PLACE["diffusion_beyond"])
        self.bottom = -self.top if len(sides) == 2 else -(self.half + PLACE["diffusion_beyond"])
        self.bottom = min([self.bottom] + [y - PLACE["track_width"] / 2 for y in self.tracks.values()])

    def plan_spans(self):
        spans = {}
        for x, net in self.columns:
            add_span(spans, ("track", net), x)
        for side, rails in self.rails.items():
            for x, _, net in self.gates:
                if net in rails:
                    add_span(spans, (side, net), x)
        for key in list(spans):
            for x in channel_vias(key[1]):
                add_span(spans, key, x)
        match_spans(spans)
        self.spans = spans
        margin = PLACE["route_margin"]
        self.left = min([self.diffusion[0] - margin] + [low - margin for low, _ in spans.values()])
        self.right = max([self.diffusion[1] + margin] + [high + margin for _, high in spans.values()])

    def draw(self, canvas, device_cells, y0):
        connections = {}
        bottom = y0 - self.half
        cell = device_cells(self.model, self.w, self.l)
        for x in self.origins:
            canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(on_grid(x), on_grid(bottom)))))

        # source and drain columns; a short column keeps its contacts and metal only between its track and
        # the nearer edge, so that it couples little to the long columns beside it
        trims = []
        short = SHORT_COLUMNS.get(self.name, set())
        depth = max([abs(self.half - abs(self.tracks[net])) for net in short if net in self.tracks] + [0.0])
        for x, net in self.columns:
            y = on_grid(y0 + self.tracks[net])
            canvas.centered("metal1", x, y, *PLACE["column_pad"])
            canvas.centered("via1", x, y, PLACE["via_size"], PLACE["via_size"])
            if net in short:
                reach = depth + PLACE["short_cover"]
                if self.tracks[net] > 0:
                    low, high = y0 + self.half - reach, y0 + self.half
                    trims.append((x, y0 - self.half, low))
                else:
                    low, high = y0 - self.half, y0 - self.half + reach
                    trims.append((x, high, y0 + self.half))
                canvas.box("metal1", x - 0.08, low, x + 0.08, high)
            else:
                canvas.box("metal1", x - 0.08, min(y, y0 - self.half), x + 0.08, y0 + self.half)

        # tracks
        for net, track in self.tracks.items():
            self.draw_strip(canvas, connections, net, self.spans[("track", net)], on_grid(y0 + track), PLACE["track_width"])

        # gate heads and their columns up to the rails; a dummy's gate is tied to its outer column instead
        middle = (self.columns[0][0] + self.columns[-1][0]) / 2
        for side, rails in self.rails.items():
            sign = 1 if side == "top" else -1
            head = on_grid(y0 + self.heads[side])
            for k, (x, device, net) in enumerate(self.gates):
                edge = y0 + sign * (self.half + 0.18)
                canvas.box("gatpoly", x - self.l / 2, edge, x + self.l / 2, head)
                size = max(PLACE["head_size"], self.l)
                canvas.centered("gatpoly", x, head, size, PLACE["head_size"])
                canvas.centered("cont", x, head, 0.16, 0.16)
                canvas.centered("metal1", x, head, *PLACE["head_metal"])
                if device == "dummy":
                    outer = max(self.sides[k], key=lambda c: abs(c - middle))
                    width, height = PLACE["head_metal"]
                    canvas.box("metal1", outer - width / 2, y0 + sign * self.half, outer + width / 2, head)
                    canvas.box("metal1", min(outer, x) - width / 2, head - height / 2, max(outer, x) + width / 2,
                               head + height / 2)
                    continue
                rail = on_grid(y0 + rails[net])
                if rail != head:
                    canvas.box("metal1", x - PLACE["head_metal"][0] / 2, head, x + PLACE["head_metal"][0] / 2, rail)
                    canvas.centered("metal1", x, rail, *PLACE["head_metal"])
                canvas.centered("via1", x, rail, PLACE["via_size"], PLACE["via_size"])

        # gate rails
        for side, rails in self.rails.items():
            for net, rail in rails.items():
                self.draw_strip(canvas, connections, net, self.spans[(side, net)], on_grid(y0 + rail), PLACE["rail_width"])
        return connections, trims

    @staticmethod
    def draw_strip(canvas, connections, net, span, y, width):
        """A metal 2 track or rail across its span, with its vias up to the net's channel."""
        low, high = span
        canvas.box("metal2", low - PLACE["route_margin"], y - width / 2, high + PLACE["route_margin"], y + width / 2)
        for x in channel_vias(net):
            canvas.via2(x, y)
        connections.setdefault(net, []).append(y)


class Correlator:
    def __init__(self, sizes, plan):
        self.sizes = sizes
        self.plan = plan
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("correlator")
        self.canvas = Canvas(self.layout, self.top)
        self.device_cache = {}
        self.connections = {}
        self.trims = []
        self.rows = []
        for row in plan["rows"]:
            flip = FIRST_FLIP[row["array"]] ^ (row["index"] % 2)
            self.rows.append((row, Array(row, sizes, flip)))

    def device_cell(self, model, w, l):
        key = (model, w, l)
        if key not in self.device_cache:
            name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
            cell = self.layout.create_cell(name, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
            if cell is None:
                raise ValueError(f"the kit's library drew no {name} cell")
            self.device_cache[key] = cell
        return self.device_cache[key]

    def connect(self, found):
        for net, ys in found.items():
            self.connections.setdefault(net, []).extend(ys)

    def draw(self):
        first, last = CHANNELS[0][0], CHANNELS[-1][0]
        self.left = channel_x(first) - channel_width(first) / 2 - PLACE["edge_margin"]
        self.right = channel_x(last) + channel_width(last) / 2 + PLACE["edge_margin"]
        for _, array in self.rows:
            self.left = min(self.left, array.left)
            self.right = max(self.right, array.right)
        self.stack_rows()
        self.draw_taps()
        self.draw_well()
        self.draw_channels()
        self.flatten()

    def stack_rows(self):
        taps = []
        cursor = 0.0

        def tap(kind):
            nonlocal cursor
            taps.append((kind, cursor + PLACE["tap_height"] / 2 + PLACE["tap_select"]))
            cursor += PLACE["tap_height"] + 2 * PLACE["tap_select"]

        tap("ptap")
        in_well = False
        self.report = []
        for row, array in self.rows:
            if array.polarity == "pmos" and not in_well:
                self.well_bottom = cursor + PLACE["well_gap"]
                cursor = self.well_bottom + PLACE["well_enclosure"]
                tap("ntap")
                in_well = True
            elif array.polarity != "pmos" and in_well:
                raise ValueError(f"the plan stacks the {row['group']} row above the n-well rows")
            # the diffusion's edges, not its middle, lie on the grid
            center = on_grid(cursor + PLACE["row_gap"] - array.bottom - array.half) + array.half
            found, trims = array.draw(self.canvas, self.device_cell, center)
            self.connect(found)
            self.trims += trims
            cursor = center + array.top + PLACE["row_gap"]
            tap("ntap" if in_well else "ptap")
            self.report.append({"group": row["group"], "index": row["index"], "span": round(array.span, 4),
                                "height": round(on_grid(center + array.top) - on_grid(center + array.bottom), 4)})
        self.well_top = cursor + PLACE["well_enclosure"]
        self.taps = taps

    def draw_taps(self):
        canvas = self.canvas
        for kind, y in self.taps:
            net = "vss" if kind == "ptap" else "vdd"
            x0, x1 = self.left, self.right
            half = PLACE["tap_height"] / 2
            canvas.box("activ", x0, y - half, x1, y + half)
            if kind == "ptap":
                select = PLACE["tap_select"]
                canvas.box("psd", x0 - select, y - half - select, x1 + select, y + half + select)
            count = int((x1 - x0 - 0.14 - 0.16) / PLACE["tap_contact_pitch"]) + 1
            start = (x0 + x1) / 2 - (count - 1) * PLACE["tap_contact_pitch"] / 2
            for i in range(count):
                canvas.centered("cont", start + i * PLACE["tap_contact_pitch"], y, 0.16, 0.16)
            canvas.box("metal1", x0 + 0.02, y - 0.13, x1 - 0.02, y + 0.13)
            for x in channel_vias(net):
                canvas.via1(x, y)
                canvas.via2(x, y)
            width = channel_width(net)
            canvas.centered("metal2", channel_x(net), y, max(width, PLACE["tap_pad"][0]), PLACE["tap_pad"][1])
            self.connections.setdefault(net, []).append(y)

    def draw_well(self):
        enclosure = PLACE["well_enclosure"]
        self.canvas.box("nwell", self.left - enclosure, self.well_bottom, self.right + enclosure, self.well_top)

    def channel_extent(self, net):
        ports = self.sizes["ports"]
        if net not in self.connections:
            if net in BOTTOM_PORTS:
                return 0.0, PLACE["pin_stub"]
            return self.well_top - PLACE["pin_stub"], self.well_top
        ys = list(self.connections[net])
        for pair in MATCHED_PAIRS:
            if net in pair:
                for other in pair:
                    ys += self.connections.get(other, [])
        low, high = min(ys) - PLACE["route_margin"], max(ys) + PLACE["route_margin"]
        if net in ports:
            if net in BOTTOM_PORTS:
                low = 0.0
            else:
                high = self.well_top
        return low, high

    def draw_channels(self):
        nets = sorted(set(self.connections) | set(self.sizes["ports"]))
        for net in nets:
            x, half = channel_x(net), channel_width(net) / 2
            low, high = self.channel_extent(net)
            self.canvas.box("metal3", x - half, low, x + half, high)
            if net in self.sizes["ports"]:
                self.canvas.box("metal3_pin", x - half, low, x + half, high)
                text = db.DText(net, db.DTrans(db.DVector(x, (low + high) / 2)))
                self.top.shapes(self.layout.layer(*LAYERS["metal3_text"])).insert(text)

    def flatten(self):
        self.top.flatten(True)
        for number, datatype in DROPPED:
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                self.top.shapes(index).clear()

        # the device cells' contacts and metal 1 cut back on the short columns
        cuts = db.Region()
        for x, low, high in self.trims:
            if high - low > 0.0:
                cuts.insert(db.Box(*(round(on_grid(v) / self.layout.dbu) for v in (x - 0.12, low, x + 0.12, high))))
        for name in ("cont", "metal1"):
            shapes = self.top.shapes(self.layout.layer(*LAYERS[name]))
            kept = db.Region(shapes) - cuts if name == "metal1" else db.Region(shapes).not_interacting(cuts)
            shapes.clear()
            shapes.insert(kept)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def main():
    for path in (GDS_FILE, REPORT_FILE):
        if os.path.exists(path):
            os.remove(path)
    with open(SIZES_FILE) as handle:
        sizes = json.load(handle)
    with open(PLAN_FILE) as handle:
        plan = json.load(handle)
    if db.Library.library_by_name("SG13_dev") is None:
        raise ValueError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    correlator = Correlator(sizes, plan)
    correlator.draw()
    correlator.write(GDS_FILE)
    box = correlator.top.dbbox()
    with open(REPORT_FILE, "w") as handle:
        json.dump({"rows": correlator.report, "box": [box.left, box.bottom, box.right, box.top]}, handle, indent=1)
        handle.write("\n")


try:
    main()
except (ValueError, KeyError, OSError) as problem:
    print(f"layout: {problem}", file=sys.stderr)
    sys.exit(1)
