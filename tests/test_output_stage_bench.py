import re
import shutil

import pytest

from benches import spice

DECK = spice.ROOT / "benches" / "output_stage.sp"
IDEAL = spice.ROOT / "tests" / "cases" / "output_stage_ideal.spice"
WEIGHTS = (1, 2, 4, 8, 16)


def bench_with_ideal_units(folder, cells=None, errors=None):
    """Figures of the bench deck on the ideal unit cells, with errors={weight: "param=value ..."}."""
    text = DECK.read_text().replace("$ROOT", str(spice.ROOT))
    text = re.sub(r'(?m)^\.include ".*/circuits/sst_unit\d+\.spice"\n', "", text)
    title, body = text.split("\n", 1)
    include = f'.include "{cells or IDEAL}"\n'
    for weight, values in (errors or {}).items():
        body = re.sub(rf"(?m)^(xunit{weight} .* sst_unit{weight})$", rf"\1 {values}", body)
    log = spice.run(f"{title}\n{spice.header('tt')}{include}{body}", folder, "output_stage")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on the path"


# KNOWN ANSWERS
def test_matched_units(tmp_path):
    figures = bench_with_ideal_units(tmp_path)
    for weight in WEIGHTS:
        assert figures[f"sst_unit{weight}_padp_up_ohm"] == pytest.approx(2800 / weight, rel=1e-4)
        assert figures[f"sst_unit{weight}_padn_up_ohm"] == pytest.approx(2800 / weight, rel=1e-4)
        assert figures[f"sst_unit{weight}_padp_down_ohm"] == pytest.approx(2400 / weight, rel=1e-4)
        assert figures[f"sst_unit{weight}_padn_down_ohm"] == pytest.approx(2400 / weight, rel=1e-4)
        assert figures[f"sst_unit{weight}_pad_cap_per_unit_ff"] == pytest.approx(3.5, rel=1e-3)
    for weight in WEIGHTS[1:]:
        assert figures[f"sst_unit{weight}_leg_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert "sst_unit1_leg_error_pct" not in figures


# WORST CASES
# A weight's conductance off by +5 % makes its R 1/1.05 of the ideal, and -5 % makes it 1/0.95.
@pytest.mark.parametrize("values, worst", [
    ("up_error=0.05", 100 * (1 - 1 / 1.05)),
    ("up_error=-0.05", 100 * (1 / 0.95 - 1)),
    ("down_error=0.04 up_error=-0.02", 100 * (1 - 1 / 1.04)),
    ("down_error=-0.04 up_error=0.02", 100 * (1 / 0.96 - 1)),
    ("code63_error=0.06", 100 * (1 - 1 / 1.06)),
    ("code63_error=-0.06", 100 * (1 / 0.94 - 1)),
])
def test_worst_leg_in_either_direction(tmp_path, values, worst):
    figures = bench_with_ideal_units(tmp_path, errors={8: values})
    assert figures["sst_unit8_leg_error_pct"] == pytest.approx(worst, rel=1e-3)
    for weight in (2, 4, 16):
        assert figures[f"sst_unit{weight}_leg_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_reference_unit_off_moves_every_weight(tmp_path):
    figures = bench_with_ideal_units(tmp_path, errors={1: "down_error=0.05"})
    for weight in WEIGHTS[1:]:
        assert figures[f"sst_unit{weight}_leg_error_pct"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("error, expected", [(0.5, 5.25), (-0.5, 3.5)])
def test_larger_pad_capacitance(tmp_path, error, expected):
    figures = bench_with_ideal_units(tmp_path, errors={4: f"padn_cap_error={error}"})
    assert figures["sst_unit4_pad_cap_per_unit_ff"] == pytest.approx(expected, rel=1e-3)
    assert figures["sst_unit2_pad_cap_per_unit_ff"] == pytest.approx(3.5, rel=1e-3)


@pytest.mark.parametrize("values", ["up_error=-1", "down_error=-1"])
def test_open_leg_is_far_out(tmp_path, values):
    assert bench_with_ideal_units(tmp_path, errors={16: values})["sst_unit16_leg_error_pct"] > 100


# BROKEN CELLS
def test_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = IDEAL.read_text()
    cells.write_text(re.sub(r"(?s)\.subckt sst_unit8 .*?\.ends\n", "", text))
    with pytest.raises(spice.SimulationError):
        bench_with_ideal_units(tmp_path, cells=cells)


def test_garbled_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(IDEAL.read_text().replace("cp padp vss {c_pad}", "cp padp vss {c_pad"))
    try:
        figures = bench_with_ideal_units(tmp_path, cells=cells)
    except spice.SimulationError:
        return
    assert not any(name.endswith("pad_cap_per_unit_ff") for name in figures)
