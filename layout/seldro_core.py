# SELDRO core layout

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOP = "seldro_core"
SCHEMATIC = ROOT / "circuits" / "seldro_core.sp"
GDS = ROOT / "build" / "gds" / "seldro_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "seldro_core.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# drawing rules and sizes, in um
SD = 0.29            # source or drain column, contact plus 0.055 to each gate
CUT = 0.17           # licon and mcon
BAR_GAP = 0.17       # diffusion edge to gate contact bar, keeps licon 0.25 from pdiff
BAR = 0.33           # gate contact bar height
STRAP = 0.29         # met1 strap height
M2W = 0.14           # met2 line width; via pads are wider
M3W = 0.33           # met3 track width, encloses via2
M3S = 0.30
FINGER_MAX = 5.0     # ring switches
TALL_FINGER_MAX = 16.0   # headers and footers: narrow for a short pitch, short enough for the latch-up rule
BUFFER_FINGER_MAX = 2.0
STUB_STEP = 0.53     # met2 stub to shield, centre to centre
H_GAP = 0.2          # diffusion to the strap shared by a stacked pair
SHARED = 1.05        # diffusion to diffusion across a shared strap, contacts in two rows
ROW_GAP = 1.5        # diffusion to diffusion across facing gate bars
DIVIDER_SLOT = 1.32  # three columns per divider device
COLUMN = 0.44        # divider vertical pitch
DUMMY_PLATES = (2.08, 2.065, 0.81, 1.47)  # um, widths of the dummy clkb plates, set in extraction
PLATE_HEIGHT = 2.0
BUNDLE_SPACE = 0.30  # met3 node track to shield
TRACK_END = 0.30     # met3 node track beyond its outermost via
GATE_CLEARANCE = 0.6  # switch gate contact to the nearest node track
# Bundle rows of r0 to r4, top down. The local rows under the bundle load the rows
# unevenly, and this order was chosen in extraction to keep the five nodes alike.
TRACK_ROWS = (3, 2, 1, 4, 0)
DIFF_SPACE = 0.27    # diffusion to diffusion in one implant
SPREAD_LIMIT = 1.0   # percent, between the five extracted ring node capacitances
PHASES = "xphases."  # instance of the ring, buffers and divider inside the core
LOOP = "xloop."      # instance of the duty loop inside the core


# Read the schematic

def parse_spice(path, params=None, subckts=None):
    params = {} if params is None else params
    subckts = {} if subckts is None else subckts
    current = None
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line[6:]):
                params[name] = float(evaluate(value, params))
        elif keyword == ".subckt":
            current = subckts[words[1]] = {"name": words[1], "ports": words[2:], "items": []}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            values = dict(re.findall(r"(\w+)=(\{[^}]*\}|[^\s]+)", line))
            nets = [word for word in words[1:] if "=" not in word]
            current["items"].append((words[0], nets[:-1], nets[-1], values))
        elif keyword.startswith("c") and current is not None:
            # Wire estimates have no drawn shape. LVS refuses them, so they must
            # leave the schematic once their block is drawn.
            print(f"layout: wire estimate {words[0]} in {current['name']} not drawn")
        elif keyword == ".include":
            parse_spice(path.parent / words[1].strip("'\""), params, subckts)
        elif keyword not in (".end", ".option", ".options"):
            raise SystemExit(f"unparsed line in {path.name}: {line}")
    return params, subckts


def evaluate(text, params):
    text = text.strip("{}")
    return eval(text, {"__builtins__": {}}, dict(params))


def flatten(subckts, params, name, prefix="", nets=None):
    ports = subckts[name]["ports"]
    mapping = dict(zip(ports, nets or ports))
    devices = []
    for instance, pins, model, values in subckts[name]["items"]:
        path = f"{prefix}{instance}"
        local = [mapping.get(pin, f"{prefix}{pin}") for pin in pins]
        if model in subckts:
            devices += flatten(subckts, params, model, path + ".", local)
        elif model.startswith("sky130_fd_pr__res_high_po_"):
            width = float(model.rsplit("_", 1)[1].replace("p", "."))
            devices.append({"name": path, "r0": local[0], "r1": local[1], "b": local[2],
                            "model": model.split("__")[1], "w": width,
                            "l": round(evaluate(values["l"], params), 4)})
        elif model.startswith("sky130_fd_pr__cap_mim"):
            w, l = (round(evaluate(values[key], params), 4) for key in ("w", "l"))
            devices.append({"name": path, "c0": local[0], "c1": local[1],
                            "model": model.split("__")[1], "w": w, "l": l})
        elif model.startswith("sky130_fd_pr__"):
            w, l = (round(evaluate(values[key], params), 4) for key in ("w", "l"))
            nf = int(evaluate(values.get("nf", "1"), params))
            devices.append({"name": path, "d": local[0], "g": local[1], "s": local[2], "b": local[3],
                            "model": model.split("__")[1], "w": w, "l": l, "nf": nf})
        else:
            raise SystemExit(f"unknown model {model} in {path}")
    return devices


# Shapes

def snap(value):
    return int(round(value * 200)) * 5


def grid(value):
    return snap(value) / 1000


