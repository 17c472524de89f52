import json
import os
from pathlib import Path

import pytest

from benches import logic_run
from model import codes_rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RUNS = ROOT / "build/logic" / f"tests_{os.getpid()}"

# Test input: hand-written replica tables in the form of zq_sweep.measure (not simulation results)
HAND = json.loads((CASES / "zq_params_hand.json").read_text())


def sar(add):
    """The search of the changed plan on a decision function add(code): code and cal_fail."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if add(trial):
            code = trial
    fail = (code == 63 and add(63)) or (code == 0 and not add(0))
    return code, int(fail)


def expected(params, r_pd=None, r_pu=None):
    r_pd = r_pd or params["r_ext_ohm"]
    r_pu = r_pu or params["r_ext_ohm"]
    vdd = params["vdd"]

    def add_pd(code):
        r = params["pd_ohm"][code]
        return vdd * r / (r + r_pd) - params["vref_lo"] > params["offset_lo_v"]

    def add_pu(code):
        r = params["pu_ohm"][code]
        return not (vdd * r_pu / (r_pu + r) - params["vref_hi"] > params["offset_hi_v"])

    (zpd, fail_pd), (zpu, fail_pu) = sar(add_pd), sar(add_pu)
    return zpd, zpu, fail_pd | fail_pu


def good_output(**changes):
    figures = dict(zpd=29, zpu=33, cal_fail=0, cal_timeout=0, ready=1, word_clocks=122, decisions=200)
    figures.update(changes)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"pin {pin} = {int(pin in ('oe', 'zpd0', 'pre2_m0'))}" for pin in logic_run.PINS]
    return "\n".join(lines + [logic_run.DONE]) + "\n"


# PARSING
def test_parse_good_output():
    figures, pins = logic_run.parse_run(good_output())
    assert figures["zpd"] == 29 and figures["word_clocks"] == 122
    assert set(pins) == set(logic_run.PINS) and pins["oe"] == 1 and pins["cal_en"] == 0


@pytest.mark.parametrize("text", [
    "",
    good_output().replace(logic_run.DONE, ""),                         # no end line
    good_output().replace("pin oe = 1", "pin oe = x"),                  # unknown pin
    good_output().replace("zpd = 29", "zpd = x"),                       # unknown code
    good_output().replace("zpd = 29", "zpd = 64"),                      # not a 6-bit code
    good_output().replace("cal_fail = 0", "cal_fail = 2"),
    good_output().replace("pin cal_ck = 0\n", ""),                      # missing pin
    good_output().replace("word_clocks = 122\n", ""),                   # missing figure
    good_output().replace("zpu = 33", "zpu = 33\nzpu = 34"),            # printed twice
    good_output().replace("pin oe = 1", "pin oe = 1\npin oe_b = 0"),    # unknown pin name
    "garbage\n" * 20 + logic_run.DONE + "\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(logic_run.LogicError):
        logic_run.parse_run(text)


def test_codes_decoded_from_pins():
    pins = {pin: 0 for pin in logic_run.PINS}
    pins.update(pre2_m0=1, pre2_m1=1, pre1_m0=1, pre1_m1=1, pre1_m3=1, pre1_s=1, post2_m0=1,
                post2_m2=1, post2_m4=1, post2_s=1)
    assert logic_run.decode_codes(pins) == {"pre2": [3, False], "pre1": [11, True], "post1": [0, False],
                                            "post2": [21, True], "main": 49}


# PARAMETERS
@pytest.mark.parametrize("change", [
    {"pd_ohm": [200.0] * 63},
    {"pu_ohm": [200.0] * 63 + [-1.0]},
    {"pu_ohm": [200.0] * 63 + [float("nan")]},
    {"vdd": "1.2"},
    {"vref_lo": 0.9},
    {"decision_ns": 0.0},
])
def test_bad_params_raise(change):
    params = dict(HAND["tt"], **change)
    with pytest.raises(ValueError):
        logic_run.calibrate(params, RUNS / "bad")


def test_missing_key_raises():
    params = dict(HAND["tt"])
    del params["offset_hi_v"]
    with pytest.raises(ValueError):
        logic_run.calibrate(params, RUNS / "bad")


def test_bad_mode_raises():
    with pytest.raises(ValueError):
        logic_run.slice_codes(HAND["tt"], "medium", RUNS / "bad")


# RUNS
@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_calibrate_gives_the_search_result(corner):
    found = logic_run.calibrate(HAND[corner], RUNS / corner)
    zpd, zpu, fail = expected(HAND[corner])
    assert (found["zpd"], found["zpu"], found["cal_fail"], found["cal_timeout"]) == (zpd, zpu, fail, 0)
    assert 100 <= found["word_clocks"] <= 140


def test_calibrate_beyond_range_sets_cal_fail():
    params = HAND["tt"]
    low = logic_run.calibrate(params, RUNS / "low", r_ext_pd_ohm=300.0, r_ext_pu_ohm=300.0)
    high = logic_run.calibrate(params, RUNS / "high", r_ext_pd_ohm=1200.0, r_ext_pu_ohm=1200.0)
    assert (low["zpd"], low["zpu"], low["cal_fail"]) == (63, 63, 1) == expected(params, 300.0, 300.0)
    assert (high["zpd"], high["zpu"], high["cal_fail"]) == (0, 0, 1) == expected(params, 1200.0, 1200.0)


def test_calibrate_without_valid_times_out():
    found = logic_run.calibrate(HAND["tt"], RUNS / "novalid", valid=False)
    assert found["cal_timeout"] == 1 and found["cal_fail"] == 0
    assert (found["zpd"], found["zpu"]) == (32, 32)
    assert 1024 < found["word_clocks"] < 1050


@pytest.mark.parametrize("mode", ["long", "short"])
def test_slice_codes_load_the_stored_set(mode):
    stored = json.loads((ROOT / "model/codes.json").read_text())[f"{mode}_mode"]
    found = logic_run.slice_codes(HAND["tt"], mode, RUNS / mode)
    assert found["codes"] == {key: stored[key] for key in ("pre2", "pre1", "post1", "post2", "main")}
    assert found["ready"] == 1 and found["pins"]["oe"] == 1
    assert all(found["pins"][pin] == 0 for pin in ("cal_en", "cal_pu", "cal_ck"))
    assert (found["zpd"], found["zpu"]) == expected(HAND["tt"])[:2]


def test_failed_simulation_raises(monkeypatch):
    monkeypatch.setattr(logic_run, "RUN_BENCH", [str(CASES / "broken_syntax.sv")])
    with pytest.raises(logic_run.LogicError):
        logic_run.calibrate(HAND["tt"], RUNS / "broken")


def test_run_without_output_raises(monkeypatch):
    monkeypatch.setattr(logic_run, "RUN_BENCH", [str(CASES / "logic_run_silent.sv")])
    with pytest.raises(logic_run.LogicError):
        logic_run.calibrate(HAND["tt"], RUNS / "silent")


def test_slow_comparator_times_out():
    """A decision later than the 3.2 ns to the sample is never taken: the calibration times out."""
    found = logic_run.calibrate(dict(HAND["tt"], decision_ns=3.5), RUNS / "slowcmp")
    assert found["cal_timeout"] == 1 and (found["zpd"], found["zpu"]) == (32, 32)


# TRAINING
# Test input: the hand-written stand-in presets (tests/cases), not model output
PRESETS = CASES / "presets_stand_in.json"
STAND_IN = json.loads(PRESETS.read_text())


@pytest.fixture
def stand_in_rtl(monkeypatch):
    """tx_logic built with the stand-in's preset tables."""
    folder = RUNS / "stand_in_rtl"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tx_presets.svh").write_text(codes_rtl.generate_presets(PRESETS))
    monkeypatch.setattr(logic_run, "INCLUDE_DIRS", [folder])


