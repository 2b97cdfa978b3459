import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import model_bench
import records
from records import RecordError

CASES = os.path.join(os.path.dirname(__file__), 'cases')
DENSE = model_bench.DENSE


def log_curve(currents, slope=0.13):
    """Held output of a pure logarithmic pixel, slope volts a decade, 0.93 V at 1 nA."""
    return [0.93 + slope * math.log10(current / 1e-9) for current in currents]


def run_lines(currents, held, knee='9.41285', code='27', ideal='27'):
    lines = ['point %d %.6e %.6f' % (index, current, level) for index, (current, level) in enumerate(zip(currents, held))]
    return lines + ['knee_pa = ' + knee, 'log_reference_v = 0.927345', 'code = ' + code, 'ideal_code = ' + ideal,
                    'cpu_s = 24.8']


def synthetic_parameters(vsg_1n=0.70):
    """A pixel whose feedback needs vsg_1n at 1 nA and exactly 80 mV a decade, unity follower, no offsets."""
    parameters = {'SUPPLY': 1.8, 'BUFFER_OFFSET': 0.0, 'FOLLOWER_GAIN': 1.0, 'FOLLOWER_OFFSET': 0.0,
                  'COL_GAIN': 1.0, 'COL_OFFSET': 0.0, 'COL_FLOOR': 0.0, 'COL_CLIP': 1.2,
                  'OUT_LOW': 0.005, 'OUT_HIGH': 1.8, 'TEMPERATURE': 27.0}
    slope = 0.08 / (model_bench.thermal_voltage(27.0) * math.log(10))
    parameters.update({'FEEDBACK_CURRENT': 1e-9, 'FEEDBACK_VOLTAGE': vsg_1n, 'FEEDBACK_SLOPE': slope,
                       'FEEDBACK_SLOPE_RISE': 0.0, 'FEEDBACK_SLOPE_CURVATURE': 0.0,
                       'FEEDBACK_LOW_CURRENT': 1e-12, 'FEEDBACK_HIGH_CURRENT': 1e-7})
    return parameters


# run output

def test_parse_run_known_answer():
    currents = [1e-12, 1e-9]
    result = records.parse_run(run_lines(currents, [0.47, 0.93]), currents)
    assert result['held'] == [0.47, 0.93]
    assert result['knee_pa'] == 9.41285 and result['code'] == 27 and result['log_reference_v'] == 0.927345


@pytest.mark.parametrize('lines', [
    run_lines([1e-12], [0.47]),
    run_lines([1e-12, 1e-9], [0.47, 0.93])[1:],
    run_lines([1e-12, 2e-9], [0.47, 0.93]),
    [line for line in run_lines([1e-12, 1e-9], [0.47, 0.93]) if not line.startswith('knee_pa')],
    [line.replace('0.930000', '0.93x') for line in run_lines([1e-12, 1e-9], [0.47, 0.93])],
    run_lines([1e-12, 1e-9], [0.47, 0.93]) + ['point 2'],
    run_lines([1e-12, 1e-9], [0.47, 0.93]) + ['code = 28'],
    run_lines([1e-12, 1e-9], [0.47, 0.93], knee='nan'),
    ['bench failed: iverilog failed'],
])
def test_parse_run_missing_or_garbled_fails(lines):
    with pytest.raises(RecordError):
        records.parse_run(lines, [1e-12, 1e-9])


def test_parse_run_keeps_the_failure_reason():
    with pytest.raises(RecordError, match='vvp ran past 900 s'):
        records.parse_run(['point 0 1e-12 0.4', 'bench failed: vvp ran past 900 s'], [1e-12])


def write_parameters(folder, corner, parameters):
    path = folder / 'spec' / 'model_fit' / corner
    path.mkdir(parents=True)
    (path / 'model_parameters.json').write_text(json.dumps(parameters))


def test_fit_parameters_found_and_checked(tmp_path):
    write_parameters(tmp_path, 'tt_temp_85', dict(synthetic_parameters(), TEMPERATURE=85.0))
    path = records.parameter_file(str(tmp_path))
    assert records.read_parameters(path, 85)['SUPPLY'] == 1.8
    with pytest.raises(RecordError):
        records.read_parameters(path, -40)


def test_fit_parameters_missing_or_twice_fail(tmp_path):
    with pytest.raises(RecordError):
        records.parameter_file(str(tmp_path))
    write_parameters(tmp_path, 'tt', synthetic_parameters())
    write_parameters(tmp_path, 'ff_hot', synthetic_parameters())
    with pytest.raises(RecordError):
        records.parameter_file(str(tmp_path))


