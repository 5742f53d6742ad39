import pytest

from rigor_vref import trim
from rigor_vref.trim import TableTester, TrimError, TrimReject, read_table


def trimmed(cases, name, **options):
    return trim.trim(TableTester.from_csv(cases / name), **options)


def test_rising_table_lands_within_half_a_step(cases):
    table = read_table(cases / "table_rising.csv")
    result = trimmed(cases, "table_rising.csv")
    best = min(range(64), key=lambda code: abs(table[code] - 1.2))
    assert result.code == best == 38
    assert abs(result.error_mv) <= 1.2
    assert result.error_before_mv == pytest.approx(-13.7, abs=0.05)


def test_falling_table_steps_the_other_way(cases):
    table = read_table(cases / "table_falling.csv")
    result = trimmed(cases, "table_falling.csv")
    best = min(range(64), key=lambda code: abs(table[code] - 1.2))
    assert result.code == best == 63 - 38
    assert result.slope_mv < 0
    assert abs(result.error_mv) <= 1.2


def test_doubled_step_is_caught(cases):
    with pytest.raises(TrimReject, match="against a measured slope"):
        trimmed(cases, "table_doubled_step.csv")


def test_reversed_step_is_caught(cases):
    with pytest.raises(TrimReject, match="non-monotonic"):
        trimmed(cases, "table_nonmonotonic.csv")


def test_large_lsb_trims_where_a_fixed_lsb_would_not(cases):
    table = read_table(cases / "table_lsb_3p4.csv")
    result = trimmed(cases, "table_lsb_3p4.csv")
    best = min(range(64), key=lambda code: abs(table[code] - 1.2))
    assert result.code == best
    assert abs(result.error_mv) <= 1.7
    fixed_guess = round(32 - (table[32] - 1.2) / 2.4e-3)
    assert abs(fixed_guess - best) >= 3
    assert abs(table[fixed_guess] - 1.2) > 3e-3
    # three slope reads, the prediction, one step, the verify and two neighbours
    assert len(result.reads) == 8


def test_target_outside_span_is_rejected(cases):
    with pytest.raises(TrimReject, match="outside the trim span"):
        trimmed(cases, "table_out_of_span.csv")


def test_target_above_span_is_rejected(cases):
    with pytest.raises(TrimReject, match="outside the trim span"):
        trimmed(cases, "table_rising.csv", target=1.5)


def test_missing_file_fails(cases):
    with pytest.raises(TrimError, match="cannot read"):
        read_table(cases / "no_such_table.csv")


def test_garbled_file_fails(cases):
    with pytest.raises(TrimError, match="table_garbled.csv:19"):
        read_table(cases / "table_garbled.csv")


def test_missing_code_fails(cases):
    with pytest.raises(TrimError, match=r"codes \[40\] are missing"):
        read_table(cases / "table_missing_code.csv")


def test_impossible_code_is_refused(cases):
    tester = TableTester.from_csv(cases / "table_rising.csv")
    with pytest.raises(TrimError, match="does not exist"):
        tester.read(64)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vref,code\n" + "".join(f"{code},1.2\n" for code in range(64)))
    with pytest.raises(TrimError, match="header"):
        read_table(path)


def test_command_line_reports_and_fails_cleanly(cases, capsys):
    assert trim.main([str(cases / "table_rising.csv")]) == 0
    out = capsys.readouterr().out
    assert "code = 38" in out and "err_mv = " in out and "err_before_mv = -13.7000" in out
    assert trim.main([str(cases / "table_garbled.csv")]) == 2
    assert "error:" in capsys.readouterr().err
    assert trim.main([str(cases / "table_doubled_step.csv")]) == 1
    assert "reject:" in capsys.readouterr().err


def test_table_round_trip(tmp_path, cases):
    table = read_table(cases / "table_rising.csv")
    trim.write_table(tmp_path / "copy.csv", table)
    assert read_table(tmp_path / "copy.csv") == pytest.approx(table)
