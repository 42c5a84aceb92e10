"""The window logic in ngspice's d_cosim with ideal clocks: one window and the time-out."""

import os
import shutil
from pathlib import Path

import pytest

from powtick import icarus, spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("window_logic")
    icarus.build_image(folder / "window_cosim.vvp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return spice.run((ROOT / "benches/window_logic.sp").read_text(), folder, "window_logic")


def test_window_at_64_mhz_counts_102_or_103(log):
    assert spice.printed(log, "count") in (102, 103)
    assert spice.printed(log, "done") == 1


def test_time_out_records_zero_without_a_divided_clock(log):
    assert spice.printed(log, "stalled_count") == 0
    assert spice.printed(log, "stalled_done") == 1


def test_no_unknown_output_bits(log):
    assert spice.printed(log, "unknown_bits") == 0


# IMAGE BUILD

def test_image_is_rebuilt_in_place(tmp_path):
    image = tmp_path / "window_cosim.vvp"
    image.write_text("stale")
    assert icarus.build_image(image) == image
    assert image.read_bytes().startswith(b"#!")


def test_missing_rtl_fails_without_an_image(tmp_path):
    image = tmp_path / "window_cosim.vvp"
    image.write_text("stale")
    with pytest.raises(spice.SpiceError, match="not_there.sv"):
        icarus.build_image(image, icarus.RTL + ["rtl/not_there.sv"])
    assert not image.exists()


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(input a\n")
    image = tmp_path / "broken.vvp"
    with pytest.raises(spice.SpiceError, match="iverilog exited"):
        icarus.build_image(image, [str(broken)])
    assert not image.exists()


# ICARUS VERSION

def fake_iverilog(folder, text):
    """A folder holding an iverilog whose -V prints text, for the front of PATH."""
    folder.mkdir()
    script = folder / "iverilog"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\n")
    script.chmod(0o755)
    return folder


def test_icarus_13_passes():
    assert icarus.check_version() == shutil.which("iverilog")


@pytest.mark.parametrize("text", ["Icarus Verilog version 12.0 (stable) ()",
                                  "Icarus Verilog version 14.0 (devel) ()",
                                  "iverilog: unknown option"])
def test_other_or_unread_icarus_version_fails(tmp_path, monkeypatch, text):
    folder = fake_iverilog(tmp_path / "bin", text)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="Icarus Verilog 1[24]|no Icarus Verilog version"):
        icarus.check_version()
    image = tmp_path / "window_cosim.vvp"
    with pytest.raises(spice.SpiceError):
        icarus.build_image(image)
    assert not image.exists()
