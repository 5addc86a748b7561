"""Generates doc/crossings.rst from the logs of make crossings."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW_FILES = ("signoff/keet.limits.toml", "signoff/keet.toml")
PASSIVES = {None: "typical", "wcs": "wcs", "bcs": "bcs"}
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<text>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def limit_rows():
    """Rows of the sign-off configuration by figure, as (name, min, max, unit)."""
    found = {}
    for name in ROW_FILES:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if row.get("stretch") or row.get("corners"):
                continue
            found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max"), row.get("unit", "")))
    return found


def read_run(path, benches):
    """Figures, faults and run time from one log of signoff sim."""
    results, elapsed = [], None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("elapsed_s = "):
            elapsed = float(line.split("=", 1)[1])
            continue
        match = SUMMARY.match(line)
        if not match or match["bench"] not in benches:
            continue
        words = match["text"].split(", ")
        pairs = [FIGURE.match(word) for word in words]
        if all(pairs):
            figures = {pair[1]: pair[2] for pair in pairs}
            results.append((match["bench"], match["where"].strip(), figures, None))
        else:
            results.append((match["bench"], match["where"].strip(), {}, match["text"].strip()))
    return results, elapsed


def judge(value, row):
    """Met or missed against one row's limits."""
    _, low, high, _ = row

    # judge both ends of a figure that was printed more than once (a..b)
    try:
        numbers = [float(word) for word in value.split("..")]
    except ValueError:
        return "missed (no figure)"
    if any(low is not None and number < low or high is not None and number > high for number in numbers):
        return "missed"
    return "met"


def limit_text(row):
    """A row's limits in words."""
    name, low, high, unit = row
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low} to {high}{unit} ({name})"
    if low is not None:
        return f"at least {low}{unit} ({name})"
    return f"at most {high}{unit} ({name})"


def list_table(header, rows, widths):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]


