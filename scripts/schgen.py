# ----------------------------------------------------------------------------
# schgen.py  xschem schematics and symbols of flat transistor cells
# ----------------------------------------------------------------------------
"""Write xschem schematics and symbols for flat transistor cells.

A cell is a port list plus devices; every device pin gets a net label, and the
reason for each size is placed as text beside the device.
"""

import os

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOS_PINS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
CPARA_PINS = {"c0": (0, -30), "c1": (0, 30)}


class Cell:
    def __init__(self, name, ports, title):
        self.name = name
        self.ports = ports          # [(name, dir)] dir in in/out/inout
        self.title = title
        self.devices = []
        self.sections = []          # (index of first device, title)
        self.count = {}

    def section(self, title):
        self.sections.append((len(self.devices), title))

    def _name(self, prefix):
        n = self.count.get(prefix, 0) + 1
        self.count[prefix] = n
        return f"{prefix}{n}"

    def nmos(self, d, g, s, w, l, why, b="VSS", name=None):
        self.devices.append(dict(kind="n", name=name or self._name("MN"),
                                 pins=dict(D=d, G=g, S=s, B=b), w=w, l=l, why=why))

    def pmos(self, d, g, s, w, l, why, b="VDD", name=None):
        self.devices.append(dict(kind="p", name=name or self._name("MP"),
                                 pins=dict(D=d, G=g, S=s, B=b), w=w, l=l, why=why))

    def cap(self, top, bottom, w, l, why, name=None):
        self.devices.append(dict(kind="c", name=name or self._name("C"),
                                 pins=dict(c0=top, c1=bottom), w=w, l=l, why=why))

    # ---- logic macros (hv devices, VDD domain) -------------------------------
    NW, NL, PW, PL = "0.5u", "0.45u", "1u", "0.45u"

    def inv(self, a, y, why="minimum inverter"):
        self.nmos(y, a, "VSS", self.NW, self.NL, why)
        self.pmos(y, a, "VDD", self.PW, self.PL, why)

    def inv_weak(self, a, y, why="slow inverter for a delay"):
        self.nmos(y, a, "VSS", "0.5u", "4u", why)
        self.pmos(y, a, "VDD", "0.5u", "4u", why)

    def nand2(self, a, b, y, why="minimum NAND"):
        mid = self._name("nand_")
        self.nmos(y, a, mid, self.NW, self.NL, why)
        self.nmos(mid, b, "VSS", self.NW, self.NL, why)
        self.pmos(y, a, "VDD", self.PW, self.PL, why)
        self.pmos(y, b, "VDD", self.PW, self.PL, why)

    def nor2(self, a, b, y, why="minimum NOR"):
        mid = self._name("nor_")
        self.nmos(y, a, "VSS", self.NW, self.NL, why)
        self.nmos(y, b, "VSS", self.NW, self.NL, why)
        self.pmos(mid, a, "VDD", self.PW, self.PL, why)
        self.pmos(y, b, mid, self.PW, self.PL, why)

    def tgate(self, a, y, en, enb, why="minimum transmission gate"):
        self.nmos(y, en, a, self.NW, self.NL, why)
        self.pmos(y, enb, a, self.PW, self.PL, why)

    def cinv(self, a, y, en, enb, why="minimum clocked inverter"):
        """Inverter from a to y, driving only while en is high."""
        n = self._name("ci_")
        self.pmos(n + "p", enb, "VDD", self.PW, self.PL, why)
        self.pmos(y, a, n + "p", self.PW, self.PL, why)
        self.nmos(y, a, n + "n", self.NW, self.NL, why)
        self.nmos(n + "n", en, "VSS", self.NW, self.NL, why)

    # ---- SPICE for quick checks ----------------------------------------------
    def spice(self):
        out = [f".subckt {self.name} " + " ".join(p for p, _ in self.ports)]
        for d in self.devices:
            p = d["pins"]
            if d["kind"] == "n":
                out.append(f"X{d['name']} {p['D']} {p['G']} {p['S']} {p['B']} sg13_hv_nmos w={d['w']} l={d['l']} ng=1 m=1")
            elif d["kind"] == "p":
                out.append(f"X{d['name']} {p['D']} {p['G']} {p['S']} {p['B']} sg13_hv_pmos w={d['w']} l={d['l']} ng=1 m=1")
            else:
                out.append(f"X{d['name']} {p['c0']} {p['c1']} cap_cmim w={d['w']} l={d['l']} m=1")
        out.append(".ends")
        return "\n".join(out) + "\n"

    # ---- xschem ----------------------------------------------------------------
    def sch(self):
        lines = [HEADER.rstrip("\n")]
        lines.append(f"T {{{self.name}  {self.title}}} 0 -260 0 0 0.6 0.6 {{}}")
        # ports
        for i, (p, direction) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            x, y = -400, i * 30
            lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{i + 1} lab={p}}}")
        # devices: a new row at each section
        cols, dx, dy = 6, 420, 200
        col, row = 0, -1
        starts = dict(self.sections)
        labels = 0
        for i, d in enumerate(self.devices):
            if i in starts or col >= cols or row < 0:
                row += 1
                col = 0
                if i in starts:
                    lines.append(f"T {{{starts[i]}}} 0 {row * dy - 80} 0 0 0.4 0.4 {{}}")
            x, y = col * dx, row * dy
            col += 1
            if d["kind"] in "np":
                sym = "sg13g2_pr/sg13_hv_nmos.sym" if d["kind"] == "n" else "sg13g2_pr/sg13_hv_pmos.sym"
                model = "sg13_hv_nmos" if d["kind"] == "n" else "sg13_hv_pmos"
                lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={d['name']}\nl={d['l']}\nw={d['w']}\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
                pins = MOS_PINS[d["kind"]]
            else:
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={d['name']}\nmodel=cap_cmim\nw={d['w']}\nl={d['l']}\nm=1\nspiceprefix=X\n}}")
                pins = CAP_PINS
            for pin, (px, py) in pins.items():
                labels += 1
                flip = 1 if px > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{labels} sig_type=std_logic lab={d['pins'][pin]}}}")
            lines.append(f"T {{{d['why']}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
        return "\n".join(lines) + "\n"

    def sym(self):
        ins = [p for p in self.ports if p[1] == "in"]
        outs = [p for p in self.ports if p[1] != "in"]
        h = 20 * max(len(ins), len(outs)) + 20
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}"]
        lines.append(f"B 4 -100 -10 100 {h - 10} {{}}")
        left = right = 0
        for p, direction in self.ports:
            if direction == "in":
                y = left * 20 + 10
                left += 1
                lines.append(f"L 4 -120 {y} -100 {y} {{}}")
                lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={p} dir={direction}}}")
                lines.append(f"T {{{p}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
            else:
                y = right * 20 + 10
                right += 1
                lines.append(f"L 4 100 {y} 120 {y} {{}}")
                lines.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={p} dir={direction}}}")
                lines.append(f"T {{{p}}} 95 {y - 6} 0 1 0.15 0.15 {{}}")
        lines.append(f"T {{@symname}} -40 {h - 5} 0 0 0.2 0.2 {{}}")
        lines.append(f"T {{@name}} -40 -30 0 0 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"

    def write(self, celldir, spicedir=None):
        with open(os.path.join(celldir, self.name + ".sch"), "w") as f:
            f.write(self.sch())
        with open(os.path.join(celldir, self.name + ".sym"), "w") as f:
            f.write(self.sym())
        if spicedir:
            with open(os.path.join(spicedir, self.name + ".spice"), "w") as f:
                f.write(self.spice())
