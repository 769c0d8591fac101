from pathlib import Path

import pytest

from measure import calibration_samples

CASES = Path(__file__).parent / "cases" / "calibration_samples"


def write_calibration(folder, corner, sample, code, residual, before=3.0, idle=True):
    run = folder / "calibration" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    lines = [f"trim_code = {code}", f"offset_before_mv = {before}", f"offset_after_mv = {residual}", "as_used_misses = 0"]
    if idle:
        lines.append(f"offset_after_idle_mv = {residual + 0.1}")
    (run / "run.log").write_text("\n".join(lines) + "\n")


def write_recovery(folder, corner, sample, code, residual, delay):
    run = folder / "recovery" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    lines = [f"trim_code = {code}", f"offset_after_mv = {residual}"]
    if delay is None:
        lines.append("wrong_decisions = 1")
    else:
        lines += ["wrong_decisions = 0", f"delay_ns = {delay}"]
    (run / "run.log").write_text("\n".join(lines) + "\n")


def run(tmp_path, samples, capsys, recovery=True):
    arguments = [str(tmp_path / "calibration"), "--samples", str(samples)]
    if recovery:
        arguments += ["--recovery", str(tmp_path / "recovery")]
    status = calibration_samples.main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("residuals, delays", [([-0.3, 0.2, 0.05], [14.0, 16.5, 15.0]),
                                               ([0.2, 0.05, -0.3], [16.5, 15.0, 14.0])])
def test_extremes_in_either_order(tmp_path, capsys, residuals, delays):
    for sample, (residual, delay) in enumerate(zip(residuals, delays), start=1):
        write_calibration(tmp_path, "ss_hot", sample, 30 + sample, residual)
        write_recovery(tmp_path, "ss_hot", sample, 30 + sample, residual + 0.01, delay)
    status, out, _ = run(tmp_path, 3, capsys)
    assert status == 0
    found = figures(out)
    assert found["ss_hot_residual_low_mv"] == pytest.approx(-0.3)
    assert found["ss_hot_residual_high_mv"] == pytest.approx(0.2)
    assert found["ss_hot_residual_mean_mv"] == pytest.approx(-0.05 / 3, abs=1e-4)
    assert found["recovery_delay_longest_ns"] == pytest.approx(16.5)
    assert found["recovery_wrong_samples"] == 0


def test_corners_kept_apart(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 31, -0.4)
    write_calibration(tmp_path, "ss_hot", 2, 33, -0.2)
    write_calibration(tmp_path, "ff_cold", 1, 29, 0.6)
    write_calibration(tmp_path, "ff_cold", 2, 35, 0.2)
    status, out, _ = run(tmp_path, 2, capsys, recovery=False)
    assert status == 0
    found = figures(out)
    assert found["ss_hot_residual_mean_mv"] == pytest.approx(-0.3)
    assert found["ff_cold_residual_mean_mv"] == pytest.approx(0.4)
    assert found["all_residual_low_mv"] == pytest.approx(-0.4)
    assert found["all_residual_high_mv"] == pytest.approx(0.6)


def test_wrong_decision_is_shown(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 32, 0.1)
    write_calibration(tmp_path, "ss_hot", 2, 31, -0.9)
    write_recovery(tmp_path, "ss_hot", 1, 32, 0.1, 15.0)
    write_recovery(tmp_path, "ss_hot", 2, 31, -0.9, None)
    status, out, _ = run(tmp_path, 2, capsys)
    assert status == 0
    assert "wrong" in out
    assert figures(out)["recovery_wrong_samples"] == 1


def test_different_codes_fail(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 32, 0.1)
    write_recovery(tmp_path, "ss_hot", 1, 33, 0.1, 15.0)
    status, _, err = run(tmp_path, 1, capsys)
    assert status == 1
    assert "code" in err


def test_missing_sample_fails(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 32, 0.1)
    write_calibration(tmp_path, "ss_hot", 3, 32, 0.1)
    status, _, err = run(tmp_path, 3, capsys, recovery=False)
    assert status == 1
    assert "missing" in err


def test_garbled_figure_fails(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 32, "nan", idle=False)
    status, _, _ = run(tmp_path, 1, capsys, recovery=False)
    assert status == 1


def test_delay_missing_without_wrong_decision_fails(tmp_path, capsys):
    write_calibration(tmp_path, "ss_hot", 1, 32, 0.1)
    run_folder = tmp_path / "recovery" / "ss_hot_sample_1"
    run_folder.mkdir(parents=True)
    (run_folder / "run.log").write_text("trim_code = 32\noffset_after_mv = 0.1\nwrong_decisions = 0\n")
    status, _, _ = run(tmp_path, 1, capsys)
    assert status == 1


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "calibration").mkdir()
    status, _, err = run(tmp_path, 1, capsys, recovery=False)
    assert status == 1
    assert "no mismatch runs" in err


def test_logs_of_one_sample(capsys):
    status = calibration_samples.main([str(CASES / "calibration"), "--recovery", str(CASES / "recovery"), "--samples", "1"])
    out = capsys.readouterr().out
    assert status == 0
    found = figures(out)
    assert found["ss_hot_residual_mean_mv"] == pytest.approx(0.117188, abs=1e-4)
    assert found["recovery_delay_longest_ns"] == pytest.approx(18.16, abs=0.01)
    assert found["recovery_wrong_samples"] == 0
    row = next(line for line in out.splitlines() if line.lstrip().startswith("ss_hot"))
    assert row.split() == ["ss_hot", "1", "30", "0.12", "0.12", "18.16"]


def test_runs_of_two_corners_together(tmp_path, capsys):
    write_calibration(tmp_path / "slow", "ss_hot", 1, 31, -0.4)
    write_calibration(tmp_path / "fast", "ff_cold", 1, 35, 0.3)
    status = calibration_samples.main([str(tmp_path / "slow" / "calibration"), str(tmp_path / "fast" / "calibration"),
                                       "--samples", "1"])
    found = figures(capsys.readouterr().out)
    assert status == 0
    assert found["all_residual_low_mv"] == pytest.approx(-0.4)
    assert found["all_residual_high_mv"] == pytest.approx(0.3)


def test_sample_in_two_folders_fails(tmp_path, capsys):
    write_calibration(tmp_path / "first", "ss_hot", 1, 31, -0.4)
    write_calibration(tmp_path / "second", "ss_hot", 1, 31, -0.4)
    status = calibration_samples.main([str(tmp_path / "first" / "calibration"), str(tmp_path / "second" / "calibration"),
                                       "--samples", "1"])
    assert status == 1
    assert "twice" in capsys.readouterr().err
