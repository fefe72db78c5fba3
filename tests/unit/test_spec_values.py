"""The figures in code against the brief's own words (../shared/brief/brief.md) and the kit's own
files: tolerances, corner/model/library/flavour pairs, the written header and output-pin limits.

Each comparison is a function returning its problems, called on the real files and on a copy with
one value one unit off in its last printed digit (each side), which must be named.
"""
import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensettle import config
from ensettle.kit import LibertyHeader, find_kit, read_liberty_header
from ensettle.liberty.read import read_text
from test_spec_sdc import bump_number, header_copy  # tests/unit is on sys.path (pytest rootdir-less import)

BRIEF = Path(__file__).resolve().parents[3] / "shared" / "brief" / "brief.md"


def test_tolerances_are_the_briefs():
    assert (config.DELAY_TOL.rel, config.DELAY_TOL.abs) == (0.05, 2e-12)
    assert (config.CONSTRAINT_TOL.rel, config.CONSTRAINT_TOL.abs) == (0.0, 2e-12)
    assert (config.TAU_TOL.rel, config.TAU_TOL.abs) == (0.05, 0.2e-12)
    assert config.PATH_TOL.rel == 0.10
    assert config.SHIPPED_MEDIAN_REL == {"pex": 0.10, "cdl": 0.25}
    assert config.PUSHOUT_SETTINGS == {"po10": 0.10, "po5": 0.05}
    assert config.SEARCH_RESOLUTION_S <= 0.1e-12


def brief_text(path: Path = BRIEF) -> str:
    """The brief's copy beside the repo (CI lays shared/ there); missing, every brief test fails so."""
    if not path.is_file():
        pytest.fail(f"the brief is not at {path}: CI lays shared/ beside the repo")
    return path.read_text()


def test_missing_brief_fails_with_its_path(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"^the brief is not at .*brief\.md: CI lays shared/"):
        brief_text(tmp_path / "brief.md")


def test_corner_model_pair():
    assert config.TT.name == "TT"
    assert config.TT.model_file == "7nm_TT.pm"
    assert (config.TT.temp_c, config.TT.vdd_v) == (25.0, 0.7)
    assert find_kit().model(config.TT).name == "7nm_TT.pm"
    assert "SEQ_RVT_TT" in config.TT.liberty_seq and "INVBUF_RVT_TT" in config.TT.liberty_inv


def test_grids_are_kit_index_values():
    kit_slews_ps = (5, 10, 20, 40, 80, 160, 320)
    kit_loads_ff = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
    assert tuple(round(s * 1e12, 6) for s in config.DELAY_SLEW_GRID_S) == kit_slews_ps
    assert tuple(round(c * 1e15, 6) for c in config.DELAY_LOAD_GRID_F) == kit_loads_ff
    assert tuple(round(s * 1e12, 6) for s in config.CONSTRAINT_SLEW_GRID_S) == kit_slews_ps  # the kit's 7x7


def test_method_a_and_c_settings_are_the_issues():
    """The settings asked of Methods A and C: Method C at CLK slews 5..320 ps (D slew 20 ps, QN load 1.44 fF), CI at three or more of
    them; Method A with CLK held at its post-edge level (VDD) and the same timestep and load as
    Method B, sweeping |dV| = 10**-k from k = 2."""
    from ensettle.cells import DFFHQNx1

    assert tuple(round(s * 1e12, 6) for s in config.METHOD_C_CLK_SLEWS_S) == (5, 10, 20, 40, 80, 160, 320)
    assert len(config.METHOD_C_TEST_SLEWS_S) >= 3 and set(config.METHOD_C_TEST_SLEWS_S) <= set(config.METHOD_C_CLK_SLEWS_S)
    assert config.META_CLK_SLEW_S in config.METHOD_C_TEST_SLEWS_S  # Method B's own slew: shared runs
    assert (config.META_D_SLEW_S, config.META_LOAD_F) == (20e-12, 1.44e-15)
    assert dict(DFFHQNx1.hold_levels)["CLK"] == 1.0
    assert config.META_A_K_START == 2.0 and config.TMAX_META_S == 0.25e-12


# --- corner / model / library / flavour pairs against the kit's own files ----------------------------
# The flavour's threshold-voltage name, as data: the kit's own files confirm each pair below (the
# Liberty file of that VT holds cells ending _<flavour>; the netlist of that flavour uses <vt> devices).
FLAVOUR_VT = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
_LIB_FILE = re.compile(r"asap7sc7p5t_([A-Z]+)_([A-Z]+)_([A-Z]+)_nldm_[0-9]+\.lib(?:\.gz)?")
_CELL = re.compile(r"^[ \t]*cell[ \t]*\([ \t]*\"?([A-Za-z0-9_]+)\"?[ \t]*\)", re.M)


def _flavours_of(names, where: str, problems: list[str]) -> set[str]:
    """The flavour suffix of each ASAP7 cell name (..._ASAP7_75t_<flavour>); a name without one is a problem."""
    out = set()
    for name in names:
        m = re.fullmatch(r"[A-Za-z0-9]+_ASAP7_75t_([A-Z]+)", name)
        if m is None:
            problems.append(f"{where}: cell {name} names no flavour")
        else:
            out.add(m.group(1))
    return out


