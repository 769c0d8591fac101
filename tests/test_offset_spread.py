import math

import pytest

from measure import offset_spread


def write_run(folder, corner, sample, offset, margin):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"offset_before_mv = {offset}\nflip_code0_mv = 20\nrange_margin_mv = {margin}\n")


def test_sigma_of_known_offsets(tmp_path):
    for sample, offset in enumerate([1.0, -1.0, 3.0, -3.0], start=1):
        write_run(tmp_path, "ss_hot", sample, offset, 15.0)
    result = offset_spread.spread(offset_spread.read_runs(tmp_path)["ss_hot"], 4)
    assert result["mean_mv"] == pytest.approx(0.0)
    assert result["sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert result["largest_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("margins, worst", [([12.0, 7.0, 15.0], 2), ([7.5, 12.0, 3.0], 3)])
def test_worst_margin_in_either_order(tmp_path, margins, worst):
    for sample, margin in enumerate(margins, start=1):
        write_run(tmp_path, "ff_cold", sample, 0.5 * sample, margin)
    result = offset_spread.spread(offset_spread.read_runs(tmp_path)["ff_cold"], 3)
    assert result["worst_margin_sample"] == worst
    assert result["worst_margin_mv"] == pytest.approx(min(margins))


def test_largest_offset_keeps_its_sign(tmp_path):
    for sample, offset in enumerate([2.0, -5.0, 4.0], start=1):
        write_run(tmp_path, "ss_hot", sample, offset, 10.0)
    assert offset_spread.spread(offset_spread.read_runs(tmp_path)["ss_hot"], 3)["largest_mv"] == pytest.approx(-5.0)


def test_corners_kept_apart(tmp_path):
    write_run(tmp_path, "ss_hot", 1, 1.0, 10.0)
    write_run(tmp_path, "ss_hot", 2, 3.0, 10.0)
    write_run(tmp_path, "ff_cold", 1, -10.0, 10.0)
    write_run(tmp_path, "ff_cold", 2, 10.0, 10.0)
    runs = offset_spread.read_runs(tmp_path)
    assert offset_spread.spread(runs["ss_hot"], 2)["mean_mv"] == pytest.approx(2.0)
    assert offset_spread.spread(runs["ff_cold"], 2)["sigma_mv"] == pytest.approx(math.sqrt(200))


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, "ss_hot", 1, 1.0, 10.0)
    write_run(tmp_path, "ss_hot", 3, 1.0, 10.0)
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.spread(offset_spread.read_runs(tmp_path)["ss_hot"], 3)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "ss_hot", 1, "nan", 10.0)
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_runs(tmp_path)


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "ss_hot_sample_1"
    run.mkdir()
    (run / "run.log").write_text("offset_before_mv = 1.0\n")
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    assert offset_spread.main([str(tmp_path), "--samples", "300"]) == 1


def test_main_prints_each_corner(tmp_path, capsys):
    for sample in (1, 2):
        write_run(tmp_path, "ss_hot", sample, sample, 10.0 + sample)
        write_run(tmp_path, "ff_cold", sample, -sample, 9.0 + sample)
    assert offset_spread.main([str(tmp_path), "--samples", "2"]) == 0
    printed = capsys.readouterr().out
    assert "ss_hot_sigma_mv = " in printed
    assert "ff_cold_worst_margin_mv = 10" in printed
