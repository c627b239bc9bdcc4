# ----------------------------------------------------------------------------
# schematic.py    Writes lab_pin-style xschem schematics and symbols
# ----------------------------------------------------------------------------

"""A small writer of xschem schematics in which every device terminal carries
a net label, so that a cell can be described by its devices alone."""

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def fingers(width):
    return max(1, round(width / 4.5))


class Sheet:
    def __init__(self, title):
        self.lines = []
        self.count = 0
        self.text(title, -400, -900, 0.4)

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def text(self, text, x, y, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, lab, x, y):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name={self.name('l')} lab={lab}}}")

    def pins(self, inputs, outputs, inouts, x=-1600, y=-800):
        for symbol, names in (("ipin.sym", inputs), ("opin.sym", outputs), ("iopin.sym", inouts)):
            for lab in names:
                self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={self.name('p')} lab={lab}}}")
                y += 40

    def mos(self, name, kind, d, g, s, w, x, y, note=None, length=0.13, b=None):
        model = f"sg13_lv_{kind}mos"
        b = b or ("VDD" if kind == "p" else "VSS")
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={length:g}u "
                          f"w={w:g}u ng={fingers(w)} m=1 model={model} spiceprefix=X}}")
        top, bottom = (s, d) if kind == "p" else (d, s)
        self.label(top, x + 20, y - 30)
        self.label(g, x - 20, y)
        self.label(bottom, x + 20, y + 30)
        self.label(b, x + 20, y)
        if note:
            self.text(note, x + 40, y - 50)

    def inverter(self, name, a, out, wp, wn, x, y, note=None):
        self.mos(f"{name}P", "p", out, a, "VDD", wp, x, y, note)
        self.mos(f"{name}N", "n", out, a, "VSS", wn, x, y + 120)

    def nand(self, name, inputs, out, wp, wn, x, y, note=None):
        """Static NAND; the first input is nearest the output."""
        for index, a in enumerate(inputs):
            self.mos(f"{name}P{index}", "p", out, a, "VDD", wp, x + 150 * index, y,
                     note if index == 0 else None)
        node = out
        for index, a in enumerate(inputs):
            below = "VSS" if index == len(inputs) - 1 else f"{name}_{index}"
            self.mos(f"{name}N{index}", "n", node, a, below, wn, x, y + 120 + 100 * index)
            node = below

    def capacitor(self, a, b, value, x, y, note=None):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={self.name('C')} m=1 value={value} "
                          f"footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(a, x, y - 30)
        self.label(b, x, y + 30)
        if note:
            self.text(note, x + 20, y - 50)

    def instance(self, symbol, name, left, right, x, y):
        """A two-column symbol instance; pins 40 apart, inputs left, the rest right."""
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for index, lab in enumerate(left):
            self.label(lab, x - 120, y + 40 * index)
        for index, lab in enumerate(right):
            self.label(lab, x + 120, y + 40 * index)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


def symbol(path, left, right):
    """A box symbol with inputs on the left and the other pins on the right."""
    rows = max(len(left), len(right))
    bottom = 40 * rows
    lines = ['K {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', '}',
             'V {}', 'S {}', 'E {}',
             f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {bottom} 100 {bottom} {{}}",
             f"L 4 -100 -20 -100 {bottom} {{}}", f"L 4 100 -20 100 {bottom} {{}}"]
    for index, (name, direction) in enumerate(left):
        y = 40 * index
        lines += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={direction}}}",
                  f"L 4 -120 {y} -100 {y} {{}}", f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
    for index, (name, direction) in enumerate(right):
        y = 40 * index
        lines += [f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir={direction}}}",
                  f"L 4 100 {y} 120 {y} {{}}", f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {bottom + 10} 0 0 0.25 0.25 {{}}",
              "T {@name} -60 -45 0 0 0.2 0.2 {}"]
    with open(path, "w") as handle:
        handle.write("v {xschem version=3.4.7 file_version=1.2}\n" + "\n".join(lines) + "\n")
