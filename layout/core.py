"""Draws ldo_core from the kit's PCells: make core writes build/core/ldo_core.gds."""

import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}
PORTS = "vdd vss vs fb vref ibias isense limit gate ramp en_h hi_h1 hi_h0".split()


# netlist

def read_subckts(path, found=None):
    found = {} if found is None else found
    lines = []
    with open(path) as source:
        for raw in source:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    name = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1]), found)
        elif key == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "devices": []}
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            found[name]["devices"].append((words[0], nets[:-1], nets[-1], params))
    return found


def flatten(subckts, cell, prefix="", netmap=None):
    """Kit devices of cell as (path, model, nets, params); inner nets become x1_n."""
    netmap = netmap or {}
    devices = []
    for instance, nets, model, params in subckts[cell]["devices"]:
        nets = [netmap.get(n, prefix + n) for n in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], nets))
            devices += flatten(subckts, model, prefix + instance + "_", inner)
        elif model != "cparasitic":
            devices.append((prefix + instance, model, nets, params))
    return devices


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    number = re.match(r"([0-9.eE+-]+)([unm]?)", value)
    return float(number.group(1)) * scale.get(number.group(2), 1e6)


# drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("ldo_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, x, y))

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via(self, name, x, y, size=0.19):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high at one point, with landing pads."""
        for level in range(low, high):
            self.via(f"Via{level}", x, y)
            self.box(f"Metal{level + 1}", x - 0.13, y - 0.28, x + 0.13, y + 0.28)
        if low == 1:
            self.box("Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)



# placement
# A group is a well (PMOS) or a stretch of the substrate strip (NMOS). In a group, a name
# is the next finger of that device, "dummy" a finger sized like its right neighbour with
# every terminal on the rail, and "|" a free column for the capacitors' drops.

def repeat(pattern, times):
    return pattern.split() * times


PMOS_ROW = [
    ("vdd", "xea_XMinvp xea_XMpbd xea_XMclp xea_XMncp xea_XMat xea_XMtd xea_XMt |".split()
        + "xea_XMpc xea_XMpa1 xea_XMpa2 xea_XMpa3".split() + repeat("xea_XMpf", 4) + ["|"]),
    ("vdd", "xspike_XMpd xspike_XMpt xspike_XMpt xspike_XMbp | |".split()),
    ("xspike_tia_in", ["xspike_XMpr1"]),
    ("xspike_spike_gate", ["xspike_XMpr2"]),
    ("vdd", ["|", "dummy"] + repeat("xea_XMma xea_XMmc", 8) + ["|"] + repeat("xea_XMma xea_XMmc", 8)
        + ["dummy", "|"]),
    ("xea_tail", ["dummy"] + repeat("xea_XMsoft", 2)
        + repeat("xea_XMinp xea_XMinn xea_XMinn xea_XMinp", 2)
        + repeat("xea_XMsoft", 2) + ["dummy"]),
    ("xea_atail", "dummy xea_XMa1soft xea_XMa1 xea_XMa2 dummy".split()),
    ("vdd", ["|", "xea_XMxoff", "dummy"] + repeat("xea_XMmb xea_XMmd", 4) + ["dummy", "|"]),
    ("vdd", "xbuf_XMpd xbuf_XMpd xbuf_XMpo xbuf_XMpo xbuf_XMcs xbuf_XMclamp xbuf_XMcoff".split()
        + "xbuf_XMlimit xbuf_XMoff xbuf_XMinvp | |".split()),
    ("gate", repeat("xbuf_XM1", 4) + ["|"]),
]

# The folding nodes' devices (detector sink, folding sinks, boost outputs, cascodes)
# stand together under the input pair, so casc and fold stay short.
NMOS_ROW = [
    ("vss", "xea_XMib xea_XMpbn xea_XMoff xea_XMinvn xea_XMtoff xea_XMtoft".split()
        + repeat("xea_XMclamp", 4) + repeat("xea_XMsd", 2)
        + "xea_XMcl2 xea_XMcl1 xea_XMatt xea_XMtrk xea_XMcmp xea_XMfa xea_XMtrt".split()
        + "xea_XMts xea_XMth xea_XMthen xea_XMti xea_XMti".split()),
    ("vss", repeat("xspike_XMtia", 12)
        + "xspike_XMst xspike_XMsten xspike_XMrestore xspike_XMbn xspike_XMshort".split()),
    ("vss", "xea_XMsds xea_XMsxs".split()
        + ["dummy"] + repeat("xea_XMsdi xea_XMsxi xea_XMsxi xea_XMsdi", 6) + ["dummy"]),
    ("vss", "xea_XMth1 xea_XMth2 xea_XMr1d xea_XMr2d xea_XMr1o xea_XMr2o".split()),
    ("vss", ["dummy"] + repeat("xea_XMcd xea_XMcx xea_XMcx xea_XMcd", 4) + ["dummy", "xea_XMncd"]),
    ("vss", "xbuf_XM2 xbuf_XMns xbuf_XMnh xbuf_XMnh xbuf_XMnhen xbuf_XMni".split()
        + "xbuf_XMus xbuf_XMuh xbuf_XMuhen xbuf_XMui xbuf_XMcb xbuf_XMn1off xbuf_XMinvn".split()),
]

# Capacitors and resistors above the PMOS row and below the NMOS row, by left edge.
# Each sits over the devices on its node. Cc is over the cascodes and Cf beside the
# detector's stage.
TOP_PASSIVES = [("xea_Xcf1", 20.0), ("xea_Xcf2", 100.0), ("xea_Xcnc", 160.0), ("xcc", 330.0),
                ("xcx", 400.5), ("xbuf_Xcn", 423.0), ("xbuf_Xcdet", 473.0)]
BOTTOM_PASSIVES = [("xspike_Xcfb", 60.0), ("xspike_Xcf", 95.0), ("xspike_Xcd", 153.5),
                   ("xspike_Xcn", 186.0), ("xea_Xccg", 209.0), ("xcib", 343.0), ("xrib", 388.0),
                   ("xea_Xrcg", 435.0)]

FREE_COLUMN = 2.5
GAP = 0.5
GROUP_GAP = 3.0


# rows

class Row:
    """Fingers beside the channel: NMOS below it, PMOS above it, each with its taps."""

    def __init__(self, canvas, devices, groups, pmos):
        self.canvas, self.pmos = canvas, pmos
        self.terminals = []     # (net, x, y)
        self.fingers = []       # (x, path, model, nets, finger width, length)
        self.groups = []        # (x1, x2, bulk)
        self.free = []          # (x1, x2) columns with no finger
        used = {}
        x = 0.0
        for bulk, tokens in groups:
            start = x
            if pmos:
                x += 1.5
            for position, token in enumerate(tokens):
                if token == "|":
                    self.free.append((x, x + FREE_COLUMN))
                    x += FREE_COLUMN
                    continue
                if token == "dummy":
                    neighbour = next(t for t in tokens[position + 1:] + tokens[::-1]
                                     if t not in ("dummy", "|"))
                    path, model, _, params = devices[neighbour]
                    rail = bulk if pmos else "vss"
                    nets = [rail] * 4
                    path = "dummy"
                else:
                    path, model, nets, params = devices[token]
                    used[token] = used.get(token, 0) + 1
                fingers = int(params.get("ng", "1"))
                width = microns(params["w"]) / fingers
                length = microns(params["l"])
                self.fingers.append((x, path, model, nets, width, length))
                x += length + 0.68 + GAP
            self.groups.append((start, x, bulk))
            x += GROUP_GAP if pmos else 0.0
        self.length = x
        self.used = used
        self.tallest = max(f[4] for f in self.fingers)

    def draw(self, edge):
        """Fingers with their tap-side active edge on y = edge."""
        canvas = self.canvas
        sign = -1 if self.pmos else 1
        for x, path, model, nets, width, length in self.fingers:
            drain, gate, source, bulk = nets
            y0 = edge - width if self.pmos else edge
            pcell = "pmosHV" if self.pmos else "nmosHV"
            canvas.place(pcell, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": "1"}, x, y0)
            strip_s, strip_d = x + 0.15, x + length + 0.53
            gate_x = x + 0.34 + length / 2

            # sources on the rail go straight to the tap strip
            rail = bulk if self.pmos else "vss"
            near = y0 + 0.2 if self.pmos else y0 + width - 0.2
            for strip, net in ((strip_s, source), (strip_d, drain)):
                if net == rail:
                    canvas.box("Metal1", strip - 0.08, edge, strip + 0.08, edge - sign * 0.9)
                else:
                    canvas.box("Metal1", strip - 0.105, near - 0.22, strip + 0.105, near + 0.22)
                    self.terminals.append((net, strip, near))

            # gate contact at the channel-side end
            end = y0 if self.pmos else y0 + width
            canvas.box("GatPoly", x + 0.34, end, x + 0.34 + length, end + sign * 0.62)
            contact = end + sign * 0.43
            canvas.box("Cont", gate_x - 0.08, contact - 0.08, gate_x + 0.08, contact + 0.08)
            pad = end + sign * 0.85
            canvas.box("Metal1", gate_x - 0.13, contact - sign * 0.13, gate_x + 0.13, pad + sign * 0.15)
            self.terminals.append((gate, gate_x, pad))
        self.taps(edge)

    def taps(self, edge):
        canvas = self.canvas
        if not self.pmos:
            x1, x2 = -2.0, self.length + 1.0
            canvas.place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": "0.78u"}, x1, edge - 1.53)
            canvas.box("Metal1", x1, edge - 1.3, x2, edge - 0.8)
            canvas.box("ThickGateOx", x1 - 0.5, edge - 2.2, x2 + 0.5, edge + self.tallest + 1.6)
            self.terminals.append(("vss", x1 + 0.6, edge - 1.05))
            self.tie_x = [x1 + 0.6]
            return
        self.tie_x = []
        for x1, x2, bulk in self.groups:
            canvas.place("ntap1", {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, edge + 0.75)
            canvas.box("Metal1", x1, edge + 0.8, x2, edge + 1.3)
            top, bottom = edge + 2.5, edge - self.tallest - 1.7
            canvas.box("NWell", x1 - 0.62, bottom, x2 + 0.62, top)
            canvas.box("pSD", x1 + 1.32, edge - self.tallest - 0.4, x2 - GAP + 0.18, edge + 0.4)
            canvas.box("ThickGateOx", x1 - 0.62, bottom, x2 + 0.62, top)
            self.terminals.append((bulk, x1 + 0.6, edge + 1.05))
            self.tie_x.append(x1 + 0.6)


# passives

class Passive:
    """A capacitor or resistor beside a row, whose two terminals drop on Metal5 into the channel."""

    def __init__(self, canvas, device, x, base, up):
        self.canvas = canvas
        path, model, nets, params = device
        self.nets = nets[:2]
        self.model = model
        self.up = up                # the channel is above
        w, l = microns(params["w"]), microns(params["l"])
        if model == "cap_cmim":
            y = base - l if up else base
            canvas.place("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
            self.span = (x - 0.6, x + w + 0.6)
            self.edge = (y + l + 0.6) if up else (y - 0.6)
        else:
            # resistors lie along the row, terminals at the two ends
            pcell = "rppd" if model == "rppd" else "rhigh"
            cell = canvas.layout.create_cell(pcell, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
            turn = db.DCplxTrans(1.0, 90, False, 0, 0)
            box = cell.dbbox().transformed(turn)
            shift = db.DCplxTrans(x - box.left, (base - box.top) if up else (base - box.bottom))
            trans = shift * turn
            canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
            metal = canvas.layout.layer(*LAYER["Metal1"])
            pads = sorted((s.dbox.transformed(trans) for s in cell.each_shape(metal)),
                          key=lambda b: b.center().x)
            self.pads = [pads[0].center(), pads[-1].center()]
            self.span = (x, x + box.width())
            self.edge = None
        self.width = self.span[1] - self.span[0]

    def drops(self, columns):
        """Chooses a free column for each terminal and draws up to the channel's edge."""
        canvas = self.canvas
        sign = 1 if self.up else -1
        if self.model == "cap_cmim":
            inside = (self.span[0] + 1.6, self.span[1] - 1.6)
            top_x = columns.take(inside, prefer=inside[0] + 1.0)
            bottom_x = columns.take(inside, prefer=inside[1] - 1.0)

            # top plate: a TopMetal1 tab past the plate to a Metal5 island
            island = self.edge + sign * 1.5
            canvas.box("TopMetal1", top_x - 0.82, self.edge - sign * 1.6, top_x + 0.82, island + sign * 1.2)
            canvas.box("TopVia1", top_x - 0.21, island + sign * 0.29, top_x + 0.21, island + sign * 0.71)
            canvas.box("Metal5", top_x - 0.5, island, top_x + 0.5, island + sign * 1.0)
            starts = [(self.nets[0], top_x, island + sign * 0.5), (self.nets[1], bottom_x, self.edge - sign * 0.3)]
        else:
            starts = []
            for net, pad in zip(self.nets, self.pads):
                column = columns.take(self.span, prefer=pad.x)
                canvas.stack(pad.x, pad.y, 1, 5)
                canvas.box("Metal5", min(pad.x, column) - 0.15, pad.y - 0.15,
                           max(pad.x, column) + 0.15, pad.y + 0.15)
                starts.append((net, column, pad.y))
        return starts


