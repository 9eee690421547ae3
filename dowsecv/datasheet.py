"""Tables of the datasheet and the README from the last sign-off run, the configurations and the records."""

import argparse
import csv
import fnmatch
import glob
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone

from .crossings import finite_number, list_table, read_values

RECORD_KEYS = ("record", "command", "date", "source", "status")
RECORD_OPTIONAL = ("basis",)
RECORD_HEADER = ["quantity", "where", "value", "unit"]
SOURCES = ("model", "schematic", "schematic, array extracted", "extracted layout")
SHORT_NAMES = {"cap_array": "array", "ota": "OTA", "cds_sample_hold": "sample-and-hold"}
SELF_TEST_BENCHES = ("self_test", "self_test_modes", "self_test_direction")
MODEL_BENCHES = ("model", "model_self_test", "closed_loop_model")
CLOSED_LOOP_BENCHES = ("closed_loop_model", "logic", "flow")
# benches of a bench element alone, which simulate no cell of the macro
BENCH_ELEMENT_BENCHES = {"sensor": "bench sensor", "logic": "RTL", "flow": "routed layout of the logic"}
SAMPLE = re.compile(r"sample [1-9]\d*")
SETTING = re.compile(r"(\w+)=([-+.\w]+)")
SETTING_UNITS = {"vdd": "V", "temp": "C"}

MARKERS = {
    "rst": (re.compile(r"\.\. (begin|end) generated: (\S+)"), ".. {} generated: {}"),
    "md": (re.compile(r"<!-- (begin|end) generated: (\S+) -->"), "<!-- {} generated: {} -->"),
}
GROUPS = (
    ("binding", "Binding rows of the specification"),
    ("specification", "Stretch and reported rows of the specification"),
    ("project", "Project rows"),
)


@dataclass
class Configuration:
    path: str
    name: str
    kind: str
    corners: list
    rows: dict
    specification: set
    benches: dict
    cells: list
    drawn: set


@dataclass
class Row:
    name: str
    spec: dict
    configuration: Configuration
    values: list = field(default_factory=list)
    pending: str = ""
    source: str = ""

    @property
    def low(self):
        return self.spec.get("min")

    @property
    def high(self):
        return self.spec.get("max")

    @property
    def limited(self):
        return self.low is not None or self.high is not None

    @property
    def bench(self):
        return self.spec["figure"].rpartition(".")[0]

    @property
    def group(self):
        if self.name not in self.configuration.specification:
            return "project"
        if self.limited and not self.spec.get("stretch"):
            return "binding"
        return "specification"


@dataclass
class Run:
    configuration: Configuration
    path: str
    date: str


@dataclass
class Sheet:
    rows: list
    runs: list
    corners: list
    pending: str


# configurations

def load_toml(path, seen=()):
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    parts = [(path, data)]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts += load_toml(name, (*seen, path))
    return parts


def read_configuration(path):
    parts = load_toml(path)
    own = parts[0][1]
    corners, rows, specification, benches, cells, drawn = [], {}, set(), {}, [], set()
    kind = ""
    for part, data in parts:
        kind = kind or data.get("kind", "")
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise ValueError(f"{part}: a row without a name or a figure")
            if spec.get("statistic"):
                raise ValueError(f"{part}: row {spec['name']} is judged by its {spec['statistic']}, "
                                 "which the datasheet does not give")
            if spec["name"] in rows:
                raise ValueError(f"{part}: row {spec['name']} is given twice")
            rows[spec["name"]] = spec
            if part.endswith(".limits.toml"):
                specification.add(spec["name"])
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
        library = data.get("library", {})
        cells += library.get("cells", [])
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}

    # the file's own rows follow the specification's, in file order
    order = [name for name in rows if name in specification] + [name for name in rows if name not in specification]
    return Configuration(path, own.get("name", os.path.splitext(os.path.basename(path))[0]), kind, corners,
                         {name: rows[name] for name in order}, specification, benches, cells, drawn)


def configuration_paths(folder):
    paths = sorted(path for path in glob.glob(os.path.join(folder, "*.toml")) if not path.endswith(".limits.toml"))
    if not paths:
        raise ValueError(f"{folder}: no configuration")
    return paths


def read_pending(path):
    """Reasons of signoff/pending by key; keys without a check are the project's own items."""
    pending = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split(None, 1)
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: no reason")
            pending.append((words[0], words[1].strip()))
    return pending


