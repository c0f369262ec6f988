"""Agreement as a regression: views compared by upstream_edges.agreement, and planted drifts
(upstream_edges.view_drift) that the comparison must catch (row reg.view_drift).

The tests that read build/ outputs of the bench stage (the macro's transistor March C-, the
view_drift driver's transistor runs) skip when those are missing outside CI and fail inside CI
(CI=true), where `make benches` has run first.
"""
import json
import os
import shutil

import pytest

from upstream_edges import agreement, event_model, patterns, results, runner, view_drift
from upstream_edges.patterns import load_pattern

CASES = runner.ROOT / "tests" / "cases"
CORE_EDGES = runner.BUILD / "core" / "edges"
needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def needs(path):
    if not path.exists():
        msg = f"{path.relative_to(runner.ROOT)} missing: run `make benches` first"
        if os.environ.get("CI"):
            pytest.fail(msg)
        pytest.skip(msg)
    return path


# ---------------------------------------------------------------- the framework on small traces

def test_compare_finds_each_difference():
    a = [(0, 1), (1, 2), (2, 3)]
    assert agreement.compare(a, list(a)) == []
    assert len(agreement.compare(a, [(0, 1), (1, 9), (2, 3)])) == 1
    assert agreement.compare(a, a[:2])                       # a missing record
    assert agreement.compare(a, [(0, 1), (2, 3), (1, 2)])    # same records, other order


def edges(times, stages=None, pulse=0):
    stages = stages or list(range(16, 16 - len(times), -1))
    return [dict(t=t, stage=s, pulse=pulse, level=(k + 1) % 2) for k, (t, s) in enumerate(zip(times, stages))]


def test_compare_edges_removes_one_latency_and_holds_the_rest():
    model = edges([0.0, 80.0, 160.0, 240.0])
    late = edges([500.0, 580.0, 660.0, 740.0])
    r = agreement.compare_edges(model, late, 20)
    assert r["ok"] and r["latency_ps"] == 500 and r["max_error_ps"] == 0
    bent = edges([500.0, 580.0, 685.0, 740.0])                # one edge 25 ps off
    r = agreement.compare_edges(model, bent, 20)
    assert not r["ok"] and r["max_error_ps"] == pytest.approx(25)
    assert agreement.compare_edges(model, bent, 30)["ok"]
    r = agreement.compare_edges(model, late[:3], 20)         # a missed edge
    assert not r["ok"] and r["unmatched"] == 1
    swapped = edges([500.0, 660.0, 580.0, 740.0])             # stages 15 and 14 out of order
    assert agreement.compare_edges(model, swapped, 200)["out_of_order"] == 2


def test_check_drifts_counts_only_drifts_that_break_agreement():
    beh = lambda s: [2 * x for x in s]              # noqa: E731
    tran = lambda s: [x + x for x in s]             # noqa: E731
    drifts = [agreement.Drift("plus_one", "behavioural", lambda: lambda s: [2 * x + (x == 3) for x in s]),
              agreement.Drift("silent", "transistor", lambda: lambda s: [x * 2 for x in s]),
              agreement.Drift("last_lost", "transistor", lambda: lambda s: [2 * x for x in s][:-1])]
    clean, res = agreement.check_drifts(beh, tran, [1, 2, 3, 4], drifts)
    assert clean == []
    assert [r.caught for r in res] == [True, False, True]
    # a clean pair that already disagrees catches nothing
    clean, res = agreement.check_drifts(beh, lambda s: [0] * len(s), [1, 2, 3, 4], drifts)
    assert clean and not any(r.caught for r in res)


# ---------------------------------------------------------------- SRAM: Verilog model vs transistor netlist

@needs_iverilog
def test_generated_march_testbench_equals_the_hand_written_one():
    from sram.macro import benches, views
    from test_sram_verilog import march_c_minus
    assert views.verilog_reads(benches.march_ops()) == march_c_minus()


@needs_iverilog
def test_pattern_operations_read_back_the_pattern_words():
    from sram.macro import views
    ops = views.ops_from_pattern(CASES / "random_1.pat")
    words = load_pattern(CASES / "random_1.pat")
    got = views.verilog_reads(ops)
    assert [a for a, _ in got] == list(range(16))
    assert [[(w >> m) & 1 for m in range(16)] for _, w in got] == words


