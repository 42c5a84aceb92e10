import subprocess
import sys
from pathlib import Path

import pytest

from powtick.fold import FoldError, fold

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*lines):
    return "\n".join(["* extracted", ".subckt top A B G VSS", *lines, ".ends top", ""])


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_swapped_copies_fold_with_their_areas():
    text = fold(netlist(f"X0 A G B VSS {NFET} ad=0.1 as=0.3 pd=1 ps=3 w=0.42 l=4",
                        f"X1 B G A VSS {NFET} ad=0.5 as=0.2 pd=5 ps=2 w=0.42 l=4",
                        f"X2 A G B VSS {NFET} ad=0.1 as=0.4 pd=1 ps=4 w=0.42 l=4",
                        "Cw0 A VSS 1e-15"))
    [folded] = devices(text)
    assert folded[1:6] == ["A", "G", "B", "VSS", NFET]
    values = params(folded)
    assert values["m"] == values["mult"] == "3"
    # The second copy's drain is B, so its as counts on A's side.
    assert float(values["ad"]) == pytest.approx((0.1 + 0.2 + 0.1) / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((0.3 + 0.5 + 0.4) / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx((1 + 2 + 1) / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((3 + 5 + 4) / 3, rel=1e-5)
    assert "Cw0 A VSS 1e-15" in text


def test_other_size_or_node_stays_apart():
    text = fold(netlist(f"X0 A G B VSS {NFET} w=0.42 l=4",
                        f"X1 A G B VSS {NFET} w=0.84 l=4",
                        f"X2 A B B VSS {NFET} w=0.42 l=4",
                        f"X3 A G VSS VSS {NFET} w=0.42 l=4",
                        f"X4 A B {MIM} w=1.1 l=1.1",
                        f"X5 B A {MIM} w=1.1 l=1.1"))
    assert len(devices(text)) == 6
    assert "m=" not in text


def test_copies_given_with_m_add_up():
    text = fold(netlist(f"X0 A B {MIM} w=1.1 l=1.1 m=2 mult=2", f"X1 A B {MIM} w=1.1 l=1.1"))
    [folded] = devices(text)
    assert params(folded)["m"] == "3" and params(folded)["mult"] == "3"


def test_mim_group_carries_mult():
    units = [f"X{index} A B {MIM} w=1.1 l=1.1" for index in range(8)]
    [folded] = devices(fold(netlist(*units)))
    values = params(folded)
    assert values["m"] == values["mult"] == "8"
    assert "mf" not in values
    assert values["w"] == values["l"] == "1.1"


def test_mos_group_keeps_mult():
    units = [f"X{index} A G B VSS {NFET} w=0.42 l=4" for index in range(4)]
    [folded] = devices(fold(netlist(*units)))
    values = params(folded)
    assert values["m"] == values["mult"] == "4"
    assert "mf" not in values


@pytest.mark.parametrize("line", [f"X0 A {NFET}", f"X0 A G B VSS {NFET} w= l=4", f"X0 A G B VSS {NFET} w=0.42 l=4 C",
                                  f"X0 A G B VSS {NFET} w=abc l=4", "Cw0 A 1e-15", "Q0 A B C npn",
                                  f"X0 A G B VSS {NFET} w=0.42 l=4 m=2 mult=1",
                                  f"X0 A B {MIM} w=1.1 l=1.1 m=8 mult=4", f"X0 A B {MIM} w=1.1 l=1.1 m=8 mf=8",
                                  f"X0 A B {MIM} w=1.1 l=1.1 m=8 mult=8 mf=8", f"X0 A B {MIM} w=1.1 l=1.1 mf=2"])
def test_garbled_line_fails(line):
    with pytest.raises(FoldError):
        fold(netlist(line))


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FoldError):
        fold("")
    with pytest.raises(FoldError):
        fold(".subckt top A\nX0 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    result = subprocess.run([sys.executable, "-m", "powtick.fold", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
