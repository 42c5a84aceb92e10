"""Block runs that fit the error model at one corner, then the whole macro at the model's trimmed code."""

import csv
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from powtick import measure, model, post, spice  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
STEP = 25e-12

# RING SCHEDULE
# The main transient starts fresh at DRIFT_CODE and steps the g(alpha) codes at FINE 0
# and the fine-law codes, ordered so that bit 4 toggles once
DRIFT_CODE = 12 * 16
STEPPED_CODES = (6 * 16, 6 * 16 + 8, 6 * 16 + 15, 0, 18 * 16, 25 * 16, 25 * 16 + 8, 25 * 16 + 15,
                 31 * 16)
FIT_COARSE = (0, 6, 12, 18, 25, 31)
START = 60e-9
SETTLE = 15e-9
# Toggling bit 4 kicks the steering's cascode gate, which recovers with about 15 ns
BIT4_SETTLE = 45e-9
SPAN = 30e-9
SETTLED_PCT = 0.3
OTHER_TEMPS = (-40.0, 27.0, 125.0)

# MACRO RUN
MACRO_STOP = 160e-9
MACRO_FROM = 100e-9

# SAMPLED COPIES
COPIES = 24
SAMPLE_SEED = 17
BIAS_SEED = 101        # the sampled biases take seeds 101 to 124
PROBE_DRAIN = 0.5
BANK_CODES = (0, 1, 2, 4, 8, 15)


# NETLIST PIECES

def supplies_and_codes(vdd, coarse, fine):
    lines = [f"VDD vdd 0 {vdd}",
             "* Tester reference with 10 MOhm of output resistance",
             "IREF 0 iref 20u",
             "RIREF iref 0 10meg",
             "* Enabled from the operating point; the ring starts from a held imbalance",
             f"VEN en_src 0 {vdd}",
             "REN en_src en 1k",
             "* Code inputs through 1 kOhm, stepped with alter"]
    for bit in reversed(range(5)):
        lines.append(f"VC{bit} c{bit}_src 0 {vdd if coarse >> bit & 1 else 0}")
        lines.append(f"RC{bit} c{bit}_src c{bit} 1k")
    for bit in reversed(range(4)):
        lines.append(f"VF{bit} f{bit}_src 0 {vdd if fine >> bit & 1 else 0}")
        lines.append(f"RF{bit} f{bit}_src f{bit} 1k")
    return "\n".join(lines)


def alter_code(code, vdd):
    coarse, fine = divmod(code, model.FINE_CODES)
    lines = [f"alter vc{bit} dc = {vdd if coarse >> bit & 1 else 0}" for bit in range(5)]
    lines += [f"alter vf{bit} dc = {vdd if fine >> bit & 1 else 0}" for bit in range(4)]
    return "\n".join(lines)


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# RING WITH ITS BIAS AND CONVERTER

def ring_schedule():
    """Windows of the main transient: (code, start of the window, end of the window)."""
    windows = [(DRIFT_CODE, START, START + SPAN)]
    for code in STEPPED_CODES:
        before = windows[-1][0]
        settle = BIT4_SETTLE if (code ^ before) >> 8 & 1 else SETTLE
        start = windows[-1][2] + settle
        windows.append((code, start, start + SPAN))
    return windows


def supply_points(corner_vdd):
    """Supplies of the fresh runs: the other ends of the operating range (both at 1.8 V)."""
    return [vdd for vdd in (1.62, 1.98) if abs(vdd - corner_vdd) > 0.05]


def temp_points(corner_temp):
    return [temp for temp in OTHER_TEMPS if abs(temp - corner_temp) > 1]


def fresh_points(corner_temp, corner_vdd):
    """(temperature, supply) of the fresh runs at DRIFT_CODE, each from the held imbalance."""
    return [(temp, corner_vdd) for temp in temp_points(corner_temp)] \
        + [(corner_temp, vdd) for vdd in supply_points(corner_vdd)]


