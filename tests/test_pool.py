import subprocess
from pathlib import Path

import pytest

from bidex.base import pool as pool_module
from bidex.base.errors import DeckError
from bidex.base.kit import Kit
from bidex.base.pool import Deck, Pool, error_excerpt

PARM = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

INVERTER = """* {title}
.lib {models} mos_tt
.include {netlist}
vdd vdd 0 1.2
va a 0 pwl(0 0 20p 0 40p 1.2)
x1 y a vdd 0 {cell}
c1 y 0 5f
{extra}
.control
{control}
.endc
.end
"""

TRAN = """tran 1p 100p
meas tran t_fall when v(y)=0.6 fall=1
echo "t_fall $&t_fall" > result.txt"""


def inverter(title, models="cornerMOSlv.lib", netlist="sg13g2_stdcell.spice", cell="sg13g2_inv_1",
             extra="", control=TRAN):
    return INVERTER.format(title=title, models=models, netlist=netlist, cell=cell, extra=extra, control=control)


def cache_files(build):
    return sorted(path.name for path in (build / "cache").iterdir())


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


@pytest.fixture
def pool(kit, build):
    return Pool(kit, build, jobs=2, quiet=True)


# RUN AND CACHE

def test_deck_runs_then_hits_the_cache(kit, build, pool, monkeypatch):
    deck = Deck("sg13g2_inv_1.tran", inverter("inverter fall", models=kit.models, netlist=kit.spice))
    first = pool.run([deck])
    assert first[0].startswith("t_fall ")
    assert 30e-12 < float(first[0].split()[1]) < 90e-12
    assert (pool.decks_run, pool.cache_hits) == (1, 0)
    assert pool.ngspice_seconds > 0

    def no_start(*args, **kwargs):
        raise AssertionError("ngspice started on a cached deck")

    monkeypatch.setattr(pool_module.subprocess, "run", no_start)
    again = Pool(kit, build, jobs=2, quiet=True)
    assert again.run([deck]) == first
    assert (again.decks_run, again.cache_hits, again.ngspice_seconds) == (0, 1, 0.0)


def test_results_come_back_in_order(pool):
    decks = [Deck(f"order.{n}", inverter(f"order {n}", extra=f"c2 y 0 {n + 1}f")) for n in range(4)]
    results = pool.run(decks)
    fall = [float(text.split()[1]) for text in results]
    assert fall == sorted(fall)
    assert pool.decks_run == 4


def test_progress_lines(kit, build, capsys):
    deck = Deck("progress", inverter("progress"))
    Pool(kit, build, jobs=1).run([deck])
    Pool(kit, build, jobs=1).run([deck])
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("progress: ") and lines[0].endswith(" s")
    assert lines[1] == "progress: cached"
    Pool(kit, build, jobs=1, quiet=True).run([deck])
    assert capsys.readouterr().err == ""


def test_atomic_write_leaves_no_temporary(build, pool):
    pool.run([Deck("atomic", inverter("atomic"))])
    names = cache_files(build)
    assert len(names) == 1 and names[0].endswith(".txt")
    assert not list(build.rglob("*.tmp"))


# KEY

def test_key_lists_every_file_ngspice_opens(kit, pool):
    header = pool.written(Deck("key", inverter("key"))).split("* key")[0].splitlines()
    assert header[0].startswith("* simulator ngspice-45")
    assert header[1] == f"* pdk {kit.root}"
    shown = [line.split()[3] for line in header[2:]]
    assert all(line.startswith("* sha256 ") for line in header[2:])
    for name in (".spiceinit", "libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/r3_cmc.osdi",
                 "libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                 PARM, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"):
        assert name in shown
    assert len(shown) == len(set(shown))


def test_spiceinit_copy_runs_one_thread(kit, build, pool):
    for folder in (build / "runs").iterdir():
        text = (folder / ".spiceinit").read_text()
        assert text.startswith(kit.spiceinit.read_text().rstrip("\n"))
        assert text.splitlines()[-1] == "set num_threads=1"


def test_nested_model_change_misses_the_cache(tmp_path, copied_kit):
    copy = Kit(root=copied_kit)
    pool = Pool(copy, tmp_path / "build", jobs=1, quiet=True)
    deck = Deck("nested", inverter("nested"))
    before = pool.written(deck)
    key = pool.key(deck)
    pool.run([deck])

    with open(copied_kit / PARM, "a") as stream:
        stream.write("* one more comment line\n")
    after = pool.written(deck)
    assert pool.key(deck) != key
    changed = [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]
    assert len(changed) == 1
    assert changed[0][0].endswith(PARM) and changed[0][1].endswith(PARM)
    assert before.endswith(deck.text) and after.endswith(deck.text)

    pool.run([deck])
    assert (pool.decks_run, pool.cache_hits) == (2, 0)
    pool.run([deck])
    assert (pool.decks_run, pool.cache_hits) == (2, 1)


