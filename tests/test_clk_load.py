"""The generated clock load: equal to its generator's output and to eight kit flip-flops."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import clk_load  # noqa: E402

from powtick import spice  # noqa: E402


def test_committed_load_is_the_generators_output():
    assert (ROOT / "benches" / "clk_load.spice").read_text() == clk_load.load_file(clk_load.kit_netlist())


def test_a_missing_or_garbled_cell_fails():
    with pytest.raises(clk_load.KitError):
        clk_load.folded_cell("* no cells here\n")
    garbled = ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nX0 a b c\n.ends\n"
    with pytest.raises(clk_load.KitError):
        clk_load.folded_cell(garbled)
    folded = ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n" \
             "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2\n.ends\n"
    with pytest.raises(clk_load.KitError):
        clk_load.folded_cell(folded)


def edges(tmp_path, name, load):
    """Fifth rising and falling edge of CLK, driven through 2 kOhm, and the supply current."""
    kit = Path(clk_load.os.environ["PDK_ROOT"]) / clk_load.os.environ.get("PDK", "sky130A")
    models = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        pytest.fail(f"{models} is missing")
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    (tmp_path / f"{name}.sp").write_text(f"""\
Clock load {name}
.lib {models} tt
.include {cells}
{load}
VDD vdd 0 1.8
VCK ck_src 0 pulse(0 1.8 1n 60p 60p 1.9n 3.9n)
RCK ck_src clk 2k
.tran 5p 25n 0 5p
.control
set num_threads=1
run
meas tran rise5 when v(clk)=0.9 rise=5
meas tran fall5 when v(clk)=0.9 fall=5
meas tran isupply avg i(vdd) from=5n to=25n
let supply = isupply
echo "supply = $&supply"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return [spice.printed(log, key) for key in ("rise5", "fall5", "supply")]


def test_folded_load_equals_eight_flip_flops(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    eight = "\n".join(f"XL{index} clk 0 0 0 vdd vdd q{index} sky130_fd_sc_hd__dfxtp_1"
                      for index in range(8)) + "\nCW clk 0 30f"
    folded = (ROOT / "benches" / "clk_load.spice").read_text() + "\nXLOAD clk vdd 0 clk_load"
    one = "XL0 clk 0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1\nCW clk 0 30f"
    reference = edges(tmp_path, "eight", eight)
    assert edges(tmp_path, "folded", folded) == pytest.approx(reference, rel=1e-6)
    # One flip-flop alone is a different load, which the comparison must see
    alone = edges(tmp_path, "one", one)
    assert alone[2] == pytest.approx(reference[2] / 8, rel=0.2)
