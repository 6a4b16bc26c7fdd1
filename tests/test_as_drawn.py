"""The schematic of a synapse says what layout/synapse_array.tcl draws.

LVS compares only each device's total width, but the finger width sets the
model's K', so every MOS instance of the synapse's blocks must have the finger
width, length and finger count of the cell that the script draws for it, and
there must be as many instances as the script places per synapse.

Sizes and counts are read from the script and the schematic, never written
here. Shorted dummies (a placement followed by a `dummy` call at the same
spot, and the two dummy rows of each grid) are drawn but are not in the
schematic, because LVS drops shorted dummies; they are counted apart.
"""

import re
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache

import pytest
from conftest import ROOT

SCRIPT = ROOT / "layout" / "synapse_array.tcl"
TOP = ROOT / "spice" / "synapse.spice"
BLOCKS = ["lvshift", "wfollow", "core", "subtractor"]

# Each group of schematic instances (subcircuit, names) and the cell variable
# of the script that draws it; for a cell placed by `grid`, also the device's
# name in the grid data. A cell whose fingers are split between instances
# (pmirror_cell) maps all of them in one group.
MAPPING = [
    ("core", ("XM1",), "quad_cell", "M1"),
    ("core", ("XM2",), "quad_cell", "M2"),
    ("core", ("XM3",), "quad_cell", "M3"),
    ("core", ("XM4",), "quad_cell", "M4"),
    ("subtractor", ("XMDB",), "nmirror_cell", "BD"),
    ("subtractor", ("XMDC",), "nmirror_cell", "CD"),
    ("subtractor", ("XMOB",), "nmirror_cell", "BO"),
    ("subtractor", ("XMOC",), "nmirror_cell", "CO"),
    ("subtractor", ("XMDA1", "XMDA2"), "cascode2_cell", None),
    ("subtractor", ("XMOA",), "cascode4_cell", None),
    ("subtractor", ("XMPD", "XMPO", "XMND", "XMNO"), "pmirror_cell", None),
    ("lvshift", ("XMFP", "XMFN"), "shifter_cell", None),
    ("lvshift", ("XMSP", "XMSN"), "source_cell", None),
    ("fvf_follower", ("XMB",), "source7_cell", None),
    ("fvf_follower", ("XMF1", "XMF2", "XMF3", "XMF4"), "follower_cell", None),
    ("fvf_shunt", ("XMS",), "shunt_cell", None),
]


# Tcl text

def matching(text, start):
    """Index of the bracket or brace that closes the one at start."""
    opening = text[start]
    closing = {"{": "}", "[": "]"}[opening]
    depth = 0
    index = start
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == opening:
            depth += 1
        elif text[index] == closing:
            depth -= 1
            if depth == 0:
                return index
        index += 1
    pytest.fail(f"{SCRIPT.name}: unbalanced {opening} at offset {start}")


def command(text, start):
    """Words of the Tcl command at start as (word, offset) pairs."""
    words = []
    index = start
    while True:
        while index < len(text) and (text[index] in " \t"
                                     or text.startswith("\\\n", index)):
            index += 2 if text[index] == "\\" else 1
        if index >= len(text) or text[index] in "\n;":
            return words
        if text[index] in "{[":
            end = matching(text, index) + 1
        else:
            end = re.compile(r"[^\s;]+").match(text, index).end()
        words.append((text[index:end], index))
        index = end


def next_command(text, offset):
    """Words of the command after the one that holds offset."""
    end = text.find("\n", offset)
    while end >= 0 and text[end - 1] == "\\":
        end = text.find("\n", end + 1)
    start = re.compile(r"\s*").match(text, end).end()
    return [word for word, _ in command(text, start)]


def values(word):
    """Items of a braced list or a [list ...], or None for a variable."""
    if word.startswith("{"):
        return word[1:-1].split()
    if word.startswith("[list"):
        return word[5:-1].replace("\\\n", " ").split()
    return None


@dataclass
class Cell:
    """A generator cell of the script and its placements per synapse."""
    variable: str
    type: str
    key: str
    w: float
    l: float
    nf: int
    series: bool = False
    parts: list = field(default_factory=list)
    placed: Counter = field(default_factory=Counter)
    dummies: int = 0

    def fingers_per_instance(self):
        """Fingers of each schematic instance that one placement stands for."""
        if self.series:
            return [1] * self.nf
        return list(self.parts) or [self.nf]


