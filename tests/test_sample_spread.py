import json
import statistics

import pytest

from benches import sample_spread

CROSSINGS = ["crossing_rise_ps", "crossing_fall_ps", "crossing_ps"]
TIMING = ["tap_skew_ps", "pulse_width_error_ps"]


def write_run(folder, sample, rise, fall, extra=""):
    place = folder / f"tt_sample_{sample}"
    place.mkdir(parents=True)
    worst = max(abs(rise), abs(fall))
    text = (f"i_crossing_rise_ps = {rise}\ncrossing_rise_ps = {rise}\ncrossing_fall_ps = {fall}\n"
            f"crossing_ps = {worst}\nduty_error_ps = 1.5\n{extra}")
    (place / "run.log").write_text(text)
    return place / "run.log"


def write_runs(folder, pairs):
    for sample, (rise, fall) in enumerate(pairs, start=1):
        write_run(folder, sample, rise, fall)


def write_driver_run(folder, sample, skew, width):
    place = folder / f"tt_sample_{sample}"
    place.mkdir(parents=True)
    text = (f"zpu_code = 25.000\nlong_main_rise_de_ps = -3.100\ntap_skew_ps = {skew:.3f}\n"
            f"pulse_width_error_ps = {width:.3f}\ncpu_s = 701.000\nmosfets = 1200\n")
    (place / "command.log").write_text(text)


def spread_of(folder, count, names=CROSSINGS, log="run.log", limit=None):
    return sample_spread.spread(sample_spread.read_samples(folder, count, names, log), names, limit)


# KNOWN ANSWER
def test_spread_of_known_samples(tmp_path):
    pairs = [(0.5, -1.0), (1.5, -0.2), (-0.5, 0.4), (0.3, -2.6)]
    write_runs(tmp_path, pairs)
    figures = spread_of(tmp_path, 4)
    rises = [rise for rise, _ in pairs]
    falls = [fall for _, fall in pairs]
    assert figures["samples"] == 4
    assert figures["crossing_rise_ps_mean"] == pytest.approx(0.45)
    assert figures["crossing_rise_ps_sigma"] == pytest.approx(statistics.stdev(rises))
    assert figures["crossing_fall_ps_mean"] == pytest.approx(-0.85)
    assert figures["crossing_fall_ps_sigma"] == pytest.approx(statistics.stdev(falls))
    assert figures["crossing_fall_ps_worst"] == pytest.approx(-2.6)
    assert figures["crossing_ps_worst"] == pytest.approx(2.6)
    assert figures["crossing_ps_worst_sample"] == 4


def test_rise_and_fall_are_not_swapped(tmp_path):
    write_runs(tmp_path, [(3.0, -1.0), (3.2, -1.2)])
    figures = spread_of(tmp_path, 2)
    assert figures["crossing_rise_ps_mean"] == pytest.approx(3.1)
    assert figures["crossing_fall_ps_mean"] == pytest.approx(-1.1)


@pytest.mark.parametrize("pairs, sample", [([(4.0, 0.1), (0.2, -1.0)], 1), ([(0.2, -1.0), (4.0, 0.1)], 2)])
def test_worst_sample_in_either_order(tmp_path, pairs, sample):
    write_runs(tmp_path, pairs)
    figures = spread_of(tmp_path, 2)
    assert figures["crossing_ps_worst"] == pytest.approx(4.0)
    assert figures["crossing_ps_worst_sample"] == sample


@pytest.mark.parametrize("pairs, sample", [([(-5.0, 0.1), (4.0, -1.0)], 1), ([(4.0, -1.0), (-5.0, 0.1)], 2)])
def test_worst_keeps_its_sign(tmp_path, pairs, sample):
    write_runs(tmp_path, pairs)
    figures = spread_of(tmp_path, 2)
    assert figures["crossing_rise_ps_worst"] == pytest.approx(-5.0)
    assert figures["crossing_rise_ps_worst_sample"] == sample


def test_driver_timing_over_the_limit(tmp_path):
    for sample, (skew, width) in enumerate([(8.5, 9.9), (10.5, 9.0), (7.0, 12.25), (9.0, 10.0)], start=1):
        write_driver_run(tmp_path, sample, skew, width)
    figures = spread_of(tmp_path, 4, TIMING, "command.log", limit=10)
    assert figures["tap_skew_ps_mean"] == pytest.approx(8.75)
    assert figures["tap_skew_ps_worst"] == pytest.approx(10.5)
    assert figures["tap_skew_ps_worst_sample"] == 2
    assert figures["tap_skew_ps_over_limit"] == 1
    assert figures["pulse_width_error_ps_worst"] == pytest.approx(12.25)
    assert figures["pulse_width_error_ps_worst_sample"] == 3
    assert figures["pulse_width_error_ps_over_limit"] == 1


def test_cpu_seconds(tmp_path):
    path = tmp_path / "cpu"
    path.write_text("Command exited with non-zero status 1\n812.40 3.61\n")
    assert sample_spread.read_cpu(path) == pytest.approx(816.01)


