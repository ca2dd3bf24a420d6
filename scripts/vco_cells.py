# ----------------------------------------------------------------------------
# vco_cells.py  writes the schematics and symbols of the VCO cells
# ----------------------------------------------------------------------------
"""The VCO leaf cells: vco_core, vco_cmp and vco_ctl."""

import sys
from schgen import Cell

# cap_cmim sizes (um, square): 1.5 fF/um2 plus 40 aF/um of edge
CS = "5.72u"      # 50 fF
CW = "71.6u"      # 7.70 pF, 5127 um2
CI = "57.7u"      # 5.00 pF, 3329 um2, two make CINT
CH = "8.1u"       # 100 fF
CU = "5.72u"      # 50 fF


def core():
    c = Cell("vco_core", [
        ("VDD", "inout"), ("VSS", "inout"), ("VIN", "in"), ("VDARK", "in"),
        ("OUT", "out"), ("SUM", "inout"), ("INM", "in"),
        ("P1", "in"), ("P2", "in"), ("P1E", "in"), ("P2E", "in"),
        ("B2", "in"), ("B2E", "in"), ("RNGB", "in"),
        ("WL", "in"), ("WH", "in"), ("CLR", "in"), ("PB", "in"), ("NB", "in"),
    ], "switched-capacitor integrator")

    # Sampling capacitors: CS2 takes P2 and P2E through RNG, and RNGB holds it on VDARK
    for cap, p2, p2e in (("1", "P2", "P2E"), ("2", "B2", "B2E")):
        c.section(f"CS{cap}")
        inner, outer = f"si{cap}", f"so{cap}"
        c.cap(inner, outer, CS, CS, "50 fF unit, 10 mV a cycle at full scale with its twin", name=f"CS{cap}")
        c.nmos(outer, "P1", "VDARK", "0.5u", "0.45u", "outer plate to VDARK, 50 fF settles in ns", name=f"MS{cap}A")
        c.nmos(outer, p2, "VIN", "0.5u", "0.45u", "outer plate to VIN, 50 fF settles in ns", name=f"MS{cap}B")
        c.nmos(inner, "P1E", "VDARK", "0.5u", "0.45u", "small: its charge lands on the summing node", name=f"MS{cap}C")
        c.nmos(inner, p2e, "SUM", "0.5u", "0.45u", "small: its charge lands on the summing node", name=f"MS{cap}D")
    c.nmos("so2", "RNGB", "VDARK", "0.5u", "0.45u", "holds CS2 on VDARK in the 50 Hz range", name="MS2E")
    c.nmos("si2", "RNGB", "VDARK", "0.5u", "0.45u", "holds CS2 on VDARK in the 50 Hz range", name="MS2F")

    c.section("Window capacitor")
    c.cap("wi", "wo", CW, CW, "CW VDARK / CINT = 1.0 V window", name="CW")
    c.nmos("wo", "WH", "VDARK", "4u", "0.45u", "7.7 pF to VDARK within 0.1 us", name="MWA")
    c.nmos("wo", "WL", "VSS", "4u", "0.45u", "7.7 pF to VSS within 0.1 us", name="MWB")
    c.nmos("wi", "P1E", "VDARK", "2u", "0.45u", "7.7 pF inner plate, 0.1 us", name="MWC")
    c.nmos("wi", "P2E", "SUM", "2u", "0.45u", "7.7 pF transfer, well inside the OTA's own time", name="MWD")

    c.section("Integrating capacitor and reset")
    c.cap("SUM", "OUT", CI, CI, "half of CINT, under 5,625 um2 (MIM.g)", name="CI1")
    c.cap("SUM", "OUT", CI, CI, "half of CINT, under 5,625 um2 (MIM.g)", name="CI2")
    c.nmos("OUT", "CLR", "SUM", "1u", "0.45u", "discharges 10 pF in well under a cycle", name="MCLR")

    c.section("Folded-cascode OTA, NMOS pair at VDARK")
    c.nmos("tail", "NB", "VSS", "1u", "2u", "two units, 1 uA tail", name="MT")
    c.nmos("xa", "VDARK", "tail", "4u", "2u", "wide and long for offset, weak inversion", name="M1")
    c.nmos("xb", "INM", "tail", "4u", "2u", "wide and long for offset, weak inversion", name="M2")
    c.pmos("xa", "PB", "VDD", "1.5u", "2u", "1.5 units, 0.75 uA fold source", name="MPA")
    c.pmos("xb", "PB", "VDD", "1.5u", "2u", "1.5 units, 0.75 uA fold source", name="MPB")
    c.pmos("ya", "vcp", "xa", "2u", "1u", "cascode at 0.25 uA, low VSG for headroom", name="MCA")
    c.pmos("OUT", "vcp", "xb", "2u", "1u", "cascode at 0.25 uA, low VSG for headroom", name="MCB")
    c.nmos("ya", "vcn", "za", "1u", "1u", "cascode at 0.25 uA", name="MNA")
    c.nmos("OUT", "vcn", "zb", "1u", "1u", "cascode at 0.25 uA", name="MNB")
    c.nmos("za", "ya", "VSS", "0.5u", "2u", "mirror at 0.25 uA, long for matching", name="MMA")
    c.nmos("zb", "ya", "VSS", "0.5u", "2u", "mirror at 0.25 uA, long for matching", name="MMB")

    c.section("Cascode bias")
    c.pmos("vcp", "vcp", "VDD", "0.5u", "8u", "long diode: VCP about VDD - 1.16 V at 0.25 uA", name="MBP")
    c.nmos("vcp", "NB", "VSS", "0.5u", "4u", "half a unit, 0.25 uA", name="MBPS")
    c.nmos("vcn", "vcn", "VSS", "0.5u", "8u", "long diode: VCN about 0.9 V at 0.25 uA", name="MBN")
    c.pmos("vcn", "PB", "VDD", "0.5u", "2u", "half a unit, 0.25 uA", name="MBNS")
    return c


