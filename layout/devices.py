import math
import os
import re

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
netlist = os.path.join(root, "build", "netlist", "tia.spice")
output = os.path.join(root, "build", "gds", "tia_devices.gds")
geometry = os.path.join(root, "build", "gds", "tia_devices.tcl")

# A resistor longer than this is drawn as equal segments in series, each turned to lie along x.
# LVS merges the segments back into the one schematic device.
SEGMENT_MAX = 100.0
GRID = 0.005

# Substrate and well ties are layout only
TIES = [
    ("ptap_1x1", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap_1x1", "ntap1", {"w": "1u", "l": "1u"}),
]

PCELLS = {
    "npn13G2": "npn13G2",
    "rppd": "rppd",
    "cap_cmim": "cmim",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def metres(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise SystemExit(f"{netlist}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def on_grid(value):
    return abs(value - round(value / GRID) * GRID) < 1e-6


def microns(text):
    value = metres(text) * 1e6
    if not on_grid(value):
        raise SystemExit(f"{netlist}: {text} is off the {GRID * 1000:g} nm grid")
    return round(value, 3)


def tag(value):
    return f"{value:g}".replace(".", "p")


# NETLIST
def read_instances():
    if not os.path.isfile(netlist):
        raise SystemExit(f"missing {netlist}: run make netlist first")
    lines = []
    inside = False
    for raw in open(netlist):
        line = raw.strip()
        if line.lower().startswith(".subckt tia "):
            inside = True
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not inside:
        raise SystemExit(f"{netlist}: no .subckt tia")

    instances = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise SystemExit(f"{netlist}: cannot draw {words[0]}")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        if model not in PCELLS:
            raise SystemExit(f"{netlist}: {words[0]} is a {model}, which the layout cannot draw")
        if values.get("m", "1") != "1":
            raise SystemExit(f"{netlist}: {words[0]} has m={values['m']}, which the layout cannot draw")
        instances.append((words[0][1:], model, values))
    return instances


# One device cell for each kind and size, and the instances that use it
def device_cell(model, values):
    pcell = PCELLS[model]
    if model == "npn13G2":
        nx = int(values.get("Nx", "1"))
        return f"npn_x{nx}", pcell, {"Nx": nx}, {"nx": nx}, 1
    if model == "cap_cmim":
        w, l = microns(values["w"]), microns(values["l"])
        name = f"cmim_{tag(w)}" if w == l else f"cmim_w{tag(w)}_l{tag(l)}"
        return name, pcell, {"w": f"{w}u", "l": f"{l}u"}, {"w": w, "l": l}, 1
    if model == "rppd":
        w, l = microns(values["w"]), microns(values["l"])
        b = values.get("b", "0")
        segments = max(1, math.ceil(l / SEGMENT_MAX - 1e-9))
        if not on_grid(l / segments):
            raise SystemExit(f"{netlist}: rppd l={l:g}u does not split into {segments} segments on the grid")
        piece = round(l / segments, 3)
        name = f"rppd_w{tag(w)}_l{tag(piece)}" + ("_h" if segments > 1 else "")
        return name, pcell, {"w": f"{w}u", "l": f"{piece}u", "b": b}, {"w": w, "l": l, "b": b}, segments
    w, l = microns(values["w"]), microns(values["l"])
    ng = int(values.get("ng", "1"))
    prefix = "nhv" if model == "sg13_hv_nmos" else "phv"
    name = f"{prefix}_w{tag(w)}_l{tag(l)}" + (f"_ng{ng}" if ng > 1 else "")
    return name, pcell, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, {"w": w, "l": l, "ng": ng}, 1


instances = read_instances()
cells = {}
placements = []
for instance, model, values in instances:
    name, pcell, parameters, size, segments = device_cell(model, values)
    cells[name] = (pcell, parameters)
    placements.append((instance, name, size, segments))
for name, pcell, parameters in TIES:
    cells[name] = (pcell, parameters)

# DEVICE CELLS
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

for name, (pcell, parameters) in cells.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"no PCell {pcell}")
    cell = layout.create_cell(name)
    turn = pya.Trans()
    if name.endswith("_h"):
        # Turned cells keep their body between y = 0 and y = w.
        width = round(float(parameters["w"].rstrip("u")) / layout.dbu)
        turn = pya.Trans(0, width) * pya.Trans.R270
    cell.insert(pya.CellInstArray(variant.cell_index(), turn))
    cell.flatten(-1, True)
    if cell.bbox().empty():
        raise SystemExit(f"{name}: the PCell drew nothing")

# Library proxies are left without parents after flattening.
for index in [c.cell_index() for c in layout.each_cell() if c.name not in cells]:
    if layout.is_valid_cell_index(index) and layout.cell(index).parent_cells() == 0:
        layout.delete_cell(index)

os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)


# GEOMETRY FOR TIA.TCL
def box_text(box):
    return "{" + " ".join(f"{v:.3f}" for v in (box.left, box.bottom, box.right, box.top)) + "}"


def shapes_on(cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    boxes = [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]
    return sorted((box for box in boxes if not box.empty()), key=lambda b: (b.left, b.bottom))


def value_text(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


# Pins are Metal1 pin shapes, counted from the left in turned and MOS cells and from the bottom in others.
lines = []
for name in cells:
    cell = layout.cell(name)
    pins = shapes_on(cell, 8, 2)
    if not name.endswith("_h") and not name.startswith(("nhv", "phv")):
        pins.sort(key=lambda b: (b.bottom, b.left))
    lines.append(f"set bbox({name}) {box_text(cell.dbbox())}")
    lines.append(f"set pins({name}) {{{' '.join(box_text(b) for b in pins)}}}")
    if name.startswith(("nhv", "phv")):
        gates = shapes_on(cell, 5, 0)
        lines.append(f"set gates({name}) {{{' '.join(box_text(b) for b in gates)}}}")
for instance, name, size, segments in placements:
    lines.append(f"set cell({instance}) {name}")
    lines.append(f"set size({instance}) {{{' '.join(f'{k} {value_text(v)}' for k, v in size.items())}}}")
    lines.append(f"set segments({instance}) {segments}")

with open(geometry, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"wrote {output}: {len(cells)} device cells for {len(placements)} devices")
