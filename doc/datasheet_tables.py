#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py   Datasheet tables from a sign-off run
# ==============================================================================
"""Write the datasheet's characteristics and open-item tables.

Usage: datasheet_tables.py --run FOLDER --label TEXT [--out-dir doc]

FOLDER holds one sub-folder per configuration, as signoff leaves them
(FOLDER/fatrill/spec/table.md, FOLDER/vco_core/spec/table.md).
"""

import argparse
import os
import re
import shlex
import sys
import tomllib

CONFIGS = ("signoff/fatrill.toml", "signoff/vco_core.toml")
PENDING = "signoff/pending"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
NOT_MEASURED = "not measured"


class TableError(Exception):
    """An input of the datasheet tables is missing or cannot be read."""


# ==============================================================================
# Reading the run
# ==============================================================================
def split_cells(line):
    """Cells of one Markdown table line, with escaped bars kept as text."""
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def number(text, what):
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{what}: {text!r} is not a number") from None


def read_table(path):
    """Rows of a signoff spec/table.md, keyed by their words (about)."""
    if not os.path.isfile(path):
        raise TableError(f"no table {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.startswith("|") and split_cells(line) == HEADER)
    except StopIteration:
        raise TableError(f"{path}: no table header {' | '.join(HEADER)}") from None
    if start + 1 >= len(lines) or set(split_cells(lines[start + 1])) != {"---"}:
        raise TableError(f"{path}: no rule under the table header")

    rows = {}
    for number_, line in enumerate(lines[start + 2:], start=start + 3):
        if not line.startswith("|"):
            break
        where = f"{path}:{number_}"
        cells = split_cells(line)
        if len(cells) != len(HEADER):
            raise TableError(f"{where}: {len(cells)} cells, the header has {len(HEADER)}")
        about, limit, worst, unit, corner, least, greatest, status = cells
        match = STATUS.fullmatch(status)
        if not match:
            raise TableError(f"{where}: unknown status {status!r}")
        figures = [number(text, where) for text in (worst, least, greatest)]
        measured = match.group(1) != NOT_MEASURED
        if measured != all(figure is not None for figure in figures) or measured != bool(corner):
            raise TableError(f"{where}: status {status!r} does not fit its figures")
        if about in rows:
            raise TableError(f"{where}: row {about!r} appears twice")
        rows[about] = {"limit": limit, "worst": worst, "unit": unit, "where": corner,
                       "word": match.group(1), "stretch": bool(match.group(3))}
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    return rows


# ==============================================================================
# Reading the configurations
# ==============================================================================
def load_config(path, root="."):
    """A configuration with its includes: (own rows, included rows, settings)."""
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise TableError(f"no configuration {full}")
    with open(full, "rb") as handle:
        try:
            settings = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{full}: {error}") from None
    included = []
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        own, more, _ = load_config(name, root)
        included += more + own
    return settings.get("spec", []), included, settings


def limit_words(row):
    """The limit as signoff words it, and as the datasheet prints it."""
    low, high = row.get("min"), row.get("max")
    signoff = ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", low), ("most", high))
                        if bar is not None)
    if low is not None and high is not None:
        shown = f"{low:g} to {high:g}"
    elif low is not None:
        shown = f"min {low:g}"
    elif high is not None:
        shown = f"max {high:g}"
    else:
        raise TableError(f"row {row.get('name')!r} has no limit")
    return signoff, shown


# ==============================================================================
# Netlists behind each bench
# ==============================================================================
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_target(line):
    """Subcircuit or device model named by an X line."""
    tokens = line.split()[1:]
    names = []
    for token in tokens:
        if "=" in token:
            break
        names.append(token)
    return names[-1].lower() if names else None


def read_netlist(path, root, definitions, top, seen):
    if path in seen:
        return
    seen.add(path)
    full = os.path.join(root, path.replace("$ROOT/", ""))
    if not os.path.isfile(full):
        raise TableError(f"no netlist {full}")
    with open(full) as handle:
        lines = logical_lines(handle.read())
    current = None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".include":
            read_netlist(line.split(None, 1)[1].strip().strip("'\""), root, definitions, top, seen)
        elif word == ".subckt":
            current = line.split()[1].lower()
            definitions[current] = []
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            target = instance_target(line)
            if target:
                (definitions[current] if current else top).append(target)


def deck_cells(deck, library, root="."):
    """Library cells that a deck instantiates, through its included parents."""
    definitions, top = {}, []
    read_netlist(deck, root, definitions, top, set())
    found, stack, walked = [], list(top), set()
    while stack:
        name = stack.pop(0)
        if name in library:
            if name not in found:
                found.append(name)
        elif name in definitions and name not in walked:
            walked.add(name)
            stack += definitions[name]
    return found


def drawn_cells(settings):
    library = settings.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    for cell in settings.get("cell", []):
        if cell.get("layout") or cell.get("extracted"):
            drawn.add(cell["name"])
        else:
            drawn.discard(cell["name"])
    return drawn


