# ----------------------------------------------------------------------------
# model_bench.py  parameter benches of the error model
# ----------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from pixel.model import (F_CLK, FRAME, FULL_SCALE, LEVELS_MV, RANGES, VDARK, Model, ModelError,
                         error_budget, evaluate, read_parameters)

BOLTZMANN = 1.380649e-23


# ---- Bench runner ------------------------------------------------------------
class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"no file {path}")
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise ModelError(f"SIGNOFF_VDD and SIGNOFF_TEMP must be numbers: {error}") from error

    def run(self, name, body, expect):
        deck = self.folder / f"model_{name}.sp"
        log = self.folder / f"model_{name}.log"
        deck.write_text(f"model {name}\n.include {self.header}\n.include {self.netlist}\n"
                        f"{body}\n.end\n")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise ModelError(f"ngspice failed on {deck} (see {log})")
        if re.search(r"timestep too small|singular matrix|no convergence|aborted", text, re.I):
            raise ModelError(f"{deck}: simulation did not converge (see {log})")

        # ngspice goes on from an operating point that failed every stepping method
        if re.search(r"source stepping failed", text, re.I):
            raise ModelError(f"{deck}: operating point failed (see {log})")
        figures = {}
        for key in expect:
            found = re.findall(rf"^{key}\s*=\s*(\S+)", text, re.M)
            if not found:
                raise ModelError(f"{log}: no value for {key}")
            try:
                figures[key] = float(found[-1])
            except ValueError as error:
                raise ModelError(f"{log}: garbled value for {key}: {found[-1]}") from error
            if not math.isfinite(figures[key]):
                raise ModelError(f"{log}: {key} is not finite")
        return figures


# ---- Capacitors --------------------------------------------------------------
# CS,on of a range is every capacitance between an outer plate that moves in
# the range and an inner plate that joins the summing node in P2 only: the MIM
# units, whose value the kit's model gives at the corner, plus the extracted
# coupling. Coupling from an outer plate to the summing node itself returns
# its charge in P1 and moves nothing over a cycle, so it is left out.
SUMMING = {100: {"si1", "si2"}, 50: {"si1"}}
MOVING = {100: {"so1", "so2"}, 50: {"so1"}}


def core_capacitors(netlist):
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt vco_core .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{netlist}: no subcircuit vco_core")
    mims, plain = [], []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or line.startswith(("*", "+")):
            continue
        if fields[0][0] in "Xx" and fields[3] == "cap_cmim":
            keys = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            mims.append((fields[1], fields[2], keys["w"], keys["l"], int(keys.get("m", "1"))))
        elif fields[0][0] in "Cc":
            plain.append((fields[1], fields[2], spice_number(fields[3])))
    if not mims:
        raise ModelError(f"{netlist}: vco_core has no cap_cmim")
    return mims, plain


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ModelError(f"unparsed value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def simulate_capacitors(bench):
    mims, plain = core_capacitors(bench.netlist)
    sizes = sorted({(w, l) for _, _, w, l, _ in mims})
    lines = ["vac a 0 dc 0 ac 1"]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"vm{index} a b{index} 0")
        lines.append(f"xc{index} b{index} 0 cap_cmim w={w} l={l}")
    lines.append(".control\nac lin 1 1k 1k")
    for index in range(len(sizes)):
        lines.append(f"let c{index} = abs(i(vm{index}))/(2*pi*1k)\nprint c{index}")
    lines.append(".endc")
    figures = bench.run("caps", "\n".join(lines), [f"c{i}" for i in range(len(sizes))])
    value = {size: figures[f"c{index}"] for index, size in enumerate(sizes)}
    return plate_capacitances([(a, b, value[(w, l)] * m) for a, b, w, l, m in mims] + plain)


def plate_capacitances(pairs):
    """CS,on, CW, CINT and the summing node's load from (net, net, farad) pairs."""
    def between(first, second):
        return sum(c for a, b, c in pairs
                   if (a in first and b in second) or (a in second and b in first))

    result = {f"cs_on_{span}_ff": 1e15 * between(SUMMING[span], MOVING[span]) for span in RANGES}
    result["cw_pf"] = 1e12 * between({"wi"}, {"wo"})
    result["cint_pf"] = 1e12 * between({"SUM", "INM"}, {"OUT"})
    inner = {"SUM", "INM"}
    result["csum_ff"] = 1e15 * sum(c for a, b, c in pairs
                                   if (a in inner) != (b in inner) and "OUT" not in (a, b))
    return result


