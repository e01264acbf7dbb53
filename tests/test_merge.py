# ---------------------------------------------------------------------------
# test_merge.py  merging of parallel extracted devices
# ---------------------------------------------------------------------------

from spantick.merge import merge

EXTRACTED = """* cell, extracted by Magic
.subckt cell vdd vss vgl out
X0 mid vgl vdd vdd sg13_hv_pmos ad=0.37p pd=2.74u as=0.37p ps=2.74u w=1u l=20u
X1 vdd vgl mid vdd sg13_hv_pmos ad=0.37p pd=2.74u as=0.37p ps=2.74u w=1u l=20u
X2 out vgl mid vdd sg13_hv_pmos ad=0.37p pd=2.74u as=0.37p ps=2.74u w=1u l=20u
X3 out vgl vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.15u l=0.13u
X4 vss out vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.15u l=0.13u
X5 vss end vss rppd l=490u w=0.5u
X6 vss end vss rppd l=490u w=0.5u
Rfloat0 end 0 1e15
C0 out vss 1.5f
C1 vss out 0.5f
C2 end out 0.3f
C3 end vss 0.2f
.ends cell
"""


def test_parallel_units_merge(tmp_path):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(EXTRACTED)
    total, merged, caps, dropped = merge(source, target)
    text = target.read_text()
    assert (total, merged, caps, dropped) == (7, 4, 1, 2)
    assert "mid vgl vdd vdd sg13_hv_pmos" in text and "m=2" in text
    assert "rppd" not in text and "Rfloat0 end 0 1e15" in text


def test_unequal_areas_keep_orientation(tmp_path):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(EXTRACTED)
    merge(source, target)
    text = target.read_text()
    assert "out vgl vss vss sg13_lv_nmos" in text
    assert "vss out vss vss sg13_lv_nmos" in text


def test_dummy_net_joins_vss(tmp_path):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(EXTRACTED)
    merge(source, target)
    lines = [line for line in target.read_text().splitlines() if line.startswith("C")]
    assert lines == ["C0 out vss 2.3e-15"]