def bench_netlist(bench_name, settings, root="."):
    """('model' | 'logic' | 'schematic' | 'layout' | 'mixed', schematic cells, drawn cells)."""
    benches = {bench["name"]: bench for bench in settings.get("bench", [])}
    if bench_name == "model":
        return "model", [], []
    if bench_name.startswith("lockdet"):
        return "logic", [], []
    if bench_name not in benches:
        return "no bench", [], []
    bench = benches[bench_name]
    library = set(settings.get("library", {}).get("cells", []))
    library |= {cell["name"] for cell in settings.get("cell", [])}
    if "deck" in bench:
        cells = deck_cells(bench["deck"], library, root)
    elif "cell" in bench:
        cells = [bench["cell"]] if isinstance(bench["cell"], str) else list(bench["cell"])
    else:
        raise TableError(f"bench {bench_name} has neither a deck nor a cell")
    if not cells:
        raise TableError(f"bench {bench_name} simulates no cell of the library")
    order = list(settings.get("library", {}).get("cells", []))
    order += [cell["name"] for cell in settings.get("cell", []) if cell["name"] not in order]
    cells = sorted(cells, key=order.index)
    drawn = drawn_cells(settings)
    on_layout = [cell for cell in cells if cell in drawn]
    on_schematic = [cell for cell in cells if cell not in drawn]
    kind = "layout" if not on_schematic else "schematic" if not on_layout else "mixed"
    return kind, on_schematic, on_layout


# ==============================================================================
# Table text
# ==============================================================================
def where_words(text):
    """signoff's 'tt fref=1140000000.0 full=1' in the datasheet's words."""
    words = ""
    for token in text.split():
        name, equals, value = token.partition("=")
        if not equals:
            words += (" " if words else "") + token
            continue
        try:
            amount = float(value)
        except ValueError:
            amount = None
        if name == "fref" and amount is not None:
            token = f"{amount / 1e9:g} GHz"
        elif name == "full" and amount is not None:
            token = "rail-to-rail input" if amount > 0.5 else "0.6 V input"
        elif name == "duty" and amount is not None:
            token = f"{amount:g} % duty"
        words += ", " + token
    return words


def simple_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return lines


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or "\\"))
    return lines


class Datasheet:
    """Rows of every configuration, matched to the run's tables."""

    def __init__(self, run, configs=CONFIGS, pending=PENDING, root="."):
        self.groups = []
        self.by_key = {}
        self.mixes = {}
        for config in configs:
            name = os.path.splitext(os.path.basename(config))[0]
            own, included, settings = load_config(config, root)
            table = read_table(os.path.join(run, name, "spec", "table.md"))
            rows = [self.entry(name, row, table, settings, root) for row in included + own]
            known = {row["about"] for row in rows}
            stray = [about for about in table if about not in known]
            if stray:
                raise TableError(f"{name}: the run has rows that the configuration lacks: {stray}")
            self.groups.append((name, included, own, rows))
        self.pending = read_pending(os.path.join(root, pending))
        for _, _, _, rows in self.groups:
            for row in rows:
                row["open"] = any(key_matches(key, row["key"]) for key, _ in self.pending)

    def entry(self, config, row, table, settings, root):
        about = row.get("about") or row["name"]
        signoff_limit, shown_limit = limit_words(row)
        bench = row["figure"].split(".")[0]
        found = table.get(about)
        entry = {"key": f"{config}:spec:{row['name']}", "name": row["name"], "about": about,
                 "limit": shown_limit, "unit": row.get("unit", ""), "stretch": bool(row.get("stretch"))}
        if found is not None:
            if found["limit"] != signoff_limit:
                raise TableError(f"{config}: row {about!r} has limit {found['limit']!r} in the run "
                                 f"and {signoff_limit!r} in the configuration")
            if found["unit"] != entry["unit"]:
                raise TableError(f"{config}: row {about!r} has unit {found['unit']!r} in the run")
            if found["stretch"] != entry["stretch"]:
                raise TableError(f"{config}: row {about!r} differs in being a stretch row")
        if found is None or found["word"] == NOT_MEASURED:
            entry.update(worst=NOT_MEASURED, where="", netlist="none", status=NOT_MEASURED)
            return entry
        kind, schematic, drawn = bench_netlist(bench, settings, root)
        entry.update(worst=found["worst"], where=where_words(found["where"]),
                     netlist=self.netlist_words(kind, schematic, drawn), status=found["word"])
        return entry

    def netlist_words(self, kind, schematic, drawn):
        if kind != "mixed":
            return {"layout": "extracted", "model": "model", "logic": "logic"}.get(kind, kind)
        mix = (tuple(drawn), tuple(schematic))
        if mix not in self.mixes:
            self.mixes[mix] = f"mixed {chr(ord('A') + len(self.mixes))}"
        return self.mixes[mix]

    def row(self, key):
        for _, _, _, rows in self.groups:
            for row in rows:
                if row["key"] == key:
                    return row
        return None