def corner_text(corner, benches):
    """Process, supply, temperature, passives and benches of a crossing."""
    passives = PASSIVES[corner.get("res")]
    return [corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), passives, ", ".join(benches)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration of the crossings")
    parser.add_argument("logs", nargs="+", help="logs of signoff sim, one a bench and crossing")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    arguments = parser.parse_args(argv)

    # read the configuration and the rows
    config = tomllib.loads(Path(arguments.config).read_text())
    benches = [bench["name"] for bench in config["bench"]]
    ran = {Path(name).stem for name in arguments.logs}
    ran_pairs = {(Path(name).parent.name, Path(name).stem) for name in arguments.logs}
    corners = [corner for corner in config["corner"] if corner["name"] in ran]
    rows = limit_rows()

    # read every run
    runs, times = [], {}
    for name in arguments.logs:
        path = Path(name)
        results, elapsed = read_run(path, benches)
        bench, corner = path.parent.name, path.stem
        print(f"crossings_table: {bench} {corner}: {len(results)} result lines")
        if not results:
            results = [(bench, corner, {}, f"no result line; see {path}")]
        runs.extend(results)
        if elapsed is not None:
            times[bench] = times.get(bench, 0) + elapsed

    # judge the row figures and gather the others
    judged, others, failed = [], [], []
    order = {name: index for index, name in enumerate(benches)}
    runs.sort(key=lambda run: (order.get(run[0], len(order)), run[1]))
    for bench, where, figures, fault in runs:
        if fault:
            failed.append([bench, where, fault])
        for figure, bench_rows in rows.items():
            owner, name = figure.split(".", 1)
            if owner != bench:
                continue
            for row in bench_rows:
                if fault:
                    judged.append([bench, where, name, "none", limit_text(row), "missed (run failed)"])
                elif name not in figures:
                    judged.append([bench, where, name, "none", limit_text(row), "missed (not printed)"])
                else:
                    judged.append([bench, where, name, figures[name], limit_text(row), judge(figures[name], row)])
        extra = [f"{name} = {value}" for name, value in figures.items() if f"{bench}.{name}" not in rows]
        if extra:
            others.append([bench, where, ", ".join(extra)])
    missed = [entry for entry in judged if entry[5] != "met"]
    print(f"crossings_table: {len(judged)} row figures, {len(missed)} missed, {len(failed)} failed runs")

    # write the document
    lines = [
        ".. Generated by tools/crossings_table.py from the logs of make crossings. Do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners keep slow MOS with wcs passives and fast MOS with bcs passives, each at its own supply and temperature. "
        "The crossings pull these apart, so that a block which works only while its transistors and passives move together is found. "
        "Slow and cold runs with typical passives, because the locked corner ss_1v08_m35C already has wcs passives. "
        "Fast and hot at 1.08 V runs with bcs passives, as the locked fast corner has. "
        "Slow MOS runs against bcs rhigh and cap_cmim, and fast MOS against wcs, each at -35 C and 125 C and at its own supply. "
        "These are the cases where the VCO must reach its highest and lowest frequency (4 f0 near 1.78 MHz and 0.60 MHz).",
        "",
        "Each block bench of the sign-off configuration runs once at every crossing, outside CI, "
        f"from {arguments.config}. "
        "That configuration has the cells, options and benches of signoff/keet.toml and no rows of its own. "
        "Each figure is held to the row of signoff/keet.limits.toml or signoff/keet.toml that judges it at the locked corners. "
        "The loopgain bench simulates keet_cb as drawn and extracted. "
        "The cb and ota benches include the schematic of their own block, whose core they open for Tian's probe, "
        "and every other block is its schematic. "
        "The bias bench runs at both supply ramps of its row (1 us and 1 ms). "
        "The bridge bench is left out because its row holds at typical passives and 27 C only.",
        "",
        "To run every bench at every crossing and write this file, enter::",
        "",
        "    make crossings",
        "",
        "A run that is already logged under build/crossings is not repeated, so delete that folder to start afresh. "
        "make -j2 crossings runs two benches at a time. "
        "The configuration also has the opposite supplies of the passive crossings (ss_bcs_1v32_m35C, ss_bcs_1v32_125C, "
        "ff_wcs_1v08_m35C and ff_wcs_1v08_125C) and fast and hot at 1.08 V with typical passives (ff_typ_1v08_125C). "
        "To add one bench at one of them, make its log first (for example make build/crossings/vco/ss_bcs_1v32_125C.log), "
        "and make crossings tabulates every log that it finds.",
        "",
        "Corners",
        "-------",
        "",
        *list_table(
            ["Crossing", "MOS", "vdd (V)", "Temperature (C)", "rhigh and cap_cmim", "Benches run"],
            [corner_text(corner, [bench for bench in benches if (bench, corner["name"]) in ran_pairs]) for corner in corners],
            [22, 8, 10, 14, 16, 30],
        ),
        "Row figures",
        "-----------",
        "",
        f"{len(judged) - len(missed)} of {len(judged)} row figures are met.",
        "",
        *list_table(["Bench", "Crossing", "Figure", "Value", "Limit", "Result"], judged, [10, 26, 18, 10, 26, 10]),
    ]
    if failed:
        lines += ["Failed runs", "-----------", "", *list_table(["Bench", "Crossing", "Message"], failed, [10, 26, 64])]
    if others:
        lines += [
            "Other figures",
            "-------------",
            "",
            "These figures have no row and are printed for diagnosis.",
            "",
            *list_table(["Bench", "Crossing", "Figures"], others, [10, 26, 64]),
        ]
    if times:
        lines += [
            "Run time",
            "--------",
            "",
            "The time is the wall-clock time of each signoff sim run, summed over the crossings, on a machine shared with other jobs.",
            "",
            *list_table(["Bench", "Minutes"], [[bench, f"{times[bench] / 60:.1f}"] for bench in benches if bench in times], [20, 20]),
        ]
    Path(arguments.out).write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings_table: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