def _same(problems: list[str], where: str, what: str, got, want) -> None:
    if got != want:
        shown = [sorted(v) if isinstance(v, set) else v for v in (got, want)]
        problems.append(f"{where}: {what} is {shown[0]}, the corner/flavour pair says {shown[1]}")


def liberty_pair_problems(path: Path, corner: config.Corner, flavour: str) -> list[str]:
    """A shipped Liberty against (corner, flavour): its file name's VT and corner, its cells' flavour
    suffix, and its own nom_voltage and nom_temperature against the corner's vdd and temperature."""
    problems: list[str] = []
    m = _LIB_FILE.fullmatch(path.name)
    if m is None:
        return [f"{path.name}: not an ASAP7 NLDM library name"]
    _same(problems, path.name, "the file name's VT", m.group(2), FLAVOUR_VT[flavour])
    _same(problems, path.name, "the file name's corner", m.group(3), corner.name)
    cells = _CELL.findall(read_text(path))
    if not cells:
        problems.append(f"{path.name}: holds no cell")
    _same(problems, path.name, "its cells' flavour", _flavours_of(cells, path.name, problems), {flavour})
    h = read_liberty_header(path)
    _same(problems, path.name, "nom_voltage", h.nom_voltage_v, corner.vdd_v)
    _same(problems, path.name, "nom_temperature", h.nom_temperature_c, corner.temp_c)
    return problems


def model_pair_problems(path: Path, corner: config.Corner) -> list[str]:
    """The model card against the corner: its file name is the corner's, and its own title line
    (`** ASAP TT models ...`) names the corner."""
    problems: list[str] = []
    _same(problems, path.name, "the model file", path.name, corner.model_file)
    _same(problems, path.name, "the model file", path.name, f"7nm_{corner.name}.pm")
    title = re.search(r"^\*\* ASAP (\w+) models", path.read_text(), re.M)
    _same(problems, path.name, "its title's corner", title and title.group(1), corner.name)
    return problems


def netlist_pair_problems(path: Path, flavour: str) -> list[str]:
    """A kit netlist against the flavour: its file name, its cells' suffix, its devices' VT models."""
    problems: list[str] = []
    named = re.fullmatch(r"asap7sc7p5t_28_([A-Z]+)\.(?:sp|cdl)", path.name)
    _same(problems, path.name, "the netlist's flavour", named and named.group(1), flavour)
    text = path.read_text()
    cells = [n for n in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I) if not n.startswith("PM_")]
    _same(problems, path.name, "its cells' flavour", _flavours_of(cells, path.name, problems), {flavour})
    models = {m.lower() for m in re.findall(r"\b[np]mos_([a-z]+)\b", text, re.I)}
    _same(problems, path.name, "its devices' VT", models, {FLAVOUR_VT[flavour].lower()})
    return problems


def test_first_release_corner_and_flavour_are_the_briefs():
    """The brief: "The first release is the R flavour at TT, 25 C", with "7nm_TT.pm"."""
    m = re.search(r"The first release is the (\w+) flavour at (\w+), (\d+) C", brief_text())
    assert m is not None
    assert (config.FLAVOUR, config.TT.name, config.TT.temp_c) == (m.group(1), m.group(2), float(m.group(3)))
    assert re.search(rf"bsimcmg\.osdi with {re.escape(config.TT.model_file)}\b", brief_text())
    assert config.CORNERS == {"TT": config.TT}


@pytest.mark.parametrize("rel", ("liberty_seq", "liberty_inv"))
def test_corner_library_pair_is_the_kits(rel):
    """config.TT's shipped library names RVT and TT, holds _R cells, and its own nom_voltage and
    nom_temperature are TT's vdd (0.7 V) and temperature (25 C)."""
    path = find_kit().shipped_liberty(getattr(config.TT, rel))
    assert liberty_pair_problems(path, config.TT, config.FLAVOUR) == []


def test_corner_model_and_netlist_pair_is_the_kits():
    kit = find_kit()
    assert model_pair_problems(kit.model(config.TT), config.TT) == []
    for kind in config.NETLIST_KINDS:
        assert netlist_pair_problems(kit.netlist(kind), config.FLAVOUR) == []
    assert all(c.endswith(f"_{config.FLAVOUR}") for c in config.DEFAULT_CELLS)