class Canvas:
    def __init__(self, name=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name or TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
        return (x1, y1, x2, y2)

    def centred(self, layer, x, y, width, height):
        x, y = grid(x), grid(y)
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def mcon(self, x, y):
        self.centred("mcon", x, y, CUT, CUT)
        return self.centred("met1", x, y, 0.29, 0.29)

    def via1(self, x, y):
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.26, 0.32)
        return self.centred("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("met2", x, y, 0.28, 0.37)
        return self.centred("met3", x, y, M3W, M3W)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("met3", x, y, 0.38, 0.65)
        return self.centred("met4", x, y, 0.33, 0.33)

    def stack(self, x, y):
        self.mcon(x, y)
        return self.via1(x, y)

    def resistor(self, x, y0, length, width):
        """Kit high-resistance poly piece, body upward from y0, heads on met1.

        Drawn as the kit's generator draws it: a 0.19 um slot contact 2 um
        long in each head, poly 2.08 um past the body, and the resistor
        marker, p+ implant and npc over the whole piece. Magic extracts the
        body under the poly resistor marker as its length. The implant is
        wide enough to merge with a neighbour at a 0.83 um pitch.
        """
        if width > 0.7:
            raise SystemExit(f"poly resistor {width} um wide: only one slot contact is drawn")
        x, y0 = grid(x), grid(y0)
        y1 = y0 + length
        half = width / 2
        self.box("poly", x - half, y0 - 2.08, x + half, y1 + 2.08)
        self.box("polyres", x - half, y0, x + half, y1)
        self.box("psdm", x - half - 0.255, y0 - 2.19, x + half + 0.255, y1 + 2.19)
        self.box("npc", x - half - 0.095, y0 - 2.175, x + half + 0.095, y1 + 2.175)
        self.box("rpm", x - half - 0.46, y0 - 2.28, x + half + 0.46, y1 + 2.28)
        heads = []
        for start, sign in ((y0, -1), (y1, 1)):
            self.box("licon", x - 0.095, start, x + 0.095, start + sign * 2.0)
            self.box("li", x - half, start - sign * 0.08, x + half, start + sign * 2.08)
            for index in range(6):
                self.centred("mcon", x, start + sign * (0.1 + index * 0.36), CUT, CUT)
            self.box("met1", x - 0.145, start - sign * 0.055, x + 0.145, start + sign * 2.05)
            heads.append(start + sign * 1.0)
        return heads

    def mim(self, x0, y0, width, length):
        """Kit MIM capacitor: capm on the met3 bottom plate, met4 top plate on a via3 array."""
        x0, y0 = grid(x0), grid(y0)
        self.box("capm", x0, y0, x0 + width, y0 + length)
        bottom = self.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
        top = self.box("met4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)
        columns = int((width - 0.8 - 0.2) // 0.4) + 1
        rows = int((length - 0.8 - 0.2) // 0.4) + 1
        for column in range(columns):
            for row in range(rows):
                self.centred("via3", x0 + 0.5 + column * 0.4, y0 + 0.5 + row * 0.4, 0.2, 0.2)
        return top, bottom

    def li_contacts(self, x1, x2, y):
        """Licons along a horizontal li strip, 0.08 clear of its ends."""
        count = int((x2 - x1 - 0.16 - CUT + 1e-6) // 0.34) + 1
        start = grid((x1 + x2) / 2 - (count - 1) * 0.34 / 2)
        for index in range(count):
            self.centred("licon", start + index * 0.34, y, CUT, CUT)

    def hline(self, layer, x1, x2, y, width):
        y = grid(y)
        return self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        x = grid(x)
        return self.box(layer, x - width / 2, y1, x + width / 2, y2)


def island_width(count, length, dummies=False):
    total = count + 2 * dummies
    return (total + 1) * SD + total * length


def fingers(width, limit, even):
    count = max(1, math.ceil(width / limit - 1e-9))
    if even:
        count = max(2, count + count % 2)
    finger = round(width / count * 200) / 200
    if abs(finger * count - width) > 0.002 * width:
        raise SystemExit(f"width {width} can't be split into {count} fingers on the 5 nm grid")
    return count, finger


class Device:
    """A straight multi-finger MOS with a gate contact bar on one side.

    Columns alternate between role 'a' (outer ends) and 'b'. With dummies,
    one extra finger at each end has its gate and its outer column on role
    'a', so it is a shorted dummy whenever 'a' is a supply.
    """

    def __init__(self, canvas, x0, y0, width, length, count, kind, lvt, gate_side, dummies=False):
        x0, y0 = grid(x0), grid(y0)
        self.canvas, self.x0, self.y0, self.w, self.l = canvas, x0, y0, width, length
        self.kind, self.gate_side, self.dummies = kind, gate_side, dummies
        total = count + 2 * dummies
        self.width = (total + 1) * SD + total * length
        self.y1 = y0 + width
        self.columns = [x0 + SD / 2 + index * (SD + length) for index in range(total + 1)]
        self.roles = []
        for index in range(total + 1):
            real = index - dummies
            self.roles.append("a" if real < 0 or real > count or real % 2 == 0 else "b")
        self.gates = [x0 + SD + index * (SD + length) for index in range(total)]
        real_gates = self.gates[dummies:total - dummies]
        self.sign = 1 if gate_side == "top" else -1
        edge = self.y1 if gate_side == "top" else y0
        outer_edge = y0 if gate_side == "top" else self.y1
        self.gate_edge, self.outer_edge = edge, outer_edge

        # diffusion and fingers
        canvas.box("diff", x0, y0, x0 + self.width, self.y1)
        bar_near = edge + self.sign * BAR_GAP
        bar_far = bar_near + self.sign * BAR
        self.gate_y = bar_near + self.sign * BAR / 2
        for index, gx in enumerate(self.gates):
            dummy = index < dummies or index >= total - dummies
            top = bar_far if not dummy else edge + self.sign * 0.13
            bottom = outer_edge - self.sign * (0.13 if not dummy else BAR_GAP)
            canvas.box("poly", gx, bottom, gx + length, top)
        bar_x1, bar_x2 = real_gates[0], real_gates[-1] + length
        if bar_x2 - bar_x1 < BAR:
            middle = (bar_x1 + bar_x2) / 2
            bar_x1, bar_x2 = middle - BAR / 2, middle + BAR / 2
        canvas.box("poly", bar_x1, bar_near, bar_x2, bar_far)
        canvas.li_contacts(bar_x1, bar_x2, self.gate_y)
        canvas.box("npc", bar_x1 - 0.02, self.gate_y - CUT / 2 - 0.1, bar_x2 + 0.02, self.gate_y + CUT / 2 + 0.1)
        self.bar = (bar_x1, bar_x2)
        self.gate_li = canvas.hline("li", bar_x1, bar_x2, self.gate_y, CUT)
        if lvt:
            canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.width + 0.18, self.y1 + 0.18)

        # source and drain contacts
        count_y = int((width - 0.12 - CUT + 1e-6) // 0.34) + 1
        start = grid(y0 + width / 2 - (count_y - 1) * 0.34 / 2)
        self.contact_y = (start - CUT / 2, start + (count_y - 1) * 0.34 + CUT / 2)
        for cx in self.columns:
            for index in range(count_y):
                canvas.centred("licon", cx, start + index * 0.34, CUT, CUT)
            canvas.vline("li", cx, self.contact_y[0] - 0.085, self.contact_y[1] + 0.085, CUT)

        # dummy gates tied to their outer column, on the outer side
        if dummies:
            pad_near = outer_edge - self.sign * BAR_GAP
            pad_y = pad_near - self.sign * BAR / 2
            for gx, cx, outward in ((self.gates[0], self.columns[0], -1), (self.gates[-1], self.columns[-1], 1)):
                pad_w = max(length, BAR)
                px1 = gx if outward > 0 else gx + length - pad_w
                canvas.box("poly", px1, pad_near, px1 + pad_w, pad_near - self.sign * BAR)
                middle = px1 + pad_w / 2
                canvas.centred("licon", middle, pad_y, CUT, CUT)
                canvas.centred("npc", middle, pad_y, CUT + 0.2, CUT + 0.2)
                canvas.box("li", cx - CUT / 2, self.outer_cut(), cx + CUT / 2, pad_y - self.sign * CUT / 2)
                canvas.box("li", min(cx, middle) - CUT / 2 - 0.08, pad_y - CUT / 2,
                           max(cx, middle) + CUT / 2 + 0.08, pad_y + CUT / 2)

    def outer_cut(self):
        return self.contact_y[0] if self.gate_side == "top" else self.contact_y[1]

    def columns_of(self, role):
        return [cx for cx, r in zip(self.columns, self.roles) if r == role]

    def inner(self, role, x_extend=()):
        """Met1 strap over the diffusion joining every column of one role."""
        xs = self.columns_of(role)
        y = (self.y0 + self.y1) / 2
        for cx in xs:
            self.canvas.mcon(cx, y)
        self.canvas.hline("met1", min(xs + list(x_extend)) - 0.145, max(xs + list(x_extend)) + 0.145, y, STRAP)
        return y

    def outer(self, role, gap):
        """Met1 strap beside the diffusion, opposite the gate bar, joining one role."""
        xs = self.columns_of(role)
        near = self.outer_edge - self.sign * gap
        y = near - self.sign * STRAP / 2
        for cx in xs:
            self.canvas.box("li", cx - CUT / 2, self.outer_cut(), cx + CUT / 2, y - self.sign * CUT / 2)
            self.canvas.mcon(cx, y)
        self.strap = self.canvas.hline("met1", min(xs) - 0.145, max(xs) + 0.145, y, STRAP)
        return y

    def tie(self, supply_y):
        """Gate and drains onto the supply of the outer columns, for a dummy copy."""
        x = self.columns[0]
        self.inner("b", [x])
        self.gate_reach(x)
        self.canvas.mcon(x, self.gate_y)
        self.canvas.vline("met1", x, self.gate_y, supply_y, STRAP)

    def to_tap(self, role, tap_y):
        """Li from every column of one role to a tap strip beside the diffusion."""
        for cx in self.columns_of(role):
            self.canvas.box("li", cx - CUT / 2, self.outer_cut(), cx + CUT / 2, tap_y)

    def gate_reach(self, x):
        """Stretch the gate li to reach x, for a contact there."""
        x1, x2 = min(self.gate_li[0], x - 0.165), max(self.gate_li[2], x + 0.165)
        self.gate_li = self.canvas.hline("li", x1, x2, self.gate_y, CUT)
        return self.gate_y


def join_straps(canvas, upper, lower):
    """Fill between two outer straps of one net, whose contacts sit in two rows."""
    x1 = max(upper.strap[0], lower.strap[0])
    x2 = min(upper.strap[2], lower.strap[2])
    canvas.box("met1", x1, lower.strap[3], x2, upper.strap[1])


def tap_rail(canvas, kind, x1, x2, y):
    """Tap strip under a met1 rail, centred at y."""
    canvas.box("tap", x1, y - 0.205, x2, y + 0.205)
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    canvas.li_contacts(x1 + 0.04, x2 - 0.04, y)
    canvas.hline("li", x1 + 0.04, x2 - 0.04, y, CUT)
    count = int((x2 - x1 - 0.6) // 0.36) + 1
    for index in range(count):
        canvas.centred("mcon", x1 + 0.3 + index * 0.36, y, CUT, CUT)
    canvas.hline("met1", x1, x2, y, 0.48)
    return y


def implant(canvas, kind, x1, y1, x2, y2):
    canvas.box("psdm" if kind == "p" else "nsdm", x1, y1, x2, y2)


# Floorplan

def build():
    params, subckts = parse_spice(SCHEMATIC)
    devices = {}
    for device in flatten(subckts, params, TOP):
        for key in ("name", "d", "g", "s", "b"):
            if key in device and device[key].startswith(PHASES):
                device[key] = device[key][len(PHASES):]
        devices[device["name"]] = device
    print(f"layout: {len(devices)} devices read from {SCHEMATIC.relative_to(ROOT)}")

    drawn = set()

    def spec(name):
        device = devices[name]
        drawn.add(name)
        return device, ("p" if device["model"].startswith("pfet") else "n"), device["model"].endswith("_lvt")

    # each copy is drawn from one size, so its copies must agree
    def same(names):
        found = [spec(name) for name in names]
        sizes = {(device["model"], device["w"], device["l"]) for device, _, _ in found}
        if len(sizes) != 1:
            raise SystemExit(f"{', '.join(names)} differ: {sizes}")
        return found[0][0]

    # sizes from the schematic
    stage = [{role: spec(f"xring.x{role}{k}") for role in ("h", "p", "n", "f", "c")} for k in range(5)]
    header, pswitch, nswitch, footer = (same([f"xring.x{role}{k}" for k in range(5)]) for role in "hpnf")
    header_n, header_w = fingers(header["w"], TALL_FINGER_MAX, True)
    footer_n, footer_w = fingers(footer["w"], TALL_FINGER_MAX, True)
    pswitch_n, pswitch_w = fingers(pswitch["w"], FINGER_MAX, True)
    nswitch_n, nswitch_w = fingers(nswitch["w"], FINGER_MAX, True)
    clamp_p = same([f"xring.xc{k}" for k in range(5) if stage[k]["c"][1] == "p"])
    clamp_n = same([f"xring.xc{k}" for k in range(5) if stage[k]["c"][1] == "n"])
    buffer = {role: same([f"xbuf{k}.x{role}" for k in range(5)]) for role in ("pc", "p1", "n1", "p2", "n2")}
    clock_inputs = ["xdiv.xin"] + [f"xload{k}" for k in range(1, 5)]
    ci_p = same([f"{name}.xpi" for name in clock_inputs])
    ci_n = same([f"{name}.xni" for name in clock_inputs])
    buffer_fingers = {role: fingers(buffer[role]["w"], BUFFER_FINGER_MAX, role == "pc") for role in buffer}
    for k in range(5):
        pc, p1 = devices[f"xbuf{k}.xpc"], devices[f"xbuf{k}.xp1"]
        if (pc["s"], pc["d"], pc["b"], p1["b"]) != ("vdda", p1["s"], "vdda", "vdda"):
            raise SystemExit(f"buffer {k}: the correcting header is drawn only as a header on vdda above xp1")
    second_w = max(island_width(buffer_fingers[r][0], buffer[r]["l"]) for r in ("p2", "n2"))

    step = STUB_STEP
    x_mid_stub, x_a, x_c = -4 * step, -2 * step, 2 * step
    shields = (-3 * step, -step, step, 3 * step)
    pitch = max(island_width(header_n, header["l"], True) + 0.8, island_width(footer_n, footer["l"], True) + 0.8,
                island_width(pswitch_n, pswitch["l"]) + 1.6, island_width(nswitch_n, nswitch["l"]) + 1.6,
                8 * step, second_w + 2.2,
                0.8 + SD / 2 + 0.45 + 2 * DIFF_SPACE
                + island_width(buffer_fingers["p1"][0], buffer["p1"]["l"])
                + island_width(buffer_fingers["pc"][0], buffer["pc"]["l"]))
    pitch = math.ceil(pitch * 50) / 50
    print(f"layout: stage pitch {pitch:.2f} um; fingers: header {header_n} x {header_w}, "
          f"PMOS switch {pswitch_n} x {pswitch_w}, NMOS switch {nswitch_n} x {nswitch_w}, "
          f"footer {footer_n} x {footer_w}")

    canvas = Canvas()
    x_vdda, x_vssa, x_pd, x_labels = 0.0, 0.8, 1.6, 2.6
    # the header and the first PMOS reach further left of a site's centre than half a pitch
    site_left = 0.45 + DIFF_SPACE + island_width(buffer_fingers["p1"][0], buffer["p1"]["l"]) \
        + island_width(buffer_fingers["pc"][0], buffer["pc"]["l"])
    first_column = 4.2 + max(pitch, site_left + pitch / 2)
    centres = [first_column + pitch / 2 + k * pitch for k in range(5)]
    dummy_centres = [centres[0] - pitch, centres[-1] + pitch]
    x_left, x_right = 3.9, centres[-1] + 1.5 * pitch + 0.3

    # ring P section, down from the vdda rail
    y_vdda = 0.0
    tap_rail(canvas, "n", x_left, x_right, y_vdda)
    y_vbp = y_vdda - 0.55
    header_top = y_vbp - (CUT / 2 + 0.08 + BAR_GAP)
    headers = []
    for xc in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        width = island_width(header_n, header["l"], True)
        headers.append(Device(canvas, xc - width / 2, header_top - header_w, header_w, header["l"],
                              header_n, "p", True, "top", dummies=True))
    pswitch_top = header_top - header_w - SHARED
    pswitches = []
    for xc in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        width = island_width(pswitch_n, pswitch["l"])
        pswitches.append(Device(canvas, xc - width / 2, pswitch_top - pswitch_w, pswitch_w, pswitch["l"],
                                pswitch_n, "p", True, "bottom"))
    pswitch_gate = pswitches[0].gate_y
    for index, device in enumerate(headers):
        device.inner("a")
        for cx in (device.columns[1], device.columns[-2]):
            canvas.vline("met1", cx, (device.y0 + device.y1) / 2, y_vdda, STRAP)
        if index in (0, len(headers) - 1):
            device.tie(y_vdda)
        else:
            device.outer("b", H_GAP)
    x_bias_label = centres[-1] + pitch / 2
    canvas.hline("li", headers[1].bar[0], x_bias_label + 0.2, y_vbp, CUT)
    for index, device in enumerate(pswitches):
        device.outer("a", H_GAP)
        if index in (0, len(pswitches) - 1):
            device.tie((headers[index].y0 + headers[index].y1) / 2)
        else:
            device.inner("b")
            join_straps(canvas, headers[index], device)

    # local rows: first buffer inverter and power-down clamps, under the track bundle
    # and low enough that the bundle centred on them clears the PMOS switch gates
    row_pitch = M3W + BUNDLE_SPACE
    p_height = max(buffer_fingers["p1"][1], buffer_fingers["pc"][1], clamp_p["w"])
    n_height = max(buffer_fingers["n1"][1], clamp_n["w"], p_height)
    local_height = 2 * (0.205 + 0.3) + p_height + n_height + 2 * BAR_GAP + BAR / 2 + 6.5 * CUT + 0.08
    y_local_vdda = min(pswitch_gate - 0.6, pswitch_gate - GATE_CLEARANCE - 4 * row_pitch + local_height / 2)
    local_p_top = y_local_vdda - 0.205 - 0.3
    firsts, clamps, headers_pc = {}, {}, {}
    sites = list(enumerate(centres)) + [("left", dummy_centres[0]), ("right", dummy_centres[1])]
    for k, xc in sites:
        device, kind, lvt = spec("xbuf0.xp1")
        count, finger = buffer_fingers["p1"]
        width = island_width(count, device["l"])
        firsts[k, "p"] = Device(canvas, xc - 0.45 - width, local_p_top - finger, finger, device["l"], count,
                                kind, lvt, "bottom")
        pc = buffer["pc"]
        pc_count, pc_finger = buffer_fingers["pc"]
        headers_pc[k] = Device(canvas, xc - 0.45 - width - DIFF_SPACE - island_width(pc_count, pc["l"]),
                               local_p_top - pc_finger, pc_finger, pc["l"], pc_count, "p",
                               pc["model"].endswith("_lvt"), "bottom")
        clamps[k, "p"] = Device(canvas, xc + 0.8 - SD - clamp_p["l"] - SD / 2, local_p_top - clamp_p["w"],
                                clamp_p["w"], clamp_p["l"], 1, "p", clamp_p["model"].endswith("_lvt"), "bottom")
    local_p_devices = list(firsts.values()) + list(clamps.values()) + list(headers_pc.values())
    p_local_bottom = min(d.y0 for d in local_p_devices)
    y_pd_b = min(d.gate_y for d in local_p_devices) - 2 * CUT
    y_pd = y_pd_b - 2 * CUT
    # the N row is the P row mirrored, each device at the same distance from its tap
    local_n_top = y_pd - 2 * CUT - (CUT / 2 + 0.08 + BAR_GAP)
    n_local_bottom = local_n_top - max(buffer_fingers["n1"][1], clamp_n["w"], local_p_top - p_local_bottom)
    for k, xc in sites:
        device, kind, lvt = spec("xbuf0.xn1")
        count, finger = buffer_fingers["n1"]
        width = island_width(count, device["l"])
        firsts[k, "n"] = Device(canvas, xc - 0.45 - width, n_local_bottom, finger, device["l"], count, kind, lvt, "top")
        clamps[k, "n"] = Device(canvas, xc + 0.8 - SD - clamp_n["l"] - SD / 2, n_local_bottom,
                                clamp_n["w"], clamp_n["l"], 1, "n", clamp_n["model"].endswith("_lvt"), "top")
    y_local_vssa = n_local_bottom - 0.3 - 0.205
    tap_rail(canvas, "n", x_left, x_right, y_local_vdda)
    tap_rail(canvas, "p", x_left, x_right, y_local_vssa)
    for y in (y_local_vdda, y_local_vssa):
        canvas.hline("met1", x_vdda - 0.3, x_left + 0.1, y, 0.48)
    canvas.hline("li", x_labels - 0.3, centres[-1] + 1.5, y_pd_b, CUT)
    canvas.hline("li", x_pd - 0.2, centres[-1] + 1.5, y_pd, CUT)
    canvas.box("nwell", x_left - 0.4, y_vdda + 0.385, x_right + 0.4, p_local_bottom - 0.2)
    implant(canvas, "p", x_left - 0.4, y_vdda - 0.33, x_right + 0.4, y_local_vdda + 0.33)
    implant(canvas, "p", x_left - 0.4, y_local_vdda - 0.33, x_right + 0.4, p_local_bottom - 0.3)
    implant(canvas, "n", x_left - 0.4, local_n_top + 0.3, x_right + 0.4, y_local_vssa + 0.33)
    mid_y = {}
    node_pads = {k: [] for k in range(5)}
    y_vdcc, vdcc_x = y_pd_b - 0.1, []
    for k, xc in sites:
        for side, supply, line, gate_net in (("p", y_local_vdda, y_pd_b, "pd_b"), ("n", y_local_vssa, y_pd, "pd")):
            first, clamp = firsts[k, side], clamps[k, side]
            if side == "p":
                headers_pc[k].to_tap("a", supply)
            if side == "n" or k not in range(5):
                first.to_tap("a", supply)
            clamp.to_tap("a", supply)
            if k not in range(5):
                first.tie(supply)
                clamp.tie(supply)
                if side == "p":
                    headers_pc[k].tie(supply)
                continue

            # join the header's drain to the first PMOS's sources above the mid strap
            # and drop the header's gate onto the vdcc line
            if side == "p":
                header_pc = headers_pc[k]
                y_pcs = first.contact_y[1] - CUT / 2
                if y_pcs - (first.y0 + first.y1) / 2 < 0.445:
                    raise SystemExit("first PMOS is too short for the header strap above its mid strap")
                xs = header_pc.columns_of("b") + first.columns_of("a")
                for cx in xs:
                    canvas.mcon(cx, y_pcs)
                canvas.hline("met1", min(xs) - 0.145, max(xs) + 0.145, y_pcs, STRAP)
                gx = (header_pc.bar[0] + header_pc.bar[1]) / 2
                canvas.mcon(gx, header_pc.gate_y)
                canvas.vline("met1", gx, y_vdcc, header_pc.gate_y, 0.29)
                vdcc_x.append(gx)
            mid_y[k, side] = first.inner("b", [xc + x_mid_stub])
            canvas.via1(xc + x_mid_stub, mid_y[k, side])
            first.gate_reach(xc)
            canvas.stack(xc, first.gate_y)
            node_pads[k].append(first.gate_y)
            drain_y = clamp.inner("b", [xc])
            gx = clamp.gates[0] + clamp.l / 2
            if stage[k]["c"][1] == side:
                if stage[k]["c"][0]["g"] != gate_net:
                    raise SystemExit(f"clamp {k} gate is {stage[k]['c'][0]['g']}, drawn only for {gate_net}")
                canvas.via1(xc, drain_y)
                node_pads[k].append(drain_y)
                canvas.box("li", gx - CUT / 2, line, gx + CUT / 2, clamp.gate_y)
            else:
                canvas.mcon(gx, clamp.gate_y)
                canvas.box("met1", gx - 0.145, clamp.gate_y, clamp.columns[1] + 0.145, drain_y)
                canvas.vline("met1", clamp.columns[0], drain_y, supply, STRAP)

    # vdcc line over pd_b, out past the right dummy site
    x_vdcc = x_right + 1.0
    canvas.hline("met1", min(vdcc_x) - 0.145, x_vdcc + 0.145, y_vdcc, 0.23)

    # track bundle over the local rows, centred on their mirror line
    if abs(y_local_vdda - y_local_vssa - local_height) > 0.01:
        raise SystemExit(f"local rows are {y_local_vdda - y_local_vssa:.3f} um tall, planned {local_height:.3f} um")
    first_track = (y_local_vdda + y_local_vssa) / 2 + 4 * row_pitch
    # The NMOS switch gate pad must clear both the local vssa rail and the lowest track.
    nswitch_gate = min(y_local_vssa - 0.24 - 0.14 - 0.16 - 0.05, first_track - 8 * row_pitch - GATE_CLEARANCE)
    nswitch_top = nswitch_gate - BAR_GAP - BAR / 2
    rows = [grid(first_track + row_pitch - index * row_pitch) for index in range(11)]
    track_y = {k: rows[2 * row + 1] for k, row in enumerate(TRACK_ROWS)}
    shield_y = rows[0::2]

    # ring N section, down from the local rows
    nswitches, footers = [], []
    for xc in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        width = island_width(nswitch_n, nswitch["l"])
        nswitches.append(Device(canvas, xc - width / 2, nswitch_top - nswitch_w, nswitch_w, nswitch["l"],
                                nswitch_n, "n", nswitch["model"].endswith("_lvt"), "top"))
    if abs(nswitches[0].gate_y - nswitch_gate) > 0.006:
        raise SystemExit("NMOS switch gate bar is off its planned row")
    footer_top = nswitch_top - nswitch_w - SHARED
    for xc in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        width = island_width(footer_n, footer["l"], True)
        footers.append(Device(canvas, xc - width / 2, footer_top - footer_w, footer_w, footer["l"],
                              footer_n, "n", footer["model"].endswith("_lvt"), "bottom", dummies=True))
    y_vbn = footers[0].gate_y
    y_vssa = y_vbn - 0.55
    tap_rail(canvas, "p", x_left, x_right, y_vssa)
    implant(canvas, "n", x_left - 0.4, nswitch_top + 0.3, x_right + 0.4, y_vssa + 0.33)
    for index, device in enumerate(nswitches):
        device.outer("a", H_GAP)
        if index in (0, len(nswitches) - 1):
            device.tie((footers[index].y0 + footers[index].y1) / 2)
        else:
            device.inner("b")
    for index, device in enumerate(footers):
        device.inner("a")
        for cx in (device.columns[1], device.columns[-2]):
            canvas.vline("met1", cx, (device.y0 + device.y1) / 2, y_vssa, STRAP)
        if index in (0, len(footers) - 1):
            device.tie(y_vssa)
        else:
            device.outer("b", H_GAP)
            join_straps(canvas, nswitches[index], device)
    canvas.hline("li", footers[1].bar[0], x_bias_label + 0.2, y_vbn, CUT)

    # node stubs: A to the PMOS switch gate, B the stage output, C to the NMOS switch gate
    for k, xc in enumerate(centres):
        p_dev, n_dev = pswitches[k + 1], nswitches[k + 1]
        p_gate, n_gate, out = (int(net[1:]) for net in
                               (stage[k]["p"][0]["g"], stage[k]["n"][0]["g"], stage[k]["p"][0]["d"]))
        p_dev.gate_reach(xc + x_a)
        canvas.stack(xc + x_a, p_dev.gate_y)
        canvas.vline("met2", xc + x_a, track_y[p_gate] - 0.185, p_dev.gate_y + 0.16, M2W)
        canvas.via2(xc + x_a, track_y[p_gate])
        n_dev.gate_reach(xc + x_c)
        canvas.stack(xc + x_c, n_dev.gate_y)
        canvas.vline("met2", xc + x_c, n_dev.gate_y - 0.16, track_y[n_gate] + 0.185, M2W)
        canvas.via2(xc + x_c, track_y[n_gate])
        p_mid, n_mid = (p_dev.y0 + p_dev.y1) / 2, (n_dev.y0 + n_dev.y1) / 2
        canvas.vline("met2", xc, n_mid - 0.16, p_mid + 0.16, M2W)
        canvas.via1(xc, p_mid)
        canvas.via1(xc, n_mid)
        canvas.via2(xc, track_y[out])

        # fill between the via2 pad and a nearby via1 pad, to avoid a met2 notch
        for y in node_pads[k]:
            if abs(y - track_y[out]) < 0.7:
                canvas.box("met2", xc - 0.13, min(y, track_y[out]), xc + 0.13, max(y, track_y[out]))
    # vssa shields between the stubs, in the dummy columns too so every stub sees the same
    for xc in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        for offset in shields:
            canvas.vline("met2", xc + offset, min(nswitch_gate + 0.5, shield_y[-1] - 0.185),
                         max(pswitch_gate - 0.5, shield_y[0] + 0.185), M2W)
            for y in shield_y:
                canvas.via2(xc + offset, y)

    # node tracks, each as long as the longest reach, starting at its own first via
    reach = {k: [] for k in range(5)}
    for k, xc in enumerate(centres):
        reach[int(stage[k]["p"][0]["g"][1:])].append(xc + x_a)
        reach[int(stage[k]["p"][0]["d"][1:])].append(xc)
        reach[int(stage[k]["n"][0]["g"][1:])].append(xc + x_c)
    track_length = max(max(xs) - min(xs) for xs in reach.values()) + 2 * TRACK_END
    for k in range(5):
        track_x1 = min(reach[k]) - TRACK_END
        canvas.hline("met3", track_x1, track_x1 + track_length, track_y[k], M3W)
        canvas.label("met3", f"r{k}", track_x1 + 0.2, track_y[k])
    for y in shield_y:
        canvas.hline("met3", x_vssa - 0.2, dummy_centres[1] + shields[-1] + 0.5, y, M3W)
        canvas.via2(x_vssa, y)

    # second buffer inverters above the ring's vdda rail
    finger_p2 = buffer_fingers["p2"][1]
    finger_n2 = buffer_fingers["n2"][1]
    p2_bottom = y_vdda + 0.205 + 0.3
    n2_bottom = p2_bottom + finger_p2 + ROW_GAP
    y_vssa2 = n2_bottom + finger_n2 + 0.3 + 0.205
    ci_n_bottom = y_vssa2 + 0.205 + 0.3
    ci_p_bottom = ci_n_bottom + ci_n["w"] + ROW_GAP
    y_vdda3 = ci_p_bottom + ci_p["w"] + 0.3 + 0.205
    tap_rail(canvas, "p", x_left, x_right, y_vssa2)
    tap_rail(canvas, "n", x_left, x_right, y_vdda3)
    canvas.box("nwell", x_left - 0.4, y_vdda, x_right + 0.4, p2_bottom + finger_p2 + 0.2)
    canvas.box("nwell", x_left - 0.4, ci_p_bottom - 0.2, x_right + 0.4, y_vdda3 + 0.385)
    implant(canvas, "p", x_left - 0.4, y_vdda + 0.33, x_right + 0.4, p2_bottom + finger_p2 + 0.3)
    implant(canvas, "n", x_left - 0.4, n2_bottom - 0.3, x_right + 0.4, y_vssa2 - 0.33)
    implant(canvas, "n", x_left - 0.4, y_vssa2 + 0.33, x_right + 0.4, ci_n_bottom + ci_n["w"] + 0.3)
    implant(canvas, "p", x_left - 0.4, ci_p_bottom - 0.3, x_right + 0.4, y_vdda3 - 0.33)
    loads, phase_stacks = {}, {}
    for k, xc in sites:
        x_in = xc + x_mid_stub
        parts = {}
        for role, bottom, side in (("p2", p2_bottom, "top"), ("n2", n2_bottom, "bottom")):
            device, kind, lvt = spec(f"xbuf0.x{role}")
            count, finger = buffer_fingers[role]
            parts[role] = Device(canvas, x_in + 0.4, bottom, finger, device["l"], count, kind, lvt, side)
        p2, n2 = parts["p2"], parts["n2"]
        x_out = x_in + 0.4 + second_w + 0.4
        ci_x0 = x_out - 0.6 - SD - ci_p["l"] - SD / 2
        cn = Device(canvas, ci_x0, ci_n_bottom, ci_n["w"], ci_n["l"], 1, "n", ci_n["model"].endswith("_lvt"), "top")
        cp = Device(canvas, ci_x0, ci_p_bottom, ci_p["w"], ci_p["l"], 1, "p", ci_p["model"].endswith("_lvt"), "bottom")
        p2.to_tap("a", y_vdda)
        n2.to_tap("a", y_vssa2)
        cn.to_tap("a", y_vssa2)
        cp.to_tap("a", y_vdda3)
        if k not in range(5):
            for device, supply in ((p2, y_vdda), (n2, y_vssa2), (cn, y_vssa2), (cp, y_vdda3)):
                device.tie(supply)

            # a grounded copy of the mid stub, so the end stages' stubs see a neighbour too
            in_y = (p2.gate_y + n2.gate_y) / 2
            canvas.via1(x_in, y_local_vssa)
            canvas.vline("met2", x_in, y_local_vssa - 0.16, in_y + 0.16, M2W)
            continue

        # second inverter, from the mid stub
        p2.gate_reach(x_in)
        n2.gate_reach(x_in)
        canvas.mcon(x_in, p2.gate_y)
        canvas.mcon(x_in, n2.gate_y)
        canvas.vline("met1", x_in, p2.gate_y, n2.gate_y, 0.32)
        in_y = (p2.gate_y + n2.gate_y) / 2
        canvas.via1(x_in, in_y)
        canvas.vline("met2", x_in, mid_y[k, "n"] - 0.16, in_y + 0.16, M2W)
        out_p = p2.inner("b", [x_out])
        out_n = n2.inner("b", [x_out])
        canvas.vline("met1", x_out, out_p, out_n, 0.32)
        canvas.label("met1", f"ph{k}", x_out, (out_p + out_n) / 2)

        # clock input inverter above the buffer
        load_n = cn.inner("b")
        load_p = cp.inner("b")
        canvas.vline("met1", cp.columns[1], load_n, load_p, STRAP)
        cp.gate_reach(x_out)
        cn.gate_reach(x_out)
        canvas.mcon(x_out, cp.gate_y)
        canvas.mcon(x_out, cn.gate_y)
        canvas.vline("met1", x_out, cn.gate_y, cp.gate_y, 0.32)
        ci_in_y = (cp.gate_y + cn.gate_y) / 2
        canvas.via1(x_out, ci_in_y)
        canvas.via1(x_out, out_n)
        canvas.vline("met2", x_out, out_n, ci_in_y, M2W)
        loads[k] = (cp.columns[1], load_p)
        phase_stacks[k] = (x_out, (out_n + ci_in_y) / 2)

    # divider above the clock inputs: PMOS row on the vdda3 rail, NMOS row facing it
    # across a met3 channel, each toggle's four clocked gates on one vertical
    clkb = ci_p["d"]
    divider = {name: spec(name)[0] for name in devices if name.startswith("xdiv.") and not name.startswith("xdiv.xin.")}
    for d in divider.values():
        if d["b"] != ("vdda" if d["model"].startswith("pfet") else "vssa"):
            raise SystemExit(f"{d['name']} has bulk {d['b']}")
    supplies = {"vdda", "vssa"}
    x_load = loads[0][0]
    reserved = [loads[k][0] for k in range(1, 5)]
    p_bottom = y_vdda3 + 0.205 + 0.3

    def toggle(stage):
        names = {role: f"xdiv.{stage}.x{role}" for role in
                 ("prst", "p1", "p2", "p3", "p4", "n1", "nrstx", "n2", "n3", "n4", "n5", "nrstq")}
        return ([names["prst"], names["p1"], names["p2"]], [names["p3"], names["p4"]],
                [names["nrstx"], names["n1"], names["n2"], names["n3"]], [names["n4"], names["n5"], names["nrstq"]])

    def clear(name, x0, anchor=None):
        d = divider[name]
        columns = [x0 + offset for terminal, offset in (("s", 0.145), ("d", 0.585)) if d[terminal] not in supplies]
        if anchor is None:
            columns.append(x0 + 1.025)
        return all(abs(x - r) > COLUMN - 0.001 for x in columns for r in reserved)

    # place each row left to right, clear of the dummy stubs
    place, anchors = {}, []
    cursor = {"p": x_left + 0.6, "n": x_left + 0.6}

    def place_run(names, row, start):
        x0 = start
        for name in names:
            while not clear(name, x0):
                x0 += 0.01
            place[name] = (x0, row, None)
            x0 += DIVIDER_SLOT
        cursor[row] = x0

    def place_toggle(stage, anchor, clock):
        if any(abs(anchor - r) < COLUMN for r in reserved):
            return False
        p_left, p_right, n_left, n_right = toggle(stage)
        for names, row in ((p_left, "p"), (n_left, "n")):
            x0 = anchor - 1.025
            for index, name in enumerate(reversed(names)):
                while index and not clear(name, x0):
                    x0 -= 0.01
                if x0 < cursor[row] - 0.001 or not clear(name, x0, anchor if index == 0 else None):
                    return False
                place[name] = (x0, row, anchor if index == 0 else None)
                x0 -= DIVIDER_SLOT
        for names, row in ((p_right, "p"), (n_right, "n")):
            first = anchor + COLUMN - 0.145
            if not clear(names[0], first, anchor):
                return False
            place[names[0]] = (first, row, anchor)
            place_run(names[1:], row, first + DIVIDER_SLOT)
        anchors.append((anchor, clock))
        return True

    if not place_toggle("xfirst", x_load, clkb):
        raise SystemExit("first toggle does not fit around the clkb vertical")
    start = max(cursor.values())
    place_run(["xdiv.xpb1", "xdiv.xpb2"], "p", start)
    place_run(["xdiv.xnb1", "xdiv.xnb2"], "n", start)
    anchor = max(cursor["p"] + 1.025 + 2 * DIVIDER_SLOT, cursor["n"] + 1.025 + 3 * DIVIDER_SLOT)
    for attempt in range(1000):
        saved = dict(cursor)
        if place_toggle("xsecond", anchor, "xdiv.clk2"):
            break
        cursor.update(saved)
        anchor += 0.01
    else:
        raise SystemExit("second toggle found no place")
    start = max(cursor.values())
    place_run(["xdiv.xpo1", "xdiv.xpo2"], "p", start)
    place_run(["xdiv.xno1", "xdiv.xno2"], "n", start)
    if set(place) != set(divider):
        raise SystemExit(f"divider devices not placed: {sorted(set(divider) - set(place))}")
    div_right = max(cursor.values()) + 0.3
    if cursor["p"] > x_right - 0.3:
        raise SystemExit(f"divider PMOS row reaches {cursor['p']:.2f} um, past the vdda rail at {x_right:.2f} um")

    # vertical connections: P row from below the channel, N row from above
    verticals = []
    for name, (x0, row, anchor) in place.items():
        d = divider[name]
        g_x = anchor if anchor is not None else x0 + 1.025
        for terminal, x in (("s", x0 + 0.145), ("d", x0 + 0.585), ("g", g_x)):
            if d[terminal] not in supplies and not (terminal == "g" and anchor is not None):
                verticals.append((x, d[terminal], row))
    for anchor, clock in anchors:
        if clock != clkb:
            verticals.append((anchor, clock, "a"))
    verticals.append((x_pd, "pd", "p"))

    # tracks by left edge, an N net above any P net that shares its column
    extent = {}
    for x, net, row in verticals:
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    below = {net: set() for net in extent}
    for x, net, row in verticals:
        for x2, net2, row2 in verticals:
            if row == "n" and row2 == "p" and net != net2 and abs(x - x2) < COLUMN - 0.001:
                below[net].add(net2)
    div_track, placed = {}, set()
    while len(placed) < len(extent):
        index = len(set(div_track.values()))
        ready = sorted((extent[net][0], net) for net in extent if net not in placed and below[net] <= placed)
        end, taken = -1e9, []
        for low, net in ready:
            if low - 0.4 >= end + M3S:
                taken.append(net)
                end = extent[net][1] + 0.4
        if not taken:
            raise SystemExit("divider channel has a cycle of column constraints")
        for net in taken:
            div_track[net] = index
        placed |= set(taken)
    track_count = len(set(div_track.values()))

    # rows and channel heights
    p_gate_top = max(p_bottom + divider[n]["w"] + BAR_GAP + BAR / 2 for n, (x0, row, a) in place.items() if row == "p")
    first_track = p_gate_top + 0.4
    pitch3 = M3W + M3S
    channel_y = {net: first_track + index * pitch3 for net, index in div_track.items()}
    n_gate = first_track + (track_count - 1) * pitch3 + 0.4
    n_bottom = n_gate + BAR / 2 + BAR_GAP
    n_top = n_bottom + max(divider[n]["w"] for n, (x0, row, a) in place.items() if row == "n")
    y_tap = n_top + 0.3 + 0.205

    # devices, local supply wiring on li
    gates = {}
    for name, (x0, row, anchor) in place.items():
        d = divider[name]
        kind = row
        bottom = p_bottom if row == "p" else n_bottom
        device = Device(canvas, x0, bottom, d["w"], d["l"], 1, kind, d["model"].endswith("_lvt"),
                        "top" if row == "p" else "bottom")
        g_x = anchor if anchor is not None else device.columns[1] + COLUMN
        device.gate_reach(g_x)
        canvas.stack(g_x, device.gate_y)
        if anchor is not None:
            gates[anchor, row] = device.gate_y
        y = (device.y0 + device.y1) / 2
        supply_y = y_vdda3 if row == "p" else y_tap
        for terminal, cx in (("s", device.columns[0]), ("d", device.columns[1])):
            if d[terminal] in supplies:
                canvas.box("li", cx - CUT / 2, device.outer_cut(), cx + CUT / 2, supply_y)
            else:
                canvas.stack(cx, y)
        for terminal, cx, from_y in (("s", device.columns[0], y), ("d", device.columns[1], y), ("g", g_x, device.gate_y)):
            if d[terminal] in supplies or (terminal == "g" and anchor is not None):
                continue
            to_y = channel_y[d[terminal]]
            canvas.vline("met2", cx, min(from_y, to_y) - 0.185, max(from_y, to_y) + 0.185, M2W)
            canvas.via2(cx, to_y)

            # fill between close pads, to avoid a met2 notch
            if abs(from_y - to_y) < 0.7:
                canvas.box("met2", cx - 0.13, min(from_y, to_y), cx + 0.13, max(from_y, to_y))
    tap_rail(canvas, "p", x_left + 0.6, div_right, y_tap)
    canvas.box("nwell", x_left - 0.4, y_vdda3, div_right + 0.4, p_gate_top)
    implant(canvas, "p", x_left + 0.2, y_vdda3 + 0.33, div_right + 0.2, p_gate_top)
    implant(canvas, "n", x_left + 0.2, n_bottom - 0.3, div_right + 0.2, y_tap - 0.33)

    # clocked gate verticals; clkb starts at the clock input above ph0
    for anchor, clock in anchors:
        bottom = loads[0][1] if clock == clkb else gates[anchor, "p"]
        canvas.vline("met2", anchor, bottom - 0.16, gates[anchor, "n"] + 0.16, M2W)
        if clock == clkb:
            canvas.via1(anchor, bottom)
        else:
            canvas.via2(anchor, channel_y[clock])

    # The dummy clock inputs get a copy of the clkb vertical and its pads, and a met1
    # plate over vssa li above the divider for the gate wiring that clkb also carries.
    # The plate widths were set in extraction to load each dummy like clkb.
    first_p, first_n = gates[x_load, "p"], gates[x_load, "n"]
    plate_y = y_tap + 0.24 + 0.2
    for k in range(1, 5):
        lx, ly = loads[k]
        width = DUMMY_PLATES[k - 1]
        canvas.via1(lx, ly)
        canvas.vline("met2", lx, ly - 0.16, plate_y + 0.36, M2W)
        canvas.via1(lx, first_p)
        canvas.via1(lx, first_n)
        canvas.via1(lx, plate_y + 0.2)
        canvas.box("met1", lx - 0.13, plate_y, lx - 0.13 + width, plate_y + PLATE_HEIGHT)
        canvas.box("li", lx - 0.23, y_tap, lx + 0.07 + width, plate_y + PLATE_HEIGHT + 0.1)

    # supply and control verticals on the left
    canvas.vline("met2", x_vdda, y_local_vdda, y_vdda3 + 0.16, M2W)
    canvas.vline("met2", x_vssa, y_vssa, y_tap + 0.16, M2W)
    for y in (y_local_vdda, y_vdda, y_vdda3):
        canvas.via1(x_vdda, y)
    for y in (y_vssa, y_local_vssa, y_vssa2, y_tap):
        canvas.via1(x_vssa, y)
    for y in (y_vdda, y_vdda3, y_vssa, y_vssa2, y_tap):
        canvas.hline("met1", x_vdda - 0.3 if y != y_tap else x_vssa - 0.3, x_left + 0.1 if y != y_tap else x_left + 0.7, y, 0.48)
    canvas.stack(x_pd, y_pd)
    canvas.vline("met2", x_pd, y_pd, channel_y["pd"] + 0.185, M2W)
    canvas.via2(x_pd, channel_y["pd"])

    # divider tracks, each only as long as its contacts need
    for net, y in channel_y.items():
        canvas.hline("met3", extent[net][0] - 0.4, extent[net][1] + 0.4, y, M3W)
    canvas.label("met3", "div4", extent["div4"][1], channel_y["div4"])
    print(f"layout: divider {div_right - x_left:.1f} um wide, {track_count} tracks, {y_tap - y_vdda3:.1f} um tall")

    # duty loop: legs above the divider, devices right of the ring
    loop = {name: device for name, device in devices.items() if name.startswith(LOOP)}
    if loop:
        for name in loop:
            drawn.add(name)
        frame = {"x_right": x_right, "x_vdcc": x_vdcc, "y_vdcc": y_vdcc, "y_vdda": y_vdda, "y_vssa2": y_vssa2,
                 "x_pd": x_pd, "y_pd_top": channel_y["pd"], "y_floor": plate_y + PLATE_HEIGHT + 0.1,
                 "y_bottom": y_vssa,
                 "phase_stacks": phase_stacks, "x_extra_leg": dummy_centres[1] + x_mid_stub + 0.8 + second_w}
        draw_loop(canvas, loop, frame)

    # port labels on metal
    for name, x, y in (("vbp", x_bias_label, y_vbp), ("pd_b", x_labels, y_pd_b), ("vbn", x_bias_label, y_vbn)):
        canvas.mcon(x, y)
        canvas.label("met1", name, x, y)
    canvas.label("met2", "pd", x_pd, (y_pd + channel_y["pd"]) / 2)
    canvas.label("met1", "vdda", x_left + 0.5, y_vdda)
    canvas.label("met1", "vdcc", x_vdcc, y_vdcc)
    canvas.label("met1", "vssa", x_left + 0.5, y_vssa)

    # threshold implant and npc merged where shapes sit close
    for layer, half in (("lvtn", 190), ("npc", 135)):
        merged = canvas.region(layer).merged().sized(half).sized(-half)
        canvas.cell.shapes(canvas.index[layer]).clear()
        canvas.cell.shapes(canvas.index[layer]).insert(merged)

    # every schematic device must have been drawn
    if set(devices) != drawn:
        raise SystemExit(f"devices not drawn: {', '.join(sorted(set(devices) - drawn))}")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    bbox = canvas.cell.dbbox()
    print(f"layout: wrote {GDS.relative_to(ROOT)}, {bbox.width():.1f} x {bbox.height():.1f} um, "
          f"{bbox.width() * bbox.height():.0f} um2")


# Duty loop

LOOP_WIDTH = 20.0    # device rows right of the spines
SPINE_PITCH = 0.5
PIECE_PITCH = 0.83   # resistor pieces of one leg
DEVICE_GAP = 0.45    # gate column to the next device's diffusion
LOOP_FINGER = 4.0
# Placement order of the loop devices by instance, so matched ones sit side by side.
# Rows are filled in this order, then with any device not named here.
LOOP_ORDER = ("xamp.xleft", "xamp.xright", "xamp.xinp", "xamp.xinn", "xamp.xbias", "xamp.xtail",
              "xamp.xcopy", "xholdsrc", "xholddiode", "xholdsink", "xreplica", "xref.xtop", "xref.xbottom")
# Pairs drawn in halves as A B / B A over two rows, so gradients cancel between them
MATCHED = (("xamp.xinp", "xamp.xinn"), ("xamp.xleft", "xamp.xright"), ("xamp.xbias", "xamp.xtail"))


def resistor_chains(resistors, ends):
    """Each leg as its pieces in order, from its own start net to the summed node."""
    chains = {}
    for start in ends:
        chain, net = [], start
        while True:
            pieces = [r for r in resistors.values() if net in (r["r0"], r["r1"]) and r not in chain]
            if len(pieces) != 1:
                break
            piece = pieces[0]
            chain.append(piece)
            net = piece["r1"] if piece["r0"] == net else piece["r0"]
        chains[start] = (chain, net)
    return chains


def loop_fingers(device):
    """The schematic's nf, or fingers no wider than the length (4 um at least)."""
    limit = max(LOOP_FINGER, device["l"])
    count = device["nf"] if device["nf"] > 1 else max(1, math.ceil(device["w"] / limit - 1e-9))
    finger = round(device["w"] / count * 200) / 200
    if abs(finger * count - device["w"]) > 0.002 * device["w"]:
        raise SystemExit(f"{device['name']}: {device['w']} um can't be split into {count} fingers")
    return count, finger


def halves(device):
    """Two equal parallel parts of a device, by fingers or else by finger width."""
    count, finger = loop_fingers(device)
    if count % 2 == 0:
        return count // 2, finger
    half = round(finger / 2 * 200) / 200
    if abs(2 * half - finger) > 1e-6 or half < 0.42:
        return None
    return count, half


def draw_loop(canvas, loop, frame):
    mos = {name: d for name, d in loop.items() if "d" in d}
    resistors = {name: d for name, d in loop.items() if "r0" in d}
    capacitors = [d for d in loop.values() if "c0" in d]

    # legs: one per phase at its buffer's output, and the extra one right of them
    ends = {r["r0"] for r in resistors.values()} | {r["r1"] for r in resistors.values()}
    nets = [r["r0"] for r in resistors.values()] + [r["r1"] for r in resistors.values()]
    starts = sorted(net for net in ends if nets.count(net) == 1)
    chains = resistor_chains(resistors, starts)
    summed = {net for chain, net in chains.values()}
    if len(summed) != 1 or sum(len(chain) for chain, net in chains.values()) != len(resistors):
        raise SystemExit(f"loop resistors are not legs onto one node: {sorted(summed)}")
    summed = summed.pop()
    shapes = {(len(chain), tuple((r["model"], r["l"]) for r in chain)) for chain, net in chains.values()}
    if len(shapes) != 1:
        raise SystemExit(f"loop legs differ: {shapes}")
    count, pieces = shapes.pop()
    model, length = pieces[0]
    width = resistors[next(iter(resistors))]["w"]
    phases = [f"ph{k}" for k in range(5)]
    extra = [net for net in starts if net not in phases]
    if sorted(net for net in starts if net in phases) != phases or len(extra) > 1:
        raise SystemExit(f"loop legs start at {starts}")

    y_sum = frame["y_floor"] + 0.7
    y_body = y_sum + 2.6
    leg_x = {f"ph{k}": frame["phase_stacks"][k][0] for k in range(5)}
    if extra:
        leg_x[extra[0]] = frame["x_extra_leg"]
    heads = {}
    if count % 2:
        raise SystemExit("a leg of an odd number of pieces ends at its top")
    for start, x0 in leg_x.items():
        xs = [x0 + index * PIECE_PITCH for index in range(count)]
        for x in xs:
            bottom, top = canvas.resistor(x, y_body, length, width)
        for index in range(count - 1):
            y = top if index % 2 == 0 else bottom
            canvas.box("met1", xs[index] - 0.145, y - 1.0, xs[index + 1] + 0.145, y + 1.0)
        canvas.vline("met1", xs[-1], y_sum, bottom, 0.29)
        heads[start] = (xs[0], bottom)
    print(f"layout: {len(leg_x)} legs of {count} pieces of {length} um {model}")

    # phase wires: the same stack at each buffer output, a met4 line up, the same stack at its leg
    for k in range(5):
        x, y = frame["phase_stacks"][k]
        canvas.via2(x, y)
        canvas.via3(x, y)
        head_x, head_y = heads[f"ph{k}"]
        canvas.vline("met4", x, y - 0.165, head_y + 0.165, 0.3)
        canvas.via1(head_x, head_y)
        canvas.via2(head_x, head_y)
        canvas.via3(head_x, head_y)

    # rows of loop devices, each with its tap below and its channel above: NMOS,
    # PMOS on vdda, and PMOS in wells of their own (the reference's, one each)
    hinted = [LOOP + name for name in LOOP_ORDER if LOOP + name in mos]
    names = hinted + sorted(set(mos) - set(hinted))
    classes = {}
    for name in names:
        d = mos[name]
        kind = "p" if d["model"].startswith("pfet") else "n"
        if kind == "n" and d["b"] != "vssa":
            raise SystemExit(f"{name} has body {d['b']}")
        own = kind == "p" and (d["b"] != "vdda" or ".xref." in name)
        classes.setdefault((kind, own), []).append(name)
    partner = {}
    for first, second in MATCHED:
        a, b = LOOP + first, LOOP + second
        if a in mos and b in mos and halves(mos[a]) and halves(mos[a]) == halves(mos[b]) \
                and mos[a]["l"] == mos[b]["l"]:
            partner[a], partner[b] = b, None
    rows = []
    for (kind, own), members in sorted(classes.items(), key=lambda item: (item[0][0] == "p", item[0][1])):
        current = []

        def add(part):
            nonlocal current
            name, count_f, finger = part
            need = sum(island_width(c, mos[n]["l"]) + 0.3 + DEVICE_GAP + 2.4 * own for n, c, f in current)
            if current and need + island_width(count_f, mos[name]["l"]) > LOOP_WIDTH:
                rows.append((kind, current))
                current = []
            current.append(part)

        for name in members:
            if name in partner and partner[name] is None:
                continue
            if name in partner:
                other = partner[name]
                half = halves(mos[name])
                if current:
                    rows.append((kind, current))
                    current = []
                # all four halves in one row if they fit, else A B over B A, else one a row
                width = island_width(half[0], mos[name]["l"]) + 0.3 + DEVICE_GAP + 2.4 * own
                per_row = 4 if 4 * width - DEVICE_GAP <= LOOP_WIDTH else 2 if 2 * width - DEVICE_GAP <= LOOP_WIDTH else 1
                group = [(part, *half) for part in (name, other, other, name)]
                for start in range(0, 4, per_row):
                    rows.append((kind, group[start:start + per_row]))
            else:
                add((name, *loop_fingers(mos[name])))
        if current:
            rows.append((kind, current))

    # spines: nets that leave a row, on met2 left of the rows
    row_nets = []
    for kind, parts in rows:
        used = set()
        for name, count_f, finger in parts:
            d = mos[name]
            used |= {d["d"], d["g"], d["s"], d["b"]}
        row_nets.append(used)
    fixed = ["vdcc", "vdda", "vssa", "pd", summed] + extra
    shared = sorted(net for net in set().union(*row_nets) if sum(net in used for used in row_nets) > 1)
    spine_nets = fixed + [net for net in shared if net not in fixed]
    spine_x = {net: frame["x_vdcc"] + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    spine_y = {net: [] for net in spine_nets}
    x0_rows = max(spine_x.values()) + 1.0
    spine_y["vdcc"].append(frame["y_vdcc"])

    y_row = frame["y_bottom"] + 1.0
    labels = {}
    # The pd and extra leg feeds cross the spines on met3, so no channel may sit beside them.
    band = (y_sum - 0.8, y_body - 1.0 + 0.8)
    for row_index, (kind, parts) in enumerate(rows):
        height = 1.0 + max(finger for name, count_f, finger in parts) + 1.05
        nets_in_row = {mos[name][key] for name, count_f, finger in parts for key in "dgs"}
        if y_row + height - 0.2 < band[1] and y_row + height + len(nets_in_row) * (M3W + M3S) > band[0]:
            y_row = max(y_row, band[1] - height + 0.2)

        # keep the tap rail clear of the supply feeds, which also cross the spines on met1
        for feed in (frame["y_vdda"], frame["y_vssa2"]):
            if abs(y_row + 0.205 - feed) < 0.9:
                y_row = feed + 0.9 - 0.205
        tap_y = y_row + 0.205
        bottom = tap_y + 0.205 + 0.3
        cursor = x0_rows + 0.6
        verticals = []
        wells = []
        devices_drawn = []
        for name, count_f, finger in parts:
            d = mos[name]
            body = d["b"]
            own_well = kind == "p" and (body != "vdda" or ".xref." in name)
            if kind == "n" and body != "vssa":
                raise SystemExit(f"{name} has body {body}")
            if own_well or not wells or wells[-1][0] != body or wells[-1][3]:
                if wells:
                    cursor += 2.4 if kind == "p" else 0.0
                wells.append([body, cursor - 0.3, None, own_well])
            device = Device(canvas, cursor, bottom, finger, d["l"], count_f, kind, d["model"].endswith("_lvt"), "top")
            devices_drawn.append(device)
            x_gate = device.x0 + device.width + 0.3
            device.gate_reach(x_gate)
            canvas.stack(x_gate, device.gate_y)
            verticals.append((x_gate, d["g"], device.gate_y))
            middle = (device.y0 + device.y1) / 2
            for cx, role in zip(device.columns, device.roles):
                net = d["s"] if role == "a" else d["d"]
                tie = net == body or (kind == "n" and net == "vssa")
                if tie:
                    canvas.box("li", cx - CUT / 2, tap_y, cx + CUT / 2, device.outer_cut())
                if not tie or own_well or len(wells) > 1:
                    canvas.stack(cx, middle)
                    verticals.append((cx, net, middle))
            wells[-1][2] = x_gate + 0.3
            cursor = x_gate + DEVICE_GAP
        top = max(device.y1 for device in devices_drawn)
        gate_top = max(device.gate_y for device in devices_drawn)

        # taps, wells and implants
        for index, (net, x1, x2, own) in enumerate(wells):
            tap_rail(canvas, "n" if kind == "p" else "p", x1, x2, tap_y)
            if index == 0 and net in ("vdda", "vssa"):
                canvas.hline("met1", spine_x[net] - 0.2, x1, tap_y, 0.48)
                canvas.via1(spine_x[net], tap_y)
                spine_y[net].append(tap_y)
            if kind == "p":
                canvas.box("nwell", x1 - 0.4, tap_y - 0.6, x2 + 0.4, top + 0.4)
                implant(canvas, "p", x1 - 0.4, tap_y + 0.33, x2 + 0.4, top + 0.3)
            else:
                implant(canvas, "n", x1 - 0.4, tap_y + 0.33, x2 + 0.4, top + 0.3)

        # channel tracks, packed by extent; spined nets run left to their spine
        extent = {}
        for x, net, y in verticals:
            low, high = extent.get(net, (x, x))
            extent[net] = (min(low, x), max(high, x))
        for net in extent:
            if net in spine_x:
                extent[net] = (spine_x[net], extent[net][1])
        track_of, ends_at = {}, []
        for low, net in sorted((extent[net][0], net) for net in extent):
            for index, end in enumerate(ends_at):
                if low - 0.4 >= end + M3S:
                    break
            else:
                index = len(ends_at)
                ends_at.append(-1e9)
            track_of[net] = index
            ends_at[index] = extent[net][1] + 0.4
        first_track = gate_top + 0.7
        track_y = {net: first_track + index * (M3W + M3S) for net, index in track_of.items()}
        for x, net, y in verticals:
            canvas.vline("met2", x, y - 0.16, track_y[net] + 0.185, M2W)
            canvas.via2(x, track_y[net])
            if abs(track_y[net] - y) < 0.7:
                canvas.box("met2", x - 0.13, y, x + 0.13, track_y[net])
        for net, y in track_y.items():
            x1 = extent[net][0] - 0.4
            if net in spine_x:
                x1 = spine_x[net] - 0.165
                canvas.via2(spine_x[net], y)
                spine_y[net].append(y)
            canvas.hline("met3", x1, extent[net][1] + 0.4, y, M3W)
            labels.setdefault(net, (extent[net][1], y))
        print(f"layout: loop row {row_index} ({kind}): {len(parts)} devices, {len(ends_at)} tracks")
        y_row = first_track + len(ends_at) * (M3W + M3S) + 0.6

    # loop capacitor above the rows, top plate on met4
    for cap in capacitors:
        if cap["c1"] not in spine_x or cap["c0"] not in spine_x:
            raise SystemExit(f"{cap['name']} plates on {cap['c0']}, {cap['c1']}: no spine")
        cx0, cy0 = x0_rows + 1.0, y_row + 0.6
        canvas.mim(cx0, cy0, cap["w"], cap["l"])
        y_bottom = cy0 - 0.2 + 0.165
        canvas.hline("met3", spine_x[cap["c1"]] - 0.165, cx0, y_bottom, M3W)
        canvas.via2(spine_x[cap["c1"]], y_bottom)
        spine_y[cap["c1"]].append(y_bottom)
        y_top = cy0 + cap["l"] - 0.6
        canvas.hline("met4", spine_x[cap["c0"]] - 0.165, cx0 + 1.0, y_top, 0.33)
        canvas.via3(spine_x[cap["c0"]], y_top)
        canvas.via2(spine_x[cap["c0"]], y_top)
        spine_y[cap["c0"]].append(y_top)
        y_row = cy0 + cap["l"] + 1.0

    # feeds into the spines: supplies from the ring rails, pd over the divider, the legs
    for net, y in (("vdda", frame["y_vdda"]), ("vssa", frame["y_vssa2"])):
        canvas.hline("met1", frame["x_right"], spine_x[net] + 0.2, y, 0.48)
        canvas.via1(spine_x[net], y)
        spine_y[net].append(y)
    canvas.via1(spine_x["vdcc"], frame["y_vdcc"])
    canvas.vline("met2", frame["x_pd"], frame["y_pd_top"], y_sum + 0.185, M2W)
    canvas.via2(frame["x_pd"], y_sum)
    canvas.hline("met3", frame["x_pd"] - 0.165, spine_x["pd"] + 0.165, y_sum, M3W)
    canvas.via2(spine_x["pd"], y_sum)
    spine_y["pd"].append(y_sum)
    first_leg = min(leg_x.values()) + (count - 1) * PIECE_PITCH
    canvas.hline("met1", first_leg - 0.145, spine_x[summed] + 0.2, y_sum, 0.29)
    canvas.via1(spine_x[summed], y_sum)
    spine_y[summed].append(y_sum)
    for net in extra:
        head_x, head_y = heads[net]
        canvas.via1(head_x, head_y)
        canvas.via2(head_x, head_y)
        canvas.hline("met3", head_x - 0.165, spine_x[net] + 0.165, head_y, M3W)
        canvas.via2(spine_x[net], head_y)
        spine_y[net].append(head_y)
    for net, ys in spine_y.items():
        if len(ys) < 2:
            raise SystemExit(f"loop net {net} has a spine but {len(ys)} connection")
        canvas.vline("met2", spine_x[net], min(ys) - 0.185, max(ys) + 0.185, M2W)

    # ports of the loop that the core does not already label
    x, y = labels["iref"]
    canvas.label("met3", "iref", x, y)
    print(f"layout: duty loop rows {x0_rows:.1f} to {x0_rows + LOOP_WIDTH:.1f} um, up to {y_row:.1f} um")


# Node capacitances of the extraction

def node_capacitance(path=EXTRACTED):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run signoff extract first")
    total = {f"r{k}": 0.0 for k in range(5)}
    found = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        found = True
        value = spice_number(words[3])
        for node in set(words[1:3]):
            node = node.removeprefix(PHASES.replace(".", "_"))
            if node in total:
                total[node] += value
    if not found or not all(total.values()):
        raise SystemExit(f"{path} lacks capacitors on some of r0 to r4")
    mean = sum(total.values()) / 5
    for node, value in total.items():
        print(f"{node}: {value * 1e15:.3f} fF ({(value / mean - 1) * 100:+.2f}% from the mean)")
    spread = (max(total.values()) - min(total.values())) / mean * 100
    print(f"spread: {spread:.2f}% of the mean {mean * 1e15:.3f} fF, limit {SPREAD_LIMIT:.0f}%")
    if spread > SPREAD_LIMIT:
        raise SystemExit("ring node capacitances differ by more than the limit")
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?f?", text.lower())
    if not match:
        raise SystemExit(f"unreadable value {text}")
    scale = {None: 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


if __name__ == "__main__":
    if sys.argv[1:] == ["--capacitance"]:
        node_capacitance()
    else:
        build()
