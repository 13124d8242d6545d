"""Slack and router violations of the routed sequencer, re-timed from the flow's database."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from baulo import seqspice

RESULTS = "results/sky130hd/baulo_seq/base"
ROUTE_REPORT = "reports/sky130hd/baulo_seq/base/5_route_drc.rpt"
ROUTE_LOG = "logs/sky130hd/baulo_seq/base/5_2_route.log"
SDC = "flow/baulo_seq.sdc"

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_RC = "sky130A/libs.tech/openlane"

# SEL's paths to TAP are false paths, so these are the only endpoints left untimed.
UNTIMED = {"tap[0]", "tap[1]", "tap[2]"}


class FlowError(Exception):
    """A figure that cannot be taken from what the flow left."""


@dataclass
class Corner:
    name: str
    liberty: str
    rc: str
    check: str


# Setup at the slow corner with maximum RC, hold at the fast corner with minimum RC
CORNERS = [
    Corner("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre", "max"),
    Corner("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre", "min"),
]


# Router

def route_violations(report_text, log_text):
    """Violations left by the detailed router: its DRC report, checked against its log."""
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not line.startswith(("\t", " ")) or count == 0:
            raise FlowError(f"unexpected line {number} in the router's report: {line[:60]!r}")

    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the router's log does not show a completed detailed route")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report lists {count} violations, its log {counts[-1]}")
    return count


# Simulated netlist

# Masters that carry no logic and are left out of the simulated netlist
PHYSICAL_TYPES = {"CORE_SPACER", "CORE_WELLTAP", "CORE_ANTENNACELL"}

INSTANCE_SCRIPT = """read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    set signals 0
    foreach mterm [$master getMTerms] {{
        if {{[$mterm getSigType] eq "SIGNAL"}} {{ incr signals }}
    }}
    puts "instance [$inst getName] [$master getName] [$master getType] $signals"
}}
"""


def layout_instances(output):
    """{SPICE instance name: cell} of the routed database's logic cells, from the instance listing."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("instance "):
            continue
        fields = line.split()
        if len(fields) != 5 or not fields[4].isdigit():
            raise FlowError(f"unexpected instance line {line[:80]!r}")
        _, label, cell, kind, signals = fields
        if kind in PHYSICAL_TYPES or kind.startswith("ENDCAP") or int(signals) == 0:
            continue
        name = seqspice.spice_instance(label).lower()
        if name in found:
            raise FlowError(f"two layout instances are {name} in SPICE")
        found[name] = cell.lower()
    if not found:
        raise FlowError("the routed database lists no logic cells")
    return found


def netlist_instances(text, name="baulo_seq"):
    """{instance: cell} of one subcircuit of a SPICE netlist."""
    found = None
    for line in seqspice.joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if found is not None:
                raise FlowError(f"the netlist defines {name} twice")
            found = {}
        elif found is not None and keyword == ".ends":
            return found
        elif found is not None and keyword.startswith("x"):
            found[keyword] = fields[-1].lower()
    raise FlowError(f"the netlist has no complete subcircuit {name}")


def compare_instances(layout, netlist):
    """Raise unless the simulated subcircuit holds exactly the routed database's logic cells."""
    missing = sorted(set(layout) - set(netlist))
    extra = sorted(set(netlist) - set(layout))
    swapped = sorted(name for name in set(layout) & set(netlist) if layout[name] != netlist[name])
    if missing or extra or swapped:
        parts = [f"{label}: {' '.join(names[:5])}{' ...' if len(names) > 5 else ''}"
                 for label, names in (("not simulated", missing), ("not in the layout", extra),
                                      ("other cell", swapped)) if names]
        raise FlowError("the simulated sequencer is not the routed one; " + "; ".join(parts))


def check_netlist(odb, netlist, folder):
    script = folder / "instances.tcl"
    script.write_text(INSTANCE_SCRIPT.format(odb=odb))
    output = run_openroad(script, folder / "instances.log", "the instance listing")
    compare_instances(layout_instances(output), netlist_instances(netlist.read_text(errors="replace")))


# Timing

