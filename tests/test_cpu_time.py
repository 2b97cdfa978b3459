import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import cpu_time


def write_stat(proc, pid, name, parent, user, system):
    os.makedirs(proc / str(pid))
    fields = ['S', str(parent)] + ['0'] * 9 + [str(user), str(system)] + ['0'] * 6
    (proc / str(pid) / 'stat').write_text('%d (%s) %s\n' % (pid, name, ' '.join(fields)))


def test_ngspice_ancestor_cpu(tmp_path):
    write_stat(tmp_path, 30, 'python3', 20, 1, 1)
    write_stat(tmp_path, 20, 'sh', 10, 0, 0)
    write_stat(tmp_path, 10, 'ngspice', 1, 450, 50)
    assert cpu_time.ngspice_cpu_seconds(30, 100, str(tmp_path)) == pytest.approx(5.0)


def test_name_with_spaces_and_parentheses(tmp_path):
    write_stat(tmp_path, 7, 'odd (name) x', 1, 12, 8)
    assert cpu_time.read_process(7, str(tmp_path)) == ('odd (name) x', 1, 20)


def test_no_ngspice_above(tmp_path):
    write_stat(tmp_path, 30, 'python3', 20, 1, 1)
    write_stat(tmp_path, 20, 'sh', 30, 0, 0)
    with pytest.raises(LookupError):
        cpu_time.ngspice_cpu_seconds(30, 100, str(tmp_path))


def test_garbled_stat(tmp_path):
    os.makedirs(tmp_path / '5')
    (tmp_path / '5' / 'stat').write_text('5 (ngspice) S 1 x\n')
    with pytest.raises((ValueError, IndexError)):
        cpu_time.ngspice_cpu_seconds(5, 100, str(tmp_path))


def test_missing_process(tmp_path):
    with pytest.raises(OSError):
        cpu_time.ngspice_cpu_seconds(99, 100, str(tmp_path))
