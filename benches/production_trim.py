"""The production trim: the search logic in d_cosim picks the codes on the whole macro."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from powtick import icarus, macro, post, spice  # noqa: E402
from powtick.production import (F_TARGET, chosen_window, count_frequency, settings,  # noqa: E402
                                windows_from_log)

IMAGE = "trim_cosim.vvp"

MAX_WINDOWS = 11              # nine trial codes and two neighbours
# A window's REF cycles beyond its length: settling, issue, the open and the
# stop's return through two synchronisers, with margin
WINDOW_OVERHEAD_CYCLES = 30
RESET_AT = 25e-9
START_EDGE = 5                # REF rising edges: the reset is synchronised twice first
SETTLE_AFTER_DONE = 100e-9
CLK_PERIODS = 64
CLK_READ = 400e-9            # 64 periods down to 160 MHz


def trim_deck(env, f_ref, win_cycles, target):
    vdd = env["vdd"]
    period = 1 / f_ref
    half = period / 2
    start_at = 50e-9 + START_EDGE * period
    t_stop = start_at + MAX_WINDOWS * (win_cycles + WINDOW_OVERHEAD_CYCLES) * period
    code_nets = "c4 c3 c2 c1 c0 f3 f2 f1 f0".split()
    drivers = "\n".join(f"R{net.upper()} {net}_logic {net} {macro.DRIVER_OHMS:g}" for net in code_nets)
    inputs = [("rst_n", "d_rst_n"), ("ref", "d_ref"), ("divclk", "d_divclk"), ("start", "d_start")]
    inputs += [(macro.level(win_cycles, bit), f"d_w{bit}") for bit in reversed(range(8))]
    inputs += [(macro.level(target, bit), f"d_t{bit}") for bit in reversed(range(12))]
    outputs = [("d_busy", "busy_out"), ("d_done", "done")]
    outputs += [(f"d_{net}", f"{net}_logic") for net in code_nets]
    logic = macro.logic_lines(vdd, inputs, outputs, IMAGE, "trimlogic")
    return f"""\
Powtick production trim on the whole macro
{macro.macro_lines(env, 'gate', drivers)}
* TESTER
* Drivers with 1 ns edges behind 50 Ohm. START is changed 25 ns ahead of the
* REF edge that samples it and held for one cycle.
VREF ref_src 0 pulse(0 {vdd} 50n 1n 1n {half - 1e-9} {period})
RREF ref_src ref 50
CREF ref 0 20f
VRST rst_src 0 pwl(0 0 {RESET_AT} 0 {RESET_AT + 1e-9} {vdd})
RRST rst_src rst_n 50
VSTART start_src 0 pwl(0 0 {start_at - 25e-9} 0 {start_at - 24e-9} {vdd} {start_at + period - 25e-9} {vdd} {start_at + period - 24e-9} 0)
RSTART start_src start 50
VHIGH high 0 {vdd}
VLOW low 0 0

* TRIM LOGIC
{logic}
.control
save v(clk) v(done)
stop when v(done) > {0.75 * vdd}
tran 50p {t_stop:.6e} 0 50p
let tdone = time[length(time) - 1]
echo "done_at_s = $&tdone"
let vdone = v(done)[length(time) - 1]
if vdone > {0.75 * vdd}
  * The fused code stands on the pins from DONE; CLK is read after it settles
  let tfrom = tdone + {SETTLE_AFTER_DONE}
  let tend = tfrom + {CLK_READ}
  delete all
  stop when time > $&tend
  resume
  meas tran tfirst when v(clk)={vdd / 2} rise=1 from=$&tfrom
  meas tran tlast when v(clk)={vdd / 2} rise={CLK_PERIODS + 1} from=$&tfrom
  let clk_freq = {CLK_PERIODS}/(tlast - tfirst)
  echo "clk_freq_hz = $&clk_freq"
end
.endc
.end
"""


def main():
    env = spice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    f_ref, win_cycles, target = settings(os.environ.get("SIGNOFF_FREF"), os.environ.get("SIGNOFF_WIN_CYCLES"))
    (folder / ".spiceinit").write_text(macro.SPICEINIT)
    icarus.build_image(folder / IMAGE, icarus.TRIM_RTL)

    log = spice.run(trim_deck(env, f_ref, win_cycles, target), folder, "production_trim", stops=True)
    windows, finished = windows_from_log(log)
    for index, (time, code, count) in enumerate(windows, 1):
        print(f"window{index}_end_us = {time / 1e3:.3f}")
        print(f"window{index}_code = {code}")
        print(f"window{index}_count = {count}")
    print(f"windows = {len(windows)}")
    time, code, count = chosen_window(windows, finished, target)

    count_freq = count_frequency(count, f_ref, win_cycles)
    clk_freq = spice.printed(log, "clk_freq_hz")
    print(f"target = {target}")
    print(f"fuse_coarse = {code >> 4}")
    print(f"fuse_fine = {code & 15}")
    print(f"trim_count = {count}")
    print(f"count_freq_mhz = {count_freq / 1e6:.4f}")
    print(f"clk_freq_mhz = {clk_freq / 1e6:.4f}")
    print(f"trim_error_pct = {abs(clk_freq - F_TARGET) / F_TARGET * 100:.4f}")
    print(f"done_us = {finished[0] / 1e3:.3f}")
    print(f"shim_time_reversals = {spice.check(log, stops=True)}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "production trim"))
