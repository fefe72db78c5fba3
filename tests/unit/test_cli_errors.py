"""Bad input, given as a new user would: each case ends before any run with exactly one line on stderr,
`ensettle: error: <what was wrong; what is accepted>`, exit status 2 (argparse's convention for usage
errors), and nothing written: a fresh --out (or verify --runs) folder is not created, an existing one
gains no file. No test here starts ngspice or a process pool: the run functions the CLI would call next
are replaced by ones that fail the test (`no_run`), so a case that slipped through validation fails
here instead of simulating.

The unknown kit is called nokit (the brief): PDK_ROOT pointing at an empty folder of that name.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ensettle import config
from ensettle.cells import known_names
from ensettle.characterize import METHODS
from ensettle.cli import main

CASE = Path(__file__).resolve().parents[1] / "cases" / "liberty" / "inv_cdl_po10.lib"
CELL = "INVx1_ASAP7_75t_R"


@pytest.fixture
def no_run(monkeypatch):
    """The functions each command calls after its validation: reaching one is a failure here."""
    calls: list[tuple[str, tuple, dict]] = []

    def record(name, returns=0):
        def fn(*args, **kwargs):
            calls.append((name, args, kwargs))
            return returns
        return fn

    from ensettle.pipeline import MainJob

    monkeypatch.setattr("ensettle.pipeline.run_characterize", record("characterize", MainJob({}, {}, {}, {})))
    monkeypatch.setattr("ensettle.checks.verify.main", record("verify"))
    monkeypatch.setattr("ensettle.report.write_report", record("report"))
    monkeypatch.setattr("ensettle.search_bench.run_bench", record("bench"))
    return calls


def usage_error(argv: list[str], capsys, no_run) -> str:
    """Run `ensettle argv` in-process; it must exit 2 with one `ensettle: error:` line and run nothing."""
    with pytest.raises(SystemExit) as exc:
        main(argv)
    assert exc.value.code == 2
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("ensettle: error: "), lines[0]
    assert captured.out == ""
    assert no_run == []
    return lines[0]


def tree(folder: Path) -> list[Path]:
    return sorted(folder.rglob("*"))


@pytest.fixture
def existing_out(tmp_path) -> Path:
    out = tmp_path / "existing"
    out.mkdir()
    (out / "notes.txt").write_text("mine\n")
    return out


def names_all(line: str, names) -> bool:
    return all(n in line for n in names)


# -- characterize: cells, kinds, methods, workers, --out ------------------------------------------
@pytest.mark.parametrize("fresh", [True, False])
def test_unknown_cell(tmp_path, existing_out, capsys, no_run, fresh):
    out = tmp_path / "fresh" if fresh else existing_out
    before = tree(tmp_path)
    line = usage_error(["characterize", "--cells", "NOPE_ASAP7_75t_R", "--out", str(out)], capsys, no_run)
    assert "--cells: unknown cell 'NOPE_ASAP7_75t_R'; known cells: " in line
    assert names_all(line, known_names())
    assert tree(tmp_path) == before  # a fresh --out is not created, an existing one gains nothing


def test_unknown_cell_in_a_cells_file(tmp_path, capsys, no_run):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"# my flops\n{CELL}\nNOPE_ASAP7_75t_R  # a typo\n")
    line = usage_error(["characterize", "--cells", str(cells), "--out", str(tmp_path / "o")], capsys, no_run)
    assert f"--cells file {cells}: unknown cell 'NOPE_ASAP7_75t_R'; known cells: " in line
    assert names_all(line, known_names())
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("arg,where", [("", "--cells"), (" , ,", "--cells"), ("FILE", "--cells file")])
def test_empty_cell_list(tmp_path, capsys, no_run, arg, where):
    if arg == "FILE":
        arg = str(tmp_path / "cells.txt")
        Path(arg).write_text("# nothing yet\n\n")
        where = f"--cells file {arg}"
    line = usage_error(["characterize", "--cells", arg, "--out", str(tmp_path / "o")], capsys, no_run)
    assert f"{where}: no cell given; known cells: " in line and names_all(line, known_names())
    assert not (tmp_path / "o").exists()


def test_missing_cells_file(tmp_path, capsys, no_run):
    line = usage_error(["characterize", "--cells", str(tmp_path / "cells.txt"), "--out", str(tmp_path / "o")],
                       capsys, no_run)
    assert f"--cells: no such file {tmp_path / 'cells.txt'}" in line and names_all(line, known_names())


@pytest.mark.parametrize("kinds,bad", [("pex,foo", "unknown netlist kind 'foo'"), ("", "no netlist kind given"),
                                       ("PEX", "unknown netlist kind 'PEX'")])
def test_unknown_kind(tmp_path, existing_out, capsys, no_run, kinds, bad):
    before = tree(tmp_path)
    line = usage_error(["characterize", "--kinds", kinds, "--out", str(existing_out)], capsys, no_run)
    assert line == f"ensettle: error: --kinds: {bad}; known kinds: {', '.join(config.NETLIST_KINDS)}"
    assert tree(tmp_path) == before


def test_unknown_method(tmp_path, capsys, no_run):
    line = usage_error(["characterize", "--methods", "A,Z", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == (f"ensettle: error: --methods: unknown method 'Z'; known methods: {', '.join(METHODS)} "
                    "(separated by commas, '' for none)")
    assert not (tmp_path / "o").exists()


def test_workers_below_one(tmp_path, capsys, no_run):
    line = usage_error(["characterize", "--workers", "0", "--out", str(tmp_path / "o")], capsys, no_run)
    assert "--workers: 0 workers; give at least 1" in line


def test_out_is_a_file(tmp_path, capsys, no_run):
    out = tmp_path / "out"
    out.write_text("not a folder\n")
    line = usage_error(["characterize", "--out", str(out)], capsys, no_run)
    assert line == f"ensettle: error: --out: {out} exists and is not a folder"


# -- the kit, the flow and ngspice -----------------------------------------------------------------
@pytest.fixture
def nokit(tmp_path) -> Path:
    folder = tmp_path / "nokit"
    folder.mkdir()
    return folder


def test_missing_kit_characterize(tmp_path, nokit, monkeypatch, capsys, no_run):
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    line = usage_error(["characterize", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == (f"ensettle: error: no asap7 kit at {nokit / 'asap7'} (expected netlist/ and models/ in it): "
                    "PDK_ROOT must name the folder that holds the asap7 kit")
    assert not (tmp_path / "o").exists()


def test_pdk_root_unset(tmp_path, monkeypatch, capsys, no_run):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = usage_error(["characterize", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == "ensettle: error: PDK_ROOT is not set: it must name the folder that holds the asap7 kit"


def test_flow_home_unset_or_empty(tmp_path, nokit, monkeypatch, capsys, no_run):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    line = usage_error(["characterize", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == "ensettle: error: FLOW_HOME is not set: it must name the flow folder that holds platforms/asap7"
    monkeypatch.setenv("FLOW_HOME", str(nokit))
    line = usage_error(["characterize", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == (f"ensettle: error: shipped Liberty missing: {nokit / config.TT.liberty_seq} "
                    "(FLOW_HOME must name the flow folder that holds platforms/asap7)")
    assert not (tmp_path / "o").exists()


def test_missing_netlist_file(tmp_path, monkeypatch, capsys, no_run):
    """A kit folder with netlist/ and models/ but without the files a run reads."""
    kit = tmp_path / "pdk" / "asap7"
    (kit / "netlist").mkdir(parents=True)
    (kit / "models").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    line = usage_error(["characterize", "--kinds", "cdl", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == f"ensettle: error: kit file missing: {kit / 'netlist' / 'asap7sc7p5t_28_R.cdl'}"


def test_ngspice_missing(tmp_path, monkeypatch, capsys, no_run):
    monkeypatch.setattr("ensettle.sim.runner.NGSPICE", str(tmp_path / "ngspice"))
    line = usage_error(["characterize", "--out", str(tmp_path / "o")], capsys, no_run)
    assert line == (f"ensettle: error: ngspice not found: no program {str(tmp_path / 'ngspice')!r} on PATH or "
                    "at that path; install ngspice or set ENSETTLE_NGSPICE to its path")


def test_good_arguments_reach_the_pipeline(tmp_path, monkeypatch, no_run):
    """The control: valid arguments pass validation unchanged (repeats dropped, order kept)."""
    monkeypatch.setattr("ensettle.sim.runner.NGSPICE", sys.executable)  # only looked for, never run here
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{CELL}\n# comment\nDFFHQNx1_ASAP7_75t_R\n{CELL}\n")
    assert main(["characterize", "--cells", str(cells), "--kinds", " cdl ,pex,cdl", "--methods", "b,a",
                 "--out", str(tmp_path / "o"), "--workers", "3"]) == 0
    (name, args, kw), = no_run
    assert name == "characterize"
    assert kw["cells"] == (CELL, "DFFHQNx1_ASAP7_75t_R")
    assert kw["kinds"] == ("cdl", "pex") and kw["methods"] == ("B", "A") and kw["n_workers"] == 3
    assert kw["out_dir"] == tmp_path / "o"
    assert main(["characterize", "--methods", "", "--out", str(tmp_path / "o")]) == 0
    assert no_run[-1][2]["methods"] == () and no_run[-1][2]["cells"] == config.DEFAULT_CELLS


def test_characterize_exit_status_follows_the_checks(tmp_path, monkeypatch, capsys):
    """0 when every check ran and every written entry passed; 1 when one check could not run, and
    the printed summary names it and what was left out."""
    from ensettle.pipeline import MainJob

    monkeypatch.setattr("ensettle.sim.runner.NGSPICE", sys.executable)  # only looked for, never run here
    summary = {"entries_written": 10, "worst_margin_written": 0.5, "entries_left_out": 4, "units_left_out": 1,
               "left_out": [{"id": "out-pex_po5-DFFHQNx1-setup_rising", "reason": "CLK->D setup_rising left out: x"}]}
    for problems, status in (([], 0), (["pex_po5: the check could not run (simulation)"], 1)):
        job = MainJob({"pex_po5": tmp_path / "a.lib"}, {}, {}, {"pex_po5": summary}, list(problems))
        monkeypatch.setattr("ensettle.pipeline.run_characterize", lambda **kw: job)
        assert main(["characterize", "--cells", CELL, "--out", str(tmp_path / "o")]) == status
        out = capsys.readouterr().out
        assert "10 entries written, worst margin 0.500; 4 entries left out in 1 units" in out
        assert "left out out-pex_po5-DFFHQNx1-setup_rising: CLK->D setup_rising left out: x" in out
        assert ("problem: pex_po5: the check could not run (simulation)" in out) == bool(problems)


def test_no_option_writes_an_unchecked_library():
    """--no-verify is gone: every written library is the checked one."""
    with pytest.raises(SystemExit) as exc:
        main(["characterize", "--no-verify"])
    assert exc.value.code == 2


# -- verify ------------------------------------------------------------------------------------------
WRITTEN_BY = "verify reads Liberty written by `ensettle characterize`"


def verify_error(lib: Path, tmp_path, capsys, no_run) -> str:
    runs = tmp_path / "runs"
    line = usage_error(["verify", str(lib), "--runs", str(runs)], capsys, no_run)
    assert not runs.exists()
    return line


def edited_case(tmp_path, old: str, new: str, name: str = "broken.lib") -> Path:
    text = CASE.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_verify_missing_file(tmp_path, capsys, no_run):
    line = verify_error(tmp_path / "missing.lib", tmp_path, capsys, no_run)
    assert line == f"ensettle: error: verify: no such Liberty file: {tmp_path / 'missing.lib'}"


def test_verify_a_folder(tmp_path, nokit, capsys, no_run):
    line = verify_error(nokit, tmp_path, capsys, no_run)
    assert line == f"ensettle: error: verify: {nokit} is not a file; {WRITTEN_BY}"


@pytest.mark.parametrize("text", ["hello world\n", "", "library (x) {\n  time_unit : \"1ps\";\n  cell (a) {\n"])
def test_verify_not_liberty(tmp_path, capsys, no_run, text):
    lib = tmp_path / "broken.lib"
    lib.write_text(text)
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line.startswith(f"ensettle: error: verify: cannot read {lib} as Liberty: Error on line ")
    assert line.endswith(WRITTEN_BY)


def test_verify_truncated(tmp_path, capsys, no_run):
    text = CASE.read_text()
    lib = tmp_path / "truncated.lib"
    lib.write_text(text[: len(text) // 2])
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line.startswith(f"ensettle: error: verify: cannot read {lib} as Liberty: Error on line ")
    assert line.endswith(WRITTEN_BY)


def test_verify_binary_and_fake_gzip(tmp_path, capsys, no_run):
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"\x00\x01\xff\xfe")
    assert "codec can't decode" in verify_error(binary, tmp_path, capsys, no_run)
    fake = tmp_path / "fake.lib.gz"
    fake.write_text(CASE.read_text())
    assert "Not a gzipped file" in verify_error(fake, tmp_path, capsys, no_run)


def test_verify_header_without_a_unit(tmp_path, capsys, no_run):
    lib = edited_case(tmp_path, '  time_unit : "1ps";\n', "")
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line == f"ensettle: error: verify: cannot read {lib} as Liberty: header has no time_unit; {WRITTEN_BY}"


def test_verify_no_pushout(tmp_path, capsys, no_run):
    lib = edited_case(tmp_path, "  ensettle_pushout_pct : 10;\n", "")
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line == (f"ensettle: error: verify: {lib}: no ensettle_pushout_pct: cannot tell which criterion to "
                    f"re-simulate; {WRITTEN_BY}")


@pytest.mark.parametrize("value,why", [('"ten"', 'ensettle_pushout_pct "ten" is not a number'),
                                       ("0", "ensettle_pushout_pct 0 is not a percentage between 0 and 100"),
                                       ("150", "ensettle_pushout_pct 150 is not a percentage between 0 and 100")])
def test_verify_unusable_pushout(tmp_path, capsys, no_run, value, why):
    lib = edited_case(tmp_path, "ensettle_pushout_pct : 10;", f"ensettle_pushout_pct : {value};")
    assert f"ensettle: error: verify: {lib}: {why}" in verify_error(lib, tmp_path, capsys, no_run)


def test_verify_unknown_kind(tmp_path, capsys, no_run):
    lib = edited_case(tmp_path, 'ensettle_netlist_kind : "cdl";', 'ensettle_netlist_kind : "foo";')
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line == (f"ensettle: error: verify: {lib}: netlist kind 'foo' (ensettle_netlist_kind) is not one of "
                    f"{', '.join(config.NETLIST_KINDS)}: cannot tell which netlist to re-simulate")


def test_verify_no_kind(tmp_path, capsys, no_run):
    lib = edited_case(tmp_path, '  ensettle_netlist_kind : "cdl";\n', "")
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert line == (f"ensettle: error: verify: {lib}: no ensettle_netlist_kind: cannot tell which netlist to "
                    f"re-simulate; {WRITTEN_BY}")


def test_verify_unknown_cell(tmp_path, capsys, no_run):
    lib = edited_case(tmp_path, f"cell ({CELL})", "cell (NOPE_ASAP7_75t_R)")
    line = verify_error(lib, tmp_path, capsys, no_run)
    assert f"verify: {lib}: unknown cell 'NOPE_ASAP7_75t_R'; known cells: " in line
    assert names_all(line, known_names())


def test_verify_checks_every_file_before_the_first_runs(tmp_path, capsys, no_run):
    """A good library first and a broken one second: nothing runs for the first either."""
    lib = edited_case(tmp_path, 'ensettle_netlist_kind : "cdl";', 'ensettle_netlist_kind : "foo";')
    runs = tmp_path / "runs"
    line = usage_error(["verify", str(CASE), str(lib), "--runs", str(runs)], capsys, no_run)
    assert "netlist kind 'foo'" in line
    assert not runs.exists()


def test_verify_missing_kit(tmp_path, nokit, monkeypatch, capsys, no_run):
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    line = verify_error(CASE, tmp_path, capsys, no_run)
    assert line == (f"ensettle: error: no asap7 kit at {nokit / 'asap7'} (expected netlist/ and models/ in it): "
                    "PDK_ROOT must name the folder that holds the asap7 kit")
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT is not set" in verify_error(CASE, tmp_path, capsys, no_run)
    monkeypatch.setenv("PDK_ROOT", str(nokit.parent))  # nokit/ holds no asap7 either: same error, other path
    assert f"no asap7 kit at {nokit.parent / 'asap7'}" in verify_error(CASE, tmp_path, capsys, no_run)


def test_verify_runs_is_a_file(tmp_path, capsys, no_run):
    runs = tmp_path / "runs"
    runs.write_text("not a folder\n")
    line = usage_error(["verify", str(CASE), "--runs", str(runs)], capsys, no_run)
    assert line == f"ensettle: error: --runs: {runs} exists and is not a folder"


def test_verify_flow_home_unset(tmp_path, monkeypatch, capsys, no_run):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert "FLOW_HOME is not set" in verify_error(CASE, tmp_path, capsys, no_run)


def test_verify_good_file_reaches_verify(tmp_path, monkeypatch, no_run):
    monkeypatch.setattr("ensettle.sim.runner.NGSPICE", sys.executable)  # only looked for, never run here
    assert main(["verify", str(CASE), "--runs", str(tmp_path / "runs"), "--workers", "2"]) == 0
    (name, args, kw), = no_run
    assert name == "verify" and args == ([str(CASE)],)
    assert kw == {"runs_root": tmp_path / "runs", "n_workers": 2}


# -- report ------------------------------------------------------------------------------------------
def test_report_without_results(tmp_path, existing_out, capsys, no_run):
    missing = tmp_path / "nonexistent"
    line = usage_error(["report", "--out", str(missing)], capsys, no_run)
    assert line == (f"ensettle: error: --out: no results in {missing} (no {missing / 'results'} folder): report "
                    f"rewrites the report of an `ensettle characterize --out {missing}` run")
    assert not missing.exists()
    before = tree(existing_out)
    assert f"no results in {existing_out}" in usage_error(["report", "--out", str(existing_out)], capsys, no_run)
    assert tree(existing_out) == before  # no report.md of nothing


# -- programmatic callers keep their own exceptions ------------------------------------------------------
def test_library_functions_still_raise_their_own_errors(tmp_path, nokit):
    from ensettle.characterize import cell_tasks
    from ensettle.checks.verify import VerifyError, read_pushout_pct
    from ensettle.kit import KitError, find_kit

    with pytest.raises(KeyError, match="unknown metastability methods"):
        cell_tasks(None, (CELL,), ("Z",))
    kit = find_kit()
    with pytest.raises(KitError, match="shipped Liberty missing"):
        find_kit(flow_home=str(nokit)).check_files(("cdl",), config.TT)
    with pytest.raises(KitError, match="unknown netlist kind 'foo'"):
        kit.check_files(("foo",), config.TT)
    lib = edited_case(tmp_path, "ensettle_pushout_pct : 10;", 'ensettle_pushout_pct : "ten";')
    with pytest.raises(VerifyError, match="is not a number"):
        read_pushout_pct(lib)


# -- as a user types it: the installed command, in a process of its own -------------------------------------
def cli(args: list[str], env: dict[str, str | None], cwd: Path | None = None) -> subprocess.CompletedProcess:
    """`python -m ensettle.cli args` with `env` over this process's environment (None: unset)."""
    environ = {k: v for k, v in os.environ.items() if k not in env}
    environ.update({k: v for k, v in env.items() if v is not None})
    return subprocess.run([sys.executable, "-m", "ensettle.cli", *args], capture_output=True, text=True,
                          env=environ, cwd=cwd, timeout=120)


