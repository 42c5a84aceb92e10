"""The Icarus image of the window logic for ngspice's d_cosim."""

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


def build_image(image, sources=None):
    """Compile the sources (paths under the project's root) into image and return its path.

    A stale image is removed first, and every failure raises here, because
    ngspice waits forever on a missing image.
    """
    image = Path(image)
    image.unlink(missing_ok=True)
    sources = [ROOT / path for path in (RTL if sources is None else sources)]
    if shutil.which("iverilog") is None:
        raise SpiceError("iverilog is not on PATH")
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