def test_fit_parameters_not_finite_fail(tmp_path):
    path = tmp_path / 'model_parameters.json'
    path.write_text(json.dumps(dict(synthetic_parameters(), C_FD='2.7e-14')))
    with pytest.raises(RecordError):
        records.read_parameters(str(path), 27)


def test_corner_temperature_shares_the_corner_fit():
    corners = records.corner_table()
    assert corners['tt']['temp'] == 27 and corners['ss_hot_low_vdd']['temp'] == 85
    assert records.fit_key('tt', 27, corners) == ('tt', None)
    assert records.fit_key('tt', -40, corners) == ('tt', -40)
    assert records.key_name(('tt', -10)) == 'tt_temp_-10'


# transfer figures

def test_slopes_known_answer():
    held = log_curve(DENSE)
    assert records.slope_mv(DENSE, held, 1e-9) == pytest.approx(130, abs=0.01)
    assert records.slope_mv(DENSE, log_curve(DENSE, -0.13), 1e-9) == pytest.approx(-130, abs=0.01)


def test_slope_between_decades():
    held = [0.93 + (0.1 if current <= 1e-8 else 0.2) * math.log10(current / 1e-8) for current in DENSE]
    assert records.slope_mv(DENSE, held, 1e-9) == pytest.approx(100, abs=0.01)
    assert records.slope_mv(DENSE, held, 1e-8) == pytest.approx(200, abs=0.01)


def test_slope_off_the_points_fails():
    with pytest.raises(RecordError):
        records.slope_mv([1e-12, 2e-12], [0.4, 0.5], 1e-9)


def test_smallest_step_picks_the_worst_in_both_orders():
    currents = [1e-12, 2e-12, 3e-12, 4e-12, 5e-12]
    assert records.smallest_step(currents, [0.40, 0.43, 0.425, 0.44, 0.441], 1e-12, 5e-12) == pytest.approx(
        (-5.0, 2e-12, 3e-12))
    assert records.smallest_step(currents, [0.40, 0.401, 0.42, 0.415, 0.44], 1e-12, 5e-12) == pytest.approx(
        (-5.0, 3e-12, 4e-12))
    assert records.smallest_step(currents, [0.40, 0.43, 0.428, 0.44, 0.435], 1e-12, 5e-12) == pytest.approx(
        (-5.0, 4e-12, 5e-12))


def test_smallest_step_keeps_to_its_range():
    currents = [1e-12, 2e-12, 3e-12, 4e-12]
    held = [0.40, 0.41, 0.43, 0.30]
    assert records.smallest_step(currents, held, 1e-12, 3e-12) == pytest.approx((10.0, 1e-12, 2e-12))
    assert records.smallest_step(currents, held, 3e-12, 4e-12)[0] == pytest.approx(-130.0)
    with pytest.raises(RecordError):
        records.smallest_step(currents, held, 5e-12, 6e-12)


def test_transfer_figures_known_answer():
    held = [0.47 + 0.028 * current / 1e-12 if current < 10e-12 else 0.0 for current in DENSE]
    held = [level if current < 10e-12 else 0.93 + 0.13 * math.log10(current / 1e-9)
            for current, level in zip(DENSE, held)]
    found = records.transfer_figures(DENSE, held, 9.4)
    assert found['slope_1n_10n_mv'] == pytest.approx(130, abs=0.01)
    assert found['slope_10n_100n_mv'] == pytest.approx(130, abs=0.01)
    assert found['top_v'] == pytest.approx(0.93 + 0.13 * math.log10(DENSE[-1] / 1e-9))
    assert found['top_a'] == pytest.approx(1.995e-6, rel=1e-3)

    # the linear ramp reaches 0.692 V at 7.9 pA, above the log curve's 0.67 V at 10 pA
    assert found['min_step_mv'] < 0
    assert found['min_step_at'] == pytest.approx((DENSE[9], DENSE[10]))
    assert found['overrange_step_mv'] == pytest.approx(13, abs=0.01)


# settled levels and the ideal code

def test_settled_reference_column_known_answer():
    parameters = synthetic_parameters()
    assert records.dac_vref(parameters, 27) == pytest.approx(1.8 * 121.5 / 189)
    assert records.settled_reference_column(parameters, 27) == pytest.approx(1.8 * 121.5 / 189 - 0.70, abs=1e-9)
    assert records.settled_reference_column(parameters, 27, 1e-8) == pytest.approx(1.8 * 121.5 / 189 - 0.78, abs=1e-5)
    assert records.settled_reference_column(parameters, 27, 3e-9) == pytest.approx(
        1.8 * 121.5 / 189 - 0.70 - 0.08 * math.log10(3), abs=1e-5)


