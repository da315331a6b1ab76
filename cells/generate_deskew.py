#!/usr/bin/env python3
"""Deskew schematic generator"""

import sys
from pathlib import Path

TAPS = 32
GROUP = 8
GROUPS = TAPS // GROUP

# device sizes in um
UNIT_N, UNIT_P, UNIT_L = 0.42, 0.63, 0.18
FAST_N, FAST_P = 0.42, 0.63
SWITCH_N, SWITCH_P = 0.42, 0.42
LOGIC_N, LOGIC_P = 0.42, 0.42
OUTPUT_N, OUTPUT_P = 4.0, 11.0
STRETCH_L = 0.5

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

MOS = ('C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult={m} '
       'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}')


class Sheet:
    """Devices placed on a grid, each joined to its nets by labels"""

    def __init__(self):
        self.lines = []
        self.names = set()
        self.labels = 0
        self.row = 0
        self.column = 0

    def place(self):
        x, y = self.column * 340, self.row * 260
        self.column += 1
        if self.column == 16:
            self.column = 0
            self.row += 1
        return x, y

    def newline(self, title=None):
        if self.column:
            self.column = 0
            self.row += 1
        if title:
            self.text(title, -60, self.row * 260 - 100, 0.3)

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, words, x, y, size=0.18):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, name, drain, gate, source, w, reason, l=0.15, m=1):
        if name in self.names:
            raise ValueError(f"device {name} placed twice")
        self.names.add(name)
        x, y = self.place()
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        body = "vss" if kind == "n" else "vdd"
        self.lines.append(MOS.format(model=model, x=x, y=y, name=name, w=w, l=l, m=m))
        # nfet drain on top, pfet drain at the bottom
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)
        self.label(x - 20, y, gate)
        self.text(reason, x - 60, y + 50)

    def capacitor(self, name, net, value, reason):
        x, y = self.place()
        self.lines.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} '
                          f'footprint=1206 device="wire estimate"}}')
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)
        self.text(reason, x - 60, y + 50)

    def pin(self, kind, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} -700 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    def inverter(self, name, a, y, wn, wp, reason_n, reason_p, l=0.15):
        self.mos("n", f"MN{name}", y, a, "vss", wn, reason_n, l)
        self.mos("p", f"MP{name}", y, a, "vdd", wp, reason_p, l)

    def switch(self, name, a, b, on, onb, wn, wp, reason):
        self.mos("n", f"MN{name}", b, on, a, wn, reason)
        self.mos("p", f"MP{name}", b, onb, a, wp, reason)

    def nand(self, name, inputs, y, wn, wp, reason):
        node = y
        for index, a in enumerate(inputs):
            lower = "vss" if index == len(inputs) - 1 else f"{y}_s{index}"
            self.mos("n", f"MN{name}{index}", node, a, lower, wn, reason)
            node = lower
        for index, a in enumerate(inputs):
            self.mos("p", f"MP{name}{index}", y, a, "vdd", wp, reason)

    def nor(self, name, inputs, y, wn, wp, reason):
        node = y
        for index, a in enumerate(inputs):
            upper = "vdd" if index == len(inputs) - 1 else f"{y}_s{index}"
            self.mos("p", f"MP{name}{index}", node, a, upper, wp, reason)
            node = upper
        for index, a in enumerate(inputs):
            self.mos("n", f"MN{name}{index}", y, a, "vss", wn, reason)

    def latch(self, name, d, q, qb, open_, openb, reason):
        """Static latch, transparent while open_ is high; q follows d."""
        self.switch(f"{name}I", d, f"{name}_m", open_, openb, LOGIC_N, LOGIC_P, reason)
        self.inverter(f"{name}B", f"{name}_m", qb, LOGIC_N, LOGIC_P, reason, reason)
        self.inverter(f"{name}Q", qb, q, LOGIC_N, LOGIC_P, reason, reason)
        self.switch(f"{name}F", q, f"{name}_m", openb, open_, LOGIC_N, LOGIC_P, "feedback while closed")


