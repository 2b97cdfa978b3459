import os
import shutil
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import datasheet_plots
from datasheet_plots import DatasheetError

CASES = os.path.join(os.path.dirname(__file__), 'cases', 'datasheet')


def case(name):
    return os.path.join(CASES, name)


def altered(tmp_path, name, old, new):
    path = tmp_path / name
    text = open(case(name)).read()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(path)


# model bench log

def test_model_points_known_answer():
    points = datasheet_plots.model_points(case('model_command.log'))
    assert len(points) == 4
    assert points[0] == (1e-12, 0.4744, 0.4690)
    assert points[2] == (5e-12, 0.5927, 0.5890)


@pytest.mark.parametrize('old, new', [
    ('model 0.5024 V', 'model 0.5024V'),
    ('transistors 0.7250 V', 'transistors nan V'),
    ('point 2 5e-12', 'point 3 5e-12'),
])
def test_model_points_garbled_fail(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet_plots.model_points(altered(tmp_path, 'model_command.log', old, new))


def test_model_points_missing_fail(tmp_path):
    with pytest.raises(DatasheetError, match='no model bench log'):
        datasheet_plots.model_points(str(tmp_path / 'command.log'))
    (tmp_path / 'command.log').write_text('bench failed: model_pixel: ngspice exited with 1\n')
    with pytest.raises(DatasheetError, match='did not finish'):
        datasheet_plots.model_points(str(tmp_path / 'command.log'))


# transfer record

def test_transfer_record_known_answer():
    currents, held, references = datasheet_plots.transfer_record(case('record_transfer.csv'))
    assert currents == [1e-12, 1e-9, 1e-8]
    assert held['ss_cold'] == [0.48, 0.958, 1.067]
    assert held['ss_hot_low_vdd'] == [None, None, None]
    assert references['ff_hot'] == 0.9234 and references['ss_hot_low_vdd'] is None


@pytest.mark.parametrize('old, new', [
    ('current_a,', 'current,'),
    ('1.000000e-09,0.927000,0.958000', '1.000000e-09,0.927000'),
    ('1.055779', '1.05x'),
    ('log_reference,', 'log_ref,'),
])
def test_transfer_record_garbled_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet_plots.transfer_record(altered(tmp_path, 'record_transfer.csv', old, new))


def test_log_region_needs_every_corner(tmp_path):
    path = altered(tmp_path, 'record_transfer.csv', '1.000000e-08,1.055779,1.067000', '1.000000e-08,1.055779,failed')
    with pytest.raises(DatasheetError, match='ss_cold'):
        datasheet_plots.plot_log_region(path, str(tmp_path / 'log_region.png'))
    assert not (tmp_path / 'log_region.png').exists()


# code sweep and supply

def test_code_sweep_known_answer():
    rows = datasheet_plots.code_sweep(case('code_sweep.log'))
    assert [row[0] for row in rows] == list(range(64))
    assert rows[27][3] == pytest.approx(1.157143, abs=1e-6)
    assert rows[27][2] - rows[27][3] == pytest.approx(0.0002, abs=2e-6)


@pytest.mark.parametrize('old, new', [('settled 63 ', 'settled  63 '), ('settled 5 ', 'settled 5 x')])
def test_code_sweep_garbled_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet_plots.code_sweep(altered(tmp_path, 'code_sweep.log', old, new))


def test_supply_known_answer(tmp_path):
    assert datasheet_plots.supply(case('header.spice')) == 1.8
    with pytest.raises(DatasheetError):
        datasheet_plots.supply(altered(tmp_path, 'header.spice', '.param vdd=1.8', '.param vdd=1.8v'))
    with pytest.raises(DatasheetError):
        datasheet_plots.supply(altered(tmp_path, 'header.spice', '.param vdd=1.8', '* no supply'))
    with pytest.raises(DatasheetError):
        datasheet_plots.supply(str(tmp_path / 'absent.spice'))


# noise

def test_noise_figures_known_answer():
    temperature, figures = datasheet_plots.noise_figures(case('noise_run.log'))
    assert temperature == 85
    assert list(figures) == ['fd_reset_uv', 'autozero_uv', 'column_uv', 'vcm_term_uv', 'output_uv']
    assert figures['vcm_term_uv'] == 148.383


@pytest.mark.parametrize('old, new', [
    ('column_uv = 334.971', 'column_uv = nan'),
    ('column_uv = 334.971', 'column_uv ='),
    ('output_uv = 624.234', ''),
    ('85 c\n\nDoing analysis at TEMP = 85', '85 c\n\nDoing analysis at TEMP = 27'),
])
def test_noise_figures_garbled_fail(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet_plots.noise_figures(altered(tmp_path, 'noise_run.log', old, new))


def noise_tree(root, names):
    for name in names:
        folder = root / 'spec' / 'noise' / name
        folder.mkdir(parents=True)
        shutil.copy(case('noise_run.log'), folder / 'run.log')


def test_noise_folders_by_corner(tmp_path):
    noise_tree(tmp_path, ['tt_temp_85', 'ss_cold_temp_85', 'ff_hot_temp_85', 'ss_hot_low_vdd'])
    found = datasheet_plots.noise_folders(str(tmp_path))
    assert sorted(found) == ['ff_hot', 'ss_cold', 'tt']
    assert found['ss_cold'].endswith(os.path.join('ss_cold_temp_85', 'run.log'))


def test_noise_folders_missing_corner_fails(tmp_path):
    noise_tree(tmp_path, ['tt_temp_85', 'ff_hot_temp_85'])
    with pytest.raises(DatasheetError, match='ss_cold'):
        datasheet_plots.noise_folders(str(tmp_path))


# search windows

def search_trace():
    """A code trace with a search from 20 us and another from 1500 us, 10 us a sample."""
    times = [index * 10e-6 for index in range(300)]
    codes = [32] * 300
    for start in (2, 150):
        for offset, code in zip(range(0, 18, 3), (16, 24, 28, 26, 27, 27)):
            for index in range(start + offset, 300):
                codes[index] = code
    return times, codes


def test_search_windows_known_answer():
    times, codes = search_trace()
    windows = datasheet_plots.search_windows(times, codes)
    assert [value for window in windows for value in window] == pytest.approx([0.0, 180e-6, 1460e-6, 1660e-6])


def test_search_windows_need_two_searches():
    times, codes = search_trace()
    with pytest.raises(DatasheetError):
        datasheet_plots.search_windows(times[:100], codes[:100])


# drawing

def png_size(path):
    with open(path, 'rb') as handle:
        header = handle.read(24)
    assert header[:8] == b'\x89PNG\r\n\x1a\n'
    return struct.unpack('>II', header[16:24])


def test_plots_drawn_small(tmp_path):
    for corner in datasheet_plots.CORNERS:
        model = tmp_path / 'spec' / 'model' / corner
        model.mkdir(parents=True)
        shutil.copy(case('model_command.log'), model / 'command.log')
        column = tmp_path / 'spec' / 'column' / corner
        column.mkdir(parents=True)
        shutil.copy(case('code_sweep.log'), column / 'code_sweep.log')
        shutil.copy(case('header.spice'), column / 'header.spice')
    noise_tree(tmp_path, ['tt_temp_85', 'ss_cold_temp_85', 'ff_hot_temp_85'])

    drawn = [('transfer.png', lambda path: datasheet_plots.plot_transfer(str(tmp_path), path)),
             ('log.png', lambda path: datasheet_plots.plot_log_region(case('record_transfer.csv'), path)),
             ('vref.png', lambda path: datasheet_plots.plot_vref(str(tmp_path), path)),
             ('noise.png', lambda path: datasheet_plots.plot_noise(str(tmp_path), path))]
    for name, draw in drawn:
        path = str(tmp_path / name)
        draw(path)
        assert png_size(path) == (700, 450)
        assert os.path.getsize(path) < 100000


def test_missing_results_fail(tmp_path):
    with pytest.raises(DatasheetError, match='no model results'):
        datasheet_plots.plot_transfer(str(tmp_path), str(tmp_path / 'transfer.png'))
    with pytest.raises(DatasheetError, match='no column results'):
        datasheet_plots.plot_search(str(tmp_path), str(tmp_path / 'search.png'))