def blank(text, start, end):
    return text[:start] + re.sub(r"[^\n]", " ", text[start:end]) + text[end:]


def comment_before(text, offset):
    """The nearest run of comment lines above offset, as one string."""
    lines = text[:offset].splitlines()
    while lines and not lines[-1].lstrip().startswith("#"):
        lines.pop()
    found = []
    while lines and lines[-1].lstrip().startswith("#"):
        found.insert(0, lines.pop())
    return " ".join(found)


def drawn_cells():
    """Cells of the script by variable, with their placements per synapse."""
    text = SCRIPT.read_text()
    code = text
    for match in re.finditer(r"^[ \t]*#.*$", text, re.M):
        code = blank(code, match.start(), match.end())

    sizes = {key: (float(w), float(l)) for key, w, l in re.findall(
        r"^set size\((\w+)\)\s+\{w (\S+) l (\S+)\}\s*$", code, re.M)}
    if not sizes:
        pytest.fail(f"{SCRIPT.name}: no `set size(KEY) {{w W l L}}` lines")
    cells = {}
    for line in re.findall(r"^.*\[device .*$", code, re.M):
        match = re.fullmatch(r"set (\w+)\s+\[device (\w+) "
                             r"\{\*\}\$size\((\w+)\) nf (\d+)\b.*\]\s*", line)
        if not match:
            pytest.fail(f"{SCRIPT.name}: cannot read the device call "
                        f"{line!r}")
        variable, kind, key, nf = match.groups()
        if key not in sizes:
            pytest.fail(f"{SCRIPT.name}: {variable} uses size({key}), "
                        "which the size table does not set")
        cells[variable] = Cell(variable, kind, key, *sizes[key], int(nf))
    if not cells:
        pytest.fail(f"{SCRIPT.name}: no `set CELL [device ...]` calls")

    # Procs: their bodies leave the top-level text, and those that place
    # their first argument count as a placement where they are called
    procs = {}
    for match in re.finditer(r"^proc (\w+) \{([^}]*)\} \{", code, re.M):
        end = matching(code, match.end() - 1)
        procs[match.group(1)] = (match.group(2).split(),
                                 code[match.end():end])
        code = blank(code, match.start(), end + 1)
    placers = ["place"]
    for name, (parameters, body) in procs.items():
        placed = set(re.findall(r"\bplace \$(\w+)", body))
        if placed - set(parameters[:1]):
            pytest.fail(f"{SCRIPT.name}: proc {name} places {placed}, "
                        "which this test cannot count")
        if placed and name != "grid":
            if re.search(r"\b(for|foreach|while)\b", body):
                pytest.fail(f"{SCRIPT.name}: proc {name} places its cell "
                            "in a loop, which this test cannot count")
            placers.append(name)

    loops = []
    for match in re.finditer(r"\bforeach\b", code):
        words = command(code, match.start())
        pairs = [word for word, _ in words[1:-1]]
        body, offset = words[-1]
        if len(pairs) % 2 or not body.startswith("{"):
            pytest.fail(f"{SCRIPT.name}: cannot read the foreach at offset "
                        f"{match.start()}")
        columns = {}
        counts = []
        for names, items in zip(pairs[::2], pairs[1::2]):
            names = names.strip("{}").split()
            items = values(items)
            if items is None:
                continue
            if len(items) % len(names):
                pytest.fail(f"{SCRIPT.name}: foreach list {items} does not "
                            f"fill {names}")
            counts.append(len(items) // len(names))
            for column, name in enumerate(names):
                columns[name] = items[column::len(names)]
        loops.append({"start": offset, "end": offset + len(body),
                      "body": body, "count": max(counts, default=None),
                      "columns": columns})

    pattern = rf"(?<![\w$])({'|'.join(placers)}) \$(\w+)"
    for match in re.finditer(pattern, code):
        where = match.start()
        around = [loop for loop in loops
                  if loop["start"] < where < loop["end"]]
        variable = match.group(2)
        names = Counter({variable: 1})
        times = 1
        for loop in around:
            if variable in loop["columns"]:
                names = Counter(item.lstrip("$")
                                for item in loop["columns"][variable])
            elif loop["count"] is None:
                pytest.fail(f"{SCRIPT.name}: cannot count the loop around "
                            f"`{match.group(0)}`")
            else:
                times *= loop["count"]
        words = [word for word, _ in command(code, where)]
        follower = next_command(code, where)
        dummy = (match.group(1) == "place" and follower[:1] == ["dummy"]
                 and follower[1:3] == words[2:4])
        for name, count in names.items():
            count *= times
            if name not in cells:
                pytest.fail(f"{SCRIPT.name}: `{match.group(0)}` places "
                            f"{name}, which no device call makes")
            cell = cells[name]
            if dummy:
                cell.dummies += count
            else:
                cell.placed[None] += count
            if dummy or cell.nf == 1:
                continue
            inner = around[-1]["body"] if around else ""
            if "in series" in comment_before(text, where):
                cell.series = True
                used = {int(k) for k in re.findall(
                    rf"\bregion \S+ \S+ {cell.nf} (\d+)\b", inner)}
                if used - {0, cell.nf}:
                    pytest.fail(f"{SCRIPT.name}: {name} is said to be in "
                                f"series but its regions {sorted(used)} are "
                                "wired")
            switch = re.search(r"\bswitch \$k \{", inner)
            if switch:
                start = switch.end() - 1
                block = inner[start:matching(inner, start)]
                groups = [[int(k) for k in re.findall(r"\d+", label)]
                          for label in re.findall(
                              r"^\s*(\d+(?:\s*-\s*\d+)*)\s*\{", block, re.M)]
                cell.parts = [2 * len(group) for group in groups]
                odd = all(k % 2 and 0 < k < cell.nf for g in groups for k in g)
                if not groups or not odd or sum(cell.parts) != cell.nf:
                    pytest.fail(f"{SCRIPT.name}: the switch over {name}'s "
                                f"regions {groups} does not split its "
                                f"{cell.nf} fingers between drains on odd "
                                "regions")

    # Grids: one placement per entry of the grid data, plus two dummy rows
    if "grid" not in procs:
        pytest.fail(f"{SCRIPT.name}: proc grid not found")
    parameters, body = procs["grid"]
    columns = re.search(r"\$column < (\d+)\b", body)
    if (not columns or "rows" not in parameters
            or not re.search(r"\$row <= \$count \+ 1\b", body)
            or len(re.findall(r"\bdummy\b", body)) != 2):
        pytest.fail(f"{SCRIPT.name}: proc grid does not read as `$column < "
                    "N` columns of `rows` with a dummy row at each end")
    columns = int(columns.group(1))
    grids = list(re.finditer(r"^[ \t]*grid\b.*$", code, re.M))
    if not grids:
        pytest.fail(f"{SCRIPT.name}: no grid calls")
    for grid in grids:
        line = grid.group(0)
        if any(loop["start"] < grid.start() < loop["end"] for loop in loops):
            pytest.fail(f"{SCRIPT.name}: grid call in a loop: {line!r}")
        words = [word for word, _ in command(line, line.index("grid"))]
        variable = words[1].lstrip("$")
        data = words[1 + parameters.index("rows")].lstrip("$")
        found = re.search(rf"^set {data}\s+\{{(.*)\}}\s*$", code, re.M)
        if variable not in cells or not found:
            pytest.fail(f"{SCRIPT.name}: cannot read the grid call {line!r}")
        rows = [row.split() for row in re.findall(r"\{([^{}]*)\}",
                                                  found.group(1))]
        if not rows or any(len(row) != columns for row in rows):
            pytest.fail(f"{SCRIPT.name}: {data} rows {rows} are not "
                        f"{columns} entries each")
        cells[variable].placed.update(name for row in rows for name in row)
        cells[variable].dummies += 2 * columns
    return cells


# Schematic

UNITS = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def microns(text):
    """A SPICE length in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        pytest.fail(f"cannot read the length {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e12
    return number * (UNITS[suffix[0]] if suffix[:1] in UNITS else 1e6)


@dataclass
class Instance:
    name: str
    type: str
    w: float
    l: float
    ng: int


def subcircuits(path):
    """Map each subcircuit of path to its X lines as (name, words, params)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            current = found.setdefault(tokens[1], [])
        elif tokens[0].lower() == ".ends":
            current = None
        elif tokens[0][0] in "xX" and current is not None:
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            words = [t for t in tokens if "=" not in t]
            current.append((tokens[0], words, params))
    return found


@lru_cache(maxsize=None)
def schematic():
    """MOS instances of the four blocks by subcircuit, and how many times
    each subcircuit occurs in one synapse."""
    lines = dict(subcircuits(TOP))
    devices = {}
    for block in BLOCKS:
        path = ROOT / "spice" / f"{block}.spice"
        for name, body in subcircuits(path).items():
            lines[name] = body
            devices[name] = []
            for instance, words, params in body:
                if not words[-1].startswith("sg13_"):
                    continue
                if not {"w", "l", "ng"} <= params.keys():
                    pytest.fail(f"{path.name}: {instance} lacks w, l or ng")
                devices[name].append(Instance(
                    instance, words[-1], microns(params["w"]),
                    microns(params["l"]), int(params["ng"])))
    if "synapse" not in lines:
        pytest.fail(f"{TOP.name}: no .subckt synapse")
    if not any(devices.values()):
        pytest.fail("no sg13_ MOS instances in the four block files")
    occurs = Counter()

    def walk(name, times):
        for _, words, _ in lines[name]:
            if words[-1] in lines:
                occurs[words[-1]] += times
                walk(words[-1], times)

    walk("synapse", 1)
    return devices, occurs


@lru_cache(maxsize=None)
def drawn():
    return drawn_cells()


def nm(value):
    return round(value * 1000)


# Tests

def test_every_schematic_instance_is_mapped():
    devices, _ = schematic()
    mapped = {(block, name) for block, names, _, _ in MAPPING
              for name in names}
    unmapped = [f"{block}.{instance.name}" for block, found in devices.items()
                for instance in found if (block, instance.name) not in mapped]
    assert not unmapped, f"MOS instances with no drawn cell: {unmapped}"


def test_every_drawn_cell_is_mapped():
    mapped = {(cell, name) for _, _, cell, name in MAPPING}
    unmapped = [f"{variable}{'' if name is None else ' ' + name}"
                for variable, cell in drawn().items()
                for name in cell.placed if (variable, name) not in mapped]
    assert not unmapped, f"drawn cells with no schematic instance: {unmapped}"


def test_dummies_are_shorted_single_fingers():
    """Dummies are counted apart and are not in the schematic; the `dummy`
    proc shorts one finger only, so a dummy cell must have one."""
    cells = drawn()
    counts = {v: c.dummies for v, c in cells.items() if c.dummies}
    print("shorted dummies per synapse:", counts)
    assert counts, "the script places no shorted dummies"
    wide = [v for v in counts if cells[v].nf != 1]
    assert not wide, f"dummies of more than one finger: {wide}"
    mapped = {cell for _, _, cell, _ in MAPPING}
    listed = [v for v in counts if not cells[v].placed and v in mapped]
    assert not listed, f"dummy-only cells mapped to schematic lines: {listed}"


@pytest.mark.parametrize("block, names, variable, name", MAPPING,
                         ids=[f"{m[0]}.{'+'.join(m[1])}" for m in MAPPING])
def test_schematic_says_what_is_drawn(block, names, variable, name):
    devices, occurs = schematic()
    cells = drawn()
    assert variable in cells, f"{SCRIPT.name} makes no {variable}"
    cell = cells[variable]
    found = {instance.name: instance for instance in devices.get(block, [])}
    drawing = (f"{variable} {cell.type} finger w={cell.w:g} l={cell.l:g} "
               f"nf={cell.nf}{' in series' if cell.series else ''}")
    problems = [f"{block} has no instance {n} (drawn as {variable})"
                for n in names if n not in found]
    present = [found[n] for n in names if n in found]
    for instance in present:
        label = f"{block}.{instance.name}"
        if instance.type != cell.type:
            problems.append(f"{label} is {instance.type}, drawn as {drawing}")
        if nm(instance.w / instance.ng) != nm(cell.w):
            problems.append(f"{label} finger w={instance.w / instance.ng:g} "
                            f"(w={instance.w:g} ng={instance.ng}), drawn as "
                            f"{drawing}")
        if nm(instance.l) != nm(cell.l):
            problems.append(f"{label} l={instance.l:g}, drawn as {drawing}")
    placed = cell.placed[name]
    expected = sorted(cell.fingers_per_instance() * placed)
    fingers = sorted([instance.ng for instance in present] * occurs[block])
    if fingers != expected:
        problems.append(
            f"{block}.{'+'.join(names)} x{occurs[block]} per synapse has "
            f"fingers per instance {fingers}, but {drawing} placed {placed} "
            f"times per synapse gives {expected}")
    assert not problems, "\n".join(problems)