def test_help_lists_the_known_cells():
    proc = cli(["characterize", "--help"], {})
    assert proc.returncode == 0 and proc.stderr == ""
    flat = " ".join(proc.stdout.split())
    assert "--cells" in flat and names_all(flat, known_names())


@pytest.mark.parametrize("args,env,expected", [
    (["characterize", "--kinds", "pex,foo"], {}, "ensettle: error: --kinds: unknown netlist kind 'foo'; known kinds: pex, cdl"),
    (["characterize", "--cells", "NOPE_ASAP7_75t_R"], {}, "ensettle: error: --cells: unknown cell 'NOPE_ASAP7_75t_R'"),
    (["characterize", "--methods", "A,Z"], {}, "ensettle: error: --methods: unknown method 'Z'"),
    (["characterize"], {"PDK_ROOT": None}, "ensettle: error: PDK_ROOT is not set"),
    (["characterize"], {"PDK_ROOT": "NOKIT"}, "ensettle: error: no asap7 kit at "),
    (["verify", "missing.lib"], {}, "ensettle: error: verify: no such Liberty file: missing.lib"),
    (["verify", str(CASE)], {"PDK_ROOT": "NOKIT"}, "ensettle: error: no asap7 kit at "),
])
def test_installed_command(tmp_path, nokit, args, env, expected):
    """Exit 2, one stderr line, no traceback, nothing on stdout, no folder made (cwd is a fresh folder:
    the default --out and --runs would land there)."""
    env = {k: (str(nokit) if v == "NOKIT" else v) for k, v in env.items()}
    work = tmp_path / "work"
    work.mkdir()
    proc = cli(args, env, cwd=work)
    assert proc.returncode == 2, proc.stderr
    assert proc.stderr.startswith(expected) and proc.stderr.count("\n") == 1, proc.stderr
    assert proc.stdout == ""
    assert list(work.iterdir()) == []


@pytest.mark.parametrize("argv,says", [
    (["bench", "--cells", CELL], "no flip-flop among INVx1_ASAP7_75t_R"),
    (["bench", "--cells", "DFFHQNx9"], "unknown cell 'DFFHQNx9'"),
    (["bench", "--kinds", "spice"], "unknown netlist kind 'spice'"),
    (["bench", "--workers", "0"], "--workers: 0 workers"),
])
def test_bench_refuses_what_it_cannot_measure(argv, says, capsys, no_run, tmp_path):
    line = usage_error(argv + ["--out", str(tmp_path / "out")], capsys, no_run)
    assert says in line
    assert not (tmp_path / "out").exists()