def ring_deck(env, windows, points):
    vdd = env["vdd"]
    control = ["save v(outp) v(outn) i(vpu) i(vpr)"]

    # stepped codes; each change comes at the end of the window before it
    for index, (code, _, end) in enumerate(windows):
        if index == 0:
            control.append(f"stop when time > {end:.4e}")
            control.append(f"tran {STEP} {windows[-1][2]:.4e} 0 {STEP}")
            continue
        control.append(alter_code(code, vdd))
        control.append("delete all")
        control.append(f"stop when time > {end:.4e}")
        control.append("resume")
    control.append("let ring = v(outp) - v(outn)")
    control.append("wrdata ring_main.dat ring")
    control.append("wrdata probe_main.dat i(vpu) i(vpr)")

    # other temperatures and supplies, each a new transient from the held imbalance
    for index, (temp, supply) in enumerate(points):
        control.append("delete all")
        control.append(f"alter vdd dc = {supply}")
        control.append(f"alter ven dc = {supply}")
        control.append(alter_code(DRIFT_CODE, supply))
        control.append(f"option temp={temp}")
        control.append(f"tran {STEP} {START + SPAN:.4e} 0 {STEP}")
        control.append("let ring = v(outp) - v(outn)")
        control.append(f"wrdata ring_point{index}.dat ring")
    control_text = "\n".join(control)

    return f"""\
Powtick model: ring with its bias and converter load
{header_lines(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}.include {ROOT}/benches/clk_load.spice

{supplies_and_codes(vdd, *divmod(windows[0][0], 16))}
.ic v(xcore.s1p)={vdd} v(xcore.s1n)={vdd - 0.3}

* BLOCKS
XBIAS iref en vbn vbc hold vdd 0 powtick_bias
XCORE vbn vbc hold c4 c3 c2 c1 c0 f3 f2 f1 f0 outp outn vdd 0 powtick_core
XCONV outp outn vbn en clk vdd 0 powtick_cml2cmos
XLOAD clk vdd 0 clk_load

* BIAS PROBES
* A unit source on VBN and a reference unit on IREF, each with its drain held at {PROBE_DRAIN} V
XPU pu vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VPU pu 0 {PROBE_DRAIN}
XPR pr iref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VPR pr 0 {PROBE_DRAIN}

.control
{control_text}
.endc
.end
"""


def window_frequency(time_axis, ring, start, stop):
    """Ring frequency over [start, stop] and the change between its two halves, in percent."""
    whole = measure.frequency(time_axis, ring, 0.0, start=start, stop=stop)
    middle = (start + stop) / 2
    first = measure.frequency(time_axis, ring, 0.0, start=start, stop=middle)
    second = measure.frequency(time_axis, ring, 0.0, start=middle, stop=stop)
    return whole, abs(second - first) / whole * 100


def settled_frequency(time_axis, ring, start, stop, what):
    """Ring frequency of a window whose two halves agree within SETTLED_PCT."""
    frequency, change = window_frequency(time_axis, ring, start, stop)
    print(f"ring {what}: {frequency / 1e6:.3f} MHz, halves differ by {change:.3f}%")
    if change > SETTLED_PCT:
        raise measure.MeasureError(f"ring {what} has not settled ({change:.3f}% between the "
                                   f"halves of its window)")
    return frequency


# SMALL BLOCKS

