"""One 1.6 us counting window on the whole macro against the model's count."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from powtick import icarus, macro, measure, model, post, spice  # noqa: E402

CODE = (16, 8)
WIN_CYCLES = 16
F_REF = 10e6
PRESCALE = 4
RESET_AT = 25e-9
MEASURE_AT = 250e-9      # the first REF rising edge after the reset synchroniser has released
# DONE rises 19 REF cycles after MEASURE is sampled (one to open, the window, the stop's
# return through two synchronisers), so the run ends half a cycle later
T_STOP = MEASURE_AT + (WIN_CYCLES + 3.5) / F_REF


def window_deck(env):
    vdd = env["vdd"]
    half = 0.5 / F_REF
    inputs = [("rst_n", "d_rst_n"), ("ref", "d_ref"), ("divclk", "d_divclk"), ("measure", "d_measure")]
    inputs += [(macro.level(WIN_CYCLES, bit), f"d_w{bit}") for bit in reversed(range(8))]
    outputs = [("d_busy", "busy_out"), ("d_done", "done")]
    outputs += [(f"d_c{bit}", f"count{bit}") for bit in reversed(range(12))]
    logic = macro.logic_lines(vdd, inputs, outputs, "window_cosim.vvp", "windowlogic")
    saved = " ".join(f"v(count{bit})" for bit in range(12))
    return f"""\
Powtick counting window on the whole macro
{macro.macro_lines(env, 'gate', macro.fixed_code(*CODE, vdd))}
* REFERENCE AND CONTROLS
* Tester drivers with 1 ns edges behind 50 Ohm, into the logic's input pins
VREF ref_src 0 pulse(0 {vdd} 50n 1n 1n {half - 1e-9} {1 / F_REF})
RREF ref_src ref 50
CREF ref 0 20f
VRST rst_src 0 pwl(0 0 {RESET_AT} 0 {RESET_AT + 1e-9} {vdd})
RRST rst_src rst_n 50
VMEAS meas_src 0 pwl(0 0 {MEASURE_AT - 25e-9} 0 {MEASURE_AT - 24e-9} {vdd} {MEASURE_AT + 50e-9} {vdd} {MEASURE_AT + 51e-9} 0)
RMEAS meas_src measure 50
VHIGH high 0 {vdd}
VLOW low 0 0

* LOGIC
{logic}
.control
save v(done) {saved} v(divclk)
tran 50p {T_STOP} 0 50p
wrdata window.dat v(done) {saved}
wrdata divclk.dat v(divclk)
.endc
.end
"""


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(macro.SPICEINIT)

    # LOGIC IMAGE
    icarus.build_image(folder / "window_cosim.vvp")

    # MODEL'S FREQUENCY
    # The corner's nominal part from the committed parameter table, at the corner's
    # temperature and supply and the window's code
    temp_text = os.environ.get("SIGNOFF_TEMP")
    if not temp_text:
        raise spice.SpiceError("SIGNOFF_TEMP is not set")
    coarse, fine = CODE
    part = model.corner_part(env["SIGNOFF_CORNER"])
    model_freq = model.code_frequencies(part, temp=float(temp_text), vdd=env["vdd"])[coarse * 16 + fine]

    # WINDOW ON TRANSISTORS
    window_log = spice.run(window_deck(env), folder, "window")
    names = ["done"] + [f"count{bit}" for bit in range(12)]
    time, waves = post.vectors("window.dat", names, folder)
    if waves["done"][-1] < 0.8 * env["vdd"]:
        raise spice.SpiceError("the window never completed: done is low at the end")
    count = measure.count_from_bits([waves[f"count{bit}"][-1] for bit in range(12)],
                                   high=env["vdd"])
    time, waves = post.vectors("divclk.dat", ["divclk"], folder)
    div_freq = measure.frequency(time, waves["divclk"], env["vdd"] / 2,
                                 start=MEASURE_AT, stop=MEASURE_AT + WIN_CYCLES / F_REF)

    model_count = model_freq * WIN_CYCLES / F_REF / PRESCALE
    print(f"model_freq_mhz = {model_freq / 1e6:.4f}")
    print(f"divclk_freq_mhz = {div_freq / 1e6:.4f}")
    print(f"model_count = {model_count:.3f}")
    print(f"count = {count}")
    print(f"count_error = {abs(count - model_count):.3f}")
    print(f"shim_time_reversals = {spice.check(window_log)}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "window bench"))
