import numpy as np
import pytest

from makeflat import ctle_fit

FREQUENCY = np.logspace(6, 10, 81)


def write(path, frequency, gain):
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))
    return path


def test_known_zero_and_poles_are_recovered(tmp_path):
    gain = ctle_fit.response(FREQUENCY, 0.5, 250e6, 750e6, 1.5e9)
    frequency, read = ctle_fit.read_response(write(tmp_path / "r", FREQUENCY, gain))
    result = ctle_fit.fit(frequency, read)
    assert result["a0"] == pytest.approx(0.5, rel=0.01)
    assert result["fz"] == pytest.approx(250e6, rel=0.01)
    assert result["fp1"] == pytest.approx(750e6, rel=0.01)
    assert result["fp2"] == pytest.approx(1.5e9, rel=0.01)
    assert result["error_db"] < 0.01


def test_zero_twice_as_high_is_told_apart():
    gain = ctle_fit.response(FREQUENCY, 0.5, 500e6, 1.5e9, 4e9)
    result = ctle_fit.fit(FREQUENCY, gain)
    assert result["fz"] == pytest.approx(500e6, rel=0.01)
    assert result["fp1"] == pytest.approx(1.5e9, rel=0.02)


def test_poles_come_out_in_ascending_order():
    # the load pole below the degeneration pole
    gain = ctle_fit.response(FREQUENCY, 0.5, 200e6, 1.2e9, 600e6)
    result = ctle_fit.fit(FREQUENCY, gain)
    assert result["fp1"] == pytest.approx(600e6, rel=0.02)
    assert result["fp2"] == pytest.approx(1.2e9, rel=0.02)


def test_flat_response_reports_its_pole_only():
    gain = ctle_fit.response(FREQUENCY, 0.5, 1e30, 1e30, 5e9)
    result = ctle_fit.fit(FREQUENCY, gain)
    assert result["fz"] is None and result["fp1"] is None
    assert result["fp2"] == pytest.approx(5e9, rel=0.01)


def test_boost_at_800mhz():
    gain = ctle_fit.response(FREQUENCY, 0.5, 250e6, 750e6, 1.5e9)
    expected = 20 * np.log10(abs(ctle_fit.response(800e6, 1, 250e6, 750e6, 1.5e9)))
    assert ctle_fit.boost_db(FREQUENCY, gain) == pytest.approx(expected, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ctle_fit.ResponseError):
        ctle_fit.read_response(tmp_path / "none")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "r"
    path.write_text("frequency gain\n1e6 abc 0\n")
    with pytest.raises(ctle_fit.ResponseError):
        ctle_fit.read_response(path)


def test_magnitude_only_file_fails(tmp_path):
    path = tmp_path / "r"
    np.savetxt(path, np.column_stack([FREQUENCY, np.ones_like(FREQUENCY)]))
    with pytest.raises(ctle_fit.ResponseError):
        ctle_fit.read_response(path)


def test_main_prints_every_code(tmp_path, capsys):
    for code in range(8):
        fz = 1e9 / (code + 1)
        write(tmp_path / f"ctle_response_{code}", FREQUENCY, ctle_fit.response(FREQUENCY, 0.5, fz, 4 * fz, 6e9))
    table = tmp_path / "codes.csv"
    assert ctle_fit.main([str(tmp_path), "--table", str(table)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["fz_mhz_code7"]) == pytest.approx(125, rel=0.01)
    assert float(lines["fz_mhz_code0"]) == pytest.approx(1000, rel=0.02)
    assert table.read_text().splitlines()[0] == "code,fz_hz,boost_800mhz_db,fp1_hz"


def test_main_fails_on_a_missing_code(tmp_path):
    for code in range(7):
        write(tmp_path / f"ctle_response_{code}", FREQUENCY, ctle_fit.response(FREQUENCY, 0.5, 3e8, 1e9, 6e9))
    assert ctle_fit.main([str(tmp_path)]) == 1