def test_settled_vsg_follows_the_law():
    # l = ln 10 at 10 nA: V_1 + Ut (n l + m l^2/2 + q l^3/3)
    parameters = dict(synthetic_parameters(), FEEDBACK_VOLTAGE=0.85, FEEDBACK_SLOPE=1.6, FEEDBACK_SLOPE_RISE=0.12,
                      FEEDBACK_SLOPE_CURVATURE=0.01, TEMPERATURE=85.0)
    level = math.log(10)
    expected = 0.85 + model_bench.thermal_voltage(85.0) * (1.6 * level + 0.06 * level ** 2 + 0.01 * level ** 3 / 3)
    assert records.settled_vsg(parameters, 1e-8) == pytest.approx(expected, abs=1e-9)
    assert records.settled_vsg(parameters, 1e-9) == pytest.approx(0.85, abs=1e-12)


def test_settled_reference_column_follows_gain_and_clip():
    parameters = dict(synthetic_parameters(), FOLLOWER_GAIN=0.8, FOLLOWER_OFFSET=-0.08, COL_GAIN=0.8,
                      COL_OFFSET=-0.08)
    vref = records.dac_vref(parameters, 27)
    assert records.settled_reference_column(parameters, 27) == pytest.approx(vref - 0.70, abs=1e-9)
    assert records.settled_reference_column(dict(parameters, COL_CLIP=0.3), 27) == 0.3


def test_ideal_code_known_answer():
    parameters = synthetic_parameters()

    # column = 1.8 (94.5 + code)/189 - 0.70, so 0.45 V lies between codes 26 (0.4429 V) and 27 (0.4571 V)
    assert records.ideal_code(parameters, 0.45) == 26
    assert records.ideal_code(parameters, 0.405) == 21
    assert records.ideal_code(parameters, 0.395) == 20
    assert records.ideal_code(synthetic_parameters(0.40), 0.45) == 0
    assert records.ideal_code(synthetic_parameters(1.2), 0.45) == 63


@pytest.mark.parametrize('name', ['FOLLOWER_GAIN', 'FEEDBACK_VOLTAGE', 'FEEDBACK_SLOPE', 'TEMPERATURE'])
def test_missing_parameter_fails(name):
    parameters = synthetic_parameters()
    del parameters[name]
    with pytest.raises(RecordError):
        records.settled_reference_column(parameters, 27)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    entries = [{'name': 'a', 'error': -12.0}, {'name': 'b', 'error': 9.0}]
    assert records.worst(entries, lambda entry: entry['error'])['name'] == 'a'
    assert records.worst(entries[::-1], lambda entry: entry['error'])['name'] == 'a'
    entries[1]['error'] = 15.0
    assert records.worst(entries, lambda entry: entry['error'])['name'] == 'b'
    assert records.worst(entries[::-1], lambda entry: entry['error'])['name'] == 'b'
    with pytest.raises(RecordError):
        records.worst([], lambda entry: entry)


# faults of a run

def fault_result(**changes):
    result = {'code': 27, 'ideal_code': 27, 'knee_pa': 9.4, 'log_reference_v': 0.93, 'held': [0.47, 0.93]}
    result.update(changes)
    return result


@pytest.mark.parametrize('changes, expected', [
    ({}, 0),
    ({'code': 25}, 1), ({'code': 29}, 1), ({'code': 28}, 0),
    ({'knee_pa': 0.5}, 1), ({'knee_pa': 2e5}, 1),
    ({'log_reference_v': 0.915}, 1), ({'log_reference_v': 0.945}, 1), ({'log_reference_v': 0.925}, 0),
    ({'log_reference_v': 1.7995, 'held': [0.47, 1.7995]}, 1),
])
def test_run_faults(changes, expected):
    faults = records.run_faults(fault_result(**changes), synthetic_parameters(), [1e-12, 1e-9])
    assert len(faults) == expected


def test_run_faults_without_knee():
    faults = records.run_faults(fault_result(knee_pa=0.0), synthetic_parameters(), [1e-12, 1e-9])
    assert faults == ['no knee: the pixel is logarithmic from the lowest current']


# text

def test_rst_table_known_answer():
    assert records.rst_table(['corner', 'knee (pA)'], [['tt', '9.41'], ['ss_cold', '11.4']]).splitlines() == [
        '=======  =========', 'corner   knee (pA)', '=======  =========', 'tt       9.41', 'ss_cold  11.4',
        '=======  =========']