def blocks_deck(env, load_w, load_l):
    vdd = env["vdd"]
    bank_runs = []
    for code in BANK_CODES:
        bank_runs += [f"alter vbf{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        bank_runs += ["ac lin 1 256meg 256meg",
                      "let cbank = -imag(i(vbank))/(2*pi*256e6)",
                      f'echo "bank_farad_{code} = $&cbank"']
    bank_text = "\n".join(bank_runs)
    return f"""\
Powtick model: the stage's load over temperature and the bank's step
{header_lines(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
* LOAD
* The stage's own load, w={load_w} l={load_l}, with 0.2 V across it
VLOAD rtop 0 0.2
XLOAD rtop 0 0 sky130_fd_pr__res_high_po w={load_w} l={load_l}

* BANK
* Node held near the ring's common mode; 256 MHz test signal
VBANK node 0 dc {vdd - 0.2} ac 1
XBANK node bf3 bf2 bf1 bf0 vbk vdd 0 powtick_capbank
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
XBIAS iref vdd vbn vbc hold vdd 0 powtick_bias
XKB vbn vbk vdd 0 powtick_keeper
VBF3 bf3 0 0
VBF2 bf2 0 0
VBF1 bf1 0 0
VBF0 bf0 0 0

.control
dc temp -40 125 82.5
let rload = -0.2/i(vload)
let rcold = rload[0]
let rmid = rload[1]
let rhot = rload[2]
echo "load_ohm_cold = $&rcold"
echo "load_ohm_mid = $&rmid"
echo "load_ohm_hot = $&rhot"
{bank_text}
.endc
.end
"""


# SAMPLED COPIES

def sampled_header(text, seed):
    """The corner's header with mismatch switched on and a fixed seed; both lines must be there."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    seed_line = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1 or len(seed_line.findall(text)) != 1:
        raise spice.SpiceError("the header must set MC_MM_SWITCH once and the seed once")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return seed_line.sub(f".option seed={seed}", text)


def sampled_deck(env, header, load_w, load_l):
    vdd = env["vdd"]
    tail = vdd - 0.7
    lines = []
    for copy in range(COPIES):
        lines.append(f"XT{copy} c4 c3 c2 c1 c0 vbn vbc tp{copy} tl{copy} vdd 0 powtick_steer")
        lines.append(f"VTP{copy} tp{copy} 0 {tail:.3f}")
        lines.append(f"VTL{copy} tl{copy} 0 {tail:.3f}")
        lines.append(f"XR{copy} rtop{copy} 0 0 sky130_fd_pr__res_high_po w={load_w} l={load_l}")
        lines.append(f"VR{copy} rtop{copy} 0 0.2")
        lines.append(f"XB{copy} node{copy} bf3 bf2 bf1 bf0 vbk vdd 0 powtick_capbank")
        lines.append(f"VB{copy} node{copy} 0 dc {vdd - 0.2} ac 1")
    copies = "\n".join(lines)

    control = ["op"]
    for copy in range(COPIES):
        control += [f"let r = -0.2/i(vr{copy})", f'echo "load {copy} $&r"']
    for code in (0, 1, 2, 4, 8, 16):
        control += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control.append("op")
        for copy in range(COPIES):
            control += [f"let a = -i(vtl{copy})", f"let b = -i(vtp{copy})",
                        f'echo "steer {code} {copy} $&a $&b"']
    for code in (0, 1, 2, 4, 8):
        control += [f"alter vbf{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        control.append("ac lin 1 256meg 256meg")
        for copy in range(COPIES):
            control += [f"let c = -imag(i(vb{copy}))/(2*pi*256e6)", f'echo "bank {code} {copy} $&c"']
    control_text = "\n".join(control)

    return f"""\
Powtick model: sampled copies of the steer, the load and the bank
{header_lines(header, env['SIGNOFF_NETLIST'])}
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en 0 {vdd}
XBIAS iref en vbn vbc hold vdd 0 powtick_bias
XKB vbn vbk vdd 0 powtick_keeper
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VBF3 bf3 0 0
VBF2 bf2 0 0
VBF1 bf1 0 0
VBF0 bf0 0 0

* COPIES
* Tails held {tail:.2f} V, near the stage's tail at the ring's common mode
{copies}

