"""Rows of the DLL lock bench (gen/dll/measure.py): a start that ends anywhere but 4T counts as a harmonic
lock and withholds the lock figures of its corner; the loop-capacitor row is read on the C-V curve."""
import pytest

from gen.dll import measure


def run(tau=320.0, harmonic=4, periods=120, vctl=0.86):
    return {"tau_mean": tau, "harmonic": harmonic, "periods_to_lock": periods, "dither_pp": 0.5,
            "phase_error_ps": 16 * tau - 4 * 1280.0, "vctl_end": vctl}


def rows_by_id(rows):
    return {(r["id"], r["corner"]): r["value"] for r in rows}


def test_all_starts_at_4t_give_the_worst_figures():
    locks = {"tt low_rail": run(319.0, periods=100), "tt high_rail": run(322.0, periods=150)}
    r = rows_by_id(measure.lock_rows(locks))
    assert r[("dll.harmonic_locks", "tt")] == 0
    assert r[("gen.lock_tauc", "tt")] == pytest.approx(322.0)
    assert r[("gen.lock_periods", "tt")] == 150
    assert r[("dll.static_phase_error", "tt")] == pytest.approx(abs(16 * 322.0 - 5120))


@pytest.mark.parametrize("bad", [run(480.0, harmonic=6), run(320.0, periods=None)])
def test_a_false_lock_or_no_lock_counts_and_withholds_the_lock_rows(bad):
    r = rows_by_id(measure.lock_rows({"ss_m20 low_rail": run(), "ss_m20 6T_point": bad}))
    assert r[("dll.harmonic_locks", "ss_m20")] == 1
    assert ("gen.lock_tauc", "ss_m20") not in r and ("gen.lock_periods", "ss_m20") not in r


def test_loopcap_density_is_interpolated_on_the_cv_points():
    lc = {f"cv_{x}": float(x) * 10 for x in measure.CV_BIAS}          # 10 fF/um2 per volt, linear
    assert measure.cv_at(lc, 0.8625) == pytest.approx(8.625)
    locks = {"ff_85 low_rail": run(vctl=1.06), "ff_85 high_rail": run(harmonic=6, vctl=1.2)}
    assert measure.lock_vctl("ff_85", locks) == [1.06]               # only runs that locked at 4T
    assert measure.lock_vctl("tt", locks) is None
