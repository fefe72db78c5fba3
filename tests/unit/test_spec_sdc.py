"""The synchronizers' SDC (tests/cases/<design>_<kind>.sdc) against the specification: every command
parsed, read in the units of the shipped Liberty's header, and compared with config's SI figures and
with the README's SDC table ("Downstream check").

The SDC carries no `set_units`: OpenSTA reads its numbers in the units of the Liberty it has loaded,
so a period written in ns under a ps Liberty is a factor 1000 off and nothing in STA says so. Each
comparison is a function that returns its problems; every test calls it on the real file and on a
copy with one value moved by one unit in its last printed digit (each side), which must be named.

The brief fixes no SDC figure of its own: it asks for tau and T0 at stated conditions and the MTBF
relation with f_clk and f_data. The SDC states those conditions to STA, so its values are config's
Method B settings (META_CLK_SLEW_S, META_D_SLEW_S, META_LOAD_F) and the downstream check's own
(SYNC_PERIOD_S, SYNC_WIRE_LOAD_F, SYNC_F_DATA_HZ), each beside its measured reason in config.py.
"""
from __future__ import annotations

import math
import re
from decimal import Decimal
from pathlib import Path

import pytest

from ensettle import config
from ensettle.kit import KitError, LibertyHeader, find_kit, parse_unit, read_liberty_header
from ensettle.liberty.read import cut_cells, read_text

CASES = Path(__file__).resolve().parents[1] / "cases"
README = Path(__file__).resolve().parents[2] / "README.md"
DESIGNS = ("sync2", "sync2n")
REL = 1e-9  # float round trip of a printed decimal times its unit; one unit in a last digit is >= 1e-3


class SpecError(ValueError):
    """A file the comparison reads is missing, or holds a line it cannot parse."""


# --- one number moved by one unit in its last printed digit ---------------------------------------
def bump_number(text: str, pattern: str, delta: int) -> str:
    """`text` with the number in group 1 of the first match of `pattern` (multiline) moved by `delta`
    units of its last printed digit: 1.44 -> 1.45 (+1) or 1.43 (-1), 210 -> 211, 0.7 -> 0.6."""
    m = re.search(pattern, text, re.M)
    if m is None:
        raise AssertionError(f"the copy to garble holds no match of {pattern!r}")
    old = Decimal(m.group(1))
    new = old + delta * Decimal(1).scaleb(old.as_tuple().exponent)
    return text[: m.start(1)] + str(new) + text[m.end(1):]


def sdc_path(design: str, kind: str) -> Path:
    return CASES / f"{design}_{kind}.sdc"


def shipped_seq_header() -> LibertyHeader:
    return read_liberty_header(find_kit().shipped_liberty(config.TT.liberty_seq))


def header_copy(tmp_path: Path, edit=lambda text: text, rel: str = config.TT.liberty_seq,
                cells: tuple[str, ...] = ("DFFHQNx1_ASAP7_75t_R",)) -> Path:
    """The shipped Liberty `rel` cut to its header and `cells`, passed through `edit`, in tmp_path
    under the shipped file's name (plain text: a .gz suffix is dropped)."""
    shipped = find_kit().shipped_liberty(rel)
    path = tmp_path / shipped.name.removesuffix(".gz")
    path.write_text(edit(cut_cells(read_text(shipped), cells, shipped.name)))
    return path


# --- the SDC, parsed strictly ---------------------------------------------------------------------
_NUM = r"([0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"  # finite, unsigned: nan, inf and -1 are not parsed
_PORT, _CLOCK, _PORT_OR_NET = r"\[get_ports (\S+)\]", r"\[get_clocks (\S+)\]", r"\[get_(?:ports|nets) (\S+)\]"
# command -> its one accepted form: anything else is an unparsed line
GRAMMAR = {
    "create_clock": rf"create_clock -name (\S+) -period {_NUM}(?: -waveform \{{{_NUM} {_NUM}\}})? {_PORT}",
    "set_clock_transition": rf"set_clock_transition {_NUM} {_CLOCK}",
    "set_input_transition": rf"set_input_transition {_NUM} {_PORT}",
    "set_false_path": rf"set_false_path -from {_PORT}",
    "set_load": rf"set_load {_NUM} {_PORT_OR_NET}",
    "set_input_delay": rf"set_input_delay {_NUM} -clock (\S+) {_PORT}",
    "set_output_delay": rf"set_output_delay {_NUM} -clock (\S+) {_PORT}",
}
# an entry's command (as parse_sdc names it) -> the quantity of its number, read in the Liberty's unit of it
QUANTITY = {"create_clock -period": "time", "set_clock_transition": "time", "set_input_transition": "time",
            "set_false_path -from": None, "set_load": "cap", "set_input_delay": "time",
            "set_output_delay": "time"}