@pytest.mark.parametrize("flavour", FLAVOUR_VT)
def test_flavour_vt_pair_is_the_kits_own(flavour):
    """R <-> RVT, L <-> LVT, SL <-> SLVT: at each corner the kit ships (TT, FF, SS), the SEQ library
    of that VT and corner holds that flavour's cells, the model card of that corner says so in its
    title, and that flavour's netlists use that VT's devices. (The corner here takes its voltage and
    temperature from the file itself: only config.TT's are compared, above.)"""
    kit = find_kit()
    for name in ("TT", "FF", "SS"):
        model = kit.root / "models" / "ngspice" / f"7nm_{name}.pm"
        lib = kit.flow_home / config.TT.liberty_seq.replace("RVT", FLAVOUR_VT[flavour]).replace("_TT_", f"_{name}_")
        h = read_liberty_header(lib)
        corner = config.Corner(name, model.name, h.nom_temperature_c, h.nom_voltage_v, "", "")
        assert model_pair_problems(model, corner) == []
        assert liberty_pair_problems(lib, corner, flavour) == []
    for kind in config.NETLIST_KINDS:
        assert netlist_pair_problems(kit.netlist(kind, flavour), flavour) == []


def _bumped_corner(field: str, delta: int) -> config.Corner:
    value = bump_number(f"{getattr(config.TT, field):g}", r"(.+)", delta)  # 0.7 -> 0.8, 25 -> 24
    return dataclasses.replace(config.TT, **{field: float(value)})


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("field,what", (("vdd_v", "nom_voltage"), ("temp_c", "nom_temperature")))
def test_corner_one_digit_off_is_named(field, what, delta):
    """config.TT's vdd 0.7 -> 0.8/0.6 V or temperature 25 -> 26/24 C misses the shipped header."""
    kit = find_kit()
    corner = _bumped_corner(field, delta)
    for rel in ("liberty_seq", "liberty_inv"):
        problems = liberty_pair_problems(kit.shipped_liberty(getattr(config.TT, rel)), corner, config.FLAVOUR)
        assert len(problems) == 1 and what in problems[0], problems


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("attr", ("nom_voltage", "nom_temperature"))
def test_shipped_header_one_digit_off_is_named(tmp_path, attr, delta):
    """A copy of the shipped SEQ library whose own nom_voltage (0.7 -> 0.8/0.6) or nom_temperature
    (25 -> 26/24) is one digit off no longer pairs with config.TT."""
    path = header_copy(tmp_path, lambda t: bump_number(t, rf"^\s*{attr} : ([0-9.]+);", delta))
    problems = liberty_pair_problems(path, config.TT, config.FLAVOUR)
    assert len(problems) == 1 and attr in problems[0], problems


WRONG_PAIRS = {  # another file of the kit (or an edited copy) where config.TT's belongs -> what is named
    "LVT library": (lambda kit, tmp: kit.shipped_liberty(config.TT.liberty_seq.replace("RVT", "LVT")),
                    ("the file name's VT", "its cells' flavour")),
    "SS library": (lambda kit, tmp: kit.shipped_liberty(config.TT.liberty_seq.replace("_TT_", "_SS_")),
                   ("the file name's corner", "nom_voltage", "nom_temperature")),
    "an L cell in the RVT file": (lambda kit, tmp: header_copy(tmp, lambda t: t.replace("75t_R)", "75t_L)")),
                                  ("its cells' flavour",)),
    "a cell without flavour": (lambda kit, tmp: header_copy(tmp, lambda t: t.replace("_ASAP7_75t_R)", ")")),
                               ("names no flavour", "its cells' flavour")),
}


@pytest.mark.parametrize("case", WRONG_PAIRS)
def test_wrong_library_pair_is_named(tmp_path, case):
    make, whats = WRONG_PAIRS[case]
    problems = liberty_pair_problems(make(find_kit(), tmp_path), config.TT, config.FLAVOUR)
    assert len(problems) == len(whats) and all(any(w in p for p in problems) for w in whats), problems


def test_wrong_model_and_netlist_pair_is_named(tmp_path):
    kit = find_kit()
    ff = kit.root / "models" / "ngspice" / "7nm_FF.pm"
    assert len(model_pair_problems(ff, config.TT)) == 3  # both names and the title
    retitled = tmp_path / config.TT.model_file
    retitled.write_text(kit.model(config.TT).read_text().replace("** ASAP TT models", "** ASAP SS models"))
    assert model_pair_problems(retitled, config.TT) == [
        "7nm_TT.pm: its title's corner is SS, the corner/flavour pair says TT"]
    untitled = tmp_path / "untitled" / config.TT.model_file
    untitled.parent.mkdir()
    untitled.write_text(kit.model(config.TT).read_text().replace("** ASAP TT models", "** models"))
    assert len(model_pair_problems(untitled, config.TT)) == 1
    problems = netlist_pair_problems(kit.netlist("cdl", "L"), config.FLAVOUR)
    assert len(problems) == 3, problems  # the file name, the cells, the devices
    mixed = tmp_path / "asap7sc7p5t_28_R.cdl"
    mixed.write_text(kit.netlist("cdl").read_text().replace("nmos_rvt", "nmos_lvt", 1))
    assert netlist_pair_problems(mixed, config.FLAVOUR) == [
        "asap7sc7p5t_28_R.cdl: its devices' VT is ['lvt', 'rvt'], the corner/flavour pair says ['rvt']"]