def preset_codes(mode, index):
    codes = STAND_IN[f"{mode}_mode"]["presets"][index]
    return {key: codes[key] for key in ("pre2", "pre1", "post1", "post2", "main")}


@pytest.mark.parametrize("mode, counts, preset", [
    ("long", [310, 280, 355, 402, 298], 1),
    ("long", [402, 355, 310, 298, 280], 4),     # the same counts in the reverse order
    ("long", [280, 355, 310, 402, 298], 0),
    ("short", [40, 55, 21], 2),
    ("short", [47, 40, 40], 1),                 # tie: the lower index
])
def test_trained_codes_keep_the_smallest_count(mode, counts, preset, stand_in_rtl):
    found = logic_run.trained_codes(HAND["tt"], mode, counts, RUNS / f"train_{mode}_{preset}", presets=PRESETS)
    assert found["preset"] == preset
    assert (found["train_done"], found["train_timeout"], found["train_fail"], found["train_stray"]) == (1, 0, 0, 0)
    assert found["codes"] == preset_codes(mode, preset)
    assert found["counts"] == counts
    assert found["pins"]["oe"] == 1 and found["ready"] == 1
    assert (found["zpd"], found["zpu"]) == expected(HAND["tt"])[:2]


def test_trained_codes_fall_back_to_preset_0_on_a_failed_verify(stand_in_rtl):
    reference = STAND_IN["long_mode"]["verify_reference_count"]
    counts = [340, 301, 390, 307, 303]
    verify = [reference - 20, reference + 1, 0, 0, 0]
    found = logic_run.trained_codes(HAND["slow"], "long", counts, RUNS / "train_fail", presets=PRESETS,
                                    verify_counts=verify)
    assert found["preset"] == 0 and found["train_done"] == 1 and found["train_fail"] == 1
    assert (found["verify_kept"], found["verify_first"]) == (reference + 1, reference - 20)
    assert found["codes"] == preset_codes("long", 0)


