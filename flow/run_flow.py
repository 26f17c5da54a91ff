#!/usr/bin/env python3
"""Stock OpenROAD flow on bp_cal at the slow and fast corners, as 'name = value' lines."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib")
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner loaded at a time, so that a generated clock's latency is not mixed between corners.
CORNER_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted nets $unrouted"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
check_setup -verbose -unconstrained_endpoints
puts "unconstrained check done"
"""

# Power at the calibrated rate: the typical library, and osc_clk at 250 MHz in place of the 750 MHz
# that the timing corners take. Activities are the tool's defaults, so the figure is an estimate.
POWER_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
create_clock -name osc_clk -period 4.0 [get_ports osc_clk]
create_generated_clock -name upper_clk -source [get_ports osc_clk] -divide_by 2 -invert \\
    [get_pins upper_clock_gate/Y]
set_propagated_clock [all_clocks]
report_power
"""
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def metric(path, key):
    """One number from a flow stage's metrics file."""
    try:
        value = json.loads(read_text(path))[key]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no number for {key}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}")
    return float(value)


def corner_report(path):
    """Worst slacks and the counts of unrouted nets, slew, capacitance and unconstrained endpoints
    from one corner's report."""
    text = read_text(path)
    found = {}
    for name, pattern in (("setup", r"^worst slack max (-?\d+(?:\.\d+)?)$"),
                          ("hold", r"^worst slack min (-?\d+(?:\.\d+)?)$"),
                          ("unrouted", r"^unrouted nets (\d+)$"),
                          ("slew", r"^max slew violations (\d+)$"),
                          ("capacitance", r"^max capacitance violations (\d+)$")):
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise ReportError(f"{path}: expected one '{name}' line, found {len(values)}")
        found[name] = float(values[0])
    for name in ("unrouted", "slew", "capacitance"):
        found[name] = int(found[name])

    # check_setup names unconstrained endpoints only when there are some
    if len(re.findall(r"^unconstrained check done$", text, re.M)) != 1:
        raise ReportError(f"{path}: the unconstrained endpoint check did not finish")
    counts = re.findall(r"There (?:are|is) (\d+) unconstrained endpoints?\.", text)
    if len(counts) > 1:
        raise ReportError(f"{path}: {len(counts)} unconstrained endpoint counts")
    found["unconstrained"] = int(counts[0]) if counts else 0
    return found


def total_power_mw(path):
    """Total power from report_power, in mW."""
    values = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", read_text(path),
                        re.M)
    if len(values) != 1:
        raise ReportError(f"{path}: expected one power total, found {len(values)}")
    try:
        internal, switching, leakage, total = (float(value) for value in values[0])
    except ValueError as error:
        raise ReportError(f"{path}: unreadable power total {values[0]}") from error
    if abs(internal + switching + leakage - total) > 0.02 * total or total <= 0:
        raise ReportError(f"{path}: power parts do not add up to {total}")
    return total * 1e3


def drc_count(report_path, metrics_path):
    """Routing DRC violations, counted in the router's report and checked against its metric."""
    listed = len(re.findall(r"^\s*violation type:", read_text(report_path), re.M))
    counted = metric(metrics_path, "detailedroute__route__drc_errors")
    if counted != listed:
        raise ReportError(f"{report_path} lists {listed} violations, the router counted {counted:g}")
    return listed


def antenna_nets(log_path):
    """Nets with antenna violations in the last check after detailed routing."""
    values = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read_text(log_path))
    if not values:
        raise ReportError(f"{log_path}: no antenna check")
    return int(values[-1])


def worst(*slacks):
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks)


def run(command, log_path, cwd, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        with open(log_path) as log:
            sys.stdout.write("".join(log.readlines()[-30:]))
        raise ReportError(f"{command[0]} failed, see {log_path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    arguments = parser.parse_args()

    work = os.path.abspath(arguments.work)
    results = os.path.join(work, "results", "ihp-sg13g2", "bp_cal", "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", "bp_cal", "base")
    logs = os.path.join(work, "logs", "ihp-sg13g2", "bp_cal", "base")

    # FLOW
    if not arguments.reports_only:
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        environment = dict(os.environ, TMPDIR="/tmp")
        run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={arguments.cores}"],
            os.path.join(work, "flow.log"), work, environment)
        for corner, liberty in CORNER_LIBERTY.items():
            script = os.path.join(work, f"corner_{corner}.tcl")
            with open(script, "w") as handle:
                handle.write(CORNER_SCRIPT.format(liberty=os.path.join(LIBRARY, liberty),
                                                  results=results))
            run(["openroad", "-no_init", "-exit", "-threads", "1", script],
                os.path.join(reports, f"corner_{corner}.rpt"), work)
        script = os.path.join(work, "power.tcl")
        with open(script, "w") as handle:
            handle.write(POWER_SCRIPT.format(liberty=os.path.join(LIBRARY, TYPICAL_LIBERTY),
                                             results=results))
        run(["openroad", "-no_init", "-exit", "-threads", "1", script],
            os.path.join(reports, "power_typical.rpt"), work)

    # REPORTS
    corners = {corner: corner_report(os.path.join(reports, f"corner_{corner}.rpt"))
               for corner in CORNER_LIBERTY}
    finish = os.path.join(logs, "6_report.json")
    setup = worst(metric(finish, "finish__timing__setup__ws"),
                  *(corners[corner]["setup"] for corner in corners))
    hold = worst(metric(finish, "finish__timing__hold__ws"),
                 *(corners[corner]["hold"] for corner in corners))
    drc = drc_count(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.json"))
    antenna = antenna_nets(os.path.join(logs, "5_2_route.log"))
    unrouted = max(corners[corner]["unrouted"] for corner in corners)

    # The fanout count comes from the flow's own finish metrics only, because
    # sta::max_fanout_violation_count crashes openroad in a session that reads one corner.
    slew = max(int(metric(finish, "finish__timing__drv__max_slew")),
               *(corners[corner]["slew"] for corner in corners))
    capacitance = max(int(metric(finish, "finish__timing__drv__max_cap")),
                      *(corners[corner]["capacitance"] for corner in corners))
    fanout = int(metric(finish, "finish__timing__drv__max_fanout"))
    unconstrained = max(corners[corner]["unconstrained"] for corner in corners)
    power = total_power_mw(os.path.join(reports, "power_typical.rpt"))

    for corner in corners:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"slew_violations = {slew}")
    print(f"capacitance_violations = {capacitance}")
    print(f"fanout_violations = {fanout}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"power_250mhz_typical_mw = {power:.4f}")
    if not arguments.reports_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna + unrouted + slew + capacitance + fanout + unconstrained}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