def comparator(c, tag, caps, out):
    """One auto-zeroed two-stage preamplifier and its latch.

    The H comparator autozeroes near VDD with PMOS stages and the L comparator
    near VSS with NMOS stages, so each input node swings towards the middle
    of the supply and no junction is forward-biased.
    """
    g1, o1, o2 = f"g1{tag}", f"o1{tag}", f"o2{tag}"
    c.section(f"Comparator {tag.upper()}: input capacitors")
    for k, (kind, ref, size, count, why) in enumerate(caps):
        outer = f"a{tag}{k}"
        for n in range(count):
            c.cap(g1, outer, size, size, why)
        if kind == "p":
            c.pmos(outer, "P2B", ref, "1u", "0.45u", "reference in P2, 100 fF settles in ns")
        else:
            c.nmos(outer, "P2", ref, "0.5u", "0.45u", "reference in P2, settles in ns")
        c.nmos(outer, "P1", "OUT", "0.5u", "0.45u", "OUT in P1, with its PMOS over 0.9 to 2.5 V")
        c.pmos(outer, "P1B", "OUT", "1u", "0.45u", "OUT in P1, with its NMOS over 0.9 to 2.5 V")

    c.section(f"Comparator {tag.upper()}: preamplifier, second stage matched to the first")
    if tag == "h":
        for g, o in ((g1, o1), (o1, o2)):
            c.pmos(o, g, "VDD", "2u", "2u", "gain about 200 at 0.25 uA")
            c.nmos(o, "NB", "VSS", "0.5u", "4u", "half a unit, 0.25 uA")
        c.pmos(g1, "P2EB", o1, "0.5u", "0.45u", "auto-zero, small: its charge offsets the input")
    else:
        for g, o in ((g1, o1), (o1, o2)):
            c.nmos(o, g, "VSS", "1u", "2u", "gain about 200 at 0.25 uA")
            c.pmos(o, "PB", "VDD", "0.5u", "2u", "half a unit, 0.25 uA")
        c.nmos(g1, "P2E", o1, "0.5u", "0.45u", "auto-zero, small: its charge offsets the input")

    c.section(f"Comparator {tag.upper()}: latch, transparent while CMPCLK is high")
    m, mb, mbb = f"m{tag}", f"mb{tag}", f"mbb{tag}"
    if tag == "h":
        mbb = out
    else:
        mb = out
    c.tgate(o2, m, "CMPCLK", "CMPCLKB", "minimum, samples the preamplifier")
    c.inv(m, mb)
    c.inv(mb, mbb)
    c.tgate(mbb, m, "CMPCLKB", "CMPCLK", "minimum, closes the loop when CMPCLK falls")


def cmp():
    c = Cell("vco_cmp", [
        ("VDD", "inout"), ("VSS", "inout"), ("OUT", "in"), ("VDARK", "in"),
        ("P1", "in"), ("P1B", "in"), ("P2", "in"), ("P2B", "in"), ("P2E", "in"), ("P2EB", "in"),
        ("CMPCLK", "in"), ("CMPCLKB", "in"), ("PB", "in"), ("NB", "in"), ("HI", "out"), ("LO", "out"),
    ], "threshold comparators")
    # VHI = (VDD + VDARK) / 2: equal capacitors from VDD and VDARK
    comparator(c, "h", [
        ("p", "VDD", CH, 1, "100 fF, half of VHI's divider"),
        ("n", "VDARK", CH, 1, "100 fF, half of VHI's divider"),
    ], "HI")
    # VLO = 0.75 VDARK: three units from VDARK, one from VSS
    comparator(c, "l", [
        ("n", "VDARK", CU, 3, "50 fF unit, three of four for 0.75 VDARK"),
        ("n", "VSS", CU, 1, "50 fF unit, one of four for 0.75 VDARK"),
    ], "LO")
    return c


