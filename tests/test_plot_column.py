import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import plot_column

CASES = os.path.join(os.path.dirname(__file__), 'cases')


def test_known_columns():
    columns = plot_column.read_ascii_raw(os.path.join(CASES, 'column_short.raw'))
    assert columns['time'] == [0.0, 1e-05, 2e-05]
    assert columns['v(xcolumn.col)'] == [0.85, 0.45, 0.2]
    assert columns['bits'] == [32.0, 27.0, 26.0]


def test_truncated_raw_fails(tmp_path):
    text = open(os.path.join(CASES, 'column_short.raw')).read()
    path = tmp_path / 'short.raw'
    path.write_text(text[:-30])
    with pytest.raises(plot_column.RawError):
        plot_column.read_ascii_raw(str(path))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / 'garbled.raw'
    path.write_text('Title: nothing\nValues:\n 0 1 2\n')
    with pytest.raises(plot_column.RawError):
        plot_column.read_ascii_raw(str(path))


def test_missing_raw_fails():
    with pytest.raises(OSError):
        plot_column.read_ascii_raw(os.path.join(CASES, 'absent.raw'))