# --- what our writer puts in the header and on output pins, against the shipped library --------------
def synthetic_libraries(tmp_path: Path, kind: str = "pex") -> dict[str, Path]:
    """The default cells through the main job's own builder (characterize.build_libraries) and writer,
    on made-up measurements (no ngspice), under the shipped SEQ header: {pushout name: written file}."""
    from ensettle.cells import COMBS, FLOPS
    from ensettle.characterize import KindResults, build_libraries
    from ensettle.liberty.write import write_library
    from ensettle.procedures.clk_to_q import C2QPoint
    from ensettle.procedures.comb_delay import CombPoint
    from ensettle.procedures.constraint import ConstraintPoint, ConstraintTable
    from ensettle.procedures.pin_cap import PinCap

    sl = config.DELAY_SLEW_GRID_S
    res = KindResults(kind)
    for cell in config.DEFAULT_CELLS:
        if cell in FLOPS:
            d = FLOPS[cell]
            res.c2q += [C2QPoint(cell, r, s, c, 20e-12 + s / 4 + c * 1e3, 10e-12 + c * 2e3, 0.0)
                        for r in (True, False) for s in sl for c in d.load_grid_f]
            for k in ("setup", "hold"):
                for r in (True, False):
                    curves = [SimpleNamespace(d_slew_s=a, clk_slew_s=b) for a in sl for b in sl]  # the kit's 7x7
                    res.constraint_tables.append(ConstraintTable(cell, k, r, curves))
                    res.constraints += [ConstraintPoint(cell, k, r, a, b, po, 30e-12, a / 3 - b / 5, None, 0.0)
                                        for a in sl for b in sl for po in config.PUSHOUT_SETTINGS.values()]
            pins = (d.clock, d.data)
        else:
            res.comb += [CombPoint(cell, s, c, 9e-12, 8e-12, 7e-12, 6e-12, 0.0)
                         for s in sl for c in config.DELAY_LOAD_GRID_F]
            pins = (COMBS[cell].input,)
        res.caps += [PinCap(cell, p, 0.5e-15, "none", 0.4e-15, "none", (), 0.0, 0) for p in pins]
    header = read_liberty_header(find_kit().shipped_liberty(config.TT.liberty_seq))
    ctx = SimpleNamespace(header=header, corner=config.TT)  # what build_libraries reads of a Context
    libs = build_libraries(ctx, res, config.DEFAULT_CELLS, {c: 1.0 for c in config.DEFAULT_CELLS})
    return {po: write_library(lib, tmp_path / f"{lib.name}.lib") for po, lib in libs.items()}


HEADER_FIELDS = tuple(f.name for f in dataclasses.fields(LibertyHeader) if f.name != "source")


def _library_groups(path: Path, cells: tuple[str, ...] | None = None):
    """The parsed library group of `path`: whole, or cut to its header and `cells` (a shipped file)."""
    from ensettle.liberty.read import cut_cells, parse_text

    text = read_text(path)
    return parse_text(text if cells is None else cut_cells(text, cells, path.name), path.name)


def _operating_conditions(path: Path) -> str:
    from ensettle.liberty.read import text_of

    g = _library_groups(path, ())
    names = [text_of(o.args[0]) for o in g.get_groups("operating_conditions")]
    return f"{text_of(g.get('default_operating_conditions'))} {names}"


def written_header_problems(written: Path, shipped: Path) -> list[str]:
    """The written header's units, thresholds, slew derate and nominal PVT against the shipped one's,
    each read by kit.read_liberty_header (SI): exact, since both print the same short decimals; the
    operating conditions' name; default_max_transition, where written, as shipped."""
    w, s = read_liberty_header(written), read_liberty_header(shipped)
    problems = [f"{written.name}: {f} is {getattr(w, f)}, the shipped {shipped.name} says {getattr(s, f)}"
                for f in HEADER_FIELDS if getattr(w, f) != getattr(s, f)]
    if _operating_conditions(written) != _operating_conditions(shipped):
        problems.append(f"{written.name}: operating conditions {_operating_conditions(written)}, "
                        f"shipped {_operating_conditions(shipped)}")
    got = _library_groups(written, ()).get("default_max_transition")
    want = _library_groups(shipped, ()).get("default_max_transition")
    if got is not None and float(got) * w.time_unit_s != float(want) * s.time_unit_s:
        problems.append(f"{written.name}: default_max_transition {got}, shipped {want}")
    return problems


def pin_limits(path: Path, cells: tuple[str, ...] | None = None) -> dict[tuple[str, str], dict[str, float]]:
    """{(cell, pin): {"direction": ..., "max_capacitance": F, "max_transition": s}} as the file states
    them (converted with its own header's units); a limit the pin does not carry is absent."""
    from ensettle.liberty.read import text_of

    h = read_liberty_header(path)
    scale = {"max_capacitance": h.cap_unit_f, "max_transition": h.time_unit_s}
    out = {}
    for cell in _library_groups(path, cells).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            limits = {k: float(pin[k]) * u for k, u in scale.items() if pin.get(k) is not None}
            out[(text_of(cell.args[0]), text_of(pin.args[0]))] = {"direction": text_of(pin["direction"]), **limits}
    return out