def timing_script(corner, odb, sdc, pdk, folder):
    spef = folder / f"{corner.name}.spef"
    report = folder / f"{corner.name}_paths.rpt"
    return "\n".join([
        f"read_db {odb}",
        f"read_liberty {Path(pdk) / KIT_LIBERTY / corner.liberty}",
        "",
        "# Parasitics from the routed layout, with the kit's rules for the corner",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {Path(pdk) / KIT_RC / corner.rc}",
        f"write_spef {spef}",
        "",
        "# The constraints as the flow read them after the tree was built; the",
        "# parasitics are read again because set_load came after them.",
        "set ::clock_tree_built 1",
        f"source {sdc}",
        f"read_spef {spef}",
        "",
        'puts "check_setup begin"',
        "check_setup -verbose",
        'puts "check_setup end"',
        f"report_checks -path_delay {corner.check} -group_path_count 5 -format full_clock_expanded > {report}",
        f'puts "worst_slack [sta::worst_slack_cmd {corner.check}]"',
        "",
    ])


def worst_slack(output):
    """Worst slack in seconds from the timing run's output, once every endpoint but TAP is timed."""
    found = re.search(r"^check_setup begin$(.*?)^check_setup end$", output, re.M | re.S)
    if not found:
        raise FlowError("the timing run printed no check_setup section")
    untimed = set()
    listing = None
    for line in found.group(1).splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"Warning: There (?:is|are) \d+ unconstrained endpoints?\.", line.strip()):
            listing = untimed
            continue
        if listing is not None and line.startswith(" "):
            listing.add(line.strip())
            continue
        raise FlowError(f"check_setup: {line.strip()[:80]}")
    if untimed != UNTIMED:
        raise FlowError(f"untimed endpoints are {' '.join(sorted(untimed)) or 'none'}, "
                        f"expected {' '.join(sorted(UNTIMED))}")

    slacks = re.findall(r"^worst_slack (\S+)$", output, re.M)
    if len(slacks) != 1:
        raise FlowError(f"the timing run printed {len(slacks)} worst slacks, expected one")
    try:
        slack = float(slacks[0])
    except ValueError:
        raise FlowError(f"worst slack {slacks[0]!r} is not a number") from None
    # OpenSTA gives a huge value when no path is timed at all.
    if not math.isfinite(slack) or abs(slack) > 1e-3:
        raise FlowError(f"worst slack {slack:g} s means that no path was timed")
    return slack


def run_openroad(script, log, what):
    with open(log, "w") as handle:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0 or re.search(r"^(\[ERROR|Error:)", output, re.M):
        raise FlowError(f"{what} failed; see {log}")
    return output


def time_corner(corner, odb, sdc, pdk, folder):
    script = folder / f"{corner.name}.tcl"
    script.write_text(timing_script(corner, odb, sdc, pdk, folder))
    output = run_openroad(script, folder / f"{corner.name}.log", f"the timing run at the {corner.name} corner")
    return worst_slack(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow", help="the flow's work folder (build/flow)")
    parser.add_argument("--work", help="folder for scripts and reports (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="SPICE netlist that holds the simulated baulo_seq (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        work = args.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise FlowError("SIGNOFF_DIR is not set; run this through signoff or give --work")
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise FlowError("SIGNOFF_NETLIST is not set; run this through signoff or give --netlist")
        netlist = Path(netlist)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        folder = Path(work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        flow = Path(args.flow).resolve()
        odb = flow / RESULTS / "6_final.odb"
        sdc = Path(SDC).resolve()
        report = flow / ROUTE_REPORT
        log = flow / ROUTE_LOG
        for path in (odb, sdc, report, log, netlist):
            if not path.is_file():
                raise FlowError(f"{path} not found")
        for corner in CORNERS:
            for path in (Path(pdk) / KIT_LIBERTY / corner.liberty, Path(pdk) / KIT_RC / corner.rc):
                if not path.is_file():
                    raise FlowError(f"{path} not found")

        check_netlist(odb, netlist, folder)
        violations = route_violations(report.read_text(errors="replace"), log.read_text(errors="replace"))
        slacks = {corner.check: time_corner(corner, odb, sdc, pdk, folder) for corner in CORNERS}
    except (FlowError, OSError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slacks['max'] * 1e9:.4f}")
    print(f"hold_slack_ns = {slacks['min'] * 1e9:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