.control
{control_text}
.endc
.end
"""


def bias_sampled_deck(env, header, copy):
    """One copy of the bias into one group of the ring's 336 unit sources, at its operating point.

    Each copy is a run of its own with its own seed: 24 self-biased loops with mismatch in one
    circuit took minutes to find their operating point at ss."""
    vdd = env["vdd"]
    return f"""\
Powtick model: a sampled copy of the bias with the ring's unit sources
{header_lines(header, env['SIGNOFF_NETLIST'])}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
XBIAS iref en vbn vbc hold vdd 0 powtick_bias

* RING'S UNITS
* 336 units in one group, the ring's two tails, with their drains near the ring's
XRU ru vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=336 mult=336 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRK rd vbc ru 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=336 mult=336 ad=0.12 as=0.12 pd=1.42 ps=1.42
VRU rd 0 {vdd - 0.9:.3f}

.control
op
let i = -i(vru)
echo "bias {copy} $&i"
.endc
.end
"""


def read_bias_sampled(log_text):
    """Relative sigma of the ring's current over the sampled bias copies."""
    number = r"([-+0-9.eE]+)"
    currents = {int(match.group(1)): float(match.group(2))
                for match in re.finditer(rf"^bias (\d+) {number}\s*$", log_text, re.MULTILINE)}
    if sorted(currents) != list(range(COPIES)):
        raise spice.SpiceError(f"sampled bias run printed {len(currents)} currents, expected {COPIES}")
    return model.common_sigma([currents[copy] for copy in range(COPIES)])