def parse_sdc(text: str, source: str) -> dict[tuple[str, str], object]:
    """{(command, object): number in the SDC's units, or True for a path exception}. The clock's
    waveform, when given, is the entry ("create_clock -waveform", port) -> (rise, fall). A line that
    is not a comment and does not match its command's form, or an entry given twice, is a SpecError
    naming the file and line."""
    entries: dict[tuple[str, str], object] = {}

    def put(key, value, lineno, line):
        if key in entries:
            raise SpecError(f"{source}:{lineno}: {key[0]} on {key[1]} is given twice: {line!r}")
        entries[key] = value

    for lineno, raw in enumerate(text.splitlines(), 1):
        line = " ".join(raw.split())
        if not line or line.startswith("#"):
            continue
        form = GRAMMAR.get(line.split()[0])
        m = re.fullmatch(form, line) if form else None
        if m is None:
            raise SpecError(f"{source}:{lineno}: cannot parse {raw.strip()!r}")
        cmd, g = line.split()[0], m.groups()
        if cmd == "create_clock":
            name, period, rise, fall, port = g
            if name != port:
                raise SpecError(f"{source}:{lineno}: clock {name} is not named after its port {port}")
            put(("create_clock -period", port), float(period), lineno, line)
            if rise is not None:
                put(("create_clock -waveform", port), (float(rise), float(fall)), lineno, line)
        elif cmd == "set_false_path":
            put(("set_false_path -from", g[0]), True, lineno, line)
        elif cmd in ("set_input_delay", "set_output_delay"):
            put((cmd, g[2]), float(g[0]), lineno, line)
        else:
            put((cmd, g[1]), float(g[0]), lineno, line)
    clocks = {obj for (cmd, obj) in entries if cmd == "create_clock -period"}
    for cmd, obj in entries:
        if cmd == "set_clock_transition" and obj not in clocks:
            raise SpecError(f"{source}: set_clock_transition names clock {obj}, which no create_clock makes")
    return entries


def read_sdc(path: Path) -> dict[tuple[str, str], object]:
    if not path.is_file():
        raise SpecError(f"SDC missing: {path}")
    return parse_sdc(path.read_text(), path.name)


def sdc_spec(kind: str) -> dict[tuple[str, str], object]:
    """What the SDC of netlist kind `kind` must state, in SI (README "Downstream check", config)."""
    return {
        ("create_clock -period", "clk"): config.SYNC_PERIOD_S[kind],
        ("set_clock_transition", "clk"): config.META_CLK_SLEW_S,  # the CLK slew tau and T0 were fitted at
        ("set_input_transition", "d_async"): config.META_D_SLEW_S,  # Method B's D slew
        ("set_false_path -from", "d_async"): True,  # the input is asynchronous
        ("set_load", "q"): config.META_LOAD_F,  # Method B's QN load
        ("set_load", "*"): config.SYNC_WIRE_LOAD_F,  # wire on every net
    }


def unit_of(header: LibertyHeader, quantity: str | None) -> float:
    return {"time": header.time_unit_s, "cap": header.cap_unit_f, None: 1.0}[quantity]


