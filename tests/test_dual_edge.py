"""The half-rate stage's bookkeeping of the four tap -> select cases (rising/falling event x q up/down)."""
from gen.ff.measure import detff_cases
from gen.stage.measure import combine_polarities


def timing(tcq_r, tcq_f, lmin, lmax, ok=1):
    return dict(tcq_r=tcq_r, tcq_f=tcq_f, tl2f=100.0, lmin=lmin, lmax=lmax, ok_half=ok, ok_3q=1)


def test_stage_takes_the_worse_polarity_and_keeps_all_four_cases():
    t = combine_polarities(timing(300, 310, 400, 1500), timing(305, 330, 450, 1400, ok=0))
    assert t["cases"] == {"rising event, q up": 300, "rising event, q down": 310,
                          "falling event, q up": 305, "falling event, q down": 330}
    assert (t["lmin"], t["lmax"]) == (450, 1400)          # setup and hold from the worse event polarity
    assert t["ok_half"] == 0                               # a failure at either polarity fails the stage
    assert max(t["cases"].values()) == 330


def run_of(events):
    """tb_detff_timing output for events k = 5.. given as (polarity, q direction, dq)."""
    out = {"il2f": 30.0, "iff": 15.0}
    for k, (pol, qup, dq) in enumerate(events, start=5):
        out.update({f"pol_{k}": pol, f"qup_{k}": qup, f"dq_{k}": dq, f"dk_{k}": dq / 2})
    return out


def test_detff_cases_spread_and_missing_toggles():
    ev = [(1, 1, 300), (-1, -1, 304), (1, 1, 302), (-1, 0, 0), (1, -1, 306), (-1, 1, 301), (1, -1, 308), (-1, 1, 303)]
    d = detff_cases(run_of(ev))
    assert d["cases"]["rising event, q up"] == 301
    assert d["cases"]["falling event, q down"] == 304
    assert abs(d["spread"] - (307 - 301)) < 1e-9
    assert d["toggles"] == 7 and d["missing"] == ""
    # one more event without a toggle and a case that never occurs are both reported
    d = detff_cases(run_of(ev[:3] + [(-1, 0, 0)] * 5))
    assert "falling/up" in d["missing"] and "of 7 toggles" in d["missing"]


def test_l2fd_rearms_only_below_the_stack_threshold():
    """The arming pfets (gate = kick) must be regular-vt: they re-arm a stack only once its kick is below ~0.5 V.
    The stacks are low-vt (rev 2), so a low-vt arming pfet would re-arm while the stale kick still turns the stack
    on (a false set). The tail stays VDD-gated: the vbn tail raised the kicks' low level and tb_stage_mc missed
    toggles (docs/analysis/dual-edge-stage.md)."""
    from pathlib import Path
    from gen.ff.mksch import parse
    devs = {d[0]: d for d in parse(Path("gen/l2f/l2f.spice"))["l2fd"]["devs"]}
    for arm, stack in (("EA1", "S1"), ("EB1", "R1")):
        assert devs[arm][2] == "pfet_01v8" and devs[arm][1][1] in ("xa", "xb")
        assert devs[stack][2] == "nfet_01v8_lvt" and devs[stack][1][1] == devs[arm][1][1]
    assert devs["NT"][1][1] == "vdd" and devs["NT"][2] == "nfet_01v8"