# ---- Core bench parts --------------------------------------------------------
def supplies(vdd):
    return f"""vdd VDD 0 {vdd}
vss VSS 0 0
vdk dk0 0 {VDARK}
rdk dk0 VDARK 1k
{bias()}"""


def bias(tag=""):
    return f"""iref{tag} IREF{tag} 0 1u
rref{tag} IREF{tag} 0 100meg
cref{tag} IREF{tag} 0 1p
vidrv{tag} IDRV{tag} 0 0.8
xbias{tag} VDD VSS IREF{tag} PB{tag} NB{tag} IDRV{tag} bias"""


def static_controls(vdd, states):
    lines = []
    for name, high in states.items():
        lines.append(f"v{name.lower()} {name} 0 {vdd if high else 0}")
    return "\n".join(lines)


# ---- OTA gain and offset -----------------------------------------------------
# The OTA's loop is closed at DC through 1 GH with OUT shifted by VSHIFT, so
# OUT sits at VDARK + VSHIFT; at 0.1 Hz the summing node is held by 1 F, and
# OUT / SUM is the open-loop gain there. The switches stand as in P1. An
# inductor in place of a large resistor keeps the junction leakage of the
# summing node's switches from shifting the operating point.
def simulate_ota(bench):
    controls = static_controls(bench.vdd, {"P1": 1, "P1E": 1, "Q1": 1, "Q1E": 1, "P2": 0,
                                           "P2E": 0, "Q2": 0, "Q2E": 0, "WIR": 1, "WIN": 0,
                                           "WOR": 1, "WOS": 0, "CLR": 0})
    shifts = (-0.1, 0.5, 1.1)
    body = f"""{supplies(bench.vdd)}
{controls}
vin VIN 0 {VDARK - 0.5}
vshift OUT fb 0
lfb fb SUM 1e9
cfb SUM ac0 1
vac ac0 VDARK dc 0 ac 1
xcore VDD VSS VIN VDARK OUT SUM SUM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS CLR PB NB vco_core
.control
"""
    for index, shift in enumerate(shifts):
        body += f"""alter vshift dc = {shift}
op
let offset{index} = v(SUM) - v(VDARK)
let level{index} = v(OUT)
print offset{index} level{index}
ac lin 1 0.1 0.1
let gain{index} = abs(v(OUT))/abs(v(SUM) - v(VDARK))
print gain{index}
"""
    body += ".endc"
    expect = [f"{kind}{i}" for i in range(len(shifts)) for kind in ("offset", "gain", "level")]
    figures = bench.run("ota", body, expect)
    for index, shift in enumerate(shifts):
        if abs(figures[f"level{index}"] - VDARK - shift) > 0.05:
            raise ModelError(f"OTA bench: OUT at {figures[f'level{index}']:.3f} V, "
                             f"not {VDARK + shift:.2f} V")

    # OUT sweeps the whole window range whatever the signal, so 1/A is averaged
    gains = [figures[f"gain{i}"] for i in range(len(shifts))]
    mean_inverse = sum(1 / gain for gain in gains) / len(gains)
    return {
        "ota_gain_db": 20 * math.log10(1 / mean_inverse),
        "ota_offset_mv": 1000 * figures["offset1"],
        "ota_gain_low_db": 20 * math.log10(gains[0]),
        "ota_gain_high_db": 20 * math.log10(gains[2]),
    }


