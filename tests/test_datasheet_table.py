import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))

import datasheet_table  # noqa: E402
from datasheet_table import TableError, limits, margin, read_values, table  # noqa: E402

CASES = Path(__file__).resolve().parent / 'cases'
VALUES = CASES / 'datasheet_values.csv'
LIMITS = CASES / 'datasheet_limits.toml'


def rows_of(text):
    return {tuple(line.split()[:3]): line.split()[3:] for line in text.splitlines()[3:-1]}


def test_margin_signs():
    assert margin(28.1, 5, None) == pytest.approx(23.1)
    assert margin(67.5, None, 120) == pytest.approx(52.5)
    assert margin(-1.15, -2, None) == pytest.approx(0.85)
    assert margin(150, None, 120) == pytest.approx(-30)
    assert margin(2, 5, None) == pytest.approx(-3)


def test_window_takes_the_nearer_edge():
    assert margin(129.5, 65, 100) == pytest.approx(-29.5)
    assert margin(70, 65, 100) == pytest.approx(5)
    assert margin(95, 65, 100) == pytest.approx(5)


def test_known_table():
    text = table(read_values(VALUES), limits([LIMITS]))
    rows = rows_of(text)
    assert rows[('monotonic', 'ff_hot', '14.83')] == ['mV', 'at', 'least', '5', '9.825']
    assert rows[('power', 'tt', '67.48')] == ['uW', 'at', 'most', '120', '52.52']
    assert rows[('overrange', 'ss_cold', '-1.149')][-1] == '0.851'
    assert rows[('log_slope', '(stretch)', 'tt')][-1] == '-29.5'
    assert rows[('model_agreement', 'tt', 'not')] == ['measured', 'mV', 'at', 'most', '20', 'not', 'measured']


def test_output_names_its_generator(tmp_path):
    output = tmp_path / 'results.rst'
    assert datasheet_table.main(['x', str(VALUES), str(output), '--config', str(LIMITS)]) == 0
    assert output.read_text().startswith('.. written by scripts/datasheet_table.py')


def test_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / 'values.csv')


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / 'values.csv'
    broken.write_text(VALUES.read_text().replace('67.4845', '67.4x'))
    with pytest.raises(TableError, match='not a number'):
        read_values(broken)


def test_wrong_header_fails(tmp_path):
    broken = tmp_path / 'values.csv'
    broken.write_text(VALUES.read_text().replace('row,where', 'name,where'))
    with pytest.raises(TableError, match='header'):
        read_values(broken)


def test_empty_values_fail(tmp_path):
    empty = tmp_path / 'values.csv'
    empty.write_text('row,where,value,unit,netlist\n')
    with pytest.raises(TableError, match='no values'):
        read_values(empty)


def test_unknown_row_fails():
    with pytest.raises(TableError, match='not in the configuration'):
        table([('mystery', 'tt', 1.0, 'mV')], limits([LIMITS]))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(TableError):
        limits([tmp_path / 'none.toml'])
