# ----------------------------------------------------------------------------
# logic_xspice.py  synthesised logic as XSPICE behind kit port buffers
# ----------------------------------------------------------------------------
"""Writes `.subckt <module>_xspice VDD VSS <ports>` from Yosys JSON of generic gates.

Usage: logic_xspice.py JSON MODULE OUT [--power-up 0|1]
"""
import argparse
import json
import re
import sys

GATES = {
    "$_AND_": "d_and",
    "$_NAND_": "d_nand",
    "$_OR_": "d_or",
    "$_NOR_": "d_nor",
    "$_XOR_": "d_xor",
    "$_XNOR_": "d_xnor",
}

# $_DFF_<clock>_, $_DFF_<clock><reset><value>_, $_DFFSR_<clock><set><clear>_
PLAIN = re.compile(r"^\$_DFF_([NP])_$")
RESET = re.compile(r"^\$_DFF_([NP])([NP])([01])_$")
SET_RESET = re.compile(r"^\$_DFFSR_([NP])([NP])([NP])_$")


class Writer:
    def __init__(self, module, name, power_up):
        self.module = module
        self.name = name
        self.power_up = power_up
        self.lines = []
        self.inverted = {}
        self.constants = set()
        self.ports = []
        self.port_bits = {}

        for port, info in module["ports"].items():
            if len(info["bits"]) != 1:
                self.fail(f"port {port} is a bus")
            if info["direction"] not in ("input", "output"):
                self.fail(f"port {port} is {info['direction']}")
            self.ports.append((port, info["direction"], info["bits"][0]))
            if info["direction"] == "input":
                self.port_bits[info["bits"][0]] = port

    def fail(self, message):
        sys.exit(f"logic_xspice: {self.name}: {message}")

    def model(self, kind):
        return f"{self.name}_{kind}"

    def net(self, bit):
        if bit in ("0", "1"):
            self.constants.add(bit)
            return f"d_const{bit}"
        if bit in ("x", "z"):
            self.fail(f"undriven bit {bit} on a pin")
        if bit in self.port_bits:
            return f"d_{self.port_bits[bit]}"
        return f"d{bit}"

    def complement(self, bit):
        """Shared inverted copy of a net, for falling clocks and active-low pins."""
        if bit in ("0", "1"):
            return self.net("1" if bit == "0" else "0")
        if bit not in self.inverted:
            self.inverted[bit] = f"{self.net(bit)}_b"
            self.lines.append(f"a{self.net(bit)}_b {self.net(bit)} {self.inverted[bit]} {self.model('not')}")
        return self.inverted[bit]

    def level(self, bit, polarity):
        return self.net(bit) if polarity == "P" else self.complement(bit)

    def flop(self, index, pins, clock, set_pin, reset_pin, initial):
        data = self.net(pins["D"][0])
        clock_net = self.level(pins["C"][0], clock)
        output = self.net(pins["Q"][0])
        self.lines.append(f"a{index} {data} {clock_net} {set_pin} {reset_pin} {output} d{index}_n "
                          f"{self.model('dff' + initial)}")

    def cell(self, index, cell):
        kind, pins = cell["type"], cell["connections"]
        if kind in GATES:
            self.lines.append(f"a{index} [{self.net(pins['A'][0])} {self.net(pins['B'][0])}] "
                              f"{self.net(pins['Y'][0])} {self.model(GATES[kind][2:])}")
            return
        if kind == "$_NOT_":
            self.lines.append(f"a{index} {self.net(pins['A'][0])} {self.net(pins['Y'][0])} {self.model('not')}")
            return
        if kind == "$_BUF_":
            self.lines.append(f"a{index} {self.net(pins['A'][0])} {self.net(pins['Y'][0])} {self.model('buf')}")
            return

        match = PLAIN.match(kind)
        if match:
            if self.power_up is None:
                self.fail("a flop without reset has no defined state at power-up; "
                          "give it an asynchronous reset or pass --power-up")
            self.flop(index, pins, match.group(1), "NULL", "NULL", self.power_up)
            return

        match = RESET.match(kind)
        if match:
            clock, polarity, value = match.groups()
            active = self.level(pins["R"][0], polarity)
            set_pin, reset_pin = (active, "NULL") if value == "1" else ("NULL", active)
            self.flop(index, pins, clock, set_pin, reset_pin, value)
            return

        match = SET_RESET.match(kind)
        if match:
            clock, set_polarity, reset_polarity = match.groups()
            self.flop(index, pins, clock, self.level(pins["S"][0], set_polarity),
                      self.level(pins["R"][0], reset_polarity), "0")
            return

        self.fail(f"no XSPICE model for {kind}")

    def write(self, out_path):
        inputs = [port for port, direction, _ in self.ports if direction == "input"]
        outputs = [(port, bit) for port, direction, bit in self.ports if direction == "output"]

        body = []
        self.lines = body
        for index, (_, cell) in enumerate(sorted(self.module["cells"].items())):
            self.cell(index, cell)
        output_nets = [self.net(bit) for _, bit in outputs]
        for bit in sorted(self.constants):
            kind = "pullup" if bit == "1" else "pulldown"
            body.append(f"aconst{bit} d_const{bit} {self.model(kind)}")

        lines = [
            f"* {self.name}_xspice.spice  generated by scripts/logic_xspice.py from Yosys output; do not edit",
            f".subckt {self.name}_xspice VDD VSS " + " ".join(port for port, _, _ in self.ports),
            "",
            "* Port buffers",
        ]
        for port in inputs:
            lines.append(f"xbuf_{port} a_{port} {port} VDD VSS sg13g2_buf_1")
        for port, _ in outputs:
            lines.append(f"xbuf_{port} {port} a_{port} VDD VSS sg13g2_buf_1")

        # The bridges follow the logic's own supply, as its gates would: an
        # input is read against half of VDD plus 50 mV, and an output is a
        # fraction of VDD. With fixed levels every input crossed together while
        # VDD ramped, and outputs drove VDD's full level into buffers at half of
        # it. The 50 mV keeps an input low while VDD is still near 0 V, where a
        # threshold of 1 mV sat in the solver's noise.
        lines += ["", "* Bridges"]
        for port in inputs:
            lines.append(f"bin_{port} m_{port} VSS v=v(a_{port},VSS)-0.5*v(VDD,VSS)")
        for port, _ in outputs:
            lines.append(f"bout_{port} a_{port} VSS v=v(n_{port},VSS)*v(VDD,VSS)")
        if inputs:
            lines.append(f"abridge_in [{' '.join('m_' + p for p in inputs)}] "
                         f"[{' '.join('d_' + p for p in inputs)}] {self.model('adc')}")
        if outputs:
            lines.append(f"abridge_out [{' '.join(output_nets)}] "
                         f"[{' '.join('n_' + p for p, _ in outputs)}] {self.model('dac')}")

        lines += ["", "* Gates and registers"] + body

        # XSPICE gates and registers default to 1 ns, kept here as the estimate
        # of a synthesised gate at VDDD
        lines += [
            "",
            "* Models",
            f".model {self.model('adc')} adc_bridge(in_low=50m in_high=50m)",
            f".model {self.model('dac')} dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)",
            f".model {self.model('not')} d_inverter(rise_delay=1n fall_delay=1n)",
            f".model {self.model('buf')} d_buffer(rise_delay=1n fall_delay=1n)",
            f".model {self.model('dff0')} d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)",
            f".model {self.model('dff1')} d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=1)",
            f".model {self.model('pullup')} d_pullup(load=1p)",
            f".model {self.model('pulldown')} d_pulldown(load=1p)",
        ]
        lines += [f".model {self.model(gate[2:])} {gate}(rise_delay=1n fall_delay=1n)"
                  for gate in sorted(set(GATES.values()))]
        lines.append(f".ends {self.name}_xspice")
        open(out_path, "w").write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Yosys generic gates to an XSPICE subcircuit")
    parser.add_argument("json")
    parser.add_argument("module")
    parser.add_argument("out")
    parser.add_argument("--power-up", choices=("0", "1"),
                        help="state of flops without reset at time zero")
    args = parser.parse_args()

    modules = json.load(open(args.json))["modules"]
    if args.module not in modules:
        sys.exit(f"logic_xspice: no module {args.module} in {args.json}")
    Writer(modules[args.module], args.module, args.power_up).write(args.out)


if __name__ == "__main__":
    main()
