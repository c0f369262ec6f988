"""Pattern file format, loader errors and the check CLI."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest
from hypothesis import given, settings, strategies as st

from upstream_edges.patterns import (PatternError, load_pattern, slot_to_stage,
                                     slot_toggles, stage_to_slot)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOOD = sorted(CASES.glob("*.pat"))


def cyclic_gaps(bits):
    pos = [k for k, b in enumerate(bits) if b]
    return [(pos[(n + 1) % len(pos)] - pos[n]) % len(bits) or len(bits)
            for n in range(len(pos))]


def test_expected_good_cases_present():
    names = {p.name for p in GOOD}
    assert {"all_toggle.pat", "single_edge.pat", "pulse_train_640ps.pat",
            "width_sweep.pat", "random_1.pat", "random_2.pat"} <= names


@pytest.mark.parametrize("path", GOOD, ids=lambda p: p.name)
def test_good_cases_load(path):
    pat = load_pattern(path)
    assert len(pat) == 16 and all(len(w) == 16 for w in pat)
    assert all(b in (0, 1) for b in slot_toggles(pat))
    assert path.read_text().startswith("#"), "each case needs a header comment"


def test_cases_match_their_description():
    assert slot_toggles(load_pattern(CASES / "all_toggle.pat")) == [1] * 256
    assert sum(slot_toggles(load_pattern(CASES / "single_edge.pat"))) == 1
    train = slot_toggles(load_pattern(CASES / "pulse_train_640ps.pat"))
    assert cyclic_gaps(train) == [8] * (256 // 8)       # 8 slots * 80 ps = 640 ps
    sweep = slot_toggles(load_pattern(CASES / "width_sweep.pat"))
    gaps = cyclic_gaps(sweep)
    assert sweep[0] == 1
    assert gaps[:-1] == list(range(1, len(gaps)))        # widths 1,2,3,... slots
    assert sum(gaps) == 256
    walk = slot_toggles(load_pattern(CASES / "wide_walk.pat"))
    assert set(cyclic_gaps(walk)) == {8, 9} and sum(cyclic_gaps(walk)) == 256
    assert {n % 16 for n, b in enumerate(walk) if b} == set(range(16))   # every stage
    assert all(any(walk[16 * k:16 * k + 16]) for k in range(16))          # every period


def test_random_cases_regenerate_from_their_seed():
    spec = importlib.util.spec_from_file_location("make_random", CASES / "make_random.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for name, seed in mod.SEEDS.items():
        assert (CASES / name).read_text() == mod.render(name, seed)
        assert f"Random({seed})" in (CASES / name).read_text()


def test_slot_order_and_stage_mapping():
    pat = [[0] * 16 for _ in range(16)]
    pat[3][5] = 1
    flat = slot_toggles(pat)
    assert flat.index(1) == 3 * 16 + 5
    assert [slot_to_stage(m) for m in range(16)] == list(range(16, 0, -1))
    assert all(stage_to_slot(slot_to_stage(m)) == m for m in range(16))
    with pytest.raises(ValueError):
        slot_to_stage(16)


# Committed bad inputs: (file, line the error must name; None = "PATH: ...").
BAD = [("wrong_width.pat", 4, "expected 16 bits"),
       ("bad_char.pat", 3, "bad character '2'"),
       ("too_few_words.pat", 17, "expected 16 words, found 15"),
       ("too_many_words.pat", 19, "too many words"),
       ("empty.pat", None, "no pattern words")]


@pytest.mark.parametrize("name,line,reason", BAD)
def test_bad_cases(name, line, reason):
    path = CASES / "bad" / name
    with pytest.raises(PatternError) as exc:
        load_pattern(path)
    msg = str(exc.value)
    assert "\n" not in msg
    prefix = f"{path}:{line}: " if line else f"{path}: "
    assert msg.startswith(prefix), msg
    assert reason in msg
    if line:  # the named line really is the offending one / end of file
        lines = path.read_text().splitlines()
        assert line == len(lines) or lines[line - 1].split("#")[0].strip()


def test_missing_file(tmp_path):
    path = tmp_path / "nope.pat"
    with pytest.raises(PatternError, match=r"^.*nope\.pat: file not found$"):
        load_pattern(path)


def _write(tmp_path, body_lines):
    path = tmp_path / "gen.pat"
    path.write_text("\n".join(body_lines) + "\n")
    return path


@settings(max_examples=60, deadline=None)
@given(data=st.data())
def test_generated_errors_name_the_line(tmp_path_factory, data):
    tmp_path = tmp_path_factory.mktemp("gen")
    words = ["".join(data.draw(st.sampled_from("01")) for _ in range(16))
             for _ in range(16)]
    lines, word_line = [], []
    for w in words:  # interleave comments, blanks and padding
        for _ in range(data.draw(st.integers(0, 2))):
            lines.append(data.draw(st.sampled_from(["", "# c", "   ", "\t# x 2"])))
        lines.append(data.draw(st.sampled_from(["{}", "  {}", "{}  # ok", "\t{}"])).format(w))
        word_line.append(len(lines))
    path = _write(tmp_path, lines)
    assert load_pattern(path) == [[int(c) for c in w] for w in words]

    k = data.draw(st.integers(0, 15))
    kind = data.draw(st.sampled_from(["width", "char"]))
    bad = list(lines)
    bad[word_line[k] - 1] = (words[k][:-1] if kind == "width"
                             else words[k][:7] + "x" + words[k][8:])
    path = _write(tmp_path, bad)
    with pytest.raises(PatternError) as exc:
        load_pattern(path)
    assert str(exc.value).startswith(f"{path}:{word_line[k]}: ")


def run_cli(*files):
    return subprocess.run([sys.executable, "-m", "upstream_edges.patterns", "check",
                           *map(str, files)], capture_output=True, text=True, cwd=ROOT)


def test_cli_ok():
    r = run_cli(*GOOD)
    assert r.returncode == 0 and r.stderr == ""
    out = r.stdout.splitlines()
    assert len(out) == len(GOOD)
    for path, line in zip(GOOD, out):
        assert line.startswith(f"{path}: ok, {sum(slot_toggles(load_pattern(path)))} edges, narrowest pulse ")


@pytest.mark.parametrize("name,line,reason", BAD)
def test_cli_bad_exits_2_with_one_line(name, line, reason):
    bad = CASES / "bad" / name
    r = run_cli(GOOD[0], bad, GOOD[1])   # stops at the first bad file
    assert r.returncode == 2
    out = r.stdout.splitlines()
    assert len(out) == 1 and out[0].startswith(
        f"{GOOD[0]}: ok, {sum(slot_toggles(load_pattern(GOOD[0])))} edges")
    err = r.stderr.splitlines()
    assert len(err) == 1 and err[0].startswith(f"{bad}:") and reason in err[0]


def test_narrowest_pulse():
    from upstream_edges.patterns import load_pattern, narrowest_pulse
    cases = pathlib.Path(__file__).parent / "cases"
    assert narrowest_pulse(load_pattern(cases / "all_toggle.pat")) == 1
    assert narrowest_pulse(load_pattern(cases / "pulse_train_640ps.pat")) == 8
    assert narrowest_pulse(load_pattern(cases / "single_edge.pat")) is None
    word = [0] * 16
    pat = [list(word) for _ in range(16)]
    pat[0][3] = 1
    pat[15][15] = 1          # 256 - 255 + 3 = 4 slots across the loop boundary
    assert narrowest_pulse(pat) == 4