def test_pdk_path_is_in_the_key(tmp_path, kit, copied_kit, pool):
    copy = Pool(Kit(root=copied_kit), tmp_path / "copy", jobs=1, quiet=True)
    deck = Deck("where", inverter("where"))
    original = pool.written(deck).splitlines()
    copied = copy.written(deck).splitlines()
    assert len(original) == len(copied)
    changed = [(old, new) for old, new in zip(original, copied) if old != new]
    assert changed == [(f"* pdk {kit.root}", f"* pdk {copied_kit.resolve()}")]
    assert pool.key(deck) != copy.key(deck)


def test_reference_forms(tmp_path, pool):
    folder = tmp_path / "model files"
    folder.mkdir()
    (folder / "outer.lib").write_text(".LIB typical\n  .INCLUDE 'inner.lib'\n.ENDL typical\n")
    (folder / "inner.lib").write_text("* inner\n.include \"deeper.lib\"\n")
    (folder / "deeper.lib").write_text("* deeper\n")
    (folder / "quoted.inc").write_text("* quoted\n")
    text = (f"* forms\n.lib '{folder}/outer.lib' typical\n.Include \"{folder}/quoted.inc\"\n"
            ".control\n.include /no/such/file.spice\n.lib /no/such/library.lib tt\n.endc\n.end\n")
    written = pool.written(Deck("forms", text)).splitlines()
    shown = [line.split(" ", 3)[3] for line in written if line.startswith("* sha256")]
    assert shown[-4:] == [str(folder / name) for name in ("outer.lib", "inner.lib", "deeper.lib", "quoted.inc")]

    (folder / "deeper.lib").unlink()
    with pytest.raises(DeckError, match="deeper.lib not found") as caught:
        pool.written(Deck("forms", text))
    assert "deck forms" in str(caught.value)


def test_missing_include_names_the_file(build, pool):
    absent = build.parent / "absent.spice"
    deck = Deck("absent", inverter("absent", netlist=absent))
    with pytest.raises(DeckError) as caught:
        pool.run([deck])
    assert str(absent) in str(caught.value)
    assert "deck absent" in str(caught.value)
    assert pool.decks_run == 0


# FAILURES

FAILING = {
    "unknown_subckt": (dict(cell="sg13g2_inv_9"), "unknown subckt"),
    "unknown_section": (dict(models="cornerMOSlv.lib mos_xx"), "section definition mos_xx not found"),
    "failing_meas": (dict(control=TRAN.replace("=0.6", "=5")), "out of interval"),
    "unknown_command": (dict(control="op\nfrobnicate\necho ok > result.txt"), "no such command available"),
    "missing_vector": (dict(control="op\necho ok > result.txt\nprint v(nowhere) >> result.txt"),
                       "is not available"),
    "dropped_line": (dict(extra="r1 y"), "ignored"),
    "undefined_parameter": (dict(extra="r2 y 0 {unset}"), "Undefined parameter"),
    "no_result": (dict(control="op"), "no result.txt"),
}

ZERO_EXIT = {"failing_meas", "unknown_command", "missing_vector", "dropped_line"}


def assert_failed_run(error, build):
    deck_path = Path(error.deck)
    assert str(deck_path) in str(error)
    assert deck_path.is_file() and deck_path.with_suffix(".log").is_file()
    assert deck_path.parent.parent == (build / "runs").resolve()
    assert cache_files(build) == []


@pytest.mark.parametrize("case", sorted(FAILING))
def test_failed_run_is_not_cached(case, build, pool):
    options, expected = FAILING[case]
    with pytest.raises(DeckError) as caught:
        pool.run([Deck(f"fail.{case}", inverter(case, **options))])
    assert expected in str(caught.value)
    if case in ZERO_EXIT:
        assert "(error in the log)" in str(caught.value)
    assert_failed_run(caught.value, build)


def test_failing_check_is_not_cached(build, pool):
    def too_slow(text):
        if float(text.split()[1]) > 1e-12:
            raise ValueError(f"fall time {text.split()[1]} past 1 ps")

    with pytest.raises(DeckError, match="past 1 ps") as caught:
        pool.run([Deck("fail.check", inverter("check"), too_slow)])
    assert_failed_run(caught.value, build)
    assert (Path(caught.value.deck).parent / "result.txt").is_file()


