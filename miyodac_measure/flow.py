"""Figures and checks of the decoder's run through the stock flow."""

import hashlib
import json
import os
import re
import subprocess
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .files import parse_number

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CODE_PORTS = tuple(f"code[{bit}]" for bit in range(8))
ROUTE_METRICS = "logs/ihp-sg13g2/miyodac_decoder/base/5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"

# Files whose change makes the flow's result stale
SOURCES = ("rtl/miyodac_decoder.sv", "flow/config.mk", "flow/constraint.sdc", "flow/pdn.tcl",
           "flow/tracks.tcl", "flow/fastroute.tcl", "flow/report.tcl")

# Results of the flow that the benches read, relative to WORK_HOME
FINAL = "results/ihp-sg13g2/miyodac_decoder/base"
RESULTS = (f"{FINAL}/6_final.gds", f"{FINAL}/6_final.v", f"{FINAL}/6_final.spef", "report.txt", ROUTE_METRICS)
MANIFEST = "manifest.txt"

# The kit's full KLayout deck. Its density rules are left out: they are
# windowed rules of the filled chip, and say nothing of a 59 um block.
KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DRC_OPTIONS = ("--no_density", "--mp=1", "--run_mode=deep")

# First gate of each pin. A code pin may only reach a NAND input that has no
# inverter of its own (B of nand2b), and clk only a plain NOR input.
FIRST_GATES = {
    "code": (re.compile(r"sg13g2_nand2b?_\d+"), ("A", "B")),
    "clk": (re.compile(r"sg13g2_nor2_\d+"), ("A", "B")),
}
DECAP = re.compile(r"sg13g2_decap_\d+")
FILL = re.compile(r"sg13g2_fill_\d+")

SLACK_HEADER = re.compile(r"Group\s+Slack")
POWER_HEADER = re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total|Power\s+Power\s+Power\s+Power \(Watts\)"
                          r"|(\S+%\s*)+")
POWER_ROW = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%")
SLACK_ROW = re.compile(r"(\S+)\s+(\S+)(\s+\((MET|VIOLATED)\))?")


def read_report(text):
    """Sections of the report that flow/report.tcl prints.

    Returns {"setup": {corner: {group: slack}}, "hold": ..., "loads": [(port,
    instance, master, pin)], "cells": {master: count}, "power": {group: watts}}
    with the total power of the typical corner under "Total". Every line must belong
    to a known section, and the report must end with 'section end'.
    """
    report = {"setup": {}, "hold": {}, "power": {}, "loads": [], "cells": {}}
    section = None
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        text_line = line.strip()
        where = f"report line {number}"
        if not text_line:
            continue
        if ended:
            raise ValueError(f"{where}: text after 'section end'")
        fields = text_line.split()

        if fields[0] == "section":
            section = tuple(fields[1:])
            if section == ("end",):
                ended = True
            elif len(section) == 2 and section[0] in ("setup", "hold") and section[1] in CORNERS:
                if section[1] in report[section[0]]:
                    raise ValueError(f"{where}: section '{' '.join(section)}' repeated")
                report[section[0]][section[1]] = {}
            elif section == ("power", "typ"):
                if report["power"]:
                    raise ValueError(f"{where}: section 'power typ' repeated")
            elif section not in (("loads",), ("cells",)):
                raise ValueError(f"{where}: unknown section '{' '.join(section)}'")
            continue

        if section is None:
            continue
        if section[0] in ("setup", "hold"):
            if SLACK_HEADER.fullmatch(text_line) or set(text_line) == {"-"}:
                continue
            row = SLACK_ROW.fullmatch(text_line)
            if not row:
                raise ValueError(f"{where}: unparsed slack line '{text_line}'")
            groups = report[section[0]][section[1]]
            if row.group(1) in groups:
                raise ValueError(f"{where}: group '{row.group(1)}' repeated")
            groups[row.group(1)] = parse_number(row.group(2), where)
        elif section == ("power", "typ"):
            if POWER_HEADER.fullmatch(text_line) or set(text_line) == {"-"}:
                continue
            row = POWER_ROW.fullmatch(text_line)
            if not row:
                raise ValueError(f"{where}: unparsed power line '{text_line}'")
            report["power"][row.group(1)] = parse_number(row.group(5), where)
        elif section == ("loads",):
            if len(fields) != 5 or fields[0] != "load":
                raise ValueError(f"{where}: unparsed load line '{text_line}'")
            report["loads"].append(tuple(fields[1:]))
        elif section == ("cells",):
            if len(fields) != 3 or fields[0] != "cell" or not fields[2].isdigit():
                raise ValueError(f"{where}: unparsed cell line '{text_line}'")
            if fields[1] in report["cells"]:
                raise ValueError(f"{where}: master '{fields[1]}' repeated")
            report["cells"][fields[1]] = int(fields[2])
        else:
            raise ValueError(f"{where}: no figures expected after section 'end'")

    if not ended:
        raise ValueError("the report stops before 'section end'")
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if "clk" not in report[kind].get(corner, {}):
                raise ValueError(f"the report has no {kind} slack of clk at the {corner} corner")
    if "Total" not in report["power"]:
        raise ValueError("the report has no total power at the typical corner")
    if not report["cells"]:
        raise ValueError("the report lists no cells")
    return report


def worst_slack(report, kind):
    return min(min(groups.values()) for groups in report[kind].values())


