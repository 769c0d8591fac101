import pytest

from measure import power_codes


def write_run(root, code, total, name=None):
    folder = root / (name or f"tt_code_{code}.0")
    folder.mkdir()
    (folder / "run.log").write_text(
        f"analog_uw           =  {total - 30:.5e}\ncontroller_uw       =  1.5e+01\n"
        f"reference_uw        =  1.5e+01\npower_uw            =  {total:.5e}\n")


def test_sine_codes_cover_the_range_symmetrically():
    codes = power_codes.sine_codes()
    assert codes == [10, 86, 227, 412, 611, 796, 937, 1013]
    assert all(a + b == 1023 for a, b in zip(codes, reversed(codes)))


def test_sine_mean_and_worst(tmp_path):
    for code in power_codes.sine_codes():
        write_run(tmp_path, code, 70.0 + code / 1023)
    write_run(tmp_path, 0, 80.0)
    runs = power_codes.read_runs(tmp_path)
    mean, worst = power_codes.summary(runs)
    assert mean == pytest.approx(70.5, abs=1e-3)
    assert worst == 0


def test_missing_sine_code_fails(tmp_path):
    for code in power_codes.sine_codes()[1:]:
        write_run(tmp_path, code, 70.0)
    with pytest.raises(power_codes.PowerCodesError):
        power_codes.summary(power_codes.read_runs(tmp_path))


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "tt_code_10.0"
    folder.mkdir()
    (folder / "run.log").write_text("power_uw = fast\n")
    with pytest.raises(power_codes.PowerCodesError):
        power_codes.read_runs(tmp_path)


def test_foreign_folder_fails(tmp_path):
    write_run(tmp_path, 10, 70.0, name="ss_hot_code_10.0")
    with pytest.raises(power_codes.PowerCodesError):
        power_codes.read_runs(tmp_path)


def test_main_fails_on_empty_folder(tmp_path):
    assert power_codes.main([str(tmp_path)]) == 1


def test_runs_from_two_folders_and_no_code_twice(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_run(first, 10, 70.0)
    write_run(second, 86, 71.0)
    assert sorted(power_codes.read_runs(first, second)) == [10, 86]
    write_run(second, 10, 72.0)
    with pytest.raises(power_codes.PowerCodesError):
        power_codes.read_runs(first, second)