def test_a_result_that_is_not_finite_fails_naming_the_deck(build, pool):
    from bidex.base.decks import check_blocks

    # ngspice refuses 0 / 0 itself, so the result line is echoed as a measurement would print it
    control = 'op\necho "run 0 rise" > result.txt\necho "ratio = nan" >> result.txt'
    with pytest.raises(DeckError, match="not a finite number") as caught:
        pool.run([Deck("fail.nan", inverter("nan", control=control), check_blocks("run", ["ratio"], 1))])
    assert "fail.nan" in str(caught.value)
    assert_failed_run(caught.value, build)


def test_no_new_deck_after_a_failure(kit, build):
    pool = Pool(kit, build, jobs=1, quiet=True)
    decks = [Deck("first.bad", inverter("bad", cell="sg13g2_inv_9"))]
    decks += [Deck(f"after.{n}", inverter(f"after {n}")) for n in range(3)]
    with pytest.raises(DeckError, match="first.bad"):
        pool.run(decks)
    assert pool.decks_run == 1


def test_recovered_warnings_are_not_failures(pool):
    text = "* floating\ni1 0 a 1\nr1 a b 1\nc1 b 0 1p\n.control\nop\necho ok > result.txt\n.endc\n.end\n"
    assert pool.run([Deck("recovered", text)]) == ["ok\n"]


def test_log_lines_of_real_runs(tmp_path, kit, pool):
    folder = tmp_path / "direct"
    folder.mkdir()
    (folder / ".spiceinit").write_text(pool.spiceinit)
    logs = {}
    for name, text in (("good", inverter("good")),
                       ("bad_lib", inverter("bad lib", models="/no/such/cornerMOSlv.lib"))):
        (folder / f"{name}.sp").write_text(text)
        subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder, env=pool.environment,
                       capture_output=True)
        logs[name] = (folder / f"{name}.log").read_text()
    assert error_excerpt(logs["good"]) == []
    excerpt = error_excerpt(logs["bad_lib"])
    assert excerpt[0] == "Error: Could not find library file /no/such/cornerMOSlv.lib"
    assert "ERROR: fatal error in ngspice, exit(1)" in excerpt


# WORKERS

def test_workers_never_share_a_folder(kit, build):
    pool = Pool(kit, build, jobs=3, quiet=True)
    control = ("shell 'date +%s.%N > result.txt'\nshell 'pwd >> result.txt'\n" + TRAN.replace("> result", ">> result")
               + "\nshell 'date +%s.%N >> result.txt'")
    decks = [Deck(f"folder.{n}", inverter(f"folder {n}", control=control)) for n in range(6)]
    spans = {}
    for text in pool.run(decks):
        start, folder, _, end = text.split("\n")[:4]
        spans.setdefault(Path(folder).name, []).append((float(start), float(end)))
    assert set(spans) <= {"w0", "w1", "w2"}
    assert len(spans) >= 2
    assert sum(len(runs) for runs in spans.values()) == 6
    for runs in spans.values():
        runs.sort()
        assert all(end < next_start for (_, end), (next_start, _) in zip(runs, runs[1:]))
    assert {path.name for path in (build / "runs").iterdir()} == {"w0", "w1", "w2"}


# COUNTS

def test_model_loads_and_analyses_are_counted_outside_and_inside_control():
    from bidex.base.pool import deck_counts

    text = ("* title\n.lib models.lib mos_tt\n.include cells.spice\n.control\ntran 1p 1n\n"
            "* .lib inside a comment\nop\ntran 1p 2n\n.endc\n.end\n")
    assert deck_counts(text) == (1, 3)
    assert deck_counts(inverter("counts")) == (1, 1)


def test_the_summary_counts_only_decks_that_ran(kit, build):
    pool = Pool(kit, build, jobs=1, quiet=True)
    pool.run([Deck("summary", inverter("summary"))])
    pool.run([Deck("summary", inverter("summary"))])
    assert pool.summary().startswith("1 decks run and 1 from the cache, ngspice ")
    assert pool.summary().endswith("on 1 workers, 1 model loads, 1 analyses")


def test_a_paused_analysis_is_no_failure_but_a_lone_doanalyses_line_is():
    paused = "1 : condition met: stop  when time > 1.2e-09\ndoAnalyses: Too many iterations without convergence\n"
    assert error_excerpt(paused) == []
    assert error_excerpt("2 : condition met: stop  when time > 1e-9\n\ndoAnalyses: pause requested\n") == []
    lone = "tran simulation interrupted\ndoAnalyses: Too many iterations without convergence\n"
    assert error_excerpt(lone)[0].startswith("doAnalyses")
    assert error_excerpt("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]