def sdc_problems(path: Path, kind: str, header: LibertyHeader) -> list[str]:
    """Every SDC entry, read in `header`'s units, against sdc_spec(kind): a value that differs, an
    entry missing or one the specification does not hold; the waveform, when given, must be STA's
    default {0, period/2}; the comment naming the SDC's units must name the header's."""
    entries = read_sdc(path)
    problems = []
    waveform = entries.pop(("create_clock -waveform", "clk"), None)
    period = entries.get(("create_clock -period", "clk"))
    if waveform is not None and (period is None or waveform != (0.0, period / 2)):
        problems.append(f"{path.name}: waveform {waveform} is not {{0, period/2}} of period {period}")
    spec = sdc_spec(kind)
    for key in sorted(set(spec) | set(entries)):
        if key not in entries:
            problems.append(f"{path.name}: no {key[0]} on {key[1]}")
            continue
        if key not in spec:
            problems.append(f"{path.name}: {key[0]} on {key[1]} is in no specification")
            continue
        got, want = entries[key], spec[key]
        if isinstance(want, bool):
            if got is not want:
                problems.append(f"{path.name}: {key[0]} on {key[1]} is {got}, specified {want}")
            continue
        got_si = got * unit_of(header, QUANTITY[key[0]])
        if not math.isclose(got_si, want, rel_tol=REL):
            problems.append(f"{path.name}: {key[0]} on {key[1]} = {got:g} x {unit_of(header, QUANTITY[key[0]]):g} "
                            f"= {got_si:.6g}, config says {want:.6g}")
    stated = re.search(r"^# Units are the Liberty's: (\w+) and (\w+)\.", path.read_text(), re.M)
    if stated is None:
        problems.append(f"{path.name}: no comment names its units")
    else:
        for text, base, unit in ((stated.group(1), "s", header.time_unit_s), (stated.group(2), "F", header.cap_unit_f)):
            try:
                named = parse_unit("1" + text, base)
            except KitError as exc:
                problems.append(f"{path.name}: {exc}")
                continue
            if not math.isclose(named, unit, rel_tol=REL):
                problems.append(f"{path.name}: its comment says {text}, the Liberty's unit is {unit:g} {base}")
    return problems


# --- the README's SDC table -----------------------------------------------------------------------
def readme_sdc_table(text: str) -> dict[str, dict[tuple[str, str | None], str]]:
    """{netlist kind: {(command, object or None): the cell's text}} of the table after the README's
    sentence introducing the SDC. Object: `on clk` -> clk, `every net` -> *, nothing -> None."""
    start = text.find("The SDC (`tests/cases/sync2_<kind>.sdc`")
    if start < 0:
        raise SpecError("README: no paragraph introducing the SDC")
    lines = text[start:].splitlines()
    head = next((i for i, ln in enumerate(lines) if ln.startswith("|")), None)
    if head is None:
        raise SpecError("README: no SDC table after the paragraph introducing it")
    columns = [c.strip() for c in lines[head].strip("|").split("|")]
    if columns[0] != "" or columns[-1] != "why":
        raise SpecError(f"README SDC table: header {lines[head]!r} is not | | <kinds> | why |")
    kinds = columns[1:-1]
    table: dict[str, dict] = {k: {} for k in kinds}
    for ln in lines[head + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip("|").split("|")]
        m = re.fullmatch(r"`([^`]+)`\s*(.*)", cells[0])
        if m is None or len(cells) != len(columns):
            raise SpecError(f"README SDC table: cannot parse row {ln!r}")
        target = m.group(2).strip()
        obj = None if not target else "*" if target == "every net" else target.removeprefix("on ").strip()
        for kind, value in zip(kinds, cells[1:-1]):
            table[kind][(m.group(1), obj)] = value
    return table