# ---- Integrator steps and windows --------------------------------------------
# The phases of vco_step: 100 us cycles, P1 first, early phases 30 ns ahead of
# late ones. OUT is read 45 us into P1. Cycle 3 is a window up, cycle 4 a
# window down, and cycle 5 a window whose outer plate stays at VDARK, which
# leaves only the window switches' charge and the OTA offset through CW. Each
# window reading holds one transfer at no signal as well, taken out with the
# step at no signal of the 100 Hz range. From cycle 6 each level takes two
# cycles, first in the 100 Hz range and then, from 2200 us, in the 50 Hz range.
# vco_cmp and its down shifters load OUT as in the channel, on the same
# phases, so the core's steps carry the charge that the comparators' input
# capacitors take from OUT in every P2.
def core_deck(vdd):
    start = 600
    count = len(LEVELS_MV)
    change = start + 2 * 100 * count
    pwl = [f"0 {VDARK}"]
    for span_start in (start, change):
        for index, level in enumerate(LEVELS_MV):
            at = span_start + 10 + 200 * index
            previous = pwl[-1].split()[-1]
            value = VDARK - level * 1e-3
            pwl.append(f"{at}u {previous} {at + 0.1:.1f}u {value:.3f}")
    stop = change + 200 * count + 50
    cycles = change // 100
    return f"""{supplies(vdd)}
.option reltol=1e-5
vp1e p1e0 0 pulse({vdd} 0 49.94u 5n 5n 50.055u 100u)
rp1e p1e0 P1E 1k
vp1 p10 0 pulse({vdd} 0 49.97u 5n 5n 50.055u 100u)
rp1 p10 P1 1k
vp2e p2e0 0 pulse(0 {vdd} 50.0u 5n 5n 49.940u 100u)
rp2e p2e0 P2E 1k
vp2 p20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u)
rp2 p20 P2 1k
vq1e q1e0 0 pulse({vdd} 0 49.94u 5n 5n 50.055u 100u {cycles})
rq1e q1e0 Q1E 1k
vq1 q10 0 pulse({vdd} 0 49.97u 5n 5n 50.055u 100u {cycles})
rq1 q10 Q1 1k
vq2e q2e0 0 pulse(0 {vdd} 50.0u 5n 5n 49.940u 100u {cycles})
rq2e q2e0 Q2E 1k
vq2 q20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u {cycles})
rq2 q20 Q2 1k
vclr clr0 0 pwl(0 {vdd} 190u {vdd} 190.005u 0)
rclr clr0 CLR 1k
vwir wir0 0 pwl(0 {vdd} 300u {vdd} 300.005u 0 350u 0 350.005u {vdd}
+ 450u {vdd} 450.005u 0 500u 0 500.005u {vdd} 550u {vdd} 550.005u 0 600u 0 600.005u {vdd})
rwir wir0 WIR 1k
vwin win0 0 pwl(0 0 300.03u 0 300.035u {vdd} 349.94u {vdd} 349.945u 0
+ 450.03u 0 450.035u {vdd} 499.94u {vdd} 499.945u 0 550.03u 0 550.035u {vdd} 599.94u {vdd} 599.945u 0)
rwin win0 WIN 1k
vwor wor0 0 pwl(0 {vdd} 300u {vdd} 300.005u 0 350.04u 0 350.045u {vdd}
+ 400u {vdd} 400.005u 0 450.04u 0 450.045u {vdd})
rwor wor0 WOR 1k
vwos wos0 0 pwl(0 0 300.04u 0 300.045u {vdd} 349.97u {vdd} 349.975u 0
+ 400.04u 0 400.045u {vdd} 449.97u {vdd} 449.975u 0)
rwos wos0 WOS 1k
vin in0 0 pwl({" ".join(pwl)})
rin in0 VIN 50k
xcore VDD VSS VIN VDARK OUT SUM SUM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS CLR PB NB vco_core

vdl VDDD 0 {{vddd}}
xcmp VDD VSS OUT VDARK P1 P1E P2 PB NB HI LO vco_cmp
xdnhi VDDD VSS HI HID lvldn
xdnlo VDDD VSS LO LOD lvldn
xwout OUT VSS cparasitic c=20f
xwhi HI VSS cparasitic c=10f
xwlo LO VSS cparasitic c=10f

* ngspice keeps a measured value to seven digits, so OUT is read against a
* 1.3 V reference to resolve a step to a few nanovolts
vref REF 0 {VDARK}
.control
save v(OUT) v(SUM) v(REF)
tran 0.1u {stop}u 0 0.1u
let rel = v(OUT) - v(REF)
meas tran o4 find rel at=445u
meas tran o5 find rel at=545u
meas tran o6 find rel at=645u
let window_mv = 1000*(o5 - o4)
let window_rest_mv = 1000*(o6 - o5)
print window_mv window_rest_mv
{level_measures(start, change)}
.endc"""