@needs_iverilog
def test_model_drift_is_caught_by_the_transistor_march():
    from sram.macro import benches, views
    tran = views.march_transistor_reads(needs(views.MARCH_LOG))
    ops = benches.march_ops()
    assert agreement.compare(views.verilog_reads(ops), tran) == [], "the clean views must agree first"
    model = view_drift.drifted_model(runner.BUILD / "regress" / "test_model")
    diff = agreement.compare(views.verilog_reads(ops, model), tran)
    # March C- reads every word as FFFF twice: bit 9 stuck at 0 shows in all 32 of those reads
    assert len([d for d in diff if d.startswith("record")]) == 20 and "12 more" in diff[-1], diff


@needs_iverilog
def test_drifts_of_the_driver_are_caught_on_its_transistor_runs():
    """Re-hold the traces the view_drift driver measured (ngspice, clean and drifted netlist)."""
    from sram.macro import views
    detail = json.loads(needs(runner.BUILD / "regress" / "view_drift.json").read_text())["sram"]
    ops = [tuple(o) for o in detail["ops"]]
    tran = {k: [tuple(r) for r in v] for k, v in detail["transistor"].items()}
    assert len(tran["clean"]) == len(views.reads_of(ops)) > 0
    beh = views.verilog_reads(ops)
    assert agreement.compare(beh, tran["clean"]) == []
    assert agreement.compare(beh, tran["drift"]) != []
    model = view_drift.drifted_model(runner.BUILD / "regress" / "test_model")
    assert agreement.compare(views.verilog_reads(ops, model), tran["clean"]) != []
    # the drifted netlist differs from the clean one in exactly the two swapped din lines
    folder = runner.BUILD / "regress" / "sram"
    a = (folder / "sram16x16_clean.spice").read_text().splitlines()
    b = (folder / "sram16x16_drift.spice").read_text().splitlines()
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and [x.split()[0] for x, _ in changed] == ["xcol3", "xcol4"]


def test_drift_anchor_must_exist():
    with pytest.raises(RuntimeError):
        view_drift.replace_once("abc", "zz", "y", "test")
    with pytest.raises(RuntimeError):
        view_drift.replace_once("aa", "a", "y", "test")


# ---------------------------------------------------------------- event model: its own tests on a drifted copy

def test_event_model_drift_is_caught_by_its_own_tests(tmp_path):
    r = view_drift.event_model_drift(tmp_path)
    assert r["clean"]["passed"], r["clean"]["tail"]
    assert str(tmp_path) in r["drift"]["module"]
    assert not r["drift"]["passed"] and "failed" in r["drift"]["tail"][-1], r["drift"]["tail"]
    assert r["caught"]


def test_view_drift_row_written_and_nothing_missed():
    rows = json.loads(needs(results.RESULTS / "view_drift.json").read_text())
    assert [r["id"] for r in rows] == ["reg.view_drift"]
    assert rows[0]["value"] == 0, rows[0]["note"]
    assert rows[0]["note"].count("caught") == 3


# ---------------------------------------------------------------- generator: event model vs the transistor core

def core_edge_files():
    return sorted(CORE_EDGES.glob("*.json")) if CORE_EDGES.is_dir() else []


# build/core/edges/<pattern>__<corner>.json: {"tauC", "tauX", "periods", "edges": [{"t" ps, "stage", "pulse",
# "level"}]}, the event model's own JSON form, written by the core's bench once the core exists
@pytest.mark.skipif(not core_edge_files(), reason="no transistor core edges yet (build/core/edges/<pattern>__<corner>"
                    ".json): the core is not built, so the event model has no transistor view to agree with")
@pytest.mark.parametrize("path", core_edge_files(), ids=lambda p: p.stem)
def test_event_model_agrees_with_transistor_core_edges(path):
    got = json.loads(path.read_text())
    pat = load_pattern(CASES / f"{path.stem.split('__')[0]}.pat")
    res = event_model.simulate(event_model.registers_from_pattern(pat), got["tauC"], got["tauX"],
                               periods=got["periods"])
    model = [dict(t=e.time, stage=e.stage, pulse=e.pulse, level=e.level) for e in res.edges]
    r = agreement.compare_edges(model, got["edges"], tol_ps=20)
    assert r["ok"], r
    assert patterns.N_STAGES == res.N