def _shipped_for(cell: str) -> Path:
    from ensettle.cells import COMBS

    return find_kit().shipped_liberty(config.TT.liberty_inv if cell in COMBS else config.TT.liberty_seq)


def pin_limit_problems(written: Path) -> list[str]:
    """Each written cell's pins against the shipped cell's: every output pin carries max_capacitance,
    equal to the shipped pin's and to the largest load index of its own delay tables (our grid); a
    max_transition, where written, equals the shipped pin's. The kit's input max_transition and
    default_max_transition are the largest slew of our delay and constraint grids (no extrapolation
    inside the kit's legal range)."""
    from ensettle.liberty.read import read_library

    lib = read_library(written)
    ours = pin_limits(written)
    problems = []
    for cell in lib.cells:
        shipped = pin_limits(_shipped_for(cell.name), (cell.name,))
        for pin in cell.pins:
            got, kit = ours[(cell.name, pin.name)], shipped[(cell.name, pin.name)]
            where = f"{written.name} {cell.name}/{pin.name}"
            if pin.direction == "output":
                loads = {max(t.index_2) for arc in pin.timings for t in arc.tables.values()}
                if "max_capacitance" not in got:
                    problems.append(f"{where}: no max_capacitance")
                elif {got["max_capacitance"]} != {kit["max_capacitance"]} | loads:
                    problems.append(f"{where}: max_capacitance {got['max_capacitance']:.6g} F, shipped "
                                    f"{kit['max_capacitance']:.6g} F, largest load index {sorted(loads)}")
            if "max_transition" in got and got["max_transition"] != kit.get("max_transition"):
                problems.append(f"{where}: max_transition {got['max_transition']:.6g} s, "
                                f"shipped {kit.get('max_transition')}")
            if kit["direction"] == "input" and kit.get("max_transition") != max(config.DELAY_SLEW_GRID_S):
                problems.append(f"{where}: the kit's max_transition {kit.get('max_transition')} s "
                                f"is not our largest slew")
    h = read_liberty_header(_shipped_for(lib.cells[0].name))
    kit_max = float(_library_groups(_shipped_for(lib.cells[0].name), ()).get("default_max_transition")) * h.time_unit_s
    for grid in ("DELAY_SLEW_GRID_S", "CONSTRAINT_SLEW_GRID_S"):
        if max(getattr(config, grid)) != kit_max:
            problems.append(f"config.{grid} ends at {max(getattr(config, grid)):.6g} s, the kit's "
                            f"default_max_transition is {kit_max:.6g} s")
    return problems


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> dict[str, Path]:
    return synthetic_libraries(tmp_path_factory.mktemp("written"))


def test_written_header_is_the_shipped_header(written):
    """Thresholds (50 %, 10-90 %), slew derate (1), units (1 ps, 1 fF, 1 V) and nominal PVT the
    writer puts in each library equal the shipped SEQ header's, field by field."""
    shipped = find_kit().shipped_liberty(config.TT.liberty_seq)
    for path in written.values():
        assert written_header_problems(path, shipped) == []


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("attr", ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                                  "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                                  "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process",
                                  "nom_temperature", "nom_voltage"))
def test_written_header_one_digit_off_is_named(tmp_path, written, attr, delta):
    """One header value of a written copy one unit off in its last digit (50 -> 51/49, 0.7 -> 0.8/0.6,
    1 -> 2/0) is named, and only it."""
    path = tmp_path / written["po10"].name
    path.write_text(bump_number(written["po10"].read_text(), rf"^\s*{attr} : ([0-9.]+);", delta))
    problems = written_header_problems(path, find_kit().shipped_liberty(config.TT.liberty_seq))
    assert len(problems) == 1 and attr in problems[0], problems


HEADER_EDITS = {  # a written line -> its replacement, and what the one problem names
    'time_unit : "1ps"': ('time_unit : "1ns"', "time_unit_s"),
    'voltage_unit : "1V"': ('voltage_unit : "1mV"', "voltage_unit_v"),
    "capacitive_load_unit (1, ff)": ("capacitive_load_unit (1, pf)", "cap_unit_f"),
    "default_operating_conditions : PVT_0P7V_25C": ("default_operating_conditions : PVT_0P7V_26C",
                                                    "operating conditions"),
}


@pytest.mark.parametrize("line", HEADER_EDITS)
def test_written_unit_or_conditions_changed_is_named(tmp_path, written, line):
    """A unit a factor 1000 off, or another operating-conditions name, is named."""
    new, what = HEADER_EDITS[line]
    path = tmp_path / written["po10"].name
    path.write_text(written["po10"].read_text().replace(line, new, 1))
    problems = written_header_problems(path, find_kit().shipped_liberty(config.TT.liberty_seq))
    assert len(problems) == 1 and what in problems[0], problems


