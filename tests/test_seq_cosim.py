"""The d_cosim wrapper holds its outputs until its start input and flags unknown outputs."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/seq/baulo_seq_routed.v"
BENCH = ROOT / "tests/cases/seq_cosim_unknown.v"


def run_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "seq_cosim_unknown",
                    "-o", str(compiled), str(BENCH), str(ROOT / "rtl/baulo_seq_cosim.v"), str(NETLIST),
                    str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return dict(line.split(" ", 1) for line in result.stdout.splitlines() if not line.endswith("(1ps)"))


def test_outputs_held_at_zero_until_start(tmp_path):
    lines = run_bench(tmp_path)
    outputs, flag = lines["held"].split()
    assert outputs == "0000000" and flag == "0"


def test_unknown_flag_follows_the_outputs(tmp_path):
    lines = run_bench(tmp_path)
    outputs, flag = lines["uncleared"].split()
    assert "x" in outputs and flag == "1"
    outputs, flag = lines["cleared"].split()
    # SEL 00 decodes to TAP0 alone, every registered output cleared
    assert outputs == "0001000" and flag == "0"
