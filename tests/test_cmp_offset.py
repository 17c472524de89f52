import pytest

from benches import cmp_offset

RUN = """offset_lo_mv = {lo}
offset_hi_mv = {hi}
cmp_offset_mv = {big}
decision_ns = 1.3400
cpu_s = 30.0000
"""


def write_run(folder, corner, sample, lo, hi):
    run = folder / "cmp_offset" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    big = lo if abs(lo) >= abs(hi) else hi
    (run / "command.log").write_text(RUN.format(lo=lo, hi=hi, big=big))


# FIGURES OF ONE RUN

def test_figures_pick_larger_offset_in_both_orders():
    params = {"offset_lo_v": 0.001, "offset_hi_v": -0.003, "decision_ns": 1.5}
    assert cmp_offset.figures(params, 12.0)["cmp_offset_mv"] == pytest.approx(-3.0)
    params = {"offset_lo_v": -0.003, "offset_hi_v": 0.001, "decision_ns": 1.5}
    found = cmp_offset.figures(params, 12.0)
    assert found["cmp_offset_mv"] == pytest.approx(-3.0)
    assert found["offset_lo_mv"] == pytest.approx(-3.0)
    assert found["offset_hi_mv"] == pytest.approx(1.0)


def test_read_run_known_values(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# zq_sweep\n" + RUN.format(lo=0.5, hi=-1.25, big=-1.25))
    found = cmp_offset.read_run(log)
    assert found["offset_lo_mv"] == 0.5
    assert found["offset_hi_mv"] == -1.25
    assert found["cmp_offset_mv"] == -1.25


def test_read_run_missing_or_garbled_raises(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_lo_mv = 0.5\n")
    with pytest.raises(ValueError):
        cmp_offset.read_run(log)
    log.write_text(RUN.format(lo="nan", hi=1.0, big=1.0))
    with pytest.raises(ValueError):
        cmp_offset.read_run(log)
    log.write_text(RUN.format(lo="0.5mV", hi=1.0, big=1.0))
    with pytest.raises(ValueError):
        cmp_offset.read_run(log)


# SPREAD

def test_spread_known_answer():
    found = cmp_offset.spread([1.0, 2.0, 3.0, 4.0])
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(1.2909944, rel=1e-6)
    assert found["low"] == pytest.approx(2.5 - 3 * 1.2909944, rel=1e-6)
    assert found["high"] == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)


def test_spread_too_few_or_not_finite_raises():
    with pytest.raises(ValueError):
        cmp_offset.spread([1.0])
    with pytest.raises(ValueError):
        cmp_offset.spread([1.0, float("inf")])


def test_summary_groups_corners(tmp_path):
    for sample, (lo, hi) in enumerate([(1.0, -2.0), (-1.0, 2.0), (0.5, -0.5)], start=1):
        write_run(tmp_path, "tt", sample, lo, hi)
    write_run(tmp_path, "slow", 1, 3.0, 0.0)
    write_run(tmp_path, "slow", 2, 1.0, 0.0)
    groups = cmp_offset.collect(tmp_path)
    assert sorted(groups) == ["slow", "tt"]
    assert len(groups["tt"]) == 3
    text = cmp_offset.summary(tmp_path)
    assert "tt: 3 samples, 90 CPU-s" in text
    assert "offset_lo_mv: mean +2.000, sigma 1.414" in text


def test_summary_without_runs_or_with_a_broken_run_raises(tmp_path):
    with pytest.raises(ValueError):
        cmp_offset.collect(tmp_path)
    write_run(tmp_path, "tt", 1, 1.0, 2.0)
    broken = tmp_path / "cmp_offset" / "tt_sample_2"
    broken.mkdir()
    (broken / "command.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(ValueError):
        cmp_offset.summary(tmp_path)
