"""Cache of characterisations and builds"""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import cache, child  # noqa: E402

HEADER = """* tt distance_um=43 neighbours=2
.option seed=1
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param coupling_scale=1.0
.param wire_scale=1.0
.param distance_um=43
.param neighbours=2
"""


def project(tmp_path, header=HEADER, netlist=".subckt a x\n.ends\n", corner="tt"):
    root = tmp_path / "root"
    for part in cache.CHARACTERISATION_SOURCES:
        (root / part).mkdir(parents=True, exist_ok=True)
    (root / "model" / "characterise.py").write_text("# tables\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "SIGNOFF_CORNER": corner, "SPICE_USERINIT_DIR": str(run)}
    return root, environment


def key(tmp_path, **changes):
    root, environment = project(tmp_path, **changes)
    return cache.characterisation_key(environment, root)


def test_header_keeps_the_corner_and_drops_the_point():
    assert cache.header_lines(HEADER) == [".option seed=1", ".temp 25", ".param vdd=0.7", ".param res_scale=1.0",
                                          ".param cap_scale=1.0", ".param coupling_scale=1.0",
                                          ".param wire_scale=1.0"]


def test_points_of_one_corner_share_a_key(tmp_path):
    other = HEADER.replace("distance_um=43", "distance_um=15").replace("neighbours=2", "neighbours=8")
    assert key(tmp_path / "a") == key(tmp_path / "b", header=other)


@pytest.mark.parametrize("old, new", [(".param vdd=0.7", ".param vdd=0.665"), (".temp 25", ".temp 100"),
                                      (".param wire_scale=1.0", ".param wire_scale=2.0"),
                                      (".option seed=1", ".option seed=2")])
def test_a_corner_change_moves_the_key(tmp_path, old, new):
    assert key(tmp_path / "a") != key(tmp_path / "b", header=HEADER.replace(old, new))


def test_the_netlist_title_does_not_move_the_key(tmp_path):
    assert key(tmp_path / "a", netlist="* The cells of bench lane\n.subckt a x\n.ends\n") == \
        key(tmp_path / "b", netlist="* The cells of bench logic\n.subckt a x\n.ends\n")


def test_netlist_and_corner_name_move_the_key(tmp_path):
    base = key(tmp_path / "a")
    assert base != key(tmp_path / "b", netlist=".subckt a x y\n.ends\n")
    assert base != key(tmp_path / "c", corner="ss")


def test_a_source_change_moves_the_key(tmp_path):
    root, environment = project(tmp_path)
    before = cache.characterisation_key(environment, root)
    (root / "model" / "characterise.py").write_text("# tables, changed\n")
    assert cache.characterisation_key(environment, root) != before


def test_missing_inputs_fail(tmp_path):
    root, environment = project(tmp_path)
    with pytest.raises(cache.CacheError, match="SIGNOFF_NETLIST"):
        cache.characterisation_key({**environment, "SIGNOFF_NETLIST": ""}, root)
    Path(environment["SIGNOFF_HEADER"]).unlink()
    with pytest.raises(cache.CacheError, match="no file"):
        cache.characterisation_key(environment, root)


def test_comments_do_not_move_a_build(tmp_path):
    (tmp_path / "rtl").mkdir()
    source = tmp_path / "rtl" / "logic.sv"
    source.write_text("module a; endmodule\n")
    first = "// from /run/one\nlocalparam real A = 1.0;\n"
    second = "  // from /run/two\nlocalparam real A = 1.0;\n"
    assert cache.without_comments(first) == cache.without_comments(second) == "localparam real A = 1.0;"
    assert cache.build_key([cache.without_comments(first)], ["rtl"], tmp_path) == \
        cache.build_key([cache.without_comments(second)], ["rtl"], tmp_path)
    assert cache.build_key(["localparam real A = 1.5;"], ["rtl"], tmp_path) != \
        cache.build_key(["localparam real A = 1.0;"], ["rtl"], tmp_path)
    before = cache.build_key(["x"], ["rtl"], tmp_path)
    source.write_text("module b; endmodule\n")
    assert cache.build_key(["x"], ["rtl"], tmp_path) != before
    (tmp_path / "rtl" / "extra.sv").write_text("module c; endmodule\n")
    assert cache.build_key(["x"], ["rtl"], tmp_path) != before


def test_an_entry_is_complete_only_when_stored(tmp_path):
    table = tmp_path / "rx_cmp.json"
    table.write_text("{}")
    with cache.entry("characterise", "k1", tmp_path / "cache") as folder:
        assert not cache.complete(folder)
        folder.mkdir(parents=True)
        assert not cache.complete(folder)
        cache.store(folder, {"tables/rx_cmp.json": table}, "/run/one")
    assert cache.complete(folder)
    assert cache.origin(folder) == "/run/one"
    assert (folder / "tables" / "rx_cmp.json").read_text() == "{}"


def test_a_second_run_waits_for_the_first(tmp_path):
    table = tmp_path / "t.json"
    table.write_text("{}")
    seen = []

    def first():
        with cache.entry("build", "k", tmp_path / "cache") as folder:
            time.sleep(0.3)
            cache.store(folder, {"t.json": table}, "first")

    def second():
        time.sleep(0.1)
        with cache.entry("build", "k", tmp_path / "cache") as folder:
            seen.append(cache.complete(folder))

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen == [True]


def test_characterise_takes_a_stored_entry(tmp_path, monkeypatch, capsys):
    root, environment = project(tmp_path)
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    key = cache.characterisation_key(environment)
    table = tmp_path / "tx_drv.json"
    table.write_text('{"corner": "tt"}')
    log = tmp_path / "made.log"
    log.write_text("characterise: corner tt\n")
    with cache.entry("characterise", key) as folder:
        cache.store(folder, {"tables/tx_drv.json": table, "characterise.log": log}, "/run/one")
    work = tmp_path / "work"
    work.mkdir()
    tables = child.characterise(work)
    assert (tables / "tx_drv.json").read_text() == '{"corner": "tt"}'
    assert f"tables of cache entry {key}, made in /run/one" in (work / "characterise.log").read_text()
    assert "made in /run/one" in capsys.readouterr().out