def readme_problems(text: str, design: str, header: LibertyHeader) -> list[str]:
    """The README's SDC table, f_data and SDC units against the SDC of `design` for each netlist kind:
    each row equals the SDC's entry, each SDC entry has a row, the kinds are config's."""
    table = readme_sdc_table(text)
    problems = []
    if tuple(table) != config.NETLIST_KINDS:
        problems.append(f"README SDC table: kinds {tuple(table)}, config has {config.NETLIST_KINDS}")
    for kind, rows in table.items():
        if kind not in config.NETLIST_KINDS:
            continue
        entries = read_sdc(sdc_path(design, kind))
        entries.pop(("create_clock -waveform", "clk"), None)
        matched = set()
        for (cmd, obj), cell in rows.items():
            keys = [k for k in entries if k[0] == cmd and (obj is None or k[1] == obj)]
            if len(keys) != 1:
                problems.append(f"README SDC table {cmd} {obj or ''} ({kind}): {len(keys)} SDC entries match")
                continue
            matched.add(keys[0])
            want = {"yes": True}.get(cell, cell)
            got = entries[keys[0]]
            if isinstance(got, bool) or want is True:
                ok = got is want
            else:
                try:
                    ok = float(want) == got
                except ValueError:
                    ok = False
            if not ok:
                problems.append(f"README SDC table {cmd} {obj or ''} ({kind}) says {cell}, {design}_{kind}.sdc {got}")
        for key in sorted(set(entries) - matched):
            problems.append(f"{design}_{kind}.sdc: {key[0]} on {key[1]} has no row in the README's SDC table")
    f_data = re.search(r"^f_data = ([0-9.]+) MHz", text, re.M)
    if f_data is None or not math.isclose(float(f_data.group(1)) * 1e6, config.SYNC_F_DATA_HZ, rel_tol=REL):
        problems.append(f"README: f_data {f_data and f_data.group(1)} MHz, config {config.SYNC_F_DATA_HZ:g} Hz")
    units = re.search(r"with the same values, units of the\s+Liberty: (\w+), (\w+)\)", text)
    if units is None:
        problems.append("README: the SDC paragraph names no units")
    else:
        for name, base, unit in ((units.group(1), "s", header.time_unit_s), (units.group(2), "F", header.cap_unit_f)):
            if not math.isclose(parse_unit("1" + name, base), unit, rel_tol=REL):
                problems.append(f"README: SDC units {name}, the Liberty's {unit:g} {base}")
    return problems


# --- tests ------------------------------------------------------------------------------------------
SDC_FILES = [(d, k) for d in DESIGNS for k in config.NETLIST_KINDS]
NUMERIC_LINES = {  # a line's number, by the command that carries it
    "period": r"^create_clock -name clk -period ([0-9.]+) ",
    "clock transition": r"^set_clock_transition ([0-9.]+) ",
    "input transition": r"^set_input_transition ([0-9.]+) ",
    "load q": r"^set_load ([0-9.]+) \[get_ports q\]",
    "load nets": r"^set_load ([0-9.]+) \[get_nets \*\]",
}


@pytest.mark.parametrize("design,kind", SDC_FILES)
def test_sdc_equals_the_specification_in_the_liberty_units(design, kind):
    """Every command of each SDC, read in the shipped SEQ header's units (ps, fF), equals config's SI
    value: nothing differs, nothing is missing, nothing is unspecified."""
    assert sdc_problems(sdc_path(design, kind), kind, shipped_seq_header()) == []


@pytest.mark.parametrize("design,kind", SDC_FILES)
def test_sdc_parses_every_line_to_the_stated_entries(design, kind):
    """The parse itself, on known values: a parser that dropped a line would pass the comparison only
    if the specification lost the same entry, so the entries are asserted here."""
    period_ps = {"pex": 210.0, "cdl": 98.0}[kind]
    assert read_sdc(sdc_path(design, kind)) == {
        ("create_clock -period", "clk"): period_ps, ("set_clock_transition", "clk"): 20.0,
        ("set_input_transition", "d_async"): 20.0, ("set_false_path -from", "d_async"): True,
        ("set_load", "q"): 1.44, ("set_load", "*"): 1.2}


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("what", NUMERIC_LINES)
@pytest.mark.parametrize("design,kind", SDC_FILES)
def test_sdc_value_one_digit_off_is_named(tmp_path, design, kind, what, delta):
    """One SDC number moved by one unit in its last printed digit (1.44 -> 1.45, 210 -> 209, ...) is
    the smallest change the file can carry; it is named, and only it."""
    path = tmp_path / f"{design}_{kind}.sdc"
    path.write_text(bump_number(sdc_path(design, kind).read_text(), NUMERIC_LINES[what], delta))
    problems = sdc_problems(path, kind, shipped_seq_header())
    assert len(problems) == 1, problems
    assert "config says" in problems[0]


