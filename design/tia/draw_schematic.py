import re, sys

ref, out = sys.argv[1], sys.argv[2]

PINS = {
    "npn13G2": [("C", 20, -30, "r"), ("B", -20, 0, "l"), ("E", 20, 30, "r"), ("S", 20, 0, "r")],
    "sg13_hv_nmos": [("D", 20, -30, "r"), ("G", -20, 0, "l"), ("S", 20, 30, "r"), ("B", 20, 0, "r")],
    "sg13_hv_pmos": [("D", 20, 30, "r"), ("G", -20, 0, "l"), ("S", 20, -30, "r"), ("B", 20, 0, "r")],
    "rppd": [("P", 0, -30, "u"), ("M", 0, 30, "d")],
    "cap_cmim": [("c0", 0, -30, "u"), ("c1", 0, 30, "d")],
}

groups = []
for line in open(ref):
    line = line.strip()
    if line.startswith("* "):
        groups.append((line[2:], []))
    elif line.startswith("X") and groups:
        groups[-1][1].append(line.split())

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
wires, insts, texts = [], [], []
labels = 0

def label(x, y, net, flip):
    global labels
    labels += 1
    insts.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")

def place(tokens, x, y):
    name = tokens[0][1:]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    words = [t for t in tokens[1:] if "=" not in t]
    model = words[-1]
    nodes = words[:-1]
    pins = PINS[model]
    if model == "rppd":
        body = nodes[2]
        nodes = nodes[:2]
        props = (f"name={name}\nw={params['w']}\nl={params['l']}\nmodel=rppd\nbody={body}\n"
                 f"spiceprefix=X\nb={params['b']}\nm={params['m']}")
    elif model == "npn13G2":
        props = f"name={name}\nmodel=npn13G2\nspiceprefix=X\nNx={params['Nx']}"
    elif model == "cap_cmim":
        props = f"name={name}\nmodel=cap_cmim\nw={params['w']}\nl={params['l']}\nm={params['m']}\nspiceprefix=X"
    else:
        props = (f"name={name}\nl={params['l']}\nw={params['w']}\nng={params['ng']}\n"
                 f"m={params['m']}\nmodel={model}\nspiceprefix=X")
    assert len(nodes) == len(pins), tokens
    insts.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{props}}}")
    for (pin, dx, dy, side), net in zip(pins, nodes):
        px, py = x + dx, y + dy
        if side == "r":
            ex, ey, flip = px + 20, py, 1
        elif side == "l":
            ex, ey, flip = px - 20, py, 0
        elif side == "u":
            ex, ey, flip = px, py - 20, 1
        else:
            ex, ey, flip = px, py + 20, 1
        wires.append(f"N {min(px,ex)} {min(py,ey)} {max(px,ex)} {max(py,ey)} {{lab={net}}}")
        label(ex, ey, net, flip)

# ports in the left column
ports = [("ipin", "in"), ("ipin", "inr"), ("opin", "outp"), ("opin", "outn"), ("iopin", "vcc"), ("iopin", "vss")]
texts.append("T {ports} -360 -120 0 0 0.4 0.4 {}")
for index, (kind, net) in enumerate(ports):
    insts.append(f"C {{{kind}.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

column_width, sub_width, row_height = 480, 220, 160
for column, (title, devices) in enumerate(groups):
    x0 = column * column_width
    texts.append(f"T {{{title}}} {x0 - 40} -120 0 0 0.4 0.4 {{}}")
    for index, tokens in enumerate(devices):
        place(tokens, x0 + (index % 2) * sub_width, (index // 2) * row_height)

lines += texts + wires + insts
open(out, "w").write("\n".join(lines) + "\n")
