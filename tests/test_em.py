"""The drawn core's DC paths (rebanto.em): current against the kit's limits, resistance, and the table's reader."""

import pytest

from conftest import CASES
from rebanto import MeasurementError, em


def seg(layer, width=0.0, cuts=0, length=0.0, share=1.0, path="p", name="s"):
    return em.Segment(path, name, layer, width, cuts, length, share)


def test_metal_and_cut_limits_are_the_kits():
    # 10 mA a half through 2 um of metal 3 (6.8 mA/um): 0.735; through 1 um, twice that
    assert em.worst([seg("m3", width=2.0, length=5)], 10e-3)[0] == pytest.approx(10 / 13.6)
    assert em.worst([seg("m3", width=1.0, length=5)], 10e-3)[0] == pytest.approx(20 / 13.6)
    # half of 10 mA through 10 via2 cuts (0.48 mA each); 20 cuts halve it
    assert em.worst([seg("v2", cuts=10, share=0.5)], 10e-3)[0] == pytest.approx(5 / 4.8)
    assert em.worst([seg("v2", cuts=20, share=0.5)], 10e-3)[0] == pytest.approx(2.5 / 4.8)
    # metal 2 at 2.8 mA/um, a via1 cut at 0.29 mA: the thinner metal and the weaker cut
    assert em.worst([seg("m2", width=1.0, length=1)], 1e-3)[0] == pytest.approx(1 / 2.8)
    assert em.worst([seg("v1", cuts=1)], 1e-3)[0] == pytest.approx(1 / 0.29)


def test_the_worst_segment_is_picked_in_either_order():
    a = seg("m4", width=3.0, length=1, name="a")            # 10 mA / 20.4 mA
    b = seg("mcon", cuts=20, share=0.5, name="b")          # 5 mA / 7.2 mA
    for order in ([a, b], [b, a]):
        ratio, worst = em.worst(order, 10e-3)
        assert worst is b and ratio == pytest.approx(5 / 7.2)


def test_path_resistance_stages_in_series_branches_in_parallel():
    segments = [seg("m3", width=2.0, length=10.0, path="vdd", name="bus"),              # 0.235 ohm
                seg("v2", cuts=10, share=0.5, path="vdd", name="heads"),               # two branches of
                seg("v2", cuts=10, share=0.5, path="vdd", name="heads"),               # 0.341 ohm: 0.1705
                seg("m1", width=1.0, length=4.0, path="vss", name="bar")]              # 0.5 ohm
    ohm = em.path_ohm(segments)
    assert ohm["vdd"] == pytest.approx(0.047 * 5 + 3.41 / 10 / 2)
    assert ohm["vss"] == pytest.approx(0.5)


def test_the_case_table_reads_with_its_worst():
    segments = em.read_table(CASES / "dc_paths.txt")
    assert len(segments) == 4
    ratio, worst = em.worst(segments, 5e-3)
    assert worst.name == "head_mcon" and ratio == pytest.approx(1.25 / 1.44)


def test_comp_post_prints_em_ratio_from_half_the_supply_current(tmp_path, post_runner):
    from test_comp import G_LIN, LIN_POUT, pout_to_vo, write_run
    # 10 mA of supply current in every step: 5 mA a half, the case table's worst 0.8681
    code, fig, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT]))
    assert code == 0, err
    assert fig["idd_ma"] == pytest.approx(10.0, rel=1e-9)
    assert fig["i_half_ma"] == pytest.approx(5.0, rel=1e-9)
    assert fig["em_ratio"] == pytest.approx(1.25 / 1.44, rel=1e-9)


def test_comp_post_fails_without_the_table(tmp_path, post_runner, monkeypatch):
    from test_comp import G_LIN, LIN_POUT, pout_to_vo, write_run
    run = write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT])
    monkeypatch.setattr("rebanto.em.TABLE", str(tmp_path / "absent.txt"))
    monkeypatch.delenv("REBANTO_DC_PATHS", raising=False)
    from rebanto import post
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert post.main(["comp"]) == 1


@pytest.mark.parametrize("line, what", [
    ("source_p strap m3 2.0 0 10.0", "columns"),
    ("source_p strap m3 two 0 10.0 1", "not a number"),
    ("source_p strap m3 nan 0 10.0 1", "not finite"),
    ("source_p strap m7 2.0 0 10.0 1", "none of"),
    ("source_p strap m3 2.0 0 10.0 0", "share"),
    ("source_p strap m3 2.0 0 10.0 1.5", "share"),
    ("source_p vias v2 1.0 4 0 1", "cut array"),
    ("source_p vias v2 0 0 0 1", "cut array"),
    ("source_p strap m3 0 0 10.0 1", "metal"),
])
def test_a_garbled_table_fails(tmp_path, line, what):
    path = tmp_path / "dc_paths.txt"
    path.write_text("# path segment layer width_um cuts length_um share\n" + line + "\n")
    with pytest.raises(MeasurementError, match=what):
        em.read_table(path)


def test_a_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        em.read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(MeasurementError, match="no segment"):
        em.read_table(tmp_path / "empty.txt")


def test_no_current_or_no_segment_fails():
    with pytest.raises(MeasurementError):
        em.worst([seg("m3", width=1.0)], 0.0)
    with pytest.raises(MeasurementError):
        em.worst([seg("m3", width=1.0)], float("nan"))
    with pytest.raises(MeasurementError):
        em.worst([], 1e-3)
