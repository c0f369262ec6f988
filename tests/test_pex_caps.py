"""The SRAM extractions' capacitance correction (magic issue 550): after it, every net's total C equals the
plain C extraction's, and the check that says so fails on a netlist that was not corrected."""
import pytest

from sram.bitcell.pex import grounded_caps_fixed
from upstream_edges.rowcell import net_total_caps

PLAIN = "C0 a b 0.5f\nC1 a vss 0.3f\nC2 b vss 0.2f\nC3 a t# 0.1f\nC4 t# vss 0.05f\nC5 a vdd 0.2f\n"
# extresist: a and b keep their coupling but a's nodes also carry it (doubled), t lost its coupling to a,
# vdd (no R) lost its coupling to a's renamed nodes
RC = "C0 a b 0.5f\nC1 a.t0 vss 0.5f\nC2 a.n0 vss 0.6f\nC3 b.t0 vss 0.7f\nC4 t.t0 vss 0.15f\n"


def test_net_totals_sum_resistor_nodes_and_couplings(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(PLAIN)
    assert net_total_caps(path) == pytest.approx({"a": 1.1, "b": 0.7, "t": 0.15, "vdd": 0.2})


def test_fixed_netlist_holds_each_nets_total(tmp_path, capsys):
    plain, rc = tmp_path / "plain.spice", tmp_path / "rc.spice"
    plain.write_text(PLAIN)
    rc.write_text(RC)
    assert net_total_caps(rc) == pytest.approx({"a": 1.6, "b": 1.2, "t": 0.15})     # a, b counted twice
    grounded_caps_fixed(rc, plain)
    now = net_total_caps(rc)
    for n in ("a", "b", "t"):       # a's lost couplings (to t and to vdd) stay on it, grounded
        assert now[n] == pytest.approx(net_total_caps(plain)[n])
    assert "now equals the plain extraction" in capsys.readouterr().out


def test_check_fails_when_a_total_is_off(tmp_path):
    plain, rc = tmp_path / "plain.spice", tmp_path / "rc.spice"
    plain.write_text(PLAIN)
    rc.write_text(RC.replace("C0 a b 0.5f", "C0 a b 0.3f"))     # a kept coupling that lost 0.2 fF on the way
    with pytest.raises(RuntimeError, match="differs from the plain extraction"):
        grounded_caps_fixed(rc, plain)


def test_check_fails_without_a_ground_net(tmp_path):
    plain, rc = tmp_path / "plain.spice", tmp_path / "rc.spice"
    plain.write_text(PLAIN.replace("vss", "gnd"))
    rc.write_text(RC.replace("vss", "gnd"))
    with pytest.raises(RuntimeError, match="no capacitor to 'vss'"):
        grounded_caps_fixed(rc, plain)
