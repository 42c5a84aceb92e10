"""The whole macro as the command benches instantiate it."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The logic's drivers on the macro's control pins
DRIVER_OHMS = 1e3

# For decks with the logic in d_cosim. ngspice cuts trtol from 7 to 1 for a circuit
# with XSPICE devices; xtrtol keeps the 7 of the benches without them, whose
# frequencies moved 0.02% when the step was halved.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset xtrtol=7\n"


def macro_lines(env, gate, code):
    """Deck lines for the macro with its clock load, on nets c4..c0 and f3..f0.

    code is the deck text that drives those nets (fixed sources, or the trim
    logic through its drivers) and gate names the clock gate's enable net.
    """
    vdd = env["vdd"]
    return f"""\
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/cells/powtick.spice
.include {ROOT}/benches/clk_load.spice

VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
* instead of the start-up hold, which the startup bench covers
VEN en_src 0 {vdd}
REN en_src en 1k
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd - 0.3}
{code}
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 {gate} clk divclk powtick
XLOAD clk vdd 0 clk_load
"""


def fixed_code(coarse, fine, vdd):
    """Sources that hold one code on the code pins."""
    if not 0 <= coarse <= 31 or not 0 <= fine <= 15:
        raise ValueError(f"code {coarse},{fine} is outside 0..31, 0..15")
    lines = []
    for bit in range(5):
        lines.append(f"VC{bit} c{bit} 0 {vdd if coarse >> bit & 1 else 0}")
    for bit in range(4):
        lines.append(f"VF{bit} f{bit} 0 {vdd if fine >> bit & 1 else 0}")
    return "\n".join(lines)


def level(value, bit):
    """The constant net, high or low, that holds one bit of a static logic input."""
    return "high" if value >> bit & 1 else "low"


def logic_lines(vdd, inputs, outputs, image, name):
    """The logic in d_cosim between bridges, and its gate-enable driver on net gate.

    inputs are (analog net, digital net) pairs in the order of the logic's
    stimulus vector, and outputs (digital net, analog net) pairs in the order of
    its response vector, whose first analog net must be busy_out.
    """
    if not outputs or outputs[0][1] != "busy_out":
        raise ValueError("the first output must be busy_out, which drives the clock gate")
    analog_in = " ".join(net for net, _ in inputs)
    digital_in = " ".join(net for _, net in inputs)
    digital_out = " ".join(net for net, _ in outputs)
    analog_out = " ".join(net for _, net in outputs)
    return f"""\
atodigital [{analog_in}]
+ [{digital_in}]
+ todigital
.model todigital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [{digital_in}]
+ [{digital_out}]
+ {name}
.model {name} d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p
atoanalog [{digital_out}] [{analog_out}] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
* The logic's gate-enable driver
RGATE busy_out gate {DRIVER_OHMS:g}
"""