def test_trained_codes_keep_the_pick_on_a_failed_verify_and_a_tie(stand_in_rtl):
    reference = STAND_IN["long_mode"]["verify_reference_count"]
    verify = [reference + 1, reference + 1, 0, 0, 0]
    found = logic_run.trained_codes(HAND["slow"], "long", [340, 301, 390, 307, 303], RUNS / "train_fail_tie",
                                    presets=PRESETS, verify_counts=verify)
    assert found["preset"] == 1 and found["train_done"] == 1 and found["train_fail"] == 1
    assert found["codes"] == preset_codes("long", 1)


def test_trained_codes_read_back_three_phase_counts(stand_in_rtl):
    """Counts of three sampling phases reach 3 x 4096."""
    counts = [12288, 9001, 12287, 4097, 12000]
    found = logic_run.trained_codes(HAND["tt"], "long", counts, RUNS / "train_three_phase", presets=PRESETS,
                                    verify_counts=[5, 0, 0, 12288, 0])
    assert found["counts"] == counts
    assert found["preset"] == 0 and found["train_fail"] == 1 and found["train_done"] == 1
    assert (found["verify_kept"], found["verify_first"]) == (12288, 5)


def test_trained_codes_at_the_reference_keep_the_pick(stand_in_rtl):
    reference = STAND_IN["short_mode"]["verify_reference_count"]
    found = logic_run.trained_codes(HAND["fast"], "short", [45, 40, 42], RUNS / "train_edge", presets=PRESETS,
                                    verify_counts=[0, reference, 0])
    assert found["preset"] == 1 and found["train_fail"] == 0
    assert (found["verify_kept"], found["verify_first"]) == (reference, 0)


@pytest.mark.parametrize("counts", [
    [310, 280, 355, 402],               # one short of the long presets
    [310, 280, 355, 402, 298, 1],
    [310, 280, 355, 402, 65536],
    [310, 280, 355, 402, -1],
    [310, 280, 355, 402, 2.5],
    "310 280 355 402 298",
])
def test_trained_codes_bad_counts_raise(counts):
    with pytest.raises(ValueError):
        logic_run.trained_codes(HAND["tt"], "long", counts, RUNS / "train_bad", presets=PRESETS)


@pytest.mark.parametrize("verify", [[0, 0, 0, 0], [0, 0, 0, 0, 65536], [0, 0, 0, 0, -1], [0, 0, 0, 0, True], "0 0 0 0 0"])
def test_trained_codes_bad_verify_counts_raise(verify):
    with pytest.raises(ValueError):
        logic_run.trained_codes(HAND["tt"], "long", [310, 280, 355, 402, 298], RUNS / "train_bad", presets=PRESETS,
                                verify_counts=verify)


def test_trained_codes_bad_mode_or_presets_raise(tmp_path):
    with pytest.raises(ValueError):
        logic_run.trained_codes(HAND["tt"], "medium", [1, 2, 3], RUNS / "train_bad", presets=PRESETS)
    with pytest.raises(ValueError):
        logic_run.trained_codes(HAND["tt"], "short", [1, 2, 3], RUNS / "train_bad",
                                presets=tmp_path / "none.json")
    garbled = dict(STAND_IN, short_mode=dict(STAND_IN["short_mode"], presets=[]))
    with pytest.raises(ValueError):
        logic_run.trained_codes(HAND["tt"], "short", [1, 2, 3], RUNS / "train_bad", presets=garbled)


def test_trained_codes_with_other_presets_than_the_logic_raise(stand_in_rtl):
    """The far end answers by code set: presets that tx_regs does not hold are never found."""
    other = json.loads(PRESETS.read_text())
    other["short_mode"]["presets"][2] = dict(other["short_mode"]["presets"][2], pre2=[2, False], main=71)
    with pytest.raises(logic_run.LogicError):
        logic_run.trained_codes(HAND["tt"], "short", [40, 55, 21], RUNS / "train_other", presets=other)


def test_trained_codes_without_output_raise(monkeypatch, stand_in_rtl):
    monkeypatch.setattr(logic_run, "RUN_BENCH", [str(CASES / "logic_run_silent.sv")])
    with pytest.raises(logic_run.LogicError):
        logic_run.trained_codes(HAND["tt"], "short", [40, 55, 21], RUNS / "train_silent", presets=PRESETS)


def test_trained_codes_on_the_committed_presets():
    """model/presets.json with counts that fall to the last preset: the last one is kept."""
    sets = logic_run.mode_presets("short")
    counts = [900 - 50 * k for k in range(len(sets))]
    found = logic_run.trained_codes(HAND["tt"], "short", counts, RUNS / "train_committed")
    assert found["preset"] == len(sets) - 1 and found["train_done"] == 1
    last = sets[-1]
    assert found["codes"] == {key: last[key] for key in ("pre2", "pre1", "post1", "post2", "main")}
