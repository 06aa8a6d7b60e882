"""Types out the test-block leaf schematics: devices on a grid, every pin labelled."""
HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.ports = []
        self.n = 0
        self.col = 0
        self.row = 0
        self.cols = 6
        self.next_mos = 1

    def lab(self, x, y, net, right):
        self.n += 1
        rot = "2 0" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def place(self):
        x = 100 + self.col * 300
        y = 100 + self.row * 260
        self.col += 1
        if self.col == self.cols:
            self.col = 0
            self.row += 1
        return x, y

    def newrow(self):
        if self.col:
            self.col = 0
            self.row += 1

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, why=""):
        x, y = self.place()
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={sym}\nspiceprefix=X\n}}")
        if kind == "n":
            top, bot = d, s
        else:
            top, bot = s, d
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)
        if why:
            self.text(x - 60, y + 50, why)

    def two_terminal(self, instance, p, m, why):
        x, y = self.place()
        self.lines.append(f"C {{{instance[0]}}} {x} {y} 0 0 {{{instance[1]}}}")
        self.lab(x, y - 30, p, True)
        self.lab(x, y + 30, m, True)
        if why:
            self.text(x - 60, y + 50, why)

    def res(self, name, p, m, body, w, l, why="", model="rppd"):
        attributes = f"name={name}\nw={w}\nl={l}\nmodel={model}\nbody={body}\nspiceprefix=X\nb=0\nm=1\n"
        self.two_terminal((f"sg13g2_pr/{model}.sym", attributes), p, m, why)

    def cap(self, name, top, bot, w, l, why=""):
        attributes = f"name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X"
        self.two_terminal(("sg13g2_pr/cap_cmim.sym", attributes), top, bot, why)

    def port(self, kind, net):
        self.ports.append((kind, net))

    def note(self, words):
        self.newrow()
        x, y = self.place()
        self.text(x - 60, y - 60, words)
        self.newrow()

    def write(self, folder):
        out = [HEAD.rstrip("\n")]
        for i, (kind, net) in enumerate(self.ports):
            x = -300
            y = 100 + 40 * i
            out.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{i + 1} lab={net}}}")
        out += self.lines
        with open(f"{folder}/{self.name}.sch", "w") as f:
            f.write("\n".join(out) + "\n")

    def wire(self, name, net, c, why=""):
        attributes = f"name={name}\nmodel=cparasitic\nC={c}\nspiceprefix=X"
        self.two_terminal(("sg13g2_pr/cap_cpara.sym", attributes), net, "vss", why)

    def numbered(self, kind, d, g, source, b, w, l, why=""):
        self.mos(kind, f"M{self.next_mos}", d, g, source, b, w, l, why=why)
        self.next_mos += 1

    def inv(self, a, y, wp="0.5u", wn="0.3u", l="0.13u", why=""):
        self.numbered("p", y, a, "vdd", "vdd", wp, l, why=why)
        self.numbered("n", y, a, "vss", "vss", wn, l)

    def nand(self, inputs, y, why=""):
        for i, a in enumerate(inputs):
            self.numbered("p", y, a, "vdd", "vdd", "0.5u", "0.13u", why=why if i == 0 else "")
        node = "vss"
        for i, a in enumerate(inputs):
            upper = y if i == len(inputs) - 1 else f"{y}_{i}"
            self.numbered("n", upper, a, node, "vss", "0.5u", "0.13u")
            node = upper
        self.newrow()