GARBLED_LINES = {  # an edit to the SDC text -> the problems it must cause, each named once
    "false path removed": (lambda t: t.replace("set_false_path -from [get_ports d_async]\n", ""),
                           ("no set_false_path -from on d_async",)),
    "false path moved to clk": (lambda t: t.replace("-from [get_ports d_async]", "-from [get_ports clk]"),
                                ("no set_false_path -from on d_async",
                                 "set_false_path -from on clk is in no specification")),
    "input delay added": (lambda t: t + "set_input_delay 10 -clock clk [get_ports d_async]\n",
                          ("set_input_delay on d_async is in no specification",)),
    "waveform not half": (lambda t: re.sub(r"-period (\S+) ", r"-period \1 -waveform {0 50} ", t),
                          ("waveform (0.0, 50.0) is not",)),
    "units comment removed": (lambda t: t.replace("# Units are the Liberty's", "# Units are"),
                              ("no comment names its units",)),
    "units comment in ns": (lambda t: t.replace("Liberty's: ps and", "Liberty's: ns and"),
                            ("its comment says ns",)),
}


@pytest.mark.parametrize("edit", GARBLED_LINES)
@pytest.mark.parametrize("design,kind", SDC_FILES)
def test_sdc_command_changed_is_named(tmp_path, design, kind, edit):
    """A removed, moved, added or misstated command is named, and nothing else is."""
    change, messages = GARBLED_LINES[edit]
    path = tmp_path / f"{design}_{kind}.sdc"
    text = sdc_path(design, kind).read_text()
    assert change(text) != text
    path.write_text(change(text))
    problems = sdc_problems(path, kind, shipped_seq_header())
    assert len(problems) == len(messages), problems
    assert all(any(m in p for p in problems) for m in messages), problems


UNPARSED = {
    "misspelt command": "set_lod 1.44 [get_ports q]",
    "NaN load": "set_load nan [get_ports q]",
    "negative transition": "set_input_transition -20 [get_ports d_async]",
    "clock transition on a port": "set_clock_transition 20 [get_ports clk]",
    "units declared": "set_units -time ns",
    "trailing option": "set_load 1.2 [get_nets *] -subtract_pin_load",
}


@pytest.mark.parametrize("line", UNPARSED.values(), ids=UNPARSED.keys())
def test_sdc_unparsed_line_fails_with_its_line(tmp_path, line):
    """A line the grammar does not know is never ignored: one line naming the file, line and text."""
    path = tmp_path / "sync2_pex.sdc"
    path.write_text(sdc_path("sync2", "pex").read_text() + line + "\n")
    n = len(path.read_text().splitlines())
    with pytest.raises(SpecError, match=rf"^sync2_pex\.sdc:{n}: cannot parse {re.escape(repr(line))}$"):
        sdc_problems(path, "pex", shipped_seq_header())


def test_sdc_entry_twice_and_unknown_clock_fail(tmp_path):
    path = tmp_path / "sync2_cdl.sdc"
    base = sdc_path("sync2", "cdl").read_text()
    path.write_text(base + "set_load 1.44 [get_ports q]\n")
    with pytest.raises(SpecError, match=r"set_load on q is given twice"):
        read_sdc(path)
    path.write_text(base.replace("[get_clocks clk]", "[get_clocks clk2]"))
    with pytest.raises(SpecError, match=r"names clock clk2, which no create_clock makes"):
        read_sdc(path)
    path.write_text(base.replace("-name clk ", "-name clk2 "))
    with pytest.raises(SpecError, match=r"clock clk2 is not named after its port clk"):
        read_sdc(path)


def test_sdc_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match=r"^SDC missing: .*sync2_pex\.sdc$"):
        sdc_problems(tmp_path / "sync2_pex.sdc", "pex", shipped_seq_header())


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_sync2n_states_what_sync2_states(kind):
    """README: sync2n_<kind>.sdc holds the same values as sync2_<kind>.sdc."""
    assert read_sdc(sdc_path("sync2n", kind)) == read_sdc(sdc_path("sync2", kind))


# --- units: an SDC in the wrong unit is a factor off ------------------------------------------------
def test_shipped_header_units_are_what_the_sdc_is_written_in():
    """The SDC numbers are in ps and fF because the shipped SEQ header says so (read from it)."""
    h = shipped_seq_header()
    assert (h.time_unit_s, h.cap_unit_f) == (1e-12, 1e-15)


UNIT_EDITS = {  # the header's unit line changed: every entry of that quantity is named, nothing else
    "time in ns": (r'time_unit : "1ps"', 'time_unit : "1ns"', 3),
    "time in 2 ps": (r'time_unit : "1ps"', 'time_unit : "2ps"', 3),
    "cap in pF": (r"capacitive_load_unit \(1,ff\)", "capacitive_load_unit (1,pf)", 2),
    "cap in 2 fF": (r"capacitive_load_unit \(1,ff\)", "capacitive_load_unit (2,ff)", 2),
}