def read_sampled(log_text):
    loads = {}
    steer = {}
    bank = {}
    number = r"([-+0-9.eE]+)"
    for match in re.finditer(rf"^load (\d+) {number}\s*$", log_text, re.MULTILINE):
        loads[int(match.group(1))] = float(match.group(2))
    for match in re.finditer(rf"^steer (\d+) (\d+) {number} {number}\s*$", log_text, re.MULTILINE):
        steer[int(match.group(1)), int(match.group(2))] = (float(match.group(3)), float(match.group(4)))
    for match in re.finditer(rf"^bank (\d+) (\d+) {number}\s*$", log_text, re.MULTILINE):
        bank[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    if len(loads) != COPIES or len(steer) != 6 * COPIES or len(bank) != 5 * COPIES:
        raise spice.SpiceError(f"sampled run printed {len(loads)} loads, {len(steer)} steer and "
                               f"{len(bank)} bank values, expected {COPIES}, {6 * COPIES}, {5 * COPIES}")

    # steer groups: fixed latch, fixed pair and each bit's own units, each as a share of its
    # copy's tail, so that a shift common to every unit stays out of them
    totals = np.array([sum(steer[0, copy]) for copy in range(COPIES)])
    groups = []
    latch = np.array([steer[0, copy][0] for copy in range(COPIES)]) / totals
    pair = np.array([steer[0, copy][1] - sum(steer[1 << bit, copy][0] - steer[0, copy][0]
                                               for bit in range(5)) for copy in range(COPIES)]) / totals
    groups.append((model.LATCH_FIXED_UNITS, latch))
    groups.append((model.PAIR_FIXED_UNITS, pair))
    for bit, units in enumerate(model.COARSE_BIT_UNITS):
        values = np.array([steer[1 << bit, copy][0] - steer[0, copy][0] for copy in range(COPIES)]) / totals
        groups.append((units, values))
    unit_current = model.unit_sigma(groups)

    steps = []
    for bit, units in enumerate(model.FINE_BIT_UNITS):
        steps.append((units, np.array([bank[1 << bit, copy] - bank[0, copy] for copy in range(COPIES)])))
    bank_unit = model.unit_sigma(steps)
    load = model.unit_sigma([(1, np.array([loads[copy] for copy in range(COPIES)]))])
    return unit_current, bank_unit, load


# STAGE NOISE

def noise_deck(env, code, common_mode, frequency):
    vdd = env["vdd"]
    coarse, fine = divmod(code, model.FINE_CODES)
    sources = [f"VC{bit} c{bit} 0 {vdd if coarse >> bit & 1 else 0}" for bit in reversed(range(5))]
    sources += [f"VF{bit} f{bit} 0 {vdd if fine >> bit & 1 else 0}" for bit in reversed(range(4))]
    code_text = "\n".join(sources)
    return f"""\
Powtick model: noise of one stage at the trimmed code
{header_lines(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en 0 {vdd}
XBIAS iref en vbn vbc hold vdd 0 powtick_bias
{code_text}

* STAGE AT ITS CROSSING
* Inputs at the ring's common mode through 1 kOhm, latch balanced
VCM cm_src 0 {common_mode:.4f}
RCP cm_src inp 1k
RCN cm_src inn 1k
XT c4 c3 c2 c1 c0 vbn vbc tp tl vdd 0 powtick_steer
XS inp inn op on tp tl 0 vdd 0 powtick_stage
XBP op f3 f2 f1 f0 vbk vdd 0 powtick_capbank
XBN on f3 f2 f1 f0 vbk vdd 0 powtick_capbank
XKB vbn vbk vdd 0 powtick_keeper
* Differential test current: the noise referred to it is the stage's own noise current
ITEST on op dc 0 ac 1

* KLU breaks .noise, so the sparse solver is chosen
.options sparse

.control
noise v(op,on) itest lin 3 {0.9 * frequency:.5e} {1.1 * frequency:.5e}
setplot noise1
let density = inoise_spectrum[1]^2
echo "noise_current = $&density"
.endc
.end
"""


# WHOLE MACRO

def macro_deck(env, code):
    vdd = env["vdd"]
    return f"""\
Powtick model: whole macro at the model's trimmed code
{header_lines(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}.include {ROOT}/cells/powtick.spice
.include {ROOT}/benches/clk_load.spice

{supplies_and_codes(vdd, *divmod(code, 16))}
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd - 0.3}

* MACRO
* The clock gate is open as during a production trim
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 vdd clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(xdut.outp) v(xdut.outn)
tran {STEP} {MACRO_STOP:.4e} 0 {STEP}
let ring = v(xdut.outp) - v(xdut.outn)
wrdata macro.dat v(clk) ring
.endc
.end
"""


def ring_slope(time_axis, ring, start):
    """Mean |d(ring)/dt| at the ring's zero crossings after start, in V/s."""
    crossings = np.concatenate([measure.crossings(time_axis, ring, 0.0, edge)
                                for edge in ("rise", "fall")])
    crossings = crossings[crossings >= start]
    if crossings.size < 4:
        raise measure.MeasureError(f"{crossings.size} ring crossings after {start}, at least 4 needed")
    slope = np.gradient(ring, time_axis)
    return float(np.mean(np.abs(np.interp(crossings, time_axis, slope))))


# CELL READING

def stage_load_size():
    """w and l of the stage's loads, read from its cell."""
    text = (ROOT / "cells/powtick_stage.spice").read_text()
    match = re.search(r"^XRP\s.*sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not match:
        raise spice.SpiceError("cells/powtick_stage.spice: no res_high_po load XRP found")
    return match.group(1), match.group(2)


def bias_units():
    """flat_units and diode_units of the bias, read from its cell."""
    text = (ROOT / "cells/powtick_bias.spice").read_text()
    values = {}
    for name in ("flat_units", "diode_units"):
        match = re.search(rf"\b{name}=(\d+)", text)
        if not match:
            raise spice.SpiceError(f"cells/powtick_bias.spice: no {name} parameter")
        values[name] = int(match.group(1))
    return values["flat_units"], values["diode_units"]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# FIT AND COMPARISON

def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    corner = env["SIGNOFF_CORNER"]
    vdd = env["vdd"]
    temp_text = os.environ.get("SIGNOFF_TEMP")
    if not temp_text:
        raise spice.SpiceError("SIGNOFF_TEMP is not set")
    temp = float(temp_text)
    started = time.time()
    cpu = {}
    runs = []

    def record(name, parameter, value):
        runs.append((corner, parameter, value, name))

    def timed(name, deck):
        before = child_cpu()
        log = spice.run(deck, folder, name, stops=True)
        cpu[name] = child_cpu() - before
        return log

    # LOAD AND BANK
    load_w, load_l = stage_load_size()
    log = timed("blocks", blocks_deck(env, load_w, load_l))
    ohms = [spice.printed(log, f"load_ohm_{point}") for point in ("cold", "mid", "hot")]
    load_27, tc1, tc2 = model.fit_load([-40.0, 42.5, 125.0], ohms)
    if not 0.3 * model.KIT_BODY_TC1 < tc1 < model.KIT_BODY_TC1:
        raise spice.SpiceError(f"the load's tc1 of {tc1:.3e} does not follow the kit's body "
                               f"tc1 of {model.KIT_BODY_TC1:.3e} diluted by its head")
    load_ohm = load_27 * float(model.load_ratio(temp, tc1, tc2))
    bank = {code: spice.printed(log, f"bank_farad_{code}") for code in BANK_CODES}
    unit_farad = (bank[15] - bank[0]) / 15
    if not unit_farad > 0:
        raise spice.SpiceError(f"the bank shows no step: {bank}")
    for bit, units in enumerate(model.FINE_BIT_UNITS):
        step = (bank[1 << bit] - bank[0]) / units / unit_farad
        print(f"bank bit {bit}: {step:.4f} of the mean unit step")

    # RING
    windows = ring_schedule()
    points = fresh_points(temp, vdd)
    log = timed("ring", ring_deck(env, windows, points))
    time_axis, waves = post.vectors("ring_main.dat", ["ring"], folder)
    measured = {}
    for code, start, stop in windows:
        coarse, fine = divmod(code, 16)
        measured[code] = settled_frequency(time_axis, waves["ring"], start, stop, f"{coarse},{fine}")
    probe_time, probes = post.vectors("probe_main.dat", ["pu", "pr"], folder)
    inside = (probe_time >= windows[0][1]) & (probe_time <= windows[0][2])
    unit_current = -float(np.mean(probes["pu"][inside]))
    reference_unit = -float(np.mean(probes["pr"][inside]))
    flat_units, diode_units = bias_units()
    share = model.flat_share(unit_current, reference_unit, flat_units, diode_units)

    nodes = [model.fit_node(measured[coarse * 16], *(measured[coarse * 16 + fine]
                                                     for fine in model.FINE_FIT_CODES), unit_farad)
             for coarse in model.FINE_FIT_COARSE]
    (node_low, bend_low), (node_high, bend_high) = nodes
    fit_nodes = model.share_line(model.code_share(np.array(FIT_COARSE)), node_low, node_high)
    coefficients, shape_residual = model.fit_shape(
        FIT_COARSE, [measured[coarse * 16] for coarse in FIT_COARSE], load_ohm, fit_nodes)

    # fresh runs at other temperatures and supplies
    at_point = {}
    for index, (other_temp, other_vdd) in enumerate(points):
        time_axis, waves = post.vectors(f"ring_point{index}.dat", ["ring"], folder)
        at_point[other_temp, other_vdd] = settled_frequency(
            time_axis, waves["ring"], START, START + SPAN,
            f"{DRIFT_CODE // 16},0 at {other_temp:g} C, {other_vdd:g} V")
    supplies = [vdd] + supply_points(vdd)
    supply_coeff = model.fit_supply(
        supplies, [measured[DRIFT_CODE]] + [at_point[temp, other] for other in supplies[1:]])
    temps = temp_points(temp)
    exponent, temp_residual = model.fit_gain_exponent(
        temps, [at_point[other, vdd] for other in temps], temp, measured[DRIFT_CODE],
        tc1, tc2, share)

    # MODEL AT THE CORNER
    values = {"temp": temp, "vdd": vdd, "load_ohm": load_ohm, "load_tc1": tc1, "load_tc2": tc2,
              "node_farad_low": node_low, "node_farad_high": node_high, "fine_bend_low": bend_low,
              "fine_bend_high": bend_high, "unit_farad": unit_farad, "flat_share": share,
              "gain_exponent": exponent, "supply_coeff": supply_coeff,
              "unit_current_sigma": 0.0, "bank_unit_sigma": 0.0, "load_sigma": 0.0,
              "bias_current_sigma": 0.0}
    values.update({f"shape_{order}": coefficient for order, coefficient in enumerate(coefficients)})
    part = model.build_part(model.refer(values), label=corner)
    frequencies = model.code_frequencies(part, temp, vdd)
    code = model.best_code(frequencies)
    coarse, fine = divmod(code, 16)
    fitted = code in measured

    # WHOLE MACRO
    log = timed("macro", macro_deck(env, code))
    time_axis, waves = post.vectors("macro.dat", ["clk", "ring"], folder)
    f_transistors = measure.frequency(time_axis, waves["clk"], vdd / 2, start=MACRO_FROM)
    f_ring = measure.frequency(time_axis, waves["ring"], 0.0, start=MACRO_FROM)
    slew = ring_slope(time_axis, waves["ring"], MACRO_FROM)
    f_model = frequencies[code]
    agreement = abs(f_model - f_transistors) / f_transistors * 100

    # SAMPLED SPREADS
    # One run with mismatch on and a fixed seed, in which each copy draws its own
    header = sampled_header(Path(env["SIGNOFF_HEADER"]).read_text(), SAMPLE_SEED)
    sampled_path = folder / "header_sampled.spice"
    sampled_path.write_text(header)
    log = timed("sampled", sampled_deck(env, sampled_path, load_w, load_l))
    unit_sigma, bank_sigma, load_sigma = read_sampled(log)
    logs = []
    for copy in range(COPIES):
        copy_path = folder / f"header_bias{copy}.spice"
        copy_path.write_text(sampled_header(Path(env["SIGNOFF_HEADER"]).read_text(), BIAS_SEED + copy))
        logs.append(timed(f"bias{copy}", bias_sampled_deck(env, copy_path, copy)))
    cpu["sampled biases"] = sum(cpu.pop(f"bias{copy}") for copy in range(COPIES))
    bias_sigma = read_bias_sampled("".join(logs))

    # NOISE AND JITTER
    common_mode = vdd - model.TAIL_UNITS * unit_current * load_ohm / 2
    log = timed("noise", noise_deck(env, code, common_mode, f_transistors))
    noise_current = spice.printed(log, "noise_current")
    floor = 4 * 1.380649e-23 * (temp + model.KELVIN) / (2 * load_ohm)
    if not noise_current > floor:
        raise spice.SpiceError(f"the stage's noise current {noise_current:.3e} A2/Hz is below "
                               f"its loads' own {floor:.3e}: the resistors make no noise")
    # C_node of the fine law, which takes in the stage's parasitics
    node_at_code = float(np.mean(part.node_farad[:, coarse, fine]))
    jitter = model.jitter_estimate(noise_current, 1 / f_transistors, node_at_code, slew) * 1e12

    # TABLE ROWS
    record("corner", "temp", temp)
    record("corner", "vdd", vdd)
    record("blocks: load over temperature", "load_ohm", load_ohm)
    record("blocks: load over temperature", "load_tc1", tc1)
    record("blocks: load over temperature", "load_tc2", tc2)
    fine_run = "ring: FINE 0, 8 and 15 at coarse {}, with the bank step"
    record(fine_run.format(model.FINE_FIT_COARSE[0]), "node_farad_low", node_low)
    record(fine_run.format(model.FINE_FIT_COARSE[1]), "node_farad_high", node_high)
    record(fine_run.format(model.FINE_FIT_COARSE[0]), "fine_bend_low", bend_low)
    record(fine_run.format(model.FINE_FIT_COARSE[1]), "fine_bend_high", bend_high)
    record("blocks: bank at FINE 0 and 15", "unit_farad", unit_farad)
    for order, coefficient in enumerate(coefficients):
        record("ring: FINE 0 at coarse 0, 6, 12, 18, 25, 31", f"shape_{order}", coefficient)
    record("ring: bias probes", "flat_share", share)
    record("ring: fresh runs at the other temperatures, coarse 12", "gain_exponent", exponent)
    record("ring: fresh runs at the other supplies, coarse 12", "supply_coeff", supply_coeff)
    record("sampled: 24 steers", "unit_current_sigma", unit_sigma)
    record("sampled: 24 banks", "bank_unit_sigma", bank_sigma)
    record("sampled: 24 loads", "load_sigma", load_sigma)
    record("sampled: 24 biases into the ring's units", "bias_current_sigma", bias_sigma)
    record("noise: stage at the trimmed code", "noise_current", noise_current)
    record("noise and macro", "jitter_ps", jitter)
    with open(folder / f"params_{corner}.csv", "w", encoding="utf-8", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "parameter", "value", "unit", "run"])
        for row_corner, name, value, run in runs:
            writer.writerow([row_corner, name, f"{value:.6g}", model.PARAMETERS[name][0], run])

    # FIGURES
    print(f"load: {load_ohm:.1f} Ohm at {temp:g} C, tc1 {tc1:.4e}, tc2 {tc2:.4e} about 27 C "
          f"(kit body tc1 {model.KIT_BODY_TC1}, tc2 {model.KIT_BODY_TC2}, head without tempco)")
    print(f"node: C_0 {node_low * 1e15:.2f} and {node_high * 1e15:.2f} fF, bend {bend_low:.5f} and "
          f"{bend_high:.5f} per unit at coarse {model.FINE_FIT_COARSE}, C_unit {unit_farad * 1e15:.3f} fF")
    print("g(alpha): " + ", ".join(f"{value:.5g}" for value in coefficients)
          + f" (orders 0 to {model.SHAPE_ORDER}), largest residual {shape_residual:.3f}%")
    print(f"bias: unit {unit_current * 1e6:.4f} uA, reference unit {reference_unit * 1e6:.4f} uA, "
          f"flat share {share:.4f}")
    print(f"gain exponent {exponent:.4f} (largest residual {temp_residual:.3f}%), "
          f"supply coefficient {supply_coeff:.4f} /V")
    print(f"sampled unit sigmas: steer {unit_sigma * 100:.3f}%, bank {bank_sigma * 100:.3f}%, "
          f"load {load_sigma * 100:.3f}%; bias current {bias_sigma * 100:.3f}% (common to every unit)")
    print(f"model's trimmed code {coarse},{fine}"
          + (" (a fitted code)" if fitted else " (not a fitted code)"))
    print(f"ring frequency in the macro run {f_ring / 1e6:.4f} MHz")
    print("jitter_ps is an estimate from the stage's .noise (ngspice has no periodic noise analysis): "
          "rms period jitter from the stage's noise current integrated on C_node over a quarter "
          "period at each of four transitions, turned into time by the ring's slope at its crossings")
    print(f"cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
          + f", wall {time.time() - started:.0f} s")
    print(f"model_code = {code}")
    print(f"f_model_mhz = {f_model / 1e6:.4f}")
    print(f"f_transistors_mhz = {f_transistors / 1e6:.4f}")
    print(f"shape_residual_pct = {shape_residual:.4f}")
    print(f"agreement_pct = {agreement:.4f}")
    print(f"jitter_ps = {jitter:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "model bench"))