class Columns:
    """Free x positions in the channel for Metal5 drops, away from the PMOS Metal4 lines."""

    def __init__(self, blocked, free):
        self.blocked = sorted(blocked)
        self.free = free
        self.taken = []

    def ok(self, x):
        if any(abs(x - b) < 0.75 for b in self.blocked):
            return False
        return all(abs(x - t) >= 2.0 for t in self.taken)

    def take(self, span, prefer):
        candidates = [prefer + sign * step * 0.05 for step in range(4000) for sign in (1, -1)]
        for x in candidates:
            if span[0] + 0.3 <= x <= span[1] - 0.3 and self.ok(x):
                self.taken.append(x)
                return x
        raise SystemExit(f"no free column for a drop between x = {span[0]:.1f} and {span[1]:.1f}")


# channel
# High-impedance and signal nets never lie beside each other: a net that sits at DC in
# operation (a rail, an enable, a switch node) runs between each pair.
TRACK_PITCH = 0.8
SENSITIVE = {"x", "casc", "fold", "gate", "fb", "vs", "itrack", "xea_itail", "xea_md",
             "xea_mc", "xea_ma", "xea_ncasc", "xspike_tia_in", "xspike_spike_gate", "xbuf_n1",
             "xea_tail", "ibias", "cascode_gate"}
