#!/usr/bin/env python3
"""Place a flat SPICE leaf subcircuit as an xschem schematic.

Placement aid for the leaf cells of this macro: each device of the subcircuit becomes the kit's
xschem symbol with a net label on every pin, and its trailing '; reason' comment becomes a text
beside it. The schematic it writes is the cell's source from then on (edited in xschem or as text);
`make netlist` turns it back into SPICE, and `tools/spice2sch.py --check` compares the two netlists
device by device, so a placement error cannot pass unseen.

Usage: spice2sch.py CELL.spice OUT.sch      place the cell, and write its symbol OUT.sym
       spice2sch.py --check A.spice B.spice compare two netlists of one cell (exit 1 on a difference)
"""
import re
import sys

# kit symbol -> pin offsets (x, y) at rotation 0, in SPICE pin order
PINS = {
    "nfet": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pfet": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "res3": [("P", 0, -30), ("M", 0, 30), ("B", -20, 0)],
    "res2": [("P", 0, -30), ("M", 0, 30)],
    "cap2": [("c0", 0, -30), ("c1", 0, 30)],
}
MOS_KEYS = ["L", "W", "nf", "ad", "as", "pd", "ps"]


class SpiceError(ValueError):
    pass


def parse(path):
    """Return (name, ports, devices, comments); devices are dicts."""
    name, ports, devs, notes = None, [], [], []
    joined = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and joined:
            head, sep, why = joined[-1].partition(";")
            joined[-1] = head.rstrip() + " " + line[1:].strip() + (" ;" + why if sep else "")
        else:
            joined.append(line)
    for line in joined:
        if not line.strip():
            continue
        if line.startswith("*"):
            if name is not None:
                notes.append(line[1:].strip())
            continue
        body, _, why = line.partition(";")
        words = body.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
            continue
        if key.startswith(".ends"):
            break
        if key.startswith("."):
            raise SpiceError(f"{path}: unexpected control line in a leaf cell: {line}")
        if name is None:
            continue
        params = {}
        nodes = []
        model = None
        for w in words[1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = v
            elif model is None and w.startswith("sky130_fd_pr__"):
                model = w
            elif model is None:
                nodes.append(w)
            else:
                raise SpiceError(f"{path}: cannot read {line}")
        if key.startswith("c") and model is None:
            if len(nodes) != 3:
                raise SpiceError(f"{path}: a wire load needs two nodes and a value: {line}")
            devs.append(dict(name=words[0], kind="wire", nodes=nodes[:2], value=nodes[2], why=why.strip()))
            continue
        if model is None:
            raise SpiceError(f"{path}: only kit devices and wire loads may stand in a leaf cell: {line}")
        short = model[len("sky130_fd_pr__"):]
        if short.startswith("nfet"):
            kind = "nfet"
        elif short.startswith("pfet"):
            kind = "pfet"
        elif short.startswith("res_high_po") or short.startswith("res_xhigh_po"):
            kind = "res3"
        elif short.startswith("res_generic"):
            kind = "res2"
        elif short.startswith("cap_mim"):
            kind = "cap2"
        else:
            raise SpiceError(f"{path}: no symbol known for {model}")
        if len(nodes) != len(PINS[kind]):
            raise SpiceError(f"{path}: {words[0]} has {len(nodes)} nodes, {kind} needs {len(PINS[kind])}")
        devs.append(dict(name=words[0], kind=kind, model=short, nodes=nodes, params=params, why=why.strip()))
    if name is None:
        raise SpiceError(f"{path}: no .subckt found")
    return name, ports, devs, notes


def esc(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def props(d):
    p = d["params"]
    d = dict(d, name=d["name"][1:] if d["name"][:1] in "Xx" else d["name"])  # spiceprefix adds the X
    if d["kind"] in ("nfet", "pfet"):
        for k in ("l", "w", "nf", "ad", "as", "pd", "ps"):
            if k not in p:
                raise SpiceError(f"{d['name']}: {k} missing (junction areas are required)")
        mult = p.get("mult", p.get("m", "1"))
        return (f"name={d['name']} L={p['l']} W={p['w']} nf={p['nf']} mult={mult} "
                f"ad={p['ad']} as={p['as']} pd={p['pd']} ps={p['ps']} "
                f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={d['model']} spiceprefix=X")
    if d["kind"] == "res3":
        width = f" W={p['w']}" if "w" in p else ""  # res_high_po takes W; res_high_po_1p41 etc. fix it
        return f"name={d['name']}{width} L={p['l']} model={d['model']} spiceprefix=X mult={p.get('mult', p.get('m', '1'))}"
    if d["kind"] == "res2":
        return f"name={d['name']} W={p['w']} L={p['l']} model={d['model']} spiceprefix=X mult={p.get('m', '1')}"
    if d["kind"] == "cap2":
        mf = p.get("mf", p.get("m", "1"))
        return f"name={d['name']} model={d['model']} W={p['w']} L={p['l']} MF={mf} spiceprefix=X"
    raise SpiceError(d["name"])


SYM = {"nfet": "sky130_fd_pr/{m}.sym", "pfet": "sky130_fd_pr/{m}.sym", "res3": "sky130_fd_pr/{m}.sym",
       "res2": "sky130_fd_pr/{m}.sym", "cap2": "sky130_fd_pr/{m}.sym"}


def place(src, out):
    name, ports, devs, notes = parse(src)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y0 = -200
    lines.append(f"T {{{esc(name)}: leaf cell of the enamel-burst transmitter. Net labels on every pin join the devices;"
                 f" the text beside each device gives the reason for its size.}} -900 {y0 - 120} 0 0 0.4 0.4 {{}}")
    for i, n in enumerate(notes):
        lines.append(f"T {{{esc(n)}}} -900 {y0 - 80 - 30 * (len(notes) - i)} 0 0 0.25 0.25 {{}}")
    # ports on the left; a comment line '* outputs: A B' in the cell names its outputs
    outs = set()
    for n in notes:
        if n.lower().startswith("outputs:"):
            outs.update(n.split(":", 1)[1].split())
    for i, p in enumerate(ports):
        kind = "iopin" if p in ("VDD", "VSS") else ("opin" if p in outs else "ipin")
        lines.append(f"C {{{kind}.sym}} -900 {y0 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    # devices in columns, each with its reason to the right
    per_col, dx, dy = 12, 900, 140
    lab = 0
    for i, d in enumerate(devs):
        x = (i // per_col) * dx
        y = y0 + (i % per_col) * dy
        if d["kind"] == "wire":
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={d['name']} m=1 value={d['value']}}}")
            pins = [("p", 0, -30), ("m", 0, 30)]
        else:
            lines.append(f"C {{{SYM[d['kind']].format(m=d['model'])}}} {x} {y} 0 0 {{{props(d)}}}")
            pins = PINS[d["kind"]]
        for (pin, px, py), net in zip(pins, d["nodes"]):
            lab += 1
            flip = "0 1" if px < 0 else "0 0"
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} {flip} {{name=l{lab} sig_type=std_logic lab={net}}}")
        if d["why"]:
            lines.append(f"T {{{esc(d['why'])}}} {x + 120} {y - 10} 0 0 0.18 0.18 {{}}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    symbol(name, ports, outs, out[:-4] + ".sym")


def symbol(name, ports, outs, out):
    """A box symbol: inputs on the left, outputs on the right, VDD on top, VSS below."""
    ins = [p for p in ports if p not in outs and p not in ("VDD", "VSS")]
    ous = [p for p in ports if p in outs]
    h = 20 * max(len(ins), len(ous), 2) + 20
    w = 140
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -{w // 2} -{h // 2} {w // 2} -{h // 2} {w // 2} {h // 2} -{w // 2} {h // 2} -{w // 2} -{h // 2} {{}}",
             f"T {{@symname}} -{w // 2 - 5} -{h // 2 + 25} 0 0 0.25 0.25 {{}}",
             "T {@name} -20 " + str(h // 2 + 5) + " 0 0 0.2 0.2 {}"]
    for p in ports:
        if p == "VDD":
            x, y, d = 0, -h // 2 - 20, "inout"
            lines.append(f"L 7 0 -{h // 2} 0 {y} {{}}")
        elif p == "VSS":
            x, y, d = 0, h // 2 + 20, "inout"
            lines.append(f"L 7 0 {h // 2} 0 {y} {{}}")
        elif p in outs:
            k = ous.index(p)
            x, y, d = w // 2 + 20, -h // 2 + 20 + 20 * k, "out"
            lines.append(f"L 7 {w // 2} {y} {x} {y} {{}}")
            lines.append(f"T {{{p}}} {w // 2 - 5} {y - 6} 0 1 0.15 0.15 {{}}")
        else:
            k = ins.index(p)
            x, y, d = -w // 2 - 20, -h // 2 + 20 + 20 * k, "in"
            lines.append(f"L 7 {x} {y} -{w // 2} {y} {{}}")
            lines.append(f"T {{{p}}} -{w // 2 - 5} {y - 6} 0 0 0.15 0.15 {{}}")
        if p in ("VDD", "VSS"):
            lines.append(f"T {{{p}}} 5 {y + (10 if p == 'VDD' else -25)} 0 0 0.15 0.15 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def canon(path):
    """Device set of a netlist: (kind, sorted params, nodes) keyed by name, ports in order."""
    name, ports, devs, _ = parse(path)
    out = {}
    for d in devs:
        if d["kind"] == "wire":
            out[d["name"].upper()] = ("wire", tuple(d["nodes"]), d["value"].lower())
        else:
            p = {k: v for k, v in d["params"].items() if k in ("l", "w", "nf", "ad", "as", "pd", "ps", "mf")}
            if d["kind"] == "cap2":
                p.setdefault("mf", "1")  # xschem writes the capacitor's default MF=1
            m = d["params"].get("mult", d["params"].get("m", "1"))
            nodes = list(d["nodes"])
            if d["kind"] in ("res2", "res3"):
                nodes[:2] = sorted(nodes[:2])  # a resistor's two ends are interchangeable
            out[d["name"].upper()] = (d["model"], tuple(nodes),
                                      tuple(sorted((k, float(v)) for k, v in p.items())), float(m))
    return name, ports, out


def check(a, b):
    na, pa, da = canon(a)
    nb, pb, db = canon(b)
    bad = []
    if na != nb or pa != pb:
        bad.append(f"subcircuit differs: {na} {pa} vs {nb} {pb}")
    for k in sorted(set(da) | set(db)):
        if da.get(k) != db.get(k):
            bad.append(f"{k}: {da.get(k)} vs {db.get(k)}")
    for line in bad:
        print(line)
    print(f"{na}: {len(da)} devices, {'same' if not bad else str(len(bad)) + ' differences'}")
    return 0 if not bad else 1


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--check":
            sys.exit(check(sys.argv[2], sys.argv[3]))
        if len(sys.argv) != 3:
            print(__doc__, file=sys.stderr)
            sys.exit(2)
        place(sys.argv[1], sys.argv[2])
    except SpiceError as e:
        print(f"spice2sch: {e}", file=sys.stderr)
        sys.exit(1)