def pending_reason(pending, configuration, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(configuration.name, parts[0]) and fnmatch.fnmatchcase(row, ":".join(parts[2:]) or "*"):
            return reason
    return ""


# netlists the benches simulate

def netlist_lines(path, title):
    lines = []
    with open(path) as handle:
        text = handle.read().splitlines()
    for line in text[1:] if title else text:
        line = re.split(r"\s[$;]", line)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(path, title=True, seen=()):
    """Subcircuits instantiated at the top of a deck and inside each subcircuit it includes."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such netlist")
    top, inside, current, control = [], {}, None, False
    for line in netlist_lines(path, title):
        words = line.split()
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword in (".include", ".inc") and len(words) > 1:
            included = os.path.join(os.path.dirname(path), words[1].strip("\"'"))
            more_top, more_inside = instances(included, False, (*seen, path))
            top += more_top
            inside |= more_inside
        elif keyword == ".subckt" and len(words) > 1:
            current = words[1]
            inside.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if names:
                (top if current is None else inside[current]).append(names[-1])
    return top, inside


def simulated_cells(configuration, bench):
    if bench.get("cell"):
        cell = bench["cell"]
        return set([cell] if isinstance(cell, str) else cell)
    if not bench.get("deck"):
        raise ValueError(f"{configuration.path}: bench {bench['name']} has neither a deck nor cells")
    queue, inside = instances(bench["deck"])
    found, visited = set(), set()
    while queue:
        name = queue.pop()
        if name in configuration.cells:
            found.add(name)
        elif name in inside and name not in visited:
            visited.add(name)
            queue += inside[name]
    if not found:
        raise ValueError(f"{bench['deck']}: no cell of {configuration.path} is instantiated")
    return found


def source(configuration, row):
    """Model, schematic or extracted layout, from what the row's bench simulates."""
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench in BENCH_ELEMENT_BENCHES:
        return BENCH_ELEMENT_BENCHES[row.bench]
    if configuration.kind == "analog" or row.bench in configuration.cells:
        return "extracted layout"
    if row.bench not in configuration.benches and not row.values:
        return ""
    if row.bench not in configuration.benches:
        raise ValueError(f"{configuration.path}: row {row.name} names no bench {row.bench}")
    cells = simulated_cells(configuration, configuration.benches[row.bench])
    extracted = cells & configuration.drawn
    if not extracted:
        return "schematic"
    if extracted == cells:
        return "extracted layout"
    names = [SHORT_NAMES.get(cell, cell) for cell in sorted(extracted, key=drawing_order)]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"schematic, {listed} extracted"


def drawing_order(cell):
    """Cells of SHORT_NAMES in its order, then the others by name."""
    order = list(SHORT_NAMES)
    return (order.index(cell), "") if cell in order else (len(order), cell)


# values of the run

def run_date(path):
    # signoff writes no date into its files, so the time that values.csv was written dates the run;
    # a copied run keeps it only when copied with its times (cp -p)
    stamp = datetime.fromtimestamp(os.stat(path).st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def split_where(where, corners):
    corner, _, detail = where.partition(" ")
    if corner not in corners:
        return None, None
    if not detail:
        return corner, ""
    if SAMPLE.fullmatch(detail):
        return corner, detail
    settings = detail.split(" ")
    if all(SETTING.fullmatch(setting) for setting in settings):
        return corner, dict(SETTING.fullmatch(setting).groups() for setting in settings)
    return None, None


def load_rows(configuration, runs, pending):
    path = os.path.join(runs, configuration.name, "spec", "values.csv")
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such file; run `signoff run {configuration.path}` first")
    values = read_values(path)
    rows = {name: Row(name, spec, configuration) for name, spec in configuration.rows.items()}

    for name, found in values.items():
        if name not in rows:
            raise ValueError(f"{path}: values of row {name}, which {configuration.path} does not have")
        row = rows[name]
        for value, where, unit, _ in found:
            if unit != row.spec.get("unit", ""):
                raise ValueError(f"{path}: row {name} in {unit or 'no unit'}, but {configuration.path} "
                                 f"gives {row.spec.get('unit') or 'no unit'}")
            if row.bench not in configuration.cells and split_where(where, configuration.corners)[0] is None:
                raise ValueError(f"{path}: row {name} at '{where}', which is no corner, sample or crossing")
            row.values.append((value, where))

    for row in rows.values():
        row.pending = pending_reason(pending, configuration, row.name)
        if not row.values and not row.pending:
            raise ValueError(f"{configuration.path}: row {row.name} has no value in {path} "
                             "and is not in the pending list")
        row.source = source(configuration, row)
    return list(rows.values()), Run(configuration, path, run_date(path))


def load(configs="signoff", runs="build/signoff", pending="signoff/pending"):
    configurations = [read_configuration(path) for path in configuration_paths(configs)]

    # the macro before its blocks
    configurations.sort(key=lambda configuration: (-len(configuration.cells), configuration.name))
    reasons = read_pending(pending)
    rows, used = [], []
    for configuration in configurations:
        more_rows, run = load_rows(configuration, runs, reasons)
        rows += more_rows
        used.append(run)
    corners = list(dict.fromkeys(corner for configuration in configurations for corner in configuration.corners))
    return Sheet(rows, used, corners, pending)


# figures

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def room(row, value):
    rooms = []
    if row.high is not None:
        rooms.append(row.high - value)
    if row.low is not None:
        rooms.append(value - row.low)
    return min(rooms)


def worst(row):
    """The value closest to the limit, or past it, with its place; the first of equals."""
    if not row.limited or not row.values:
        return None
    return min(row.values, key=lambda item: room(row, item[0]))


def margin(row, value):
    """Share of the window left: of the limit for a one-sided row, of the half-window for a two-sided one."""
    if row.low is not None and row.high is not None:
        return room(row, value) / ((row.high - row.low) / 2) if row.high > row.low else None
    limit = row.high if row.high is not None else row.low
    if not limit:
        return None
    return room(row, value) / abs(limit)


def margin_text(row):
    found = worst(row)

    # a row without a unit holds a flag or a code, whose distance from the limit is no share of a window
    if found is None or not row.spec.get("unit"):
        return ""
    share = margin(row, found[0])
    return "" if share is None else f"{round(100 * share)} %"


def where_text(where, corners):
    corner, detail = split_where(where, corners)
    if not isinstance(detail, dict):
        return where
    settings = [f"{detail[name]} {unit}" for name, unit in SETTING_UNITS.items() if name in detail]
    settings += [f"{name}={value}" for name, value in detail.items() if name not in SETTING_UNITS]
    return ", ".join([corner, *settings])


def corner_text(row, corner, counted=True):
    found = [(value, split_where(where, row.configuration.corners)[1]) for value, where in row.values
             if split_where(where, row.configuration.corners)[0] == corner]
    if not found:
        return ""
    text = span([value for value, _ in found])
    if not counted or len(found) < 2:
        return text
    samples = sum(1 for _, detail in found if isinstance(detail, str) and detail)
    crossings = sum(1 for _, detail in found if isinstance(detail, dict))
    if samples:
        text += f" ({samples} samples)"
    elif crossings:
        text += f" ({crossings} crossings)"
    return text


def limit_text(row, unit=False):
    low, high = row.low, row.high
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "reported"
    if unit and row.limited and row.spec.get("unit"):
        text += " " + row.spec["unit"]
    if row.spec.get("corners"):
        text += f" ({', '.join(row.spec['corners'])})"
    if row.spec.get("stretch") and row.limited:
        text += ", stretch"
    return text


def worst_cells(row, corners):
    """Worst value and its place; a reported row shows its range instead."""
    if not row.values:
        return "open", ""
    found = worst(row)
    if found is not None:
        return number(found[0]), where_text(found[1], corners)
    values = [value for value, _ in row.values]
    place = where_text(row.values[0][1], corners) if len(values) == 1 else ""
    return span(values), place


def open_rows(rows):
    return [row for row in rows if row.pending]


# blocks

def run_line(sheet, runs, sources=False):
    files = " and ".join(f"{run.path} (run of {run.date})" for run in runs)
    paths = list(dict.fromkeys(run.configuration.path for run in runs))
    included = "their included files" if len(paths) > 1 else "its included files"
    line = (f"Generated by ``make datasheet`` from {files}, from {' and '.join(paths)} with {included},"
            f" and from {sheet.pending}.")

    # signoff's values.csv says schematic for a bench that mixes schematics with a drawn cell
    mixed = {row.configuration.path: row.source for row in sheet.rows if row.source.startswith("schematic, ")}
    for path, text in mixed.items() if sources else ():
        drawn = " and ".join(sorted(next(run.configuration.drawn for run in runs if run.configuration.path == path)))
        line += (f" The source column reads \"{text}\" where signoff's values.csv says \"schematic\", because"
                 f" {path} gives {drawn} a layout and signoff simulates its extraction in every bench that"
                 " contains it.")
    return line


def open_lines(sheet, bullet):
    found = open_rows(sheet.rows)
    if not found:
        return []
    out = [f"Open rows, from {sheet.pending}:", ""]
    out += [f"{bullet}{row.name}: {row.pending}" for row in found]
    return out + [""]


ELECTRICAL_HEADER = ["Row", "Parameter", "Limit", "Unit", "Worst", "At", "Source"]


def electrical_lines(rows, corners):
    return [[row.name, row.spec.get("about", ""), limit_text(row), row.spec.get("unit", ""),
             *[corner_text(row, corner) for corner in corners], *worst_cells(row, corners), row.source]
            for row in rows]


def electrical_header(corners):
    return [*ELECTRICAL_HEADER[:4], *corners, *ELECTRICAL_HEADER[4:]]


def electrical_block(sheet):
    rows, corners = sheet.rows, sheet.corners
    out = [run_line(sheet, sheet.runs, sources=True), ""]
    for group, title in GROUPS:
        members = [row for row in rows if row.group == group]
        if not members:
            continue
        out += [f".. rubric:: {title}", ""]
        out += list_table(electrical_header(corners), electrical_lines(members, corners))
    return out + open_lines(sheet, "* ")


def bench_block(sheet, benches, title):
    members = [row for row in sheet.rows if row.bench in benches]
    if not members:
        raise ValueError(f"no row of the {title} benches")
    runs = [run for run in sheet.runs if any(row.configuration is run.configuration for row in members)]
    out = [run_line(sheet, runs), ""]
    return out + list_table(electrical_header(sheet.corners), electrical_lines(members, sheet.corners))


def self_test_block(sheet):
    return bench_block(sheet, SELF_TEST_BENCHES, "self-test")


def closed_loop_block(sheet):
    return bench_block(sheet, CLOSED_LOOP_BENCHES, "closed-loop")


def timing_block(sheet):
    corners = sheet.corners
    members = [row for row in sheet.rows if row.bench == "phases"]
    if not members:
        raise ValueError("no row of the phases bench")
    runs = [run for run in sheet.runs if any(row.configuration is run.configuration for row in members)]
    out = [run_line(sheet, runs), ""]
    lines = []
    for row in members:
        values = [value for value, _ in row.values]
        lines.append([row.name, row.spec.get("about", ""), "" if row.low is None else number(row.low),
                      corner_text(row, corners[0], counted=False), span(values) if values else "open",
                      "" if row.high is None else number(row.high), row.spec.get("unit", ""), row.source])
    out += list_table(["Symbol", "Parameter", "Min", corners[0], "Measured", "Max", "Unit", "Source"], lines)
    return out


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        out.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |")
    return out + [""]


def results_block(sheet):
    rows, corners = sheet.rows, sheet.corners
    out = [run_line(sheet, sheet.runs, sources=True).replace("``", "`"), ""]
    header = ["row", "limit", *corners, "worst", "margin", "source"]
    for group, title in GROUPS:
        members = [row for row in rows if row.group == group]
        if not members:
            continue
        out += [f"**{title}**", ""]
        lines = []
        for row in members:
            value, place = worst_cells(row, corners)
            lines.append([row.name, limit_text(row, unit=True),
                          *[corner_text(row, corner, counted=False) for corner in corners],
                          f"{value} ({place})" if place else value, margin_text(row), row.source])
        out += markdown_table(header, lines)
    return out + open_lines(sheet, "- ")


# records

def read_record(path):
    fields = {}
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    number = 0
    for number, line in enumerate(lines, 1):
        if not line.startswith("#"):
            break
        key, colon, value = line[1:].strip().partition(": ")
        if not colon or key not in RECORD_KEYS + RECORD_OPTIONAL or key in fields or not value.strip():
            raise ValueError(f"{path}:{number}: garbled comment line")
        fields[key] = value.strip()
    else:
        raise ValueError(f"{path}: no table")
    missing = [key for key in RECORD_KEYS if key not in fields]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    name = os.path.basename(path).removesuffix(".summary.csv")
    if fields["record"] != name:
        raise ValueError(f"{path}: record {fields['record']} in a file named for {name}")
    if fields["source"] not in SOURCES:
        raise ValueError(f"{path}: source {fields['source']} is none of {', '.join(SOURCES)}")
    for date in fields["date"].split(" to "):
        try:
            datetime.strptime(date, "%Y-%m-%dT%H:%M:%SZ" if "T" in date else "%Y-%m-%d")
        except ValueError:
            raise ValueError(f"{path}: date {fields['date']} is not readable") from None

    table = list(csv.reader(lines[number - 1:]))
    if not table or table[0] != RECORD_HEADER:
        raise ValueError(f"{path}: header is not {','.join(RECORD_HEADER)}")
    quantities = []
    for offset, words in enumerate(table[1:], number + 1):
        if len(words) != len(RECORD_HEADER) or not words[0] or not words[1]:
            raise ValueError(f"{path}:{offset}: garbled line")
        quantities.append((words[0], words[1], finite_number(path, offset, words[2]), words[3]))
    if not quantities:
        raise ValueError(f"{path}: no quantity")
    return fields, quantities


def records_block(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*.summary.csv")))
    records = [read_record(path) for path in paths]
    if not records:
        return [f"Generated by ``make datasheet`` from ``{folder}/*.summary.csv``, which holds no record yet.", ""]
    dates = ", ".join(f"{fields['record']} of {fields['date']}" for fields, _ in records)
    out = [f"Generated by ``make datasheet`` from ``{folder}/*.summary.csv`` ({dates}).", ""]
    for fields, quantities in records:
        out += [f".. rubric:: {fields['record']}", "",
                f":Command: ``{fields['command']}``", f":Date: {fields['date']}",
                f":Source: {fields['source']}"]
        if "basis" in fields:
            out.append(f":Basis: {fields['basis']}")
        out += [f":Status: {fields['status']}", ""]
        out += list_table(["Quantity", "Where", "Value", "Unit"],
                          [[quantity, where, number(value), unit] for quantity, where, value, unit in quantities])
    return out


# documents

def replace_blocks(text, blocks, style, path):
    """Text with each marked block replaced; text outside the markers is kept as it is."""
    pattern, marker = MARKERS[style]
    out, current, found = [], None, set()
    for number, line in enumerate(text.split("\n"), 1):
        match = pattern.fullmatch(line.strip())
        if not match:
            if current is None:
                out.append(line)
            continue
        edge, name = match.groups()
        if edge == "begin":
            if current is not None:
                raise ValueError(f"{path}:{number}: block {name} begins inside block {current}")
            if name not in blocks:
                raise ValueError(f"{path}:{number}: no table is generated for block {name}")
            if name in found:
                raise ValueError(f"{path}:{number}: block {name} is marked twice")
            current = name
            out += [marker.format("begin", name), "", *blocks[name]]
        else:
            if name != current:
                raise ValueError(f"{path}:{number}: end of block {name} without its begin")
            found.add(name)
            current = None
            out.append(marker.format("end", name))
    if current is not None:
        raise ValueError(f"{path}: block {current} has no end marker")
    missing = [name for name in blocks if name not in found]
    if missing:
        raise ValueError(f"{path}: no marker for block {', '.join(missing)}")
    return "\n".join(out)


def render(datasheet, readme, configs="signoff", runs="build/signoff", pending="signoff/pending",
           records="doc/records"):
    sheet = load(configs, runs, pending)
    documents = {}
    for path, style, blocks in (
            (datasheet, "rst", {"electrical": electrical_block(sheet), "timing": timing_block(sheet),
                                "self-test": self_test_block(sheet), "closed-loop": closed_loop_block(sheet),
                                "records": records_block(records)}),
            (readme, "md", {"results": results_block(sheet)})):
        with open(path) as handle:
            documents[path] = replace_blocks(handle.read(), blocks, style, path)
    return documents


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the tables of the datasheet and the README")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--configs", default="signoff", help="folder of the configurations")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--records", default="doc/records")
    args = parser.parse_args(argv)

    # render both documents before writing either, so that an error leaves them as they were
    try:
        documents = render(args.datasheet, args.readme, args.configs, args.runs, args.pending, args.records)
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in documents.items():
        with open(path) as handle:
            if handle.read() == text:
                continue
        with open(path, "w") as handle:
            handle.write(text)
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
