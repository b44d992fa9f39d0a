# Extraction of ck_term or rx_term: $PYTHON_EXE layout/ck_term_extract.py GDS SPICE [CELL]
import os
import subprocess
import sys

import klayout.db as db

# Cells with the kit's ESD clamps, and their ports in the schematic's order
PORTS = {"ck_term": ["padp", "padn", "vcc", "vss"], "rx_term": ["padp", "padn", "ctap", "vcc", "vss"]}

# Conductors from Metal1 up, each with the cut above it
METALS = [
    ("Metal1", (8, 0), (19, 0)),
    ("Metal2", (10, 0), (29, 0)),
    ("Metal3", (30, 0), (49, 0)),
    ("Metal4", (50, 0), (66, 0)),
    ("Metal5", (67, 0), (125, 0)),
    ("TopMetal1", (126, 0), (133, 0)),
    ("TopMetal2", (134, 0), None),
]

# Capacitance to substrate in aF/um2 over field and aF/um of edge, from the
# nominal section of the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech, defaultareacap and defaultperimeter)
AREA = {"Metal1": 35.015, "Metal2": 18.180, "Metal3": 11.994, "Metal4": 8.948,
        "Metal5": 7.136, "TopMetal1": 5.649, "TopMetal2": 3.233}
FRINGE = {"Metal1": 39.585, "Metal2": 34.798, "Metal3": 31.352, "Metal4": 29.083,
          "Metal5": 27.527, "TopMetal1": 37.383, "TopMetal2": 31.175}

# Model pins VDD PAD VSS as the deck's terminals of each ESD device
CLAMP_PINS = {"diodevdd_2kv": ["B", "E", "C"], "diodevss_2kv": ["C", "E", "B"]}


def refuse(message):
    print(f"ck_term_extract: {message}", file=sys.stderr)
    sys.exit(1)


if len(sys.argv) not in (3, 4):
    refuse("usage: ck_term_extract.py GDS SPICE [CELL]")
gds_path, out_path = sys.argv[1], sys.argv[2]
cell = sys.argv[3] if len(sys.argv) == 4 else "ck_term"
if cell not in PORTS:
    refuse(f"no ports known for {cell}")
if not os.path.isfile(gds_path):
    refuse(f"no GDS at {gds_path}")
work = os.path.join(os.path.dirname(os.path.abspath(out_path)), f"{cell}_extract")
os.makedirs(work, exist_ok=True)

layout = db.Layout()
layout.read(gds_path)
top = layout.cell(cell)
if top is None:
    refuse(f"{gds_path} has no cell {cell}")

# Devices and nets from the kit's KLayout LVS deck, extraction only. The deck
# names nets from labels on the text purpose (.25) alone.
deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "sg13g2.lvs")
switches = {
    "input": os.path.abspath(gds_path), "topcell": cell, "report": os.path.join(work, "kit.lvsdb"), "log": os.path.join(work, "kit.log"),
    "target_netlist": os.path.join(work, "kit.cir"), "run_mode": "flat", "net_only": "true",
    "no_net_names": "false", "spice_comments": "false", "top_lvl_pins": "true", "no_simplify": "false",
    "no_series_res": "false", "no_parallel_res": "false", "combine_devices": "false",
    "purge": "false", "purge_nets": "false",
}
command = ["klayout", "-b", "-r", deck]
for key, value in switches.items():
    command += ["-rd", f"{key}={value}"]
with open(os.path.join(work, "kit.out"), "w") as log:
    if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
        refuse(f"the kit's LVS deck failed, see {work}/kit.out")

# The deck writes each ESD device as C B E, so each is reordered to its model's pins
UNITS = {"u": 1e-6, "p": 1e-12}


def value(text):
    number = text.rstrip("up")
    return float(number) * UNITS.get(text[len(number):], 1.0)


lines = []
counts = {"R": 0, "C": 0, "D": 0}
with open(switches["target_netlist"]) as netlist:
    for line in netlist:
        words = line.split()
        if not words or words[0][0] not in "RCD":
            continue
        kind = words[0][0]
        counts[kind] += 1
        name = f"X{kind}{counts[kind]}"
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        if model == "rppd":
            nets = words[1:4]
            size = f"w={value(settings['w']):.4g} l={value(settings['l']):.4g} m=1 b=0"
        elif model == "cap_cmim":
            nets = words[1:3]
            size = f"w={value(settings['w']):.4g} l={value(settings['l']):.4g} m={settings['m']}"
        elif model in CLAMP_PINS:
            terminals = dict(zip("CBE", words[1:4]))
            nets = [terminals[pin] for pin in CLAMP_PINS[model]]
            size = "m=1"
        else:
            refuse(f"unexpected device in {line.strip()}")
        if any(net.startswith("$") for net in nets):
            refuse(f"{words[0]} has an unnamed net; label it in the layout")
        lines.append(f"{name} {' '.join(nets)} {model} {size}")

# Wiring: our own connectivity of the metal stack, named by the same labels.
# Area counts where no lower metal of any net lies under it, and every edge
# counts. Coupling to other nets is left out.
wiring = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
regions, cuts = {}, []
for name, metal, cut in METALS:
    regions[name] = wiring.make_layer(layout.layer(*metal), name)
    labels = wiring.make_text_layer(layout.layer(metal[0], 25), f"{name}.text")
    wiring.connect(regions[name], labels)
    wiring.connect(regions[name])
    if cut:
        cuts.append(wiring.make_layer(layout.layer(*cut), f"{name}.cut"))
for (name, _, _), (upper, _, _), cut in zip(METALS, METALS[1:], cuts):
    wiring.connect(regions[name], cut)
    wiring.connect(cut, regions[upper])
wiring.extract_netlist()

below = {}
lower = db.Region()
for name, metal, _ in METALS:
    below[name] = lower.dup()
    lower = (lower + db.Region(top.begin_shapes_rec(layout.layer(*metal)))).merged()

capacitance = {}
for net in wiring.netlist().circuit_by_name(cell).each_net():
    total = 0.0
    for name, _, _ in METALS:
        shapes = wiring.shapes_of_net(net, regions[name], True).merged()
        if shapes.is_empty():
            continue
        open_area = (shapes - below[name]).area() * layout.dbu ** 2
        edge = shapes.perimeter() * layout.dbu
        total += AREA[name] * open_area + FRINGE[name] * edge
    if total == 0.0:
        continue
    if not net.name:
        refuse(f"an unlabelled piece of metal ({total / 1000:.2f} fF) is on no named net")
    capacitance[net.name] = capacitance.get(net.name, 0.0) + total / 1000.0

with open(out_path, "w") as spice:
    spice.write(f"* {cell} from {gds_path}: devices by the kit's KLayout LVS deck, wiring capacitance to vss\n")
    spice.write(f".subckt {cell} {' '.join(PORTS[cell])}\n")
    spice.write("\n".join(lines) + "\n")
    for index, (name, femtofarads) in enumerate(sorted(capacitance.items()), start=1):
        if name != "vss":
            spice.write(f"Cw{index} {name} vss {femtofarads:.3f}f\n")
    spice.write(".ends\n")

for name, femtofarads in sorted(capacitance.items()):
    print(f"{name:6s} {femtofarads:8.2f} fF" + ("  (its own net, not written)" if name == "vss" else ""))
print("wrote", out_path)