def level_measures(start, change):
    lines = []
    for span, span_start in ((100, start), (50, change)):
        for index, level in enumerate(LEVELS_MV):
            before = span_start + 145 + 200 * index
            lines.append(f"meas tran a{span}_{index} find rel at={before}u")
            lines.append(f"meas tran b{span}_{index} find rel at={before + 100}u")
            lines.append(f"let step_{span}_s{level}_mv = 1000*(b{span}_{index} - a{span}_{index})")
            lines.append(f"print step_{span}_s{level}_mv")
    return "\n".join(lines)


def simulate_core(bench, capacitors):
    steps = [f"step_{span}_s{level}_mv" for span in RANGES for level in LEVELS_MV]
    figures = bench.run("core", core_deck(bench.vdd),
                        ["window_mv", "window_rest_mv"] + steps)
    cint = capacitors["cint_pf"] * 1e-12
    result = {}
    signals = np.array(LEVELS_MV[1:]) * 1e-3

    # Only the steps' curvature enters the model: its slope comes from the
    # capacitors and its offset from the step at no signal, so any charge that
    # grows with the signal and is not in CS,on shows up as disagreement.
    for span in RANGES:
        zero = figures[f"step_{span}_s0_mv"] * 1e-3 * cint
        charges = np.array([figures[f"step_{span}_s{level}_mv"] for level in LEVELS_MV[1:]]) \
            * 1e-3 * cint
        slope, offset = np.polyfit(signals, charges, 1)
        residual = charges - (offset + slope * signals)
        result[f"q_inject_{span}_fc"] = 1e15 * zero
        result[f"step_resid_{span}_fc_s0"] = 0.0
        for level, value in zip(LEVELS_MV[1:], residual):
            result[f"step_resid_{span}_fc_s{level}"] = 1e15 * value
    zero = figures["step_100_s0_mv"]
    result["q_window_fc"] = 1e15 * (figures["window_rest_mv"] - zero) * 1e-3 * cint
    window = figures["window_mv"] - zero
    transistor = {
        "step_fs_100_mv": figures["step_100_s1000_mv"],
        "step_fs_50_mv": figures["step_50_s1000_mv"],
        "window_mv": window,
        "fs100_transistor_cmp_hz": F_CLK * figures["step_100_s1000_mv"] / abs(window),
        "fs50_transistor_cmp_hz": F_CLK * figures["step_50_s1000_mv"] / abs(window),
    }
    return result, transistor, {
        f"transistor_{span}_s{level}_hz": F_CLK * figures[f"step_{span}_s{level}_mv"] / abs(window)
        for span in RANGES for level in LEVELS_MV}


def curve(model, points):
    """Rate against signal in both ranges, model beside the core's own steps."""
    values = dict(points)
    for span in RANGES:
        for level in LEVELS_MV:
            values[f"model_{span}_s{level}_hz"] = float(model.rate(level * 1e-3, span))
    return values


# ---- Front end ---------------------------------------------------------------
# One sample-and-hold and buffer a level, loaded by the VCO's sampling
# capacitance and fed through the pixel follower's 50 kOhm. SMP falls at 20 us
# with a 1 us edge; the hold lasts one frame of 100 ms.
def simulate_front_end(bench):
    lines = [supplies(bench.vdd), "vsmp SMPS 0 pwl(0 {0} 20u {0} 21u 0)".format(bench.vdd),
             "rsmp SMPS SMP 1k"]
    for index, level in enumerate(LEVELS_MV):
        lines += [bias(index),
                  f"vpix{index} PIX{index} 0 {VDARK - level * 1e-3:.4f}",
                  f"rpix{index} PIX{index} IN{index} 50k",
                  f"xsh{index} VDD VSS IN{index} HOLD{index} VIN{index} SMP sh",
                  f"xbuf{index} VDD VSS HOLD{index} VIN{index} PB{index} NB{index} buf",
                  f"cvco{index} VIN{index} 0 100f"]
    end = 50e-6 + FRAME
    # reltol 1e-5: at 1e-4 the pedestals scatter by 0.1 mV from level to level
    lines += [".option reltol=1e-5", ".control", f"tran 10u {end} 0 1m"]
    for index, level in enumerate(LEVELS_MV):
        source = VDARK - level * 1e-3
        lines += [f"meas tran h{index} find v(HOLD{index}) at=50u",
                  f"meas tran v{index} find v(VIN{index}) at=50u",
                  f"meas tran e{index} find v(VIN{index}) at={end}",
                  f"let pedestal_mv_s{level} = 1000*(h{index} - {source:.4f})",
                  f"let buffer_offset_mv_s{level} = 1000*(v{index} - h{index})",
                  f"let droop_mv_s{level} = 1000*(e{index} - v{index})",
                  f"print pedestal_mv_s{level} buffer_offset_mv_s{level} droop_mv_s{level}"]
    lines.append(".endc")
    names = [f"{prefix}_s{level}" for prefix in ("pedestal_mv", "buffer_offset_mv", "droop_mv")
             for level in LEVELS_MV]
    figures = bench.run("front_end", "\n".join(lines), names)
    return {name: figures[name] for name in names}