def port_problems(loads):
    """Reasons why a code pin or clk does not go straight into its first gate."""
    problems = []
    for port in CODE_PORTS + ("clk",):
        kind = "clk" if port == "clk" else "code"
        master_pattern, pins = FIRST_GATES[kind]
        found = [load for load in loads if load[0] == port]
        if len(found) != 1:
            problems.append(f"{port} drives {len(found)} cell inputs, not one")
            continue
        _, instance, master, pin = found[0]
        if not master_pattern.fullmatch(master) or pin not in pins:
            problems.append(f"{port} drives {master} {instance} pin {pin}, not the input of its "
                            f"{'NOR' if kind == 'clk' else 'NAND'}")
    return problems


def decap_cells(cells):
    return sum(count for master, count in cells.items() if DECAP.fullmatch(master))


def route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    value = metrics.get(ROUTE_ERRORS)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{path} has no count '{ROUTE_ERRORS}'")
    return value


def drc_violations(path):
    """Number of items in a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{path} is not a finished KLayout report database")
    return len(root.findall("items/item"))


def file_hash(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def source_hashes(root=ROOT):
    return {name: file_hash(Path(root) / name) for name in SOURCES}


def write_manifest(folder, root=ROOT, sources=None):
    """Hashes of the flow's sources (taken before the run when given) and of its results."""
    sources = source_hashes(root) if sources is None else sources
    lines = [f"source {digest} {name}" for name, digest in sources.items()]
    lines += [f"result {file_hash(Path(folder) / name)} {name}" for name in RESULTS
              if (Path(folder) / name).is_file()]
    (Path(folder) / MANIFEST).write_text("\n".join(lines) + "\n")
    return sources


def read_manifest(folder):
    path = Path(folder) / MANIFEST
    if not path.is_file():
        raise ValueError(f"{path} is missing; 'make flow' writes it")
    entries = {"source": {}, "result": {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in entries or not re.fullmatch(r"[0-9a-f]{64}", fields[1]):
            raise ValueError(f"{path} line {number}: unparsed '{line}'")
        entries[fields[0]][fields[2]] = fields[1]
    return entries


def stale_files(folder, root=ROOT):
    """Sources that differ from those the flow ran on, and results changed since it wrote them."""
    entries = read_manifest(folder)
    stale = []
    for name in SOURCES:
        if entries["source"].get(name) != file_hash(Path(root) / name):
            stale.append(name)
    for name in RESULTS:
        if entries["result"].get(name) != file_hash(Path(folder) / name):
            stale.append(name)
    return stale


def kit_drc(gds, run_dir, pdk_root=None):
    """Run the kit's full KLayout deck without its density rules; return the number of items."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = pdk_root / KIT_DRC
    if not deck.is_file():
        raise ValueError(f"the kit's DRC runner {deck} is missing")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(run_dir / "drc.log", "w") as log:
        status = subprocess.run(["python3", str(deck), f"--path={Path(gds).resolve()}", f"--run_dir={run_dir.resolve()}",
                                 *DRC_OPTIONS],
                                cwd=run_dir, stdout=log, stderr=subprocess.STDOUT).returncode
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise ValueError(f"the kit's DRC left {len(reports)} full reports in {run_dir} (status {status})")
    count = drc_violations(reports[0])
    if status != 0 and count == 0:
        raise ValueError(f"the kit's DRC stopped with status {status} and no item; see {run_dir / 'drc.log'}")
    return count


def flow_figures(folder):
    """Figures of a finished run in WORK_HOME folder, or ValueError for a missing or failed check."""
    folder = Path(folder)
    report_path = folder / "report.txt"
    if not report_path.is_file():
        raise ValueError(f"{report_path} is missing; 'make flow' writes it")
    report = read_report(report_path.read_text())

    problems = port_problems(report["loads"])
    decaps = decap_cells(report["cells"])
    if decaps:
        problems.append(f"{decaps} decap cells placed")
    if problems:
        raise ValueError("; ".join(problems))

    figures = [("route_violations", route_violations(folder / ROUTE_METRICS)),
               ("setup_slack_ns", worst_slack(report, "setup")),
               ("hold_slack_ns", worst_slack(report, "hold"))]
    fill = sorted((master, count) for master, count in report["cells"].items() if FILL.fullmatch(master))
    figures += [(f"fill_{master}", count) for master, count in fill]
    figures.append(("decap_cells", decaps))
    figures.append(("decoder_power_mw", report["power"]["Total"] * 1e3))
    return figures


def current_figures(folder, root=ROOT):
    """Figures of the result that 'make flow' left, refused where a source or result differs from its manifest."""
    stale = stale_files(folder, root)
    if stale:
        raise ValueError(f"the flow's result does not match {', '.join(stale)}; run 'make flow'")
    return flow_figures(folder)


def decoder_power_mw(folder):
    """Decoder power of the flow's report at the typical corner with the sine's pin activity."""
    return dict(current_figures(folder))["decoder_power_mw"]


def flow(folder):
    """The bench: the flow's figures, and the kit's full DRC deck on its final GDS."""
    figures = current_figures(folder)
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="miyodac_drc_")) / "kit_drc"
    drc = kit_drc(Path(folder) / FINAL / "6_final.gds", run_dir)
    route = dict(figures)["route_violations"]
    return [("violations", route + drc), ("drc_violations", drc), ("density_rules_checked", 0)] + figures
