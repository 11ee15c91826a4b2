"""Icarus runs of the logic testbenches"""
import re
import subprocess
from pathlib import Path

from .spice import ROOT

RTL = ["ledvern_sync.sv", "ledvern_reset_sync.sv", "ledvern_regs.sv", "ledvern_interp.sv",
       "ledvern_logic.sv"]


class LogicError(RuntimeError):
    pass


def run_testbench(testbench, folder, timeout=300, arguments=()):
    """Compile a testbench with the RTL in Icarus and return its output.

    arguments are passed to vvp after the image (plusargs such as +cycles=N).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (Path(testbench).stem + ".vvp")
    sources = [str(testbench)] + [str(ROOT / "rtl" / name) for name in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {compiled.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{testbench} timed out after {timeout} s") from exc
    if result.returncode != 0:
        raise LogicError(f"vvp failed: {result.stderr.strip()}")
    if "$finish" not in result.stdout and "finish" not in result.stderr + result.stdout:
        raise LogicError(f"{testbench} ended without $finish")
    return result.stdout


def figure(text, name):
    """The value of a 'name = number' line, which must appear once."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])