def test_rst_table_short_row_fails():
    with pytest.raises(RecordError):
        records.rst_table(['a', 'b'], [['1']])


def test_held_csv_marks_a_failed_corner():
    text = records.held_csv([1e-12, 1e-9], {'tt': [0.47, 0.93]}, ['tt', 'ss_cold'], {'tt': 0.927})
    assert text.splitlines() == ['current_a,tt,ss_cold', '1.000000e-12,0.470000,failed',
                                 '1.000000e-09,0.930000,failed', 'log_reference,0.927000,failed']


@pytest.mark.parametrize('amperes, text', [(1e-12, '1 pA'), (9.9e-12, '9.9 pA'), (1.585e-9, '1.58 nA'),
                                           (1.995e-6, '2 uA'), (1e-7, '100 nA')])
def test_current_text(amperes, text):
    assert records.current_text(amperes) == text


def test_duration_text():
    assert records.duration_text(59.6) == '1 min 0 s'
    assert records.duration_text(312) == '5 min 12 s'
    assert records.duration_text(42) == '42 s'


# records with failures

class FakeRun:
    def statement(self, files):
        return 'made by a test'


def dense_result():
    held = [min(0.47 + 0.028 * current / 1e-12, 0.93 + 0.13 * math.log10(current / 1e-9)) for current in DENSE]
    held = sorted(held)
    return {'held': held, 'knee_pa': 9.4, 'log_reference_v': held[30], 'code': 27, 'ideal_code': 27}


def transfer_outcomes(corners, failed):
    outcomes = {}
    for corner in records.LOCKED + records.CROSSINGS:
        key = records.fit_key(corner, None, corners)
        if corner == failed:
            outcomes[key] = {'fit': 'fit: model_pixel: ngspice exited with 1', 'parameters': None, 'runs': {}}
        else:
            outcomes[key] = {'fit': None, 'parameters': synthetic_parameters(), 'runs': {'dense': dense_result()}}
    return outcomes


def test_transfer_record_writes_a_failed_corner(tmp_path):
    corners = records.corner_table()
    faults = records.Transfer().write(transfer_outcomes(corners, 'ss_cold'), corners, str(tmp_path), FakeRun())
    assert faults == ['ss_cold failed: fit: model_pixel: ngspice exited with 1']
    text = (tmp_path / 'record_transfer.rst').read_text()
    assert 'ss_cold failed: fit: model_pixel' in text
    assert [line for line in text.splitlines() if line.startswith('ss_cold ')][0].split()[1:] == ['failed'] * 8
    rows = (tmp_path / 'record_transfer.csv').read_text().splitlines()
    assert rows[1] == 'current_a,tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,ss_hot_low_vdd'
    assert rows[2].split(',')[2] == 'failed' and rows[-1].split(',')[2] == 'failed'
    assert len(rows) == 2 + len(DENSE) + 1


def test_transfer_record_complete(tmp_path):
    corners = records.corner_table()
    assert records.Transfer().write(transfer_outcomes(corners, None), corners, str(tmp_path), FakeRun()) == []
    assert 'Every run completed' in (tmp_path / 'record_transfer.rst').read_text()


def test_calibration_record_fails_a_run_whose_ideal_code_disagrees(tmp_path):
    corners = records.corner_table()
    outcomes = {}
    for corner in records.LOCKED:
        runs = {}
        for target in records.TARGETS:
            ideal = records.ideal_code(synthetic_parameters(), target)
            runs['target_%.2f' % target] = {'code': ideal, 'ideal_code': ideal, 'held': [0.93], 'knee_pa': 9.4,
                                            'log_reference_v': 0.93}
        outcomes[records.fit_key(corner, None, corners)] = {'fit': None, 'parameters': synthetic_parameters(),
                                                            'runs': runs}
    outcomes[('ff_hot', None)]['runs']['target_0.45']['ideal_code'] = 30
    outcomes[('tt', None)]['runs']['target_0.40']['code'] = 17
    faults = records.Calibration().write(outcomes, corners, str(tmp_path), FakeRun())
    assert len(faults) == 3
    assert faults[0] == 'tt at 0.40 V: the search gave code 17 against an ideal 20'

    # three codes low puts the column 28.6 mV under code 20's -9.5 mV
    assert faults[1] == 'tt at 0.40 V: the reference column lies -38.1 mV from the target'
    assert faults[2].startswith('ff_hot at 0.45 V failed: the settled levels give ideal code 26, the model 30')
    text = (tmp_path / 'record_calibration.rst').read_text()
    assert 'The largest code error is -3 LSB (tt at 0.40 V)' in text