@pytest.mark.parametrize("value,named", (("320", False), ("321", True), ("319", True)), ids=("equal", "up", "down"))
def test_written_default_max_transition_is_the_kits(tmp_path, written, value, named):
    """A written default_max_transition must be the kit's 320 ps (the writer writes none today): a
    copy carrying 320 passes, 321 or 319 is named."""
    text = re.sub(r"^\s*default_max_transition : [^;]*;\n", "", written["po10"].read_text(), flags=re.M)
    path = tmp_path / written["po10"].name
    path.write_text(text.replace("  nom_voltage", f"  default_max_transition : {value};\n  nom_voltage", 1))
    problems = written_header_problems(path, find_kit().shipped_liberty(config.TT.liberty_seq))
    assert (problems != []) is named, problems


def test_written_output_limits_are_the_kits(written):
    """max_capacitance on every output pin (QN of the three flops, Y of INVx1) equals the shipped
    pin's (46.08 fF; DFFHQNx2 92.16 fF) and the largest load index of its own tables."""
    for path in written.values():
        assert pin_limit_problems(path) == []
    limits = pin_limits(written["po10"])
    assert {k: round(v["max_capacitance"] * 1e15, 6) for k, v in limits.items() if "max_capacitance" in v} == {
        ("DFFHQNx1_ASAP7_75t_R", "QN"): 46.08, ("DFFHQNx2_ASAP7_75t_R", "QN"): 92.16,
        ("DFFLQNx1_ASAP7_75t_R", "QN"): 46.08, ("INVx1_ASAP7_75t_R", "Y"): 46.08}


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("nth", range(4), ids=config.DEFAULT_CELLS)
def test_one_cells_max_capacitance_one_digit_off_is_named(tmp_path, written, nth, delta):
    """Among the four cells, one output pin's max_capacitance one unit off in its last digit
    (46.08 -> 46.09/46.07) is named, and only it."""
    text = written["po10"].read_text()
    pattern = r"^\s*max_capacitance : ([0-9.]+);"
    at = [m.start() for m in re.finditer(pattern, text, re.M)][nth]
    path = tmp_path / written["po10"].name
    path.write_text(text[:at] + bump_number(text[at:], pattern, delta))
    problems = pin_limit_problems(path)
    assert len(problems) == 1 and config.DEFAULT_CELLS[nth] in problems[0], problems


def test_max_capacitance_removed_or_max_transition_off_is_named(tmp_path, written):
    text = written["po10"].read_text()
    path = tmp_path / written["po10"].name
    path.write_text(re.sub(r"^\s*max_capacitance : 92.16;\n", "", text, count=1, flags=re.M))
    assert pin_limit_problems(path) == [f"{path.name} DFFHQNx2_ASAP7_75t_R/QN: no max_capacitance"]
    for value, n in (("320", 0), ("321", 1), ("319", 1)):
        path.write_text(text.replace("clock : true;", f"clock : true;\n      max_transition : {value};", 1))
        assert len(pin_limit_problems(path)) == n, value


def test_written_library_names_its_corner_and_flavour(written):
    """The written library's name and ensettle_corner name config.TT's corner and the flavour; its
    operating conditions are the shipped ones (PVT_0P7V_25C)."""
    from ensettle.liberty.read import read_library

    for po, path in written.items():
        lib = read_library(path)
        assert lib.name == f"ensettle_asap7_{config.FLAVOUR}_{config.TT.name}_pex_{po}" == path.stem
        assert (lib.corner, lib.pushout) == (config.TT.name, po)
        assert "default_operating_conditions : PVT_0P7V_25C;" in path.read_text()


# --- every limit against the brief's own sentence ------------------------------------------------------
# name -> (the brief's sentence with its numbers, figures the sentence implies beyond them, config's
# figures in the sentence's units and order, then the implied ones)
BRIEF_LIMITS = {
    "tau": (r"held-out offsets within ([0-9.]+)% or ([0-9.]+) ps, whichever is larger", (),
            lambda c: (c.TAU_TOL.rel * 100, c.TAU_TOL.abs * 1e12)),
    "setup/hold": (r"Setup and hold agree within ([0-9.]+) ps absolute", (0.0,),
                   lambda c: (c.CONSTRAINT_TOL.abs * 1e12, c.CONSTRAINT_TOL.rel)),
    "shipped median (proof)": (r"Clock-to-Q against the shipped tables: median error at most ([0-9.]+)% "
                               r"\(plain netlists\)", (), lambda c: (c.SHIPPED_MEDIAN_REL["cdl"] * 100,)),
    "shipped median (CI)": (r"median error at most ([0-9.]+)% \(extracted netlists\) or ([0-9.]+)% \(plain\)", (),
                            lambda c: (c.SHIPPED_MEDIAN_REL["pex"] * 100, c.SHIPPED_MEDIAN_REL["cdl"] * 100)),
    "delay": (r"the worst error, not the median, is at most ([0-9.]+)% or ([0-9.]+) ps, whichever is larger", (),
              lambda c: (c.DELAY_TOL.rel * 100, c.DELAY_TOL.abs * 1e12)),
    "path": (r"and ([0-9.]+)% over whole timed paths", (0.0,), lambda c: (c.PATH_TOL.rel * 100, c.PATH_TOL.abs * 1e12)),
    "pushout": (r"Run ([0-9.]+)% and ([0-9.]+)% as two named settings", (),
                lambda c: (c.PUSHOUT_SETTINGS["po5"] * 100, c.PUSHOUT_SETTINGS["po10"] * 100)),
}


