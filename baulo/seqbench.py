"""The sequencer's self-checking testbench and reset test in Icarus, on the RTL and on a gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/baulo_seq.sv"
TESTBENCH = ["tb/baulo_seq_tb.sv", "tb/baulo_seq_model.sv"]
RESET_TEST = ["tb/baulo_seq_reset_tb.sv"]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Every count changed, with RUN_CYCLES the longest and VOUT_OK's steady time
# longer than the shortest SOFT, so the order of the two SOFT exit conditions flips.
SHORT_COUNTS = {"VIN_SETTLE": 5, "BIAS_CYCLES": 3, "VOK_CYCLES": 4, "SOFT_MIN_CYCLES": 6, "RUN_CYCLES": 9}

TESTBENCH_SUMMARY = ("failures", "checks")
RESET_SUMMARY = ("unknown_outputs", "failures")

# Each testbench ends itself at a limit in simulated time; a hung tool is left to
# the bench's time-out in signoff.


class BenchError(Exception):
    """A run that gave no trustworthy summary."""


@dataclass
class Run:
    name: str
    top: str
    sources: list
    summary: tuple
    parameters: dict = field(default_factory=dict)
    netlist: Path | None = None


def runs(netlist=None):
    chosen = [
        Run("rtl", "baulo_seq_tb", [*TESTBENCH, RTL], TESTBENCH_SUMMARY),
        Run("rtl_short_counts", "baulo_seq_tb", [*TESTBENCH, RTL], TESTBENCH_SUMMARY, SHORT_COUNTS),
        Run("rtl_reset", "baulo_seq_reset_tb", [*RESET_TEST, RTL], RESET_SUMMARY),
    ]
    if netlist is not None:
        chosen += [
            Run("netlist", "baulo_seq_tb", TESTBENCH, TESTBENCH_SUMMARY, netlist=netlist),
            Run("netlist_reset", "baulo_seq_reset_tb", RESET_TEST, RESET_SUMMARY, netlist=netlist),
        ]
    return chosen


def parse_summary(text, names):
    """{name: count} from the one line 'summary NAME COUNT ...' that a testbench prints last."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ["summary"]]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line, found {len(lines)}")
    words = lines[0].split()[1:]
    pairs = list(zip(words[::2], words[1::2]))
    if len(words) % 2 or sorted(name for name, _ in pairs) != sorted(names):
        raise BenchError(f"summary line not understood: {lines[0]!r}")
    if not all(re.fullmatch(r"\d+", count) for _, count in pairs):
        raise BenchError(f"summary line holds a count that is not a whole number: {lines[0]!r}")
    return {name: int(count) for name, count in pairs}


def compile_command(run, output, kit=None):
    command = ["iverilog", "-g2012", "-s", run.top, "-o", str(output)]
    command += [f"-P{run.top}.{name}={value}" for name, value in run.parameters.items()]
    sources = [str(ROOT / source) for source in run.sources]
    if run.netlist is not None:
        if kit is None:
            raise BenchError("the netlist runs need the kit's Verilog models (PDK_ROOT)")
        # The kit's functional models with a unit delay, as in the d_cosim view
        command += ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
        sources += [str(run.netlist), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")
    return command + sources


def execute(run, folder, kit=None):
    """Compile and run one testbench; returns its summary and the lines that it printed."""
    compiled = folder / f"{run.name}.vvp"
    compiled.unlink(missing_ok=True)
    try:
        built = subprocess.run(compile_command(run, compiled, kit), capture_output=True, text=True)
        if built.returncode != 0 or not compiled.is_file():
            raise BenchError(f"{run.name}: iverilog failed: {tail(built.stdout + built.stderr)}")
        done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{run.name}: {error.filename} is not installed") from None
    (folder / f"{run.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{run.name}: vvp exited with {done.returncode}: {tail(done.stdout + done.stderr)}")
    try:
        summary = parse_summary(done.stdout, run.summary)
    except BenchError as error:
        raise BenchError(f"{run.name}: {error}") from None
    if "checks" in summary and summary["checks"] == 0:
        raise BenchError(f"{run.name}: the testbench made no check")
    reported = [line for line in done.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    return summary, reported


def tail(text, lines=5):
    kept = [line for line in text.strip().splitlines() if line.strip()]
    return " | ".join(kept[-lines:]) or "no output"


def totals(summaries):
    """The bench's figures: failed checks of every run, and unknown outputs of the reset tests."""
    return {
        "failures": sum(summary["failures"] for summary in summaries),
        "unknown_outputs": sum(summary.get("unknown_outputs", 0) for summary in summaries),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="also run both on this gate-level netlist of baulo_seq")
    parser.add_argument("--out", type=Path, help="working folder (default: $SIGNOFF_DIR, else build/seq/bench)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq/bench")
    pdk = os.environ.get("PDK_ROOT")
    kit = Path(pdk) / KIT_VERILOG if pdk else None

    try:
        folder.mkdir(parents=True, exist_ok=True)
        summaries = []
        for run in runs(args.netlist.resolve() if args.netlist else None):
            summary, reported = execute(run, folder, kit)
            counts = ", ".join(f"{count} {name.replace('_', ' ')}" for name, count in summary.items())
            print(f"run {run.name}: {counts}")
            for line in reported:
                print(f"    {line}")
            summaries.append(summary)
    except (BenchError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for name, value in totals(summaries).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
