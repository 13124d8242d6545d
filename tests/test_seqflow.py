"""Figures of the routed sequencer from the flow's reports."""

from pathlib import Path

import pytest

from baulo import seqflow

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "seqflow_route_drc.rpt").read_text()
LOG = (CASES / "seqflow_route.log").read_text()
TIMING = (CASES / "seqflow_timing.txt").read_text()
INSTANCES = (CASES / "seqflow_instances.txt").read_text()
NETLIST = (CASES / "seqflow_netlist.sp").read_text()


def test_router_report_counts_each_violation():
    assert seqflow.route_violations(REPORT, LOG) == 2


def test_clean_route_reads_zero():
    log = LOG.replace("= 2.", "= 0.")
    assert seqflow.route_violations("", log) == 0


@pytest.mark.parametrize("report, log", [
    (REPORT, LOG.replace("= 2.", "= 0.")),
    ("", LOG),
    (REPORT.replace("violation type: Short", "violation: Short"), LOG),
    ("\tsrcs: net:vok_sync\n", LOG.replace("= 2.", "= 0.")),
    (REPORT, LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    (REPORT, LOG.replace("Number of violations", "Violations")),
    (REPORT, ""),
])
def test_missing_or_garbled_route_report_fails(report, log):
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(report, log)


def test_worst_slack_known_answer():
    assert seqflow.worst_slack(TIMING) == pytest.approx(0.1506e-9, rel=1e-3)
    negative = TIMING.replace("worst_slack 1.50563950196414e-10", "worst_slack -2.5e-10")
    assert seqflow.worst_slack(negative) == pytest.approx(-0.25e-9)


@pytest.mark.parametrize("text", [
    TIMING.replace("worst_slack 1.50563950196414e-10\n", ""),
    TIMING + "worst_slack 2e-10\n",
    TIMING.replace("1.50563950196414e-10", "1e+30"),
    TIMING.replace("1.50563950196414e-10", "nan"),
    TIMING.replace("1.50563950196414e-10", "INF"),
    TIMING.replace("check_setup end\n", ""),
    TIMING.replace("  tap[2]\n", ""),
    TIMING.replace("  tap[2]\n", "  tap[2]\n  pgood\n"),
    TIMING.replace("check_setup end", "Warning: There are 2 unclocked register/latch pins.\ncheck_setup end"),
    "",
])
def test_missing_or_garbled_timing_output_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slack(text)


def test_simulated_netlist_matches_the_layout():
    layout = seqflow.layout_instances(INSTANCES)
    assert layout == {"x139": "sky130_fd_sc_hd__dfrtp_1", "xclkbuf_0_clk": "sky130_fd_sc_hd__clkbuf_16",
                      "xinput3": "sky130_fd_sc_hd__clkdlybuf4s15_1"}
    seqflow.compare_instances(layout, seqflow.netlist_instances(NETLIST))


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("Xinput3 EN VSS VSS VCCD VCCD net2 sky130_fd_sc_hd__clkdlybuf4s15_1\n", ""),
    NETLIST.replace("+ sky130_fd_sc_hd__dfrtp_1", "+ sky130_fd_sc_hd__dfrtp_2"),
    NETLIST.replace(".ends", "Xextra n1 VSS VSS VCCD VCCD n2 sky130_fd_sc_hd__inv_1\n.ends"),
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("baulo_seq", "baulo_other"),
])
def test_simulated_netlist_other_than_the_layout_fails(netlist):
    with pytest.raises(seqflow.FlowError):
        seqflow.compare_instances(seqflow.layout_instances(INSTANCES), seqflow.netlist_instances(netlist))


def test_missing_flow_results_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert seqflow.main([str(tmp_path / "flow"), "--work", str(tmp_path / "work"), "--netlist", str(netlist)]) == 1


def test_flow_config_names_the_same_corners():
    config = (ROOT / "flow/config.mk").read_text()
    for corner in seqflow.CORNERS:
        assert f"{corner.name.upper()}_LIB_FILES = $(KIT_LIB)/{corner.liberty}" in config
