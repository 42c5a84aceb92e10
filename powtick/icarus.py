"""The Icarus image of the window logic for ngspice's d_cosim."""

import re
import shutil
import subprocess
from pathlib import Path

from powtick.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

RTL = ["benches/window_cosim.sv", "rtl/powtick_sync.sv", "rtl/powtick_counter.sv",
       "rtl/powtick_window.sv", "rtl/powtick_logic.sv"]
TRIM_RTL = ["benches/trim_cosim.sv", "rtl/powtick_sync.sv", "rtl/powtick_counter.sv",
            "rtl/powtick_window.sv", "rtl/powtick_logic.sv", "rtl/powtick_search.sv",
            "rtl/powtick_trim.sv"]

# ngspice's d_cosim shim runs Icarus 13's runtime, and the benches' SystemVerilog needs 13 too
ICARUS_MAJOR = 13


def check_version():
    """The first iverilog on PATH must be Icarus 13; Debian's 12 in /usr/bin is refused by name."""
    path = shutil.which("iverilog")
    if path is None:
        raise SpiceError("iverilog is not on PATH")
    result = subprocess.run([path, "-V"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"Icarus Verilog version (\d+)\.", result.stdout)
    if match is None:
        raise SpiceError(f"{path} -V printed no Icarus Verilog version")
    if int(match[1]) != ICARUS_MAJOR:
        raise SpiceError(f"{path} is Icarus Verilog {match[1]}, and ngspice's d_cosim and the benches need "
                         f"{ICARUS_MAJOR} (the chip image's, in /usr/local/bin): put that directory first on PATH")
    return path


def build_image(image, sources=None):
    """Compile the sources (paths under the project's root) into image and return its path.

    A stale image is removed first, and every failure raises here, because
    ngspice waits forever on a missing image.
    """
    image = Path(image)
    image.unlink(missing_ok=True)
    sources = [ROOT / path for path in (RTL if sources is None else sources)]
    check_version()
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SpiceError("RTL not found: " + ", ".join(missing))

    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SpiceError(f"iverilog exited {result.returncode} building {image.name}")
    if not image.is_file():
        raise SpiceError(f"iverilog wrote no {image.name}")
    return image
