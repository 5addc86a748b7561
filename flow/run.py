# KEET controller flow

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

FLOW_DIR = pathlib.Path(__file__).resolve().parent
DESIGN = "keet_conv"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"error: {message}")
    sys.exit(1)


def run(command, log, env):
    progress(" ".join(str(part) for part in command))
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"exit code {result.returncode}, see {log}")


def read_text(path):
    if not path.exists():
        fail(f"missing {path}")
    return path.read_text()


def read_metrics(path):
    return json.loads(read_text(path))


def metric(metrics, key, source):
    if key not in metrics:
        fail(f"{key} missing from {source}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        fail(f"{key} in {source} is not a number: {value!r}")
    return value


def count_markers(lyrdb):
    root = ElementTree.fromstring(read_text(lyrdb))
    items = root.find("items")
    if items is None:
        fail(f"no items section in {lyrdb}")
    markers = {}
    for item in items.findall("item"):
        category = item.findtext("category", "").strip("'")
        markers[category] = markers.get(category, 0) + 1
    return markers


def read_slack(report):
    slack = {}
    for line in read_text(report).splitlines():
        match = re.fullmatch(r"(setup|hold)_slack_ns (\w+) (\S+)", line.strip())
        if not match:
            fail(f"unparsed line in {report}: {line!r}")
        value = float(match.group(3))
        # An unconstrained corner reads as an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"no timed path for {match.group(1)} at {match.group(2)} in {report}")
        slack[(match.group(1), match.group(2))] = value
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                fail(f"no {check} slack at {corner} in {report}")
    return slack


def read_power(log):
    power = {}
    label = None
    for line in read_text(log).splitlines():
        match = re.match(r"power at (\w+), clk period (\S+) ns", line)
        if match:
            label = (match.group(1), float(match.group(2)))
        elif line.startswith("Total") and label:
            power[label] = float(line.split()[4])
            label = None
    if len(power) != 3:
        fail(f"expected three power reports in {log}, found {len(power)}")
    return power


def main():
    if len(sys.argv) > 1:
        work = pathlib.Path(sys.argv[1]).resolve()
    else:
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not point to OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout", "nproc"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    platform_dir = pathlib.Path(flow_home, "platforms", PLATFORM)

    # Start from an empty run folder, so that the present RTL is always taken
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Run the stock flow to the final report
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", "OR_SEED=1", "finish"],
        work / "make.log", env)
    flow_seconds = time.monotonic() - started

    # Run the kit's DRC deck on the final GDS
    # Global density is a chip rule, judged after the chip's own fill, so the
    # deck's density rules are switched off for this block.
    lyrdb = reports / "6_keet_drc.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={lyrdb}", "-rd", "densityRules=false",
         "-r", str(platform_dir / "drc" / "sg13g2_minimal.lydrc")],
        logs / "6_keet_drc.log", env)
    drc_log = read_text(logs / "6_keet_drc.log")
    match = re.search(r"Number of DRC errors: (\d+)", drc_log)
    if not match:
        fail("the DRC log gives no error count")
    markers = count_markers(lyrdb)
    if sum(markers.values()) != int(match.group(1)):
        fail(f"the DRC log counts {match.group(1)} errors, the report {sum(markers.values())}")

    # Report power at typical
    power_env = dict(env, KEET_TYPICAL_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"),
                     KEET_RESULTS=str(results), KEET_SDC=str(FLOW_DIR / "constraint.sdc"))
    run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "power.tcl")], logs / "6_keet_power.log", power_env)
    power = read_power(logs / "6_keet_power.log")
    total_seconds = time.monotonic() - started

    # Collect the violations
    route = read_metrics(logs / "5_2_route.json")
    route_report = read_text(reports / "5_route_drc.rpt")
    if route_report.count("violation type:") != metric(route, "detailedroute__route__drc_errors", "5_2_route.json"):
        fail("5_route_drc.rpt and the route metrics count different violations")
    final = read_metrics(logs / "6_report.json")
    counts = {
        "detailed route DRC": metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "antenna nets": metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
        "antenna pins": metric(route, "detailedroute__antenna__violating__pins", "5_2_route.json"),
        "max slew": metric(final, "finish__timing__drv__max_slew", "6_report.json"),
        "max capacitance": metric(final, "finish__timing__drv__max_cap", "6_report.json"),
        "max fanout": metric(final, "finish__timing__drv__max_fanout", "6_report.json"),
        "KLayout DRC": sum(markers.values()),
    }
    slack = read_slack(reports / "6_keet_slack.rpt")
    final_sdc = read_text(results / "6_final.sdc")
    for derate in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
        if derate not in final_sdc:
            fail(f"6_final.sdc lacks '{derate}', so the slack is not derated")

    # Summarise the run
    summary = [f"{name}: {int(value)}" for name, value in counts.items()]
    summary += [f"{name} markers: {value}" for name, value in sorted(markers.items())]
    summary += [f"{check} slack at {corner}: {value:.4f} ns" for (check, corner), value in slack.items()]
    summary += [f"typical power at {label} ({period:g} ns): {value * 1e6:.3f} uW, {value / 1.2 * 1e6:.3f} uA at 1.2 V"
                for (label, period), value in power.items()]
    summary += [
        f"cells: {int(metric(final, 'finish__design__instance__count__stdcell', '6_report.json'))}",
        f"cell area: {metric(final, 'finish__design__instance__area__stdcell', '6_report.json'):.1f} um2",
        f"die area: {metric(final, 'finish__design__die__area', '6_report.json'):.1f} um2",
        f"wall time: {flow_seconds:.0f} s for the flow, {total_seconds:.0f} s in all, NUM_CORES = {cores}",
    ]
    (work / "keet_flow.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        progress(line)

    print(f"violations = {int(sum(counts.values()))}")
    print(f"setup_slack_ns = {min(slack[('setup', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[('hold', corner)] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()
