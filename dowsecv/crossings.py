"""Tables of the crossing runs, from each run's record, signoff's log and its spec/values.csv."""

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime

RECORD_KEYS = ("command", "date", "exit", "seconds")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICT = re.compile(r"row (\S+), ([^:]+): (.*)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
PRINTED = re.compile(rf"(\w+)=(none|(?:{NUMBER})(?:\.\.(?:{NUMBER})(?:\(sigma (?:{NUMBER})\))?)?)")
STATUSES = ("met", "missed", "measured", "not measured")

# printed figures that no row holds but the document must show
REPORTED = {
    "transfer": ("offset_code", "gain_code", "gain_code_fraction"),
    "function": ("offset_mv",),
}


@dataclass
class Run:
    crossing: str
    bench: str
    record: dict
    verdicts: dict
    values: dict
    printed: dict
    limits: dict
    corner: str
    missing_reports: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def failed(self):
        return self.record["exit"] != 0


def read_record(path):
    """Lines of `key: value` written by the make rule; every key exactly once."""
    record = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, colon, value = line.rstrip("\n").partition(": ")
            if not colon or key not in RECORD_KEYS or key in record or not value.strip():
                raise ValueError(f"{path}:{number}: garbled line")
            record[key] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    try:
        record["exit"] = int(record["exit"])
        record["seconds"] = int(record["seconds"])
        datetime.strptime(record["date"], "%Y-%m-%dT%H:%M:%SZ")
    except ValueError:
        raise ValueError(f"{path}: exit, seconds or date is not readable") from None
    return record


def finite_number(path, number, text):
    """A table cell as a finite number; anything else stops the reader with the file and line."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: unparsable number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: value is not finite")
    return value


def read_values(path):
    """signoff's values.csv as row name -> [(value, where, unit, netlist)]."""
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(VALUES_HEADER) or not words[0] or not words[1]:
            raise ValueError(f"{path}:{number}: garbled line")
        values.setdefault(words[0], []).append((finite_number(path, number, words[2]), words[1], words[3],
                                                words[4]))
    return values


def read_log(path, bench):
    """signoff's verdict for each row, every figure the bench printed, and the faults of failed runs."""
    verdicts, printed, faults = {}, {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.rstrip("\n")
            match = VERDICT.fullmatch(line)
            if match:
                name, status = match[1], match[2]
                if status.removesuffix(" on the schematic") not in STATUSES or name in verdicts:
                    raise ValueError(f"{path}:{number}: garbled verdict")
                verdicts[name] = status
            elif line.startswith(bench + " ") and ": " in line:
                summary = re.sub(r" and \d+ more$", "", line.partition(": ")[2])
                items = [PRINTED.fullmatch(item) for item in summary.split(", ")]
                if not all(items):
                    faults.append(line)
                    continue
                for item in items:
                    printed.setdefault(item[1], []).append(item[2])
    return verdicts, printed, faults


def read_rows(config, seen=()):
    """The [[spec]] rows and [[corner]] entries of a configuration and the files it includes."""
    if config in seen:
        raise ValueError(f"{config} includes itself")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = {row["name"]: row for row in data.get("spec", [])}
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_rows(path, (*seen, config))
        rows |= more_rows
        corners |= more_corners
    return rows, corners


def parse_command(command):
    """Config, bench and options of a `signoff sim` command line."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise ValueError(f"not a signoff sim command: {command}")
    options = {"at": {}}
    rest = iter(words[4:])
    for word in rest:
        if word == "--at":
            name, _, value = next(rest, "").partition("=")
            options["at"][name] = value
        elif word.startswith("-"):
            options[word.lstrip("-")] = next(rest, "")
    return words[2], words[3], options


def figure_bench(row):
    return row["figure"].rpartition(".")[0]


def load_run(path):
    crossing = os.path.basename(os.path.dirname(path))
    bench = os.path.splitext(os.path.basename(path))[0]
    record = read_record(path)
    config, named, options = parse_command(record["command"])
    if named != bench or "out" not in options:
        raise ValueError(f"{path}: command does not run {bench} into its own folder")
    rows, _ = read_rows(config)
    verdicts, printed, faults = read_log(os.path.splitext(path)[0] + ".log", bench)
    if faults and record["exit"] == 0:
        raise ValueError(f"{path}: garbled figures in a run that passed: {faults[0]}")

    values_path = os.path.join(options["out"], "spec", "values.csv")
    if record["exit"] != 0 and not os.path.exists(values_path):
        values = {}
    else:
        values = read_values(values_path)

    expected = [name for name, row in rows.items() if figure_bench(row) == bench
                and not (row.get("samples") and options.get("samples") == "0")]
    if not expected:
        raise ValueError(f"{path}: no row of {config} is measured by {bench}")
    for name in expected:
        if name not in verdicts:
            if record["exit"] == 0:
                raise ValueError(f"{path}: no verdict for row {name}")
            verdicts[name] = "no verdict"
    if record["exit"] != 0 and not faults and "no verdict" in verdicts.values():
        with open(os.path.splitext(path)[0] + ".log") as handle:
            faults = [line.rstrip() for line in handle if line.strip()][-1:] or ["the log is empty"]
    for name, status in verdicts.items():
        if name not in rows:
            raise ValueError(f"{path}: row {name} is not in {config}")
        if status.startswith(("met", "measured")) and name not in values:
            raise ValueError(f"{path}: row {name} is {status} but has no value")
    for name in values:
        if name not in verdicts:
            raise ValueError(f"{path}: row {name} has values but no verdict")

    missing_reports = [name for name in REPORTED.get(bench, ()) if name not in printed]
    if missing_reports and record["exit"] == 0:
        raise ValueError(f"{path}: {', '.join(missing_reports)} not printed")
    limits = {name: rows[name] for name in verdicts}
    return Run(crossing, bench, record, verdicts, values, printed, limits, options.get("corner", ""),
               missing_reports, faults)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])})"
    if row.get("stretch"):
        text += ", stretch"
    return text


def span(numbers):
    low, high = min(numbers), max(numbers)
    if low == high:
        text = f"{low:.5g}"
    else:
        text = f"{low:.5g} to {high:.5g}"
    return text + (f" ({len(numbers)} values)" if len(numbers) > 1 else "")


def printed_span(texts):
    if "none" in texts:
        return "**none**"
    numbers = []
    for text in texts:
        for part in re.sub(r"\(sigma [^)]*\)$", "", text).split(".."):
            try:
                numbers.append(float(part))
            except ValueError:
                raise ValueError(f"unparsable printed figure {text!r}") from None
    low, high = min(numbers), max(numbers)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def is_failure(status):
    return not status.startswith(("met", "measured"))


def binding(row, corner):
    """Whether a row binds at a crossing of this corner; signoff judges every row at every crossing."""
    if row.get("stretch"):
        return "no, stretch"
    if row.get("corners") and corner not in row["corners"]:
        return f"no, {', '.join(row['corners'])} only"
    return "yes"


def mark(text, failed):
    return f"**{text}**" if failed else text


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        for number, cell in enumerate(line):
            out.append(("   * - " if number == 0 else "     - ") + (str(cell) if str(cell) else ".."))
    return out + [""]


def crossing_line(name, runs, corners):
    _, _, options = parse_command(runs[0].record["command"])
    corner = corners[options["corner"]]
    vdd = options["at"].get("vdd", corner["vdd"])
    temp = options["at"].get("temp", corner["temp"])
    passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    imbalance = corner.get("params", {}).get("imbalance")
    sensor = "as in the benches" if imbalance is None else f"imbalance {imbalance * 1e15:.4g} fF"
    return [name, options["corner"], corner["process"], passives, f"{float(vdd):.1f}", f"{float(temp):g}", sensor]


def row_lines(run):
    lines = []
    for name, status in run.verdicts.items():
        found = run.values.get(name, [])
        failed = is_failure(status)
        value = span([item[0] for item in found]) if found else "no value"
        unit = found[0][2] if found else run.limits[name].get("unit", "")
        netlist = found[0][3] if found else ""
        lines.append([run.bench, name, limit_text(run.limits[name]), mark(value, failed), unit,
                      netlist, mark(status, failed)])
    return lines


def report_lines(run):
    held = {row["figure"].rpartition(".")[2] for row in run.limits.values()}
    lines = [[run.bench, name, printed_span(texts)] for name, texts in run.printed.items() if name not in held]
    lines += [[run.bench, name, "**not printed**"] for name in run.missing_reports]
    return lines


def render(plan):
    runs = [load_run(path) for path in plan if os.path.exists(path)]
    if not runs:
        raise ValueError("no crossing run has been made")
    missing = [path for path in plan if not os.path.exists(path)]
    order = list(dict.fromkeys(os.path.basename(os.path.dirname(path)) for path in plan))
    by_crossing = {name: [run for run in runs if run.crossing == name] for name in order}
    _, corners = read_rows(parse_command(runs[0].record["command"])[0])

    failures = [[run.crossing, run.bench, name, mark(span([item[0] for item in run.values[name]])
                 if name in run.values else "no value", True), limit_text(run.limits[name]), status,
                 binding(run.limits[name], run.corner)]
                for crossing_runs in by_crossing.values() for run in crossing_runs
                for name, status in run.verdicts.items() if is_failure(status)]
    dates = sorted(run.record["date"] for run in runs)

    out = ["Crossings of the specification's ranges", "=" * 39, "",
           "This page is generated by ``python3 -m dowsecv.crossings`` (``make crossings``) from the runs",
           "under build/crossings, and is not edited by hand.", "",
           "dowsecv is signed off at three corners: tt, ss_cold and ff_hot. Before the corners count as",
           "closed, each block's shortest bench runs once outside CI at every crossing of the",
           "specification's supply, temperature and passive ranges. The transfer bench runs there too,",
           "trimmed at 27 C and 5.0 V with its ladder at the crossing and without its mismatch samples.",
           "trim_dnl keeps its 20 mismatch samples. The self-test and mode-change benches run at every",
           "crossing, and the self-test bench once more at tt with the sensor's rest imbalance reversed.",
           "The short self-test direction deck runs at every crossing too.", "",
           "Limits are the specification's, and each status is signoff's own verdict for that run (met,",
           "missed, measured for a reported row, or not measured). A row that is not met is printed in",
           "bold, as is the exit status of a run that failed. The netlist column gives signoff's own",
           "word, in which \"schematic\" means the macro's netlist with every block that",
           "signoff/dowsecv.toml gives a layout (the array, the OTA and the sample-and-hold) simulated",
           "from its extraction. Times are wall-clock seconds of each run.", "",
           f"These tables hold {len(runs)} runs made between {dates[0]} and {dates[-1]} (UTC).", ""]

    out += ["Crossings", "---------", ""]
    out += list_table(["Crossing", "Corner", "Process", "Passives", "Supply (V)", "Temperature (C)", "Sensor"],
                      [crossing_line(name, crossing_runs, corners)
                       for name, crossing_runs in by_crossing.items() if crossing_runs])

    out += ["Rows not met", "------------", ""]
    if failures:
        out += ["Every row that signoff did not find met is listed here. A stretch row binds nothing, and a",
                "row that the specification limits to some corners (named after its limit) is judged at",
                "every crossing all the same but binds only at crossings of those corners.", ""]
        out += list_table(["Crossing", "Bench", "Row", "Value", "Limit", "Status", "Binds"], failures)
    else:
        out += ["Every row judged in these runs was met.", ""]

    if missing:
        out += ["Runs not made", "-------------", "",
                "These runs of the plan were not made, so their crossings are not covered by this page.", ""]
        out += list_table(["Crossing", "Benches"],
                          [[name, ", ".join(os.path.splitext(os.path.basename(path))[0] for path in missing
                                            if os.path.basename(os.path.dirname(path)) == name)]
                           for name in order if any(os.path.basename(os.path.dirname(path)) == name
                                                    for path in missing)])

    for name, crossing_runs in by_crossing.items():
        if not crossing_runs:
            continue
        out += [name, "-" * len(name), ""]
        out += list_table(["Bench", "Row", "Limit", "Value", "Unit", "Netlist", "Status"],
                          [line for run in crossing_runs for line in row_lines(run)])
        reports = [line for run in crossing_runs for line in report_lines(run)]
        if reports:
            out += ["Figures printed by the benches that no row judges:", ""]
            out += list_table(["Bench", "Figure", "Value"], reports)
        out += ["Runs:", ""]
        out += list_table(["Bench", "Date (UTC)", "Time (s)", "Exit status"],
                          [[run.bench, run.record["date"], run.record["seconds"], mark(run.record["exit"], run.failed)]
                           for run in crossing_runs])
        out += ["Commands::", ""]
        out += [f"   {run.record['command']}" for run in crossing_runs] + [""]
        faults = [fault for run in crossing_runs for fault in run.faults]
        if faults:
            out += ["signoff reported these faults::", ""]
            out += [f"   {fault}" for fault in faults] + [""]
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the crossing runs as reStructuredText")
    parser.add_argument("plan", nargs="+", help="run records build/crossings/CROSSING/BENCH.run")
    parser.add_argument("--output", default="-")
    args = parser.parse_args(argv)

    text = render(args.plan)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    sys.exit(main())