def build():
    sheet = Sheet()
    ports = [("ipin", "in"), ("ipin", "c5"), ("ipin", "c4"), ("ipin", "c3"), ("ipin", "c2"),
             ("ipin", "c1"), ("ipin", "c0"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, net, index)

    # half-step input delay, chosen by c0
    sheet.newline("half step: the chain starts one fast pair later when c0 is set")
    sheet.inverter("PA", "in", "pa", FAST_N, FAST_P, "fast unit: the only load on in", "fast unit")
    sheet.inverter("PB", "pa", "p0", FAST_N, FAST_P, "fast unit", "fast unit")
    sheet.inverter("PC", "p0", "pc", FAST_N, FAST_P,
                   "fast pair: about half a chain step", "fast pair: about half a chain step")
    sheet.inverter("PD", "pc", "p1", FAST_N, FAST_P,
                   "fast pair: about half a chain step", "fast pair: about half a chain step")
    sheet.switch("HS0", "p0", "chain", "eb0", "e0", SWITCH_N, SWITCH_P, "c0 clear: no added delay")
    sheet.switch("HS1", "p1", "chain", "e0", "eb0", SWITCH_N, SWITCH_P, "c0 set: one fast pair")
    sheet.nand("BH", ["p0", "p1"], "bothb", LOGIC_N, LOGIC_P, "low while both paths are high")
    sheet.inverter("BHI", "bothb", "both", LOGIC_N, LOGIC_P, "minimum", "minimum")
    sheet.latch("E", "q0", "e0", "eb0", "both", "bothb", "moves the half step only while both paths are high")

    # tapped chain
    sheet.newline("tapped chain: one tap every two units")
    previous = "chain"
    for tap in range(TAPS):
        odd, even = f"u{tap}", f"t{tap}"
        sheet.inverter(f"U{tap}", previous, odd, UNIT_N, UNIT_P,
                       "unit n, L 0.18: a pair is two code steps", "unit p: 1.5 n keeps edges short", UNIT_L)
        sheet.mos("n", f"MDN{tap}", odd, "vss", "vss", SWITCH_N, "off, stands in for the tap switch")
        sheet.mos("p", f"MDP{tap}", odd, "vdd", "vdd", SWITCH_P, "off, stands in for the tap switch")
        sheet.inverter(f"T{tap}", odd, even, UNIT_N, UNIT_P,
                       "unit n, L 0.18: a pair is two code steps", "unit p: 1.5 n keeps edges short", UNIT_L)
        previous = even
    sheet.inverter("END", previous, "u_end", UNIT_N, UNIT_P,
                   "loads the last tap like the others", "loads the last tap like the others", UNIT_L)
    sheet.mos("n", "MDNEND", "u_end", "vss", "vss", SWITCH_N, "off, as on every odd node")
    sheet.mos("p", "MDPEND", "u_end", "vdd", "vdd", SWITCH_P, "off, as on every odd node")

    # first rank: one tap of eight into each group
    sheet.newline("first rank: tap of each group, by c3..c1")
    for tap in range(TAPS):
        group, place = divmod(tap, GROUP)
        sheet.switch(f"S{tap}", f"t{tap}", f"g{group}", f"s{place}", f"sb{place}",
                     SWITCH_N, SWITCH_P, "minimum: the off junctions load every tap")
    for group in range(GROUPS):
        sheet.inverter(f"G{group}", f"g{group}", f"h{group}", UNIT_N, UNIT_P,
                       "unit: pairs with the tap's own unit", "unit: pairs with the tap's own unit", UNIT_L)
        sheet.inverter(f"GD{group}", f"h{group}", f"h{group}_dummy", UNIT_N, UNIT_P,
                       "dummy: the next unit a tap sees", "dummy: the next unit a tap sees", UNIT_L)
        sheet.capacitor(f"CWG{group}", f"g{group}", "4f", "wire estimate 40 um met1 along 8 taps, 4 fF")

    # second rank: one group into the selected node, all off while held
    sheet.newline("second rank: group, by c5 and c4")
    for group in range(GROUPS):
        sheet.switch(f"R{group}", f"h{group}", "sel", f"r{group}", f"rb{group}",
                     SWITCH_N, SWITCH_P, "as the first rank, so both ranks load alike")
        sheet.switch(f"W{group}", f"h{group}", "watch", f"w{group}", f"wb{group}",
                     SWITCH_N, SWITCH_P, "ungated copy for the clear edge")
    sheet.capacitor("CWSEL", "sel", "4f", "wire estimate 40 um met1 over 4 groups, 4 fF")
    sheet.mos("p", "MPHOLD", "sel", "holdb", "vdd", SWITCH_P, "holds sel high, so out low, while held")

    # output driver
    sheet.newline("output driver")
    sheet.inverter("X1", "sel", "drive1", UNIT_N, 1.26, "unit n: light load on sel", "p three n: evens rise against fall")
    sheet.inverter("X2", "drive1", "drive2", 1.0, 2.0, "fan-out 3", "p twice n")
    sheet.inverter("OUT", "drive2", "out", OUTPUT_N, OUTPUT_P,
                   "clk_shaper's output n for clkbuf", "p sets rise against fall")
    sheet.inverter("A", "watch", "a", UNIT_N, UNIT_P, "unit: edge for the clear pulse", "unit")

    # code register on the falling edge of out
    sheet.newline("code register, clocked as out falls")
    sheet.inverter("CK", "out", "ck", 0.84, 1.26, "clocks six flops", "clocks six flops")
    sheet.inverter("CKB", "ck", "ckb", 0.84, 1.26, "clocks six flops", "clocks six flops")
    for bit in range(6):
        sheet.latch(f"M{bit}", f"c{bit}", f"m{bit}", f"mb{bit}", "ckb", "ck", "master, open while out is high")
        sheet.latch(f"K{bit}", f"m{bit}", f"k{bit}", f"kb{bit}", "ck", "ckb", "slave, open while out is low")

    # applied code, opened only while the output is held
    sheet.newline("applied code, open while held")
    for bit in range(6):
        sheet.latch(f"L{bit}", f"k{bit}", f"q{bit}", f"qb{bit}", "hold", "holdb", "opens while out is held low")

    # registered code against applied code
    sheet.newline("change detector")
    for bit in range(6):
        sheet.switch(f"X{bit}A", f"qb{bit}", f"x{bit}", f"k{bit}", f"kb{bit}", LOGIC_N, LOGIC_P, "xor, pass qb when k")
        sheet.switch(f"X{bit}B", f"q{bit}", f"x{bit}", f"kb{bit}", f"k{bit}", LOGIC_N, LOGIC_P, "xor, pass q when not k")
    sheet.nor("DL", ["x0", "x1", "x2"], "same_low", LOGIC_N, 1.26, "p series of three")
    sheet.nor("DH", ["x3", "x4", "x5"], "same_high", LOGIC_N, 1.26, "p series of three")
    sheet.nand("DF", ["same_low", "same_high"], "differ", LOGIC_N, LOGIC_P, "high while the codes differ")

    # hold set on a change, stretched over the selector's settling
    sheet.newline("hold: set by a change, cleared by the next falling tap edge")
    stretch = "differ"
    for index in range(4):
        sheet.inverter(f"ST{index}", stretch, f"stretch{index}", LOGIC_N, LOGIC_P,
                       "long L: stretches the set past the selector's settling",
                       "long L: stretches the set past the selector's settling", STRETCH_L)
        stretch = f"stretch{index}"
    sheet.nor("SN", ["differ", stretch], "setb", LOGIC_N, 0.84, "set while either is high")
    sheet.inverter("SET", "setb", "set", LOGIC_N, LOGIC_P, "minimum", "minimum")

    # clear pulse as the selected tap falls
    pulse = "a"
    for index in range(5):
        sheet.inverter(f"PD{index}", pulse, f"pulse{index}", LOGIC_N, LOGIC_P,
                       "five units set the clear pulse width", "five units set the clear pulse width")
        pulse = f"pulse{index}"
    sheet.nor("PC", ["a", pulse], "fell", LOGIC_N, 0.84, "high for five units after a falls")
    sheet.inverter("PCB", "fell", "fellb", LOGIC_N, LOGIC_P, "minimum", "minimum")
    sheet.nor("CLR", ["fellb", "set"], "clear", LOGIC_N, 0.84, "set wins over clear")

    # hold latch
    sheet.nor("H", ["clear", "holdb"], "hold", LOGIC_N, 0.84, "cross-coupled with HB")
    sheet.nor("HB", ["set", "hold"], "holdb", 0.84, 1.68, "drives six latches and the rank gates")

    # decoders
    sheet.newline("decoders")
    for place in range(GROUP):
        bits = [f"q{bit + 1}" if place >> bit & 1 else f"qb{bit + 1}" for bit in range(3)]
        sheet.nand(f"DS{place}", bits, f"sb{place}", LOGIC_N, LOGIC_P, "first-rank select")
        sheet.inverter(f"DSI{place}", f"sb{place}", f"s{place}", LOGIC_N, 0.84,
                       "drives eight switches", "drives eight switches")
    for group in range(GROUPS):
        bits = [f"q{bit + 4}" if group >> bit & 1 else f"qb{bit + 4}" for bit in range(2)]
        sheet.nand(f"DR{group}", bits + ["holdb"], f"rb{group}", LOGIC_N, LOGIC_P, "second-rank select, off while held")
        sheet.inverter(f"DRI{group}", f"rb{group}", f"r{group}", LOGIC_N, LOGIC_P, "minimum", "minimum")
        sheet.nand(f"DW{group}", bits, f"wb{group}", LOGIC_N, LOGIC_P, "watch select")
        sheet.inverter(f"DWI{group}", f"wb{group}", f"w{group}", LOGIC_N, LOGIC_P, "minimum", "minimum")

    return HEADER + "\n".join(sheet.lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("deskew.sch")
    text = build()
    target.write_text(text)
    print(f"wrote {target}: {text.count('sky130_fd_pr/')} devices")


if __name__ == "__main__":
    main()