def ctl():
    c = Cell("vco_ctl", [
        ("VDD", "inout"), ("VSS", "inout"), ("CLKH", "in"), ("RSTH", "in"), ("SMP", "in"),
        ("RNG", "in"), ("HI", "in"), ("LO", "in"), ("NB", "in"),
        ("P1", "out"), ("P1B", "out"), ("P2", "out"), ("P2B", "out"), ("P1E", "out"), ("P2E", "out"), ("P2EB", "out"),
        ("B2", "out"), ("B2E", "out"), ("RNGB", "out"),
        ("WL", "out"), ("WH", "out"), ("CMPCLK", "out"), ("CMPCLKB", "out"),
        ("CLR", "out"), ("EVTH", "out"),
    ], "VCO phases, window and event")

    def delay(a, y, size, why):
        t = c._name("dly_")
        c.inv_weak(a, t, why)
        c.cap(t, "VSS", size, size, why)
        c.inv(t, y)

    # Each late phase follows its early phase through a slow stage, and each
    # early phase waits for the other late phase to fall, so the slow stage
    # sets both the early-to-late delay and the gap between the phases.
    c.section("Non-overlapping phases")
    c.inv("CLKH", "ckb")
    c.nor2("ckb", "P2", "P1E")
    delay("P1E", "P1", "8u", "100 fF: at least 20 ns from early to late phase")
    c.inv("P1", "P1B")
    c.nor2("CLKH", "P1", "P2E")
    delay("P2E", "P2", "8u", "100 fF: at least 20 ns from early to late phase")
    c.inv("P2", "P2B")
    c.inv("P2E", "P2EB")

    c.section("CS2 phases, RNG low holds CS2 on VDARK")
    c.inv("RNG", "RNGB")
    c.nor2("P2B", "RNGB", "B2")
    c.nor2("P2EB", "RNGB", "B2E")

    c.section("Strobe, about 2 us into P1")
    c.pmos("ds", "P1", "VDD", "1u", "0.45u", "precharge within ns of P1 falling")
    c.nmos("ds", "P1", "dx", "0.5u", "0.45u", "enables the ramp in P1")
    c.nmos("dx", "NB", "VSS", "0.5u", "2u", "unit sink, 0.5 uA ramp current")
    c.cap("ds", "VSS", "19u", "19u", "544 fF: 2 us to the inverter threshold at 0.5 uA")
    c.nmos("dsb", "ds", "VSS", "0.5u", "2u", "long, limits current on the slow ramp")
    c.pmos("dsb", "ds", "VDD", "0.5u", "2u", "long, limits current on the slow ramp")
    c.nor2("P1B", "dsb", "CMPCLK")
    c.inv("CMPCLK", "CMPCLKB")

    c.section("Window: HI pulls OUT down in P1 after the strobe, LO lifts it in P2")
    c.nand2("HI", "dsb", "rq1")
    c.nand2("LO", "P2", "rq2")
    c.nand2("rq1", "rq2", "wrq")
    c.inv("wrq", "wrqb")
    c.nor2("wrqb", "WH", "WL", "break before make with WH")
    c.nor2("wrq", "WL", "WH", "break before make with WL")

    c.section("Event: HI taken in P2 and held through P1")
    c.tgate("HI", "ex", "P2", "P2B")
    c.nor2("ex", "CLR", "exb")
    c.inv("exb", "EVTH")
    c.tgate("EVTH", "ex", "P2B", "P2")

    c.section("Power-up: CLR until the first sample after RSTH has ended")
    c.inv("RSTH", "rstb")
    c.inv("SMP", "smpb")
    c.nor2("smpb", "rstb", "seta")
    c.nor2("rstb", "qab", "qa")
    c.nor2("seta", "qa", "qab")
    c.nor2("qab", "SMP", "setb")
    c.nor2("rstb", "qbb", "qb")
    c.nor2("setb", "qb", "qbb")
    c.nand2("RSTH", "qb", "CLR")
    return c


if __name__ == "__main__":
    celldir = sys.argv[1]
    spicedir = sys.argv[2] if len(sys.argv) > 2 else None
    for cell in (core(), cmp(), ctl()):
        cell.write(celldir, spicedir)
        print(cell.name, len(cell.devices), "devices")