QUIET = {"vss", "vdd", "en_h", "hi_h1", "hi_h0", "ramp", "limit", "vref", "xea_en_hb",
         "xspike_en_hb", "xbuf_en_hb", "xea_pbias", "xea_nth", "xbuf_nnh", "xbuf_nuh",
         "xspike_nst", "xbuf_cdet", "xspike_blank", "xspike_prm"}

def route(canvas, nmos, pmos, drops, bottom, pitch=TRACK_PITCH):
    """One Metal3 track a net. NMOS terminals rise on Metal2, PMOS terminals and the
    passives' drops come down on Metal4 and Metal5."""
    spans = {}
    for net, x, _ in nmos + pmos + drops:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    by_span = sorted(spans, key=lambda n: (spans[n][0], spans[n][1]))
    sensitive = [n for n in by_span if n in SENSITIVE]
    quiet = [n for n in by_span if n in QUIET]
    order = []
    for index, net in enumerate(sensitive):
        order.append(net)
        if index < len(quiet):
            order.append(quiet[index])
    order += quiet[len(sensitive):]
    order += [n for n in by_span if n not in order]
    track = {net: bottom + 0.5 + pitch * i for i, net in enumerate(order)}
    for net, (low, high) in spans.items():
        y = track[net]
        if high - low < 0.2:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        canvas.box("Metal3", low - 0.2, y - 0.13, high + 0.2, y + 0.13)
        if net in PORTS:
            canvas.text("Metal3.text", net, low, y)
    for net, x, y in nmos:
        canvas.stack(x, y, 1, 2)
        canvas.box("Metal2", x - 0.1, y, x + 0.1, track[net] + 0.145)
        canvas.via("Via2", x, track[net])
    for net, x, y in pmos:
        canvas.stack(x, y, 1, 4)
        canvas.box("Metal4", x - 0.1, y, x + 0.1, track[net] - 0.145)
        canvas.via("Via3", x, track[net])
    for net, x, y in drops:
        canvas.box("Metal5", x - 0.15, y, x + 0.15, track[net] + (0.145 if y < track[net] else -0.145))
        canvas.via("Via4", x, track[net])
        canvas.box("Metal4", x - 0.28, track[net] - 0.13, x + 0.28, track[net] + 0.13)
        canvas.via("Via3", x, track[net])
    return bottom + 0.5 + pitch * len(order)