# ---- Noise, an estimate from .noise ------------------------------------------
# ngspice has no periodic noise analysis, so each sampling event is a .noise
# of the circuit frozen in that phase, integrated from 1 Hz to 100 GHz. Bare
# devices on 1 pF check that the kit's switches and resistors are noisy there.
def simulate_noise(bench):
    controls = static_controls(bench.vdd, {"P1": 1, "P1E": 1, "Q1": 1, "Q1E": 1, "P2": 0,
                                           "P2E": 0, "Q2": 0, "Q2E": 0, "WIR": 1, "WIN": 0,
                                           "WOR": 1, "WOS": 0, "CLR": 1})
    body = f"""{supplies(bench.vdd)}
{controls}
vsmp SMP 0 {bench.vdd}
vpix PIX 0 dc {VDARK - 0.5} ac 1
rpix PIX IN 50k
xsh VDD VSS IN HOLD VINS SMP sh
xbufs VDD VSS HOLD VINS PB NB buf
cvcos VINS 0 100f
vheld HELD 0 dc {VDARK - 0.5} ac 1
xshb VDD VSS HELD HELD VIN SMPB sh
vsmpb SMPB 0 0
xbuf VDD VSS HELD VIN PB NB buf
xcore VDD VSS VIN VDARK OUT SUM SUM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS CLR PB NB vco_core
vcheck CK 0 dc {VDARK - 0.5} ac 1
xres CK nr 0 rsil w=0.5u l=5u
cres nr 0 1p
xnsw CK VDD nn 0 sg13_hv_nmos w=0.5u l=0.45u
cnsw nn 0 1p
xpsw CK 0 np VDD sg13_hv_pmos w=0.5u l=0.45u
cpsw np 0 1p
.control
op
noise v(HOLD) vpix dec 10 1 1e11
noise v(VIN) vheld dec 10 1 1e11
noise v(SUM) vpix dec 10 1 1e11
noise v(xcore.si1, xcore.so1) vpix dec 10 1 1e11
noise v(nr) vcheck dec 10 1 1e11
noise v(nn) vcheck dec 10 1 1e11
noise v(np) vcheck dec 10 1 1e11
setplot noise2
let hold_v = onoise_total
print hold_v
setplot noise4
let buf_v = onoise_total
print buf_v
setplot noise6
let ota_v = onoise_total
print ota_v
setplot noise8
let cs_v = onoise_total
print cs_v
setplot noise10
let rsil_v = onoise_total
print rsil_v
setplot noise12
let nmos_v = onoise_total
print nmos_v
setplot noise14
let pmos_v = onoise_total
print pmos_v
.endc"""
    names = ["hold_v", "buf_v", "ota_v", "cs_v", "rsil_v", "nmos_v", "pmos_v"]
    return bench.run("noise", body, names)


