import math
from collections import defaultdict

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

PITCH = 480
ROW_GAP = 2000
CAP_GAP = 3000

# strip nets by device, source strips first; "G" is the gate net
NETS = {
    "XTO": {"S": "D", "D": "OUT", "G": "TR"},
    "XPO": {"S": "D", "D": "PTO", "G": "PT"},
    "XRO": {"S": "S", "D": "D", "G": "GO"},
    "XRI": {"S": "S", "D": "D", "G": "GI"},
    "XPI": {"S": "S", "D": "PTI", "G": "PT"},
    "XTI": {"S": "S", "D": "IN", "G": "TR"},
    "XGO": {"S": "VG", "D": "GO", "G": "GS_N"},
    "XDO": {"S": "GO", "D": "GO", "G": "GS"},
    "XDI": {"S": "GI", "D": "GI", "G": "GS"},
    "XGI": {"S": "GI", "D": "VG", "G": "GS_N"},
}
ROLES = {"XTO": "transfer", "XPO": "pretune", "XRO": "triode_out", "XRI": "triode_in",
         "XPI": "pretune", "XTI": "transfer", "XGO": "gate_switch", "XDO": "gate_dummy",
         "XDI": "gate_dummy", "XGI": "gate_switch"}

# M2 tracks in each row, as multiples of the pitch above the row's active edge
NMOS_TRACKS = {"OUT": 1, "S": 1, "D": 2, "IN": 2, "PTO": 3, "PTI": 3}
PMOS_TRACKS = {"GO": 1, "GI": 1, "VG": 2}


def up(value, pitch=PITCH):
    return int(math.ceil(value / pitch)) * pitch


def down(value, pitch=PITCH):
    return int(math.floor(value / pitch)) * pitch