def check_counts(devices, rows):
    """Every finger of every device placed exactly once."""
    placed = {}
    for row in rows:
        for name, count in row.used.items():
            placed[name] = placed.get(name, 0) + count
    errors = []
    for name, (path, model, nets, params) in devices.items():
        if model.startswith("sg13_hv"):
            want = int(params.get("ng", "1"))
            if placed.get(name, 0) != want:
                errors.append(f"{name}: {placed.get(name, 0)} of {want} fingers placed")
    for name in placed:
        if name not in devices:
            errors.append(f"{name}: no such device")
    if errors:
        raise SystemExit("placement does not match the schematic:\n  " + "\n  ".join(errors))


def main(out):
    subckts = read_subckts(os.path.join(CELLS, "ldo_core.spice"))
    devices = {d[0]: d for d in flatten(subckts, "ldo_core")}
    canvas = Canvas()
    nmos = Row(canvas, devices, NMOS_ROW, pmos=False)
    pmos = Row(canvas, devices, PMOS_ROW, pmos=True)
    check_counts(devices, [nmos, pmos])
    passives = [name for name, _ in TOP_PASSIVES + BOTTOM_PASSIVES]
    missing = [n for n, d in devices.items() if not d[1].startswith("sg13_hv") and n not in passives]
    if missing:
        raise SystemExit(f"passives not placed: {missing}")

    # NMOS row at the bottom, channel, PMOS row
    nmos.draw(0.0)
    channel = nmos.tallest + 1.6
    columns = Columns([x for _, x, _ in []], [])
    # the channel's height is known once the nets are counted, so PMOS terminals are
    # collected first with a provisional edge and the row is drawn at its final place
    nets = {n for n, _, _ in nmos.terminals}
    probe = Row(Canvas(), devices, PMOS_ROW, pmos=True)
    probe.draw(0.0)
    nets |= {n for n, _, _ in probe.terminals}
    for name in passives:
        nets |= set(devices[name][2][:2])
    top = channel + 0.5 + TRACK_PITCH * (len(nets) + 1)
    pmos_edge = top + pmos.tallest + 1.1
    pmos.draw(pmos_edge)
    columns = Columns([x for _, x, _ in pmos.terminals], pmos.free)

    drops = []
    for row, base, up in ((TOP_PASSIVES, pmos_edge + 6.0, False), (BOTTOM_PASSIVES, -8.0, True)):
        right = -1e9
        for name, x in row:
            part = Passive(canvas, devices[name], x, base, up)
            if part.span[0] < right + 3.0:
                raise SystemExit(f"{name} overlaps its left neighbour")
            right = part.span[1]
            drops += part.drops(columns)

    end = route(canvas, nmos.terminals, pmos.terminals, drops, channel)
    if end > top + 0.01:
        raise SystemExit(f"channel overflows: tracks end at {end:.2f}, PMOS row starts at {top:.2f}")

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)
    print(f"{out}: {len(nmos.fingers)} NMOS and {len(pmos.fingers)} PMOS fingers, "
          f"{len(passives)} passives, {len(nets)} nets")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/core/ldo_core.gds")