# ==============================================================================
# Open items
# ==============================================================================
def read_pending(path):
    if not os.path.isfile(path):
        raise TableError(f"no pending list {path}")
    items = []
    with open(path) as handle:
        for number_, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            parts = line.split(None, 1)
            if len(parts) != 2 or not parts[1].strip():
                raise TableError(f"{path}:{number_}: an open item needs a key and a reason")
            items.append((parts[0], parts[1].strip()))
    return items


def key_matches(pattern, key):
    regex = "^" + ".*".join(map(re.escape, pattern.split("*"))) + "$"
    return re.match(regex, key) is not None


def figure_words(row):
    if row["worst"] == NOT_MEASURED:
        return NOT_MEASURED
    text = f"{row['worst']} {row['unit']}".strip()
    return f"{text} at {row['where']} ({row['status']})"


# ==============================================================================
# Writing
# ==============================================================================
TITLES = {
    ("fatrill", "included"): "specification",
    ("fatrill", "own"): "design",
    ("vco_core", "included"): "specification",
    ("vco_core", "own"): "design",
}
SUBJECTS = {"fatrill": "the macro", "vco_core": "the drawn VCO core"}


def group_sentence(name, part, count):
    kind = TITLES.get((name, part), "")
    subject = SUBJECTS.get(name, f"``{name}``")
    noun, verb = ("row", "is") if count == 1 else ("rows", "are")
    return f"The {kind} {noun} of {subject} {verb} listed below.".replace("The  ", "The ")


def banner(name, words, command, label):
    return [".. " + "=" * 77, f".. {name}   {words}", ".. " + "=" * 77,
            ".. Generated, do not edit. Made by:",
            f"..   {command}",
            f".. from {label}.", ""]


def characteristics_text(sheet, command, label):
    lines = banner("datasheet_characteristics.rst", "Generated electrical characteristics table", command, label)
    lines += [f"The figures below are those of {label}. Worst is the figure nearest its limit "
              "over every corner and condition of the row, and Corner says where it fell. "
              "Netlist tells which circuit gave the figure: the schematic, the extracted "
              "layout, a mix of both (listed after the tables), the model or the logic, as the "
              "configuration files stood when the tables were generated. A row that the run did "
              "not measure reads \"not measured\", and \"open\" marks a row that stands on "
              "the list of open items.", ""]
    header = ["Parameter", "Limit", "Worst", "Unit", "Corner", "Netlist", "Status"]
    for name, included, own, rows in sheet.groups:
        count = len(included)
        for part, chosen in (("included", rows[:count]), ("own", rows[count:])):
            if not chosen:
                continue
            lines += [group_sentence(name, part, len(chosen)), ""]
            body = [[row["about"], row["limit"], row["worst"], row["unit"], row["where"] or "none",
                     row["netlist"],
                     row["status"] + " (stretch)" * row["stretch"] + ", open" * row["open"]]
                    for row in chosen]
            lines += simple_table(header, body) + [""]
    if sheet.mixes:
        lines += ["The mixed netlists are made up as follows.", ""]
        body = [[label_, ", ".join(drawn), ", ".join(schematic)]
                for (drawn, schematic), label_ in sheet.mixes.items()]
        lines += simple_table(["Netlist", "Extracted", "Schematic"], body) + [""]
    return "\n".join(lines)


def open_text(sheet, command, label):
    lines = banner("datasheet_open.rst", "Generated list of open items", command, label)
    lines += ["Every item that stands open is listed below with its reason. For a "
              f"specification row, the last column gives its figure in {label}.", ""]
    body = []
    for key, reason in sheet.pending:
        rows = [row for _, _, _, group in sheet.groups for row in group if key_matches(key, row["key"])]
        if rows:
            figure = "; ".join(figure_words(row) for row in rows)
        elif ":spec:" in key:
            figure = "no row of that name"
        else:
            figure = "see the reason"
        body.append([f"``{key}``", reason, figure])
    lines += list_table(["Item", "Reason and best figure", "Figure in the run"], body, [22, 58, 20])
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off run")
    parser.add_argument("--run", required=True, help="folder with CONFIG/spec/table.md")
    parser.add_argument("--label", required=True, help="the run, in words, for the tables")
    parser.add_argument("--out-dir", default="doc")
    args = parser.parse_args(argv[1:])
    command = " ".join(shlex.quote(word) for word in ["python3", "doc/datasheet_tables.py"] + argv[1:])
    try:
        sheet = Datasheet(args.run)
        texts = {"datasheet_characteristics.rst": characteristics_text(sheet, command, args.label),
                 "datasheet_open.rst": open_text(sheet, command, args.label)}
    except TableError as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        with open(os.path.join(args.out_dir, name), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