def test_main_prints_figures(tmp_path, capsys):
    write_runs(tmp_path, [(1.0, -1.0), (2.0, -3.0)])
    (tmp_path / "cpu").write_text("10.0 0.5\n")
    arguments = [str(tmp_path), "--samples", "2", "--cpu", str(tmp_path / "cpu")]
    arguments += [word for name in CROSSINGS for word in ("--figure", name)]
    assert sample_spread.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "crossing_ps_worst = 3\n" in printed
    assert "crossing_ps_worst_sample = 2\n" in printed
    assert "cpu_s = 10.5\n" in printed


# EDGE SIGMAS
def write_edge_runs(folder, count):
    """Driver runs whose edge slot errors are the sample number times a factor of each edge."""
    for sample in range(1, count + 1):
        place = folder / f"tt_sample_{sample}"
        place.mkdir(parents=True)
        lines = ["tap_skew_ps = 8.000", "pulse_width_error_ps = 9.000"]
        for mode_index, mode in enumerate(sample_spread.EDGE_MODES):
            for tap_index, tap in enumerate(sample_spread.EDGE_TAPS):
                for edge, factor in (("rise_de", 1.0), ("fall_do", 2.0), ("rise_do", 50.0), ("fall_de", 70.0)):
                    value = sample * factor * (1 + tap_index + 10 * mode_index)
                    lines.append(f"{mode}_{tap}_{edge}_ps = {value:.3f}")
        (place / "command.log").write_text("\n".join(lines) + "\n")


def test_edge_sigmas_keep_modes_taps_and_edges_apart(tmp_path):
    write_edge_runs(tmp_path, 3)
    arguments = [str(tmp_path), "--samples", "3", "--log", "command.log", "--figure", "tap_skew_ps",
                 "--edge-sigmas", str(tmp_path / "sigmas.json")]
    assert sample_spread.main(arguments) == 0
    stored = json.loads((tmp_path / "sigmas.json").read_text())
    assert stored["samples"] == 3
    table = stored["sigma_ps"]
    unit = statistics.stdev([1.0, 2.0, 3.0])
    assert table["long"]["pre2"]["rise"] == pytest.approx(unit)
    assert table["long"]["pre2"]["fall"] == pytest.approx(2 * unit)
    assert table["long"]["post2"]["rise"] == pytest.approx(5 * unit)
    assert table["short"]["main"]["fall"] == pytest.approx(2 * 13 * unit)


def test_edge_sigmas_are_read_by_the_model(tmp_path):
    from model import eye_mismatch

    write_edge_runs(tmp_path, 2)
    samples = sample_spread.read_samples(tmp_path, 2, sample_spread.edge_names(), "command.log")
    sample_spread.write_edge_sigmas(tmp_path / "sigmas.json", samples, tmp_path)
    found = eye_mismatch.read_sigmas(tmp_path / "sigmas.json")
    assert found["short"][0] == pytest.approx([11e-12 * 2 ** -0.5, 22e-12 * 2 ** -0.5])


def test_edge_sigmas_need_every_edge(tmp_path):
    write_edge_runs(tmp_path, 2)
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("short_post1_fall_do_ps", "short_post1_fall_dx_ps"))
    arguments = [str(tmp_path), "--samples", "2", "--log", "command.log", "--figure", "tap_skew_ps",
                 "--edge-sigmas", str(tmp_path / "sigmas.json")]
    with pytest.raises(ValueError, match="short_post1_fall_do_ps"):
        sample_spread.main(arguments)
    assert not (tmp_path / "sigmas.json").exists()


# BROKEN INPUT
def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [(1.0, -1.0), (2.0, -3.0)])
    with pytest.raises(ValueError, match="missing"):
        sample_spread.read_samples(tmp_path, 3, CROSSINGS)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, [(1.0, -1.0), (2.0, -3.0)])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        sample_spread.read_samples(tmp_path, 2, CROSSINGS)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sample_spread.read_samples(tmp_path / "absent", 2, CROSSINGS)


def test_failed_measure_fails(tmp_path):
    path = write_run(tmp_path, 1, 1.0, -1.0, " meas tran out_up when v(ci)=0.6 rise=1 td=1e-9 failed!\n")
    with pytest.raises(ValueError, match="failed"):
        sample_spread.read_run(path, CROSSINGS)


@pytest.mark.parametrize("text", ["crossing_rise_ps = 1.0\ncrossing_fall_ps = -1.0\n",
                                  "crossing_rise_ps = 1.0\ncrossing_fall_ps = x\ncrossing_ps = 1.0\n",
                                  "crossing_rise_ps = 1.0\ncrossing_fall_ps = nan\ncrossing_ps = 1.0\n",
                                  "crossing_rise_ps = 1.0\ncrossing_rise_ps = 2.0\ncrossing_fall_ps = 1\ncrossing_ps = 2\n"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        sample_spread.read_run(path, CROSSINGS)


def test_one_sample_has_no_spread(tmp_path):
    write_runs(tmp_path, [(1.0, -1.0)])
    with pytest.raises(ValueError):
        spread_of(tmp_path, 1)


@pytest.mark.parametrize("text", ["", "12.5\n", "a b\n"])
def test_garbled_cpu_file_fails(tmp_path, text):
    path = tmp_path / "cpu"
    path.write_text(text)
    with pytest.raises(ValueError):
        sample_spread.read_cpu(path)
