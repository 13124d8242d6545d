"""The runner of the sequencer's Icarus testbench and reset test."""

import shutil

import pytest

from baulo import seqbench


def run_case(name, tmp_path, summary=seqbench.TESTBENCH_SUMMARY):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    run = seqbench.Run(name, name, [f"tests/cases/{name}.sv"], summary)
    return seqbench.execute(run, tmp_path)


def test_known_answer(tmp_path):
    summary, reported = run_case("seqbench_summary", tmp_path)
    assert summary == {"failures": 2, "checks": 7}
    assert reported == ["FAIL at 10.0 ns: first", "FAIL at 20.0 ns: second"]


@pytest.mark.parametrize("name", ["seqbench_crash", "seqbench_silent", "seqbench_broken", "seqbench_absent"])
def test_crash_missing_summary_or_compile_error_fails(name, tmp_path):
    with pytest.raises(seqbench.BenchError):
        run_case(name, tmp_path)


def test_summary_with_other_names_fails(tmp_path):
    with pytest.raises(seqbench.BenchError):
        run_case("seqbench_summary", tmp_path, seqbench.RESET_SUMMARY)


def test_summary_parsed_in_either_order():
    assert seqbench.parse_summary("summary unknown_outputs 3 failures 0\n", ("unknown_outputs", "failures")) == \
        {"unknown_outputs": 3, "failures": 0}
    assert seqbench.parse_summary("x\nsummary failures 0 unknown_outputs 3\n", ("unknown_outputs", "failures")) == \
        {"unknown_outputs": 3, "failures": 0}


@pytest.mark.parametrize("text", [
    "",
    "summary failures 1 checks 9\nsummary failures 1 checks 9\n",
    "summary failures 1 checks\n",
    "summary failures x checks 9\n",
    "summary failures -1 checks 9\n",
    "summary failures 1.5 checks 9\n",
    "summary failures 1 checks 9 unknown_outputs 0\n",
    "summary fails 1 checks 9\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_summary(text, seqbench.TESTBENCH_SUMMARY)


def test_no_checks_fails(tmp_path):
    source = tmp_path / "seqbench_empty.sv"
    source.write_text('module seqbench_empty; initial begin $display("summary failures 0 checks 0"); $finish; end endmodule\n')
    run = seqbench.Run("empty", "seqbench_empty", [str(source)], seqbench.TESTBENCH_SUMMARY)
    with pytest.raises(seqbench.BenchError):
        seqbench.execute(run, tmp_path)


def test_totals_add_every_run():
    summaries = [{"failures": 2, "checks": 10}, {"unknown_outputs": 3, "failures": 1}, {"failures": 0, "checks": 4}]
    assert seqbench.totals(summaries) == {"failures": 3, "unknown_outputs": 3}
    assert seqbench.totals(summaries[::-1]) == {"failures": 3, "unknown_outputs": 3}


def test_netlist_run_needs_the_kit(tmp_path):
    run = seqbench.runs(tmp_path / "baulo_seq.v")[-1]
    with pytest.raises(seqbench.BenchError):
        seqbench.compile_command(run, tmp_path / "out.vvp", kit=None)
