"""Gate-level simulation of a netlist with the cells' Verilog models, for the block tests."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(bench, sources, folder, timeout=300):
    """stdout of vvp on the testbench file and the netlists, compiled with every cells/*/*.v."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed on PATH for the gate-level test"
    models = sorted(str(path) for path in (ROOT / "cells").glob("*/*.v"))
    compiled = Path(folder) / "bench.vvp"
    result = subprocess.run([iverilog, "-g2005", "-o", str(compiled), str(bench), *map(str, sources), *models],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stderr
    return result.stdout
