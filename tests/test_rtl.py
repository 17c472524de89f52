import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import rtl_source

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RUNS = ROOT / "build/rtl" / f"tests_{os.getpid()}"


def prbs(degree, tap, seed, count):
    """Line bits of x^degree + x^tap + 1 that start with the seed, LSB first."""
    bits = [(seed >> k) & 1 for k in range(degree)]
    while len(bits) < count:
        bits.append(bits[-degree] ^ bits[-tap])
    return bits[:count]


def run_bench(bench, sources, *arguments):
    RUNS.mkdir(parents=True, exist_ok=True)
    image = RUNS / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                               *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout + ran.stderr
    return ran.stdout


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


def byte_swapped(values):
    swapped = list(values)
    swapped[0::2], swapped[1::2] = values[1::2], values[0::2]
    return swapped


def bit_reversed(values):
    return [int(f"{value:08b}"[::-1], 2) for value in values]


# WORD TO LINE ORDER
def test_victim_bits_follow_polynomial():
    values = rtl_source.victim_bytes(40)
    reference = prbs(7, 6, 0x7F, 320)
    assert rtl_source.serial_bits(values) == reference


def test_reordered_copies_fail_comparison():
    values = rtl_source.victim_bytes(40)
    reference = prbs(7, 6, 0x7F, 320)
    assert rtl_source.serial_bits(byte_swapped(values)) != reference
    assert rtl_source.serial_bits(bit_reversed(values)) != reference


def test_sequence_starts_with_seed():
    bits = rtl_source.serial_bits(rtl_source.victim_bytes(4, "prbs7", 0x05))
    assert bits[:7] == [1, 0, 1, 0, 0, 0, 0]
    assert bits == prbs(7, 6, 0x05, 32)


def test_serial_bits_d0_first():
    assert rtl_source.serial_bits([0x01, 0x80]) == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]


# PERIODS
def test_prbs7_period():
    bits = rtl_source.serial_bits(rtl_source.victim_bytes(64))
    assert bits[:127] == bits[127:254]
    assert bits[:127] != bits[1:128]
    assert sum(bits[:127]) == 64


def test_prbs15_period():
    period = 32767
    bits = rtl_source.aggressor_bits(rtl_source.AGGRESSOR_SEEDS[0], 2 * period + 16)
    assert bits == prbs(15, 14, rtl_source.AGGRESSOR_SEEDS[0], len(bits))
    assert bits[:period + 16] == bits[period:]
    for divisor in (7, 31, 151):
        shorter = period // divisor
        assert bits[:period] != bits[shorter:shorter + period]
    assert sum(bits[:period]) == 16384


def test_aggressor_seeds_half_period_apart():
    first, second = rtl_source.AGGRESSOR_SEEDS
    stream = prbs(15, 14, first, 16384 + 15)
    assert sum(bit << k for k, bit in enumerate(stream[16384:])) == second
    assert rtl_source.aggressor_bits(second, 100) == prbs(15, 14, second, 100)


# CHECKER
CHECKER = ["rtl/tx_prbs.sv", "tb/tb_prbs_checker.sv"]


@pytest.mark.parametrize("pattern, seed, shift", [(0, "7f", 5), (1, "1", 11), (1, "4080", 0)])
def test_checker_counts_injected_errors(pattern, seed, shift):
    errors = CASES / "checker_errors.txt"
    injected = len(errors.read_text().splitlines())
    result = figures(run_bench("tb_prbs_checker", CHECKER, "+words=80", f"+pattern={pattern}",
                               f"+seed={seed}", f"+shift={shift}", f"+errors={errors}"))
    assert result["flipped"] == injected == 9
    assert 0 < result["first_lock"] <= 6
    assert result["lock_changes"] == 1
    assert result["error_count"] == injected


def test_checker_relocks_after_slip():
    result = figures(run_bench("tb_prbs_checker", CHECKER, "+words=140", "+pattern=1", "+seed=1",
                               "+shift=3", "+slip_at=70", "+slip_shift=9", "+clear_at=100"))
    assert result["lock_changes"] == 3
    assert result["check_lock"] == 1
    assert result["error_count"] == 0

    slipped = figures(run_bench("tb_prbs_checker", CHECKER, "+words=140", "+pattern=1", "+seed=1",
                                "+shift=3", "+slip_at=70", "+slip_shift=9"))
    assert slipped["error_count"] >= 4 * 4

    # Errors after the clear are counted alone
    late = RUNS / "late_errors.txt"
    late.write_text("110 2\n120 14\n121 0\n")
    result = figures(run_bench("tb_prbs_checker", CHECKER, "+words=140", "+pattern=1", "+seed=1",
                               "+shift=3", "+slip_at=70", "+slip_shift=9", "+clear_at=100",
                               f"+errors={late}"))
    assert result["error_count"] == 3


def test_checker_stays_unlocked_on_dead_line():
    result = figures(run_bench("tb_prbs_checker", CHECKER, "+words=40", "+pattern=0", "+seed=7f",
                               "+stuck"))
    assert result["check_lock"] == 0
    assert result["error_count"] == 0


# GEARBOX
def test_gearbox_sends_low_byte_first():
    text = run_bench("tb_gearbox", ["rtl/tx_gearbox.sv", "tb/tb_gearbox.sv"])
    values = [int(value, 16) for value in re.findall(r"^byte \d+ = (\w+)", text, re.M)]
    assert values == list(range(64))
    assert byte_swapped(values) != list(range(64))
    assert figures(text)["failures"] == 0


# FAILURES
def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        rtl_source.victim_bytes(0)
    with pytest.raises(ValueError):
        rtl_source.victim_bytes(8, "prbs9")
    with pytest.raises(ValueError):
        rtl_source.victim_bytes(8, "prbs7", 0)
    with pytest.raises(ValueError):
        rtl_source.victim_bytes(8, "prbs7", 0x80)
    with pytest.raises(ValueError):
        rtl_source.serial_bits([256])
    with pytest.raises(ValueError):
        rtl_source.serial_bits(["a"])


@pytest.mark.parametrize("bench", ["broken_syntax.sv", "short_output.sv", "no_output.sv"])
def test_failed_simulation_raises(monkeypatch, bench):
    sources = [ROOT / "rtl/tx_prbs.sv", ROOT / "rtl/tx_gearbox.sv", CASES / bench]
    monkeypatch.setattr(rtl_source, "SOURCES", sources)
    with pytest.raises(rtl_source.RtlError):
        rtl_source.victim_bytes(8)