def brief_limit_problems(text: str, cfg=config) -> list[str]:
    """Each limit's sentence found in the brief, and config's figures equal to its numbers."""
    problems = []
    for name, (pattern, implied, figures) in BRIEF_LIMITS.items():
        m = re.search(pattern, text)
        if m is None:
            problems.append(f"the brief has no sentence for the {name} limit ({pattern})")
            continue
        want = tuple(float(g) for g in m.groups()) + implied
        got = figures(cfg)
        if len(got) != len(want) or not all(abs(a - b) <= 1e-9 * max(abs(b), 1.0) for a, b in zip(got, want)):
            problems.append(f"{name} limit: config {got}, the brief {want}")
    return problems


def test_every_limit_is_the_briefs_sentence():
    assert brief_limit_problems(brief_text()) == []


BRIEF_NUMBERS = [(name, i) for name, (pattern, _, _) in BRIEF_LIMITS.items() for i in range(re.compile(pattern).groups)]


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("name,group", BRIEF_NUMBERS, ids=[f"{n}-{i}" for n, i in BRIEF_NUMBERS])
def test_brief_number_one_digit_off_is_named(name, group, delta):
    """A copy of the brief with one limit's number one unit off (5 -> 6/4 %, 0.2 -> 0.3/0.1 ps, 2 -> 3/1
    ps, 10 -> 11/9 %, 25 -> 26/24 %) misses config on that limit alone."""
    pattern = BRIEF_LIMITS[name][0]
    m = re.search(pattern, brief_text())
    text = brief_text()
    start, end = m.span(group + 1)
    garbled = text[:start] + bump_number(text[start:end], r"(.+)", delta) + text[end:]
    problems = brief_limit_problems(garbled)
    assert problems == [p for p in problems if p.startswith(f"{name} limit")] and len(problems) == 1, problems


CONFIG_EDITS = {  # one config figure one unit off in its last digit (each term of each max) -> limit named
    "delay 6 %": ("DELAY_TOL", {"rel": 0.06}, "delay"), "delay 4 %": ("DELAY_TOL", {"rel": 0.04}, "delay"),
    "delay 3 ps": ("DELAY_TOL", {"abs": 3e-12}, "delay"), "delay 1 ps": ("DELAY_TOL", {"abs": 1e-12}, "delay"),
    "tau 6 %": ("TAU_TOL", {"rel": 0.06}, "tau"), "tau 4 %": ("TAU_TOL", {"rel": 0.04}, "tau"),
    "tau 0.3 ps": ("TAU_TOL", {"abs": 0.3e-12}, "tau"), "tau 0.1 ps": ("TAU_TOL", {"abs": 0.1e-12}, "tau"),
    "setup/hold 3 ps": ("CONSTRAINT_TOL", {"abs": 3e-12}, "setup/hold"),
    "setup/hold 1 ps": ("CONSTRAINT_TOL", {"abs": 1e-12}, "setup/hold"),
    "setup/hold with 1 %": ("CONSTRAINT_TOL", {"rel": 0.01}, "setup/hold"),
    "path 11 %": ("PATH_TOL", {"rel": 0.11}, "path"), "path 9 %": ("PATH_TOL", {"rel": 0.09}, "path"),
    "path with 1 ps": ("PATH_TOL", {"abs": 1e-12}, "path"),
}


@pytest.mark.parametrize("edit", CONFIG_EDITS)
def test_config_limit_one_digit_off_is_named(edit):
    name, change, limit = CONFIG_EDITS[edit]
    cfg = SimpleNamespace(**{k: getattr(config, k) for k in dir(config) if k.isupper()})
    setattr(cfg, name, dataclasses.replace(getattr(config, name), **change))
    problems = brief_limit_problems(brief_text(), cfg)
    assert len(problems) == 1 and problems[0].startswith(f"{limit} limit"), problems


@pytest.mark.parametrize("key,value,limits", (("pex", 0.11, 1), ("pex", 0.09, 1), ("cdl", 0.26, 2), ("cdl", 0.24, 2)))
def test_config_median_limit_one_digit_off_is_named(key, value, limits):
    """The shipped-median figure of one kind one unit off: the brief states cdl's twice (proof and CI)."""
    cfg = SimpleNamespace(**{k: getattr(config, k) for k in dir(config) if k.isupper()})
    cfg.SHIPPED_MEDIAN_REL = {**config.SHIPPED_MEDIAN_REL, key: value}
    problems = brief_limit_problems(brief_text(), cfg)
    assert len(problems) == limits and all("shipped median" in p for p in problems), problems