class Builder:
    def __init__(self, tech):
        self.tech = tech
        self.design = Design(name="sr_cell", libname=tech.library)
        self.placement = tech.grids["placement"]
        self.m2m3 = tech.grids["m2m3"]
        self.instances = {}
        self.spans = defaultdict(list)

    def box(self, layer, x0, y0, x1, y1):
        self.design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))

    def put(self, template, x, y, name=None):
        pitch = self.placement.vgrid.range[1]
        if x % pitch or y % pitch:
            raise ValueError(f"{template} at ({x}, {y}) is off the placement grid")
        instance = self.tech.templates[template].generate(name=name)
        self.design.place(inst=instance, grid=self.placement, mn=[x // pitch, y // pitch])
        return instance

    def place(self, name, x, y):
        # x, y: lower-left corner of the device's active area
        instance = self.put(ROLES[name], x, y, name)
        self.instances[name] = instance
        return instance

    def pin(self, name, instance_name):
        return np.asarray(self.instances[instance_name].pins[name].xy)

    def strips(self, name):
        pins = self.instances[name].pins
        keys = sorted((key for key in pins if key[0] in "SD" and key[1:].isdigit()),
                      key=lambda key: pins[key].xy[0][0])
        return [(key[0], np.asarray(pins[key].xy)) for key in keys]

    def fingers(self, name):
        pins = self.instances[name].pins
        keys = [key for key in pins if key[0] == "G" and key[1:].isdigit()]
        return sorted((np.asarray(pins[key].xy) for key in keys), key=lambda xy: xy[0][0])

    def active(self, name):
        return np.asarray(self.instances[name].pins["ACTIV"].xy)

    def strap(self, name, tracks, row_y):
        for kind, xy in self.strips(name):
            net = NETS[name][kind]
            y = row_y + tracks[net] * PITCH
            x = int(xy[:, 0].mean())
            self.put("via12", x, y)
            self.spans[(net, y)].append(x)

    def gate(self, name, reach=None):
        fingers = self.fingers(name)
        top = int(self.active(name)[1][1])
        y = up(top + 340)
        centers = [int(xy[:, 0].mean()) for xy in fingers]
        self.box("GatPoly", int(fingers[0][0][0]), top + 100, int(fingers[-1][1][0]), y + 150)
        self.box("Metal1", centers[0] - 150, y - 130, centers[-1] + 150, y + 130)
        for x in centers:
            self.put("cont_poly", x, y)
        middle = centers[len(centers) // 2]
        self.put("via12", middle, y)
        if reach is None:
            self.spans[(NETS[name]["G"], y)].append(middle)
        else:
            self.horizontal([middle] + reach, y)
        return y

    def horizontal(self, xs, y):
        left, right = down(min(xs)), up(max(xs))
        if right - left < 2 * PITCH:
            right = left + 2 * PITCH
        self.design.route(grid=self.m2m3, mn=[[left // PITCH, y // PITCH], [right // PITCH, y // PITCH]])

    def route_spans(self, reach):
        # one M2 wire per net and track, stretched to the verticals and edges that reach it
        for (net, y), xs in sorted(self.spans.items()):
            self.horizontal(xs + reach.get((net, y), []), y)

    def vertical(self, x, y0, y1, vias=()):
        if any(value % PITCH for value in (x, y0, y1, *vias)):
            raise ValueError(f"Metal3 at x {x} from {y0} to {y1} is off the {PITCH} nm routing grid")
        self.design.route(grid=self.m2m3, mn=[[x // PITCH, y0 // PITCH], [x // PITCH, y1 // PITCH]])
        for y in vias:
            self.design.via(grid=self.m2m3, mn=[x // PITCH, y // PITCH])


def build(tech, point):
    b = Builder(tech)
    template = tech.templates
    side = int(round(point.sr_cell["hold_cap"].side * 1000))

    def width(role):
        return int(template[role].pins()["ACTIV"].xy[1][0] - template[role].pins()["ACTIV"].xy[0][0])

    def height(role):
        return int(template[role].pins()["ACTIV"].xy[1][1] - template[role].pins()["ACTIV"].xy[0][1])

    # hold capacitors side by side, the gap in the middle of the cell
    cap_left = 600
    cap_right = cap_left + side + 600 + CAP_GAP + 600
    middle = cap_left + side + 600 + CAP_GAP // 2

    # nmos row: OUT-side devices left of the gap, IN-side right of it
    row_a = 10 * PITCH
    x = middle - ROW_GAP // 2
    for name in ("XRO", "XPO", "XTO"):
        x -= width(ROLES[name])
        b.place(name, x - x % 5, row_a)
        x -= ROW_GAP
    x = middle + ROW_GAP // 2
    for name in ("XRI", "XPI", "XTI"):
        b.place(name, x + (-x) % 5, row_a)
        x += width(ROLES[name]) + ROW_GAP
    for name in ("XTO", "XPO", "XRO", "XRI", "XPI", "XTI"):
        b.strap(name, NMOS_TRACKS, row_a)

    # hold-gate verticals, one under each capacitor near the gap
    go_x = down(cap_left + side - 1500)
    gi_x = up(cap_right + 1500)
    d_x = down(cap_left + side - 6000)
    s_x = up(cap_right + 6000)

    bus_x = {name: up(int(b.fingers(name)[0][0][0]) + 200) for name in ("XTO", "XPO", "XPI", "XTI")}
    gate_reach = dict(bus_x, XRO=go_x, XRI=gi_x)
    gate_y = {name: b.gate(name, [gate_reach[name]]) for name in gate_reach}

    # gate buses above the nmos row
    tr_y = max(gate_y.values()) + PITCH
    pt_y = tr_y + PITCH
    reach = defaultdict(list)
    for name, bus in (("XTO", tr_y), ("XTI", tr_y), ("XPO", pt_y), ("XPI", pt_y)):
        b.vertical(bus_x[name], gate_y[name], bus, vias=(gate_y[name], bus))
        b.spans[(NETS[name]["G"], bus)].append(bus_x[name])
    reach[("D", row_a + NMOS_TRACKS["D"] * PITCH)].append(d_x)
    reach[("S", row_a + NMOS_TRACKS["S"] * PITCH)].append(s_x)

    # pmos row centred on the hold-gate verticals
    row_b = pt_y + 4 * PITCH
    b.place("XDO", go_x - 540, row_b)
    b.place("XGO", go_x - 540 - 1000 - width("gate_switch"), row_b)
    b.place("XDI", gi_x - 540, row_b)
    b.place("XGI", gi_x + 540 + 1000, row_b)
    for name in ("XGO", "XDO", "XDI", "XGI"):
        b.strap(name, PMOS_TRACKS, row_b)
    pmos_gate = {name: b.gate(name) for name in ("XGO", "XDO", "XDI", "XGI")}
    gs_y = pmos_gate["XDO"]
    gsn_y = pmos_gate["XGO"]

    nwell = [b.instances["XGO"].bbox[0][0], row_b - 620, b.instances["XGI"].bbox[1][0],
             row_b + height("gate_switch") + 620]
    b.box("NWell", *nwell)
    ntap = b.put("ntap", middle - 500, row_b)

    # substrate ties under the nmos row, both ends and the middle
    tap_y = row_a - 2000
    tap_width = int(template["ptap"].pins()["TAP"].xy[1][0]) + 140
    left_end = int(b.active("XTO")[0][0])
    right_end = int(b.active("XTI")[1][0]) - tap_width
    taps = [b.put("ptap", x - x % 5, tap_y) for x in (left_end, middle - tap_width // 2, right_end)]
    first, last = (np.asarray(tap.pins["TAP"].xy) for tap in (taps[0], taps[-1]))
    b.box("Metal1", int(first[0][0]), int(first[0][1]), int(last[1][0]), int(last[1][1]))

    # ports on Metal2 at the cell edges
    right = down(cap_right + side + 600)
    ports = {"OUT": (0, row_a + PITCH), "PTO": (0, row_a + 3 * PITCH), "TR": (0, tr_y), "PT": (0, pt_y),
             "VG": (0, row_b + 2 * PITCH), "GS": (0, gs_y), "GS_N": (0, gsn_y),
             "IN": (right, row_a + 2 * PITCH), "PTI": (right, row_a + 3 * PITCH)}
    for net, (x, y) in ports.items():
        reach[(net, y)].append(x)
    b.route_spans(reach)

    # verticals from the nmos row to the pmos row and the capacitors
    cap_y = up(pmos_gate["XGO"] + 4000)
    hold_track = row_b + PMOS_TRACKS["GO"] * PITCH
    gate_stack = cap_y - 3 * PITCH
    node_stack = cap_y - 4 * PITCH
    b.vertical(go_x, gate_y["XRO"], gate_stack, vias=(gate_y["XRO"], hold_track))
    b.vertical(gi_x, gate_y["XRI"], gate_stack, vias=(gate_y["XRI"], hold_track))
    b.vertical(d_x, row_a + 2 * PITCH, node_stack, vias=(row_a + 2 * PITCH,))
    b.vertical(s_x, row_a + PITCH, node_stack, vias=(row_a + PITCH,))

    # capacitors: bottom plate tab down to the node, top plate strap to the held gate
    b.put("hold_cap", cap_left, cap_y + 600, "XCO")
    b.put("hold_cap", cap_right, cap_y + 600, "XCI")
    for gate_x, node_x in ((go_x, d_x), (gi_x, s_x)):
        b.box("Metal5", node_x - 300, node_stack - 300, node_x + 300, cap_y + 10)
        for via in ("via34", "via45"):
            b.put(via, node_x, node_stack)
        for via in ("via34", "via45", "via5t"):
            b.put(via, gate_x, gate_stack)
        b.box("TopMetal1", gate_x - 820, gate_stack - 820, gate_x + 820, cap_y + 2000)

    # port labels, one pitch long at the edge; supplies on the taps' Metal1
    for net, (x, y) in ports.items():
        column = x // PITCH - (1 if x else 0)
        b.design.pin(name=net, grid=b.m2m3, mn=[[column, y // PITCH], [column + 1, y // PITCH]], netname=net)
    for net, tap in (("VSS", taps[0]), ("VDD", ntap)):
        b.design.append(Pin(xy=np.asarray(tap.pins["TAP"].xy), layer=["Metal1", "pin"], netname=net, name=net))
    return b.design