def noise_terms(raw, capacitors, hold_cap, temp, model):
    def ktc(capacitance):
        return math.sqrt(BOLTZMANN * (temp + 273.15) / capacitance)

    cs1 = capacitors["cs_on_50_ff"] * 1e-15
    cs = capacitors["cs_on_100_ff"] * 1e-15

    # CS1's sampled noise, scaled to CS,on, once in P1 and once in P2
    per_cycle = math.sqrt(2 * cs1 * cs * raw["cs_v"] ** 2
                          + (cs * raw["buf_v"]) ** 2 + (cs * raw["ota_v"]) ** 2)
    cycles = F_CLK / float(model.rate(FULL_SCALE, 100))
    window = model.window_charge(100)
    return {
        "noise_est_hold_uv": 1e6 * raw["hold_v"],
        "noise_est_buffer_uv": 1e6 * raw["buf_v"],
        "noise_est_ota_uv": 1e6 * raw["ota_v"],
        "noise_est_cs1_uv": 1e6 * raw["cs_v"],
        "noise_est_cycle_fc": 1e15 * per_cycle,
        "noise_est_period_jitter_pct": 100 * math.sqrt(cycles) * per_cycle / window,
        "noise_est_frame_rate_pct": 100 * raw["hold_v"] / FULL_SCALE,
        "noise_check_hold_ratio": raw["hold_v"] / ktc(hold_cap),
        "noise_check_cs1_ratio": raw["cs_v"] / ktc(cs1),
        "noise_check_rsil_ratio": raw["rsil_v"] / ktc(1e-12),
        "noise_check_nmos_ratio": raw["nmos_v"] / ktc(1e-12),
        "noise_check_pmos_ratio": raw["pmos_v"] / ktc(1e-12),
    }


def hold_capacitance(bench):
    text = bench.netlist.read_text()
    match = re.search(r"^\.subckt sh .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{bench.netlist}: no subcircuit sh")
    sizes = re.findall(r"cap_cmim\s+w=(\S+)\s+l=(\S+)", match.group(0))
    if len(sizes) != 1:
        raise ModelError(f"{bench.netlist}: sh must hold one cap_cmim")
    w, l = sizes[0]
    figures = bench.run("hold_cap", f"""vac a 0 dc 0 ac 1
vm a b 0
xc b 0 cap_cmim w={w} l={l}
.control
ac lin 1 1k 1k
let ch = abs(i(vm))/(2*pi*1k)
print ch
.endc""", ["ch"])
    return figures["ch"]


# ---- Run at the corner -------------------------------------------------------
def simulate(folder, header, netlist):
    bench = Bench(folder, header, netlist)
    capacitors = simulate_capacitors(bench)
    ota = simulate_ota(bench)
    core, transistor, points = simulate_core(bench, capacitors)
    front_end = simulate_front_end(bench)
    parameters = {**capacitors, "ota_gain_db": ota["ota_gain_db"], **core, **front_end}
    noise = noise_terms(simulate_noise(bench), capacitors, hold_capacitance(bench), bench.temp,
                        Model(parameters))
    model, figures = evaluate(parameters, noise["noise_est_hold_uv"] * 1e-6)

    # Model against transistors: the drawn core's full-scale step over its
    # window, on bench phases, with vco_cmp on OUT
    figures["agree_pct"] = 100 * abs(figures["fs100_core_model_hz"]
                                     / transistor["fs100_transistor_cmp_hz"] - 1)
    extra = {key: value for key, value in ota.items() if key != "ota_gain_db"}
    return parameters, extra, transistor, noise, error_budget(model, 100), \
        error_budget(model, 50), curve(model, points), figures


def show(group, values):
    print(f"# {group}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pixel.model_bench")
    parser.add_argument("--parameters", help="evaluate a parameter file, simulate nothing")
    args = parser.parse_args(argv)
    try:
        if args.parameters:
            parameters = read_parameters(args.parameters)
            show("model figures", evaluate(parameters)[1])
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        parameters, ota, transistor, noise, budget100, budget50, rates, figures = \
            simulate(folder, header, netlist)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    show("model parameters, from the block benches at this corner", parameters)
    show("OTA, from the core's amplifier at this corner", ota)
    show("transistors: the drawn core's steps and window on bench phases, vco_cmp on OUT",
         transistor)
    show("noise: estimates from .noise, not a periodic noise analysis", noise)
    show("error budget at full scale, 100 Hz range (model)", budget100)
    show("error budget at full scale, 50 Hz range (model)", budget50)
    show("rate against signal: model, and transistors from the core's steps", rates)
    show("model figures", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