@pytest.mark.parametrize("edit", UNIT_EDITS)
@pytest.mark.parametrize("design,kind", SDC_FILES)
def test_sdc_read_under_another_unit_is_named(tmp_path, design, kind, edit):
    """The same SDC read under a header whose time (cap) unit is 1 ns or 2 ps (1 pF or 2 fF) misses
    config on each time (capacitance) entry: period and both transitions (both loads), and the
    comment that names the unit."""
    pattern, repl, n_values = UNIT_EDITS[edit]
    header = read_liberty_header(header_copy(tmp_path, lambda t: re.sub(pattern, repl, t, count=1)))
    problems = sdc_problems(sdc_path(design, kind), kind, header)
    assert sum("config says" in p for p in problems) == n_values, problems
    assert sum("its comment says" in p for p in problems) == 1, problems


# --- the README ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("design", DESIGNS)
def test_readme_sdc_table_is_the_sdc(design):
    """Every row of the README's SDC table (create_clock, set_clock_transition, set_input_transition,
    set_false_path, both set_load) equals the SDC of each kind, and each SDC entry has a row."""
    assert readme_problems(README.read_text(), design, shipped_seq_header()) == []


def test_readme_sdc_table_parses_to_its_rows():
    table = readme_sdc_table(README.read_text())
    assert table["pex"] == {("create_clock -period", "clk"): "210", ("set_clock_transition", None): "20",
                            ("set_input_transition", "d_async"): "20", ("set_false_path -from", "d_async"): "yes",
                            ("set_load", "q"): "1.44", ("set_load", "*"): "1.2"}
    assert table["cdl"][("create_clock -period", "clk")] == "98"


README_ROWS = {  # row start -> its first value cell (pex); the cdl cell is the one after it
    "period": r"^\| `create_clock -period` on clk \| ",
    "clock transition": r"^\| `set_clock_transition` \| ",
    "input transition": r"^\| `set_input_transition` d_async \| ",
    "load q": r"^\| `set_load` q \| ",
    "load nets": r"^\| `set_load` every net \| ",
}


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("column", (0, 1), ids=config.NETLIST_KINDS)
@pytest.mark.parametrize("row", README_ROWS)
def test_readme_sdc_value_one_digit_off_is_named(row, column, delta):
    """One README table value one unit off in its last digit, on either kind's column, is named."""
    pattern = README_ROWS[row] + r"[0-9.]+ \| " * column + r"([0-9.]+) \|"
    text = bump_number(README.read_text(), pattern, delta)
    kind = config.NETLIST_KINDS[column]
    for design in DESIGNS:
        problems = readme_problems(text, design, shipped_seq_header())
        assert len(problems) == 1 and f"({kind}) says" in problems[0], problems


README_EDITS = {
    "false path no": (lambda t: t.replace("d_async | yes | yes |", "d_async | yes | no |"), "(cdl) says no"),
    "row removed": (lambda t: re.sub(r"^\| `set_load` q \|.*\n", "", t, flags=re.M),
                    "set_load on q has no row in the README's SDC table"),
    "f_data": (lambda t: t.replace("f_data = 100 MHz", "f_data = 101 MHz"), "README: f_data 101 MHz"),
    "units": (lambda t: t.replace("Liberty: ps, fF)", "Liberty: ns, fF)"), "README: SDC units ns"),
}


@pytest.mark.parametrize("edit", README_EDITS)
def test_readme_sdc_statement_changed_is_named(edit):
    change, message = README_EDITS[edit]
    text = README.read_text()
    assert change(text) != text
    problems = readme_problems(change(text), "sync2", shipped_seq_header())
    assert any(message in p for p in problems), problems


def test_readme_without_the_sdc_table_fails():
    text = README.read_text().replace("| | pex | cdl | why |", "no table here")
    with pytest.raises(SpecError, match="README SDC table: header"):
        readme_problems(text, "sync2", shipped_seq_header())
    with pytest.raises(SpecError, match="README: no paragraph introducing the SDC"):
        readme_sdc_table("")
