# ----------------------------------------------------------------------------
# test_trim.py   Tests of the trim procedure
# ----------------------------------------------------------------------------
import pathlib

import pytest

from luzpar import trim

CASES = pathlib.Path(__file__).parent / "cases"


def curve(reverse=False):
    """Synthetic gain curve, 0.5 dB steps from 44.2 dB, so code 8 reads 48.2 dB and code 7 reads 47.7 dB."""
    gains = {code: 44.2 + 0.5 * code for code in range(16)}
    return {15 - code: gain for code, gain in gains.items()} if reverse else gains


def reader(gains, log):
    def read(codes):
        log.extend(codes)
        return {code: gains[code] for code in codes}
    return read


def test_known_code_on_a_rising_curve():
    log = []
    result = trim.choose_code(reader(curve(), log))
    assert result.code == 8
    assert result.gain_db == pytest.approx(48.2)
    assert log[:3] == [15, 8, 0]


def test_prediction_read_with_its_neighbours_at_once():
    calls = []
    gains = curve()

    def read(codes):
        calls.append(list(codes))
        return {code: gains[code] for code in codes}

    trim.choose_code(read)
    assert calls[0] == [15, 8, 0]
    assert sorted(calls[1]) == [7, 9]


def test_same_curve_reversed():
    result = trim.choose_code(reader(curve(reverse=True), []))
    assert result.code == 7


def test_uneven_curve_walks_to_the_nearest_code():
    gains = {code: 43.0 + 0.1 * code ** 1.6 for code in range(16)}
    result = trim.choose_code(reader(gains, []))
    best = min(range(16), key=lambda code: abs(gains[code] - 48.0))
    assert result.code == best


def test_other_target():
    result = trim.choose_code(reader(curve(), []), target_db=46.0)
    assert result.code in (3, 4)
    assert abs(result.gain_db - 46.0) <= 0.25


def test_missing_reading_fails():
    gains = curve()
    with pytest.raises(trim.TrimError, match="code 8"):
        trim.choose_code(lambda codes: {code: gains[code] for code in codes if code != 8})


def test_nan_reading_fails():
    gains = curve()
    gains[0] = float("nan")
    with pytest.raises(trim.TrimError, match="code 0"):
        trim.choose_code(reader(gains, []))


def test_command_line_picks_from_file(capsys):
    assert trim.main([str(CASES / "readings_rising.csv")]) == 0
    assert "code = 7" in capsys.readouterr().out


def test_command_line_missing_reading_fails(capsys):
    assert trim.main([str(CASES / "readings_missing.csv")]) == 1
    assert "code 0" in capsys.readouterr().err


def test_command_line_garbled_file_fails(capsys):
    assert trim.main([str(CASES / "readings_garbled.csv")]) == 1
    assert "readings_garbled.csv line 2" in capsys.readouterr().err


def test_command_line_absent_file_fails(capsys):
    assert trim.main([str(CASES / "absent.csv")]) == 1


def test_command_line_accepts_a_header_line(capsys):
    assert trim.main([str(CASES / "readings_header.csv")]) == 0
    assert "code = 7" in capsys.readouterr().out


@pytest.mark.parametrize("case, line, words", [
    ("readings_code_high.csv", 4, "code 16 is outside 0 to 15"),
    ("readings_code_negative.csv", 2, "code -1 is outside 0 to 15"),
    ("readings_code_repeated.csv", 5, "code 8 was already read on line 2"),
    ("readings_gain_typed.csv", 5, "479 dB at code 14 is outside the plausible 30 dB to 60 dB"),
])
def test_command_line_refuses_a_bad_reading_by_its_line(capsys, case, line, words):
    assert trim.main([str(CASES / case)]) == 1
    error = capsys.readouterr().err
    assert f"{case} line {line}:" in error
    assert words in error


def test_header_only_on_the_first_line(tmp_path, capsys):
    readings = tmp_path / "late_header.csv"
    readings.write_text("15,51.9\ncode,gain_db\n8,48.3\n0,44.1\n")
    assert trim.main([str(readings)]) == 1
    assert "late_header.csv line 2" in capsys.readouterr().err