def test_brief_without_a_limit_sentence_is_named():
    text = brief_text().replace("over whole timed paths", "over paths")
    assert brief_limit_problems(text) == [f"the brief has no sentence for the path limit ({BRIEF_LIMITS['path'][0]})"]


HEADER_ATTRS = ("input_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "nom_voltage", "nom_temperature", "time_unit")


@pytest.mark.parametrize("attr", HEADER_ATTRS)
def test_header_line_removed_or_nan_fails_with_its_name(tmp_path, written, attr):
    """A written or shipped header without one of its lines stops with one line naming it; NaN in
    its place is named as a difference, never read as equal."""
    from ensettle.kit import KitError

    line = rf"^\s*{attr} : [^;]+;\n"
    path = tmp_path / written["po10"].name
    shipped = find_kit().shipped_liberty(config.TT.liberty_seq)
    path.write_text(re.sub(line, "", written["po10"].read_text(), count=1, flags=re.M))
    with pytest.raises(KitError, match=rf"^{path.name}: header has no {attr}$"):
        written_header_problems(path, shipped)
    copy = header_copy(tmp_path, lambda t: re.sub(line, "", t, count=1, flags=re.M))
    with pytest.raises(KitError, match=rf"^{copy.name}: header has no {attr}$"):
        liberty_pair_problems(copy, config.TT, config.FLAVOUR)
    if attr != "time_unit":
        path.write_text(re.sub(rf"^(\s*{attr} : )[^;]+;", r"\1nan;", written["po10"].read_text(), count=1, flags=re.M))
        problems = written_header_problems(path, shipped)
        assert len(problems) == 1 and attr in problems[0] and "nan" in problems[0], problems


# --- the README's sentence on the written header ------------------------------------------------------
README = Path(__file__).resolve().parents[2] / "README.md"
README_HEADER = (r"The header of every written library \(thresholds ([0-9.]+) %, slews ([0-9.]+)-([0-9.]+) %,"
                 r"\s+`slew_derate_from_library`,\s+time unit ([0-9.]+) (\w+), capacitance ([0-9.]+) (\w+),"
                 r" ([0-9.]+) V,"
                 r"\s+([0-9.]+) C\) is read from the shipped\s+`([^`]+)`")


def readme_header_problems(text: str, shipped: Path) -> list[str]:
    """The README's sentence on the written header against the shipped SEQ header (read by
    kit.read_liberty_header) and config.TT's library file."""
    m = re.search(README_HEADER, text)
    if m is None:
        return ["README: no sentence stating the written header"]
    from ensettle.kit import parse_unit

    h = read_liberty_header(shipped)
    g = m.groups()
    stated = {"input_threshold_pct_rise": float(g[0]), "slew_lower_threshold_pct_rise": float(g[1]),
              "slew_upper_threshold_pct_rise": float(g[2]), "time_unit_s": float(g[3]) * parse_unit("1" + g[4], "s"),
              "cap_unit_f": float(g[5]) * parse_unit("1" + g[6], "F"), "nom_voltage_v": float(g[7]),
              "nom_temperature_c": float(g[8])}
    problems = [f"README: written header {k} = {v:g}, the shipped {shipped.name} says {getattr(h, k):g}"
                for k, v in stated.items() if abs(v - getattr(h, k)) > 1e-9 * abs(getattr(h, k))]
    if g[9] != shipped.name:
        problems.append(f"README: the header is read from {g[9]}, config.TT from {shipped.name}")
    return problems


def test_readme_header_sentence_is_the_shipped_header():
    assert readme_header_problems(README.read_text(), find_kit().shipped_liberty(config.TT.liberty_seq)) == []


@pytest.mark.parametrize("delta", (+1, -1), ids=("up", "down"))
@pytest.mark.parametrize("group", (1, 2, 3, 4, 6, 8, 9), ids=("threshold", "slew low", "slew high", "time unit",
                                                               "cap unit", "voltage", "temperature"))
def test_readme_header_number_one_digit_off_is_named(group, delta):
    """One number of the README's header sentence one unit off (50 -> 51/49 %, 1 -> 2/0 ps, 0.7 -> 0.8/0.6 V)."""
    text = README.read_text()
    start, end = re.search(README_HEADER, text).span(group)
    garbled = text[:start] + bump_number(text[start:end], r"(.+)", delta) + text[end:]
    shipped = find_kit().shipped_liberty(config.TT.liberty_seq)
    problems = readme_header_problems(garbled, shipped)
    assert len(problems) == 1 and "README: written header" in problems[0], problems


def test_readme_header_sentence_other_file_or_missing_is_named():
    shipped = find_kit().shipped_liberty(config.TT.liberty_seq)
    text = README.read_text().replace("SEQ_RVT_TT_nldm_220123.lib`", "SEQ_LVT_TT_nldm_220123.lib`")
    assert readme_header_problems(text, shipped) == [
        f"README: the header is read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib, config.TT from {shipped.name}"]
    assert readme_header_problems(README.read_text().replace("slews 10-90 %", "slews 10 to 90 %"), shipped) == [
        "README: no sentence stating the written header"]
