"""The extracted netlists really hold R and C (issue 6): the bitcell's RC extraction is checked,
and the check itself fails on a netlist stripped of its parasitics."""
import shutil

import pytest

from sram.bitcell import pex

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="magic not installed")


def test_bitcell_rc_extraction_holds_r_and_c():
    rc = pex.extract()
    n = pex.pex_counts(rc)
    assert n["X"] == 6 and n["R"] >= 10 and n["C"] >= 10, n


def test_count_sees_a_netlist_without_parasitics(tmp_path):
    rc = pex.extract()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(l for l in rc.read_text().splitlines() if l[:1] not in "RC"))
    n = pex.pex_counts(bare)
    assert n["R"] == 0 and n["C"] == 0 and n["X"] == 6
