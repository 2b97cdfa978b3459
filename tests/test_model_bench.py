import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import model_bench
from model_bench import BenchError

CASES = os.path.join(os.path.dirname(__file__), 'cases')
UT_27 = model_bench.thermal_voltage(27)


LAW = {'FEEDBACK_CURRENT': 1e-9, 'FEEDBACK_VOLTAGE': 0.70, 'FEEDBACK_SLOPE': 1.9, 'FEEDBACK_SLOPE_RISE': 0.12,
       'FEEDBACK_SLOPE_CURVATURE': 0.004, 'FEEDBACK_LOW_CURRENT': 1e-12, 'FEEDBACK_HIGH_CURRENT': 1e-7}


# the law over a wider range, so that the channels of a table with a drain term stay inside its polynomial
WIDE = dict(LAW, FEEDBACK_LOW_CURRENT=1e-13, FEEDBACK_HIGH_CURRENT=1e-6)


def coefficients(law):
    return [law[name] for name in ('FEEDBACK_CURRENT', 'FEEDBACK_VOLTAGE', 'FEEDBACK_SLOPE', 'FEEDBACK_SLOPE_RISE',
                                   'FEEDBACK_SLOPE_CURVATURE')]


def synthetic_table(vref=1.2, leakage=0.0, gap=None, law=LAW):
    """Rows as model_pixel prints them: photocurrents on the grid, with the channel of the law, the well current
    and the drain term sharing each, and fd a fixed gap below vref when one is given."""
    table = []
    for current in model_bench.GRID:
        if gap is None:
            fd = vref - 0.5 * model_bench.feedback_vsg(law, current, 27)
            channel = current
        else:
            fd = vref - gap
            channel = current / (1 - math.exp(-gap / UT_27)) - leakage
        vsg = model_bench.feedback_vsg(law, channel, 27)
        table.append((current, vsg, fd, 0.8 * fd, 0.8 * fd))
    return table


def law_points(law, temperature, currents=None):
    return [(model_bench.feedback_vsg(law, current, temperature), current)
            for current in (currents or model_bench.SWEEP)]


# grid and parsers

def test_grid_and_sweep():
    assert len(model_bench.GRID) == 20
    assert model_bench.GRID[9] == pytest.approx(1e-9) and model_bench.GRID[19] == pytest.approx(2e-6)
    assert len(model_bench.SWEEP) == 16
    assert model_bench.SWEEP[2] == pytest.approx(5e-12)
    assert model_bench.SWEEP[15] == pytest.approx(1e-7)


@pytest.mark.parametrize('text, value', [('1.5e-3', 1.5e-3), ('-2', -2.0), ('.5', 0.5), ('1E-12', 1e-12)])
def test_number_reads(text, value):
    assert model_bench.number(text) == value


@pytest.mark.parametrize('text', ['nan', 'inf', '1,5', '', '1e', '0x10', '-'])
def test_garbled_number_fails(text):
    with pytest.raises(BenchError):
        model_bench.number(text)


def test_rows_known_answer():
    lines = ['follower 0.5 0.33 0.32', 'held_now = 2', 'follower 1 0.74 0.73']
    assert model_bench.rows(lines, 'follower', 3) == [(0.5, 0.33, 0.32), (1.0, 0.74, 0.73)]


@pytest.mark.parametrize('line', ['follower 0.5 0.33', 'follower 0.5 0.33 0.32 0.1', 'follower 0.5 x 0.32',
                                  'follower 0.5 0.33 nan'])
def test_garbled_rows_fail(line):
    with pytest.raises(BenchError):
        model_bench.rows(['follower 1 0.74 0.73', line], 'follower', 3)


def test_missing_rows_fail():
    with pytest.raises(BenchError):
        model_bench.rows(['tracking 1 2'], 'hold', 6)


def held_lines(values):
    return ['held_now = 1'] + ['held %d %.6f' % (index, value) for index, value in enumerate(values)]


def test_held_outputs_known_answer():
    assert model_bench.held_outputs(held_lines([0.46, 0.49, 0.58]), 3) == [0.46, 0.49, 0.58]


@pytest.mark.parametrize('lines', [
    held_lines([0.46, 0.49]),
    held_lines([0.46, 0.49, 0.58, 0.7]),
    held_lines([0.46, 0.49, 0.58]) + ['held 1 0.5'],
    held_lines([0.46, 0.49]) + ['held 2'],
    held_lines([0.46, 0.49]) + ['held x 0.58'],
    held_lines([0.46, 0.49]) + ['held 2 0.5x'],
])
def test_held_outputs_missing_or_garbled_fail(lines):
    with pytest.raises(BenchError):
        model_bench.held_outputs(lines, 3)


@pytest.mark.parametrize('line', ['Error: measure  fd_end  find(AT) : out of interval', 'error: cannot open x'])
def test_error_lines_fail(line):
    with pytest.raises(BenchError):
        model_bench.checked(['c_fd = 2e-14', line], 'model_pixel')


def test_plain_lines_pass():
    lines = ['c_fd = 2e-14', 'no error here']
    assert model_bench.checked(lines, 'model_pixel') == lines


def model_lines(knee='9.4e-12'):
    return held_lines([0.46, 0.58]) + ['log_reference 0.927', 'code 27', 'ideal_code 27',
                                        'integration_time 1.0e-03', 'knee ' + knee]


def test_model_results_known_answer():
    results = model_bench.model_results(model_lines(), 2)
    assert results['held'] == [0.46, 0.58]
    assert results['code'] == 27 and results['knee'] == 9.4e-12


def test_model_results_without_knee():
    assert model_bench.model_results(model_lines(knee='0.000000e+00'), 2)['knee'] == 0


@pytest.mark.parametrize('lines', [
    model_lines(knee='-1.0e-12'),
    model_lines() + ['code 28'],
    [line for line in model_lines() if not line.startswith('log_reference')],
    [line.replace('code 27', 'code x') for line in model_lines()],
])
def test_model_results_bad_fail(lines):
    with pytest.raises(BenchError):
        model_bench.model_results(lines, 2)


# fits

def test_line_fit_known_answer():
    gain, offset, residual = model_bench.line_fit([(0.3, 0.14), (0.8, 0.54), (1.2, 0.86)])
    assert gain == pytest.approx(0.8) and offset == pytest.approx(-0.1) and residual == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize('points', [[(1.0, 2.0)], [(1.0, 2.0), (1.0, 3.0)]])
def test_line_fit_degenerate_fails(points):
    with pytest.raises(BenchError):
        model_bench.line_fit(points)


def test_feedback_law_known_answer():
    ut = UT_27

    # V_1 at I_1, and at 10 nA V_1 + Ut (n l + m l^2/2 + q l^3/3) with l = ln 10
    assert model_bench.feedback_vsg(LAW, 1e-9, 27) == pytest.approx(0.70)
    level = math.log(10)
    rise = ut * (1.9 * level + 0.12 * level ** 2 / 2 + 0.004 * level ** 3 / 3)
    assert model_bench.feedback_vsg(LAW, 1e-8, 27) - 0.70 == pytest.approx(rise, rel=1e-9)
    assert rise == pytest.approx(0.1218, abs=1e-4)


def test_feedback_slope_factor_follows_the_current():
    # the local slope is n + m l + q l^2, here 1.19 at 1 pA, 1.9 at 1 nA and 2.54 at 100 nA
    for current, factor in ((1e-12, 1.9 - 0.12 * 6.9078 + 0.004 * 6.9078 ** 2), (1e-9, 1.9),
                            (1e-7, 1.9 + 0.12 * 4.6052 + 0.004 * 4.6052 ** 2)):
        local = (model_bench.feedback_vsg(LAW, current * 1.001, 27)
                 - model_bench.feedback_vsg(LAW, current / 1.001, 27)) / (2 * math.log(1.001) * UT_27)
        assert local == pytest.approx(factor, rel=1e-4)

    # outside the fitted range the slope factor stays at the nearer end's
    below = model_bench.feedback_vsg(LAW, 1e-13, 27) - model_bench.feedback_vsg(LAW, 1e-14, 27)
    above = model_bench.feedback_vsg(LAW, 1e-5, 27) - model_bench.feedback_vsg(LAW, 1e-6, 27)
    assert below == pytest.approx(UT_27 * math.log(10) * model_bench.slope_factor(LAW, math.log(1e-3)), rel=1e-9)
    assert above == pytest.approx(UT_27 * math.log(10) * model_bench.slope_factor(LAW, math.log(100)), rel=1e-9)
    assert above > 2 * below


def test_feedback_vsg_inverts_the_law():
    for temperature in (-40, 27, 85):
        for current in (1e-15, 1e-12, 3e-11, 1e-9, 50e-9, 1e-7, 2e-6, 1e-3):
            vsg = model_bench.feedback_vsg(LAW, current, temperature)
            assert model_bench.feedback_current(LAW, vsg, temperature) == pytest.approx(current, rel=1e-9)


def test_feedback_law_follows_temperature():
    # the law is in units of Ut, so each step widens with absolute temperature
    decade = [model_bench.feedback_vsg(LAW, 1e-11, temperature) - model_bench.feedback_vsg(LAW, 1e-12, temperature)
              for temperature in (-40, 85)]
    assert decade[1] / decade[0] == pytest.approx(358.15 / 233.15, rel=1e-6)


@pytest.mark.parametrize('temperature, law', [
    (27, LAW),
    (-40, dict(LAW, FEEDBACK_VOLTAGE=0.86, FEEDBACK_SLOPE=2.3, FEEDBACK_SLOPE_RISE=0.2, FEEDBACK_SLOPE_CURVATURE=0.01)),
    (85, dict(LAW, FEEDBACK_VOLTAGE=0.58, FEEDBACK_SLOPE=1.6, FEEDBACK_SLOPE_RISE=0.06,
              FEEDBACK_SLOPE_CURVATURE=0.002)),
])
def test_fit_law_known_answer(temperature, law):
    fitted, residual = model_bench.fit_law(law_points(law, temperature), temperature)
    assert fitted['FEEDBACK_VOLTAGE'] == pytest.approx(law['FEEDBACK_VOLTAGE'], abs=1e-6)
    for name in ('FEEDBACK_SLOPE', 'FEEDBACK_SLOPE_RISE'):
        assert fitted[name] == pytest.approx(law[name], rel=1e-4)
    assert fitted['FEEDBACK_SLOPE_CURVATURE'] == pytest.approx(law['FEEDBACK_SLOPE_CURVATURE'], abs=1e-6)
    assert fitted['FEEDBACK_LOW_CURRENT'] == pytest.approx(1e-12) and fitted['FEEDBACK_HIGH_CURRENT'] == pytest.approx(1e-7)
    assert residual < 1e-6


def test_fit_law_reads_the_temperature():
    fitted, _ = model_bench.fit_law(law_points(LAW, 85), 27)
    assert fitted['FEEDBACK_SLOPE'] == pytest.approx(1.9 * 358.15 / 300.15, rel=1e-4)


@pytest.mark.parametrize('points', [
    law_points(LAW, 27, [1e-12, 1e-11, 1e-10, 1e-9, 1e-8]),
    law_points(LAW, 27, [1e-12, 1e-11, 1e-10, 1e-9, 1e-8]) + [(0.9, 0.0)],
    law_points(LAW, 27, [1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-8]),
    [(vsg, current) for (vsg, _), current in zip(law_points(LAW, 27), model_bench.SWEEP[::-1])],
    [(0.6, current) for current in model_bench.SWEEP],
])
def test_fit_law_of_too_few_or_garbled_points_fails(points):
    with pytest.raises(BenchError):
        model_bench.fit_law(points, 27)


def test_feedback_known_answer():
    law, residual = model_bench.fit_feedback(synthetic_table(), 1.2, 27)
    assert coefficients(law) == pytest.approx(coefficients(LAW), rel=1e-3)
    assert residual < 1e-5


def test_feedback_carries_on_past_ground():
    table = synthetic_table()
    for index in (17, 18, 19):
        table[index] = (table[index][0], 1.2, -1.4, 0.0, 0.0)
    law, _ = model_bench.fit_feedback(table, 1.2, 27)
    assert coefficients(law) == pytest.approx(coefficients(LAW), rel=1e-3)


def test_feedback_removes_the_well_current_and_the_drain_term():
    table = synthetic_table(leakage=0.5e-12, gap=0.1, law=WIDE)
    law, _ = model_bench.fit_feedback(table, 1.2, 27, well_leakage=0.5e-12)
    assert coefficients(law) == pytest.approx(coefficients(LAW), rel=1e-3)

    # taken as it stands, the table gives 1 pA the source-gate voltage of a 0.52 pA channel, about
    # Ut 1.19 ln(1/0.52) = 20 mV low
    raw, _ = model_bench.fit_feedback(table, 1.2, 27, drain_term=False)
    shift = model_bench.feedback_vsg(LAW, 1e-12, 27) - model_bench.feedback_vsg(raw, 1e-12, 27)
    assert 0.014 < shift < 0.024


def test_feedback_leaves_out_points_near_vref():
    # Points within 3 Ut of vref carry a wrong source-gate voltage, which the fit must not see.
    table = synthetic_table()
    for index in (0, 1):
        table[index] = (table[index][0], 0.2, 1.2 - 2.5 * UT_27, 0.0, 0.0)
    law, _ = model_bench.fit_feedback(table, 1.2, 27)
    assert coefficients(law) == pytest.approx(coefficients(LAW), rel=1e-3)


def test_feedback_short_of_100na_fails():
    table = synthetic_table()
    table[14] = table[14][:2] + (-0.5, 0.0, 0.0)
    with pytest.raises(BenchError):
        model_bench.fit_feedback(table, 1.2, 27)


def test_feedback_off_grid_fails():
    table = synthetic_table()
    table[3] = (2e-11,) + table[3][1:]
    with pytest.raises(BenchError):
        model_bench.fit_feedback(table, 1.2, 27)


def well_sweep(leakage, vref=1.2, gain=0.82, offset=-0.08):
    sweep = []
    for step in range(-20, 25):
        delta = 0.005 * step
        vsg = vref - (gain * (vref + delta) + offset)
        current = model_bench.feedback_current(LAW, vsg, 27) + leakage
        sweep.append((delta, current * (1 - math.exp(delta / UT_27))))
    return sweep


def test_well_leakage_known_answer():
    leakage = model_bench.fit_well_leakage(well_sweep(0.6e-12), LAW, 0.82, -0.08, 1.2, 27, 0.07)
    assert leakage == pytest.approx(0.6e-12, rel=1e-3)


def test_well_leakage_without_a_well_is_zero():
    assert model_bench.fit_well_leakage(well_sweep(0.0), LAW, 0.82, -0.08, 1.2, 27, 0.07) == pytest.approx(0, abs=1e-18)


def test_well_leakage_without_points_above_vref_fails():
    sweep = well_sweep(0.6e-12)
    with pytest.raises(BenchError):
        model_bench.fit_well_leakage([row for row in sweep if row[0] < 0.04], LAW, 0.82, -0.08, 1.2, 27, 0.07)


def follower_sweep(gain=0.82, offset=-0.08, floor=0.01, clip=1.2):
    sweep = []
    for step in range(181):
        fd = 0.01 * step
        col = min(max(gain * fd + offset, floor), clip)
        sweep.append((fd, col + 0.001, col))
    return sweep


def test_follower_known_answer():
    fit = model_bench.fit_follower(follower_sweep(), 0.3, 1.2)
    assert fit['COL_GAIN'] == pytest.approx(0.82) and fit['COL_OFFSET'] == pytest.approx(-0.08)
    assert fit['FOLLOWER_GAIN'] == pytest.approx(0.82) and fit['FOLLOWER_OFFSET'] == pytest.approx(-0.079)
    assert fit['COL_FLOOR'] == pytest.approx(0.01) and fit['COL_CLIP'] == pytest.approx(1.2)


def test_follower_with_too_few_points_fails():
    with pytest.raises(BenchError):
        model_bench.fit_follower(follower_sweep(), 0.3, 0.35)


def test_follower_gain_out_of_range_fails():
    with pytest.raises(BenchError):
        model_bench.fit_follower(follower_sweep(gain=0.3), 0.3, 1.2)


def amplifier_data(gain=0.998, vcm=0.5, offset=-0.3e-3, hold_step=0.8e-3, coupling=-2e-3):
    reset = 0.83
    tracking = [(col, vcm + offset + gain * (reset - col)) for col in (0.83, 0.68, 0.48, 0.29, 0.09)]
    sampled = 0.53
    held = vcm + offset + gain * (reset - sampled) + hold_step
    hold = (reset, sampled, held, vcm, 1.03, held + coupling * 0.5)
    return tracking, hold, (0.005, 1.8)


def test_amplifier_known_answer():
    fit = model_bench.fit_amplifier(*amplifier_data())
    assert fit['AMPLIFIER_GAIN'] == pytest.approx(0.998)
    assert fit['AMPLIFIER_OFFSET'] == pytest.approx(-0.3e-3, abs=1e-9)
    assert fit['HOLD_STEP'] == pytest.approx(0.8e-3, abs=1e-9)
    assert fit['HOLD_COUPLING'] == pytest.approx(-2e-3)
    assert fit['COMMON_MODE'] == 0.5 and fit['OUT_HIGH'] == 1.8


def test_amplifier_with_inverted_gain_fails():
    with pytest.raises(BenchError):
        model_bench.fit_amplifier(*amplifier_data(gain=-0.998))


def test_amplifier_swing_without_vcm_fails():
    tracking, hold, _ = amplifier_data()
    with pytest.raises(BenchError):
        model_bench.fit_amplifier(tracking, hold, (0.6, 1.8))


def test_dac_known_answer():
    codes = [(code, 1.8 * (94.5 + code) / 189, 1.8 * (94.5 + code) / 189 + 0.4e-3, 0.5, 1.8) for code in (0, 27, 63)]
    fit = model_bench.fit_dac(codes)
    assert fit['BUFFER_OFFSET'] == pytest.approx(0.4e-3) and fit['SUPPLY'] == 1.8


def test_dac_tap_off_its_ratio_fails():
    codes = [(code, 1.8 * (94.5 + code) / 189 + (5e-3 if code == 27 else 0), 1.0, 0.5, 1.8) for code in (0, 27, 63)]
    with pytest.raises(BenchError):
        model_bench.fit_dac(codes)


def test_comparator_offset_sign():
    assert model_bench.comparator_offset(2.0) == {'COMPARATOR_OFFSET': pytest.approx(-2e-3)}


# figures

def test_worst_error_in_both_orders():
    model = [1.000, 1.002, 0.997]
    transistor = [1.001, 1.000, 1.000]
    assert model_bench.worst_error_mv(model, transistor) == pytest.approx(3.0)
    assert model_bench.worst_error_mv(transistor, model) == pytest.approx(3.0)
    assert model_bench.worst_error_mv([0.997, 1.002], [1.0, 1.0]) == pytest.approx(3.0)
    assert model_bench.worst_error_mv([1.002, 0.997], [1.0, 1.0]) == pytest.approx(3.0)


@pytest.mark.parametrize('model, transistor', [([1.0, 1.0], [1.0]), ([], [])])
def test_worst_error_of_unequal_sweeps_fails(model, transistor):
    with pytest.raises(BenchError):
        model_bench.worst_error_mv(model, transistor)


def test_sweep_figures_known_answer():
    held = [0.46 + 0.03 * current / 1e-12 if current < 1e-11 else 0.9 + 0.13 * math.log10(current / 1e-9)
            for current in model_bench.SWEEP]
    found = model_bench.sweep_figures(held, model_bench.SWEEP)
    assert found['sensitivity_mv_per_pa'] == pytest.approx(30.0)
    assert found['slope_1n_10n_mv'] == pytest.approx(130.0)
    assert found['slope_10n_100n_mv'] == pytest.approx(130.0)


def test_sweep_figures_without_1na_fail():
    currents = [current for current in model_bench.SWEEP if current != 1e-9]
    with pytest.raises(BenchError):
        model_bench.sweep_figures([0.5] * len(currents), currents)


def test_sweep_arguments():
    assert model_bench.sweep_argument('sweep') == model_bench.SWEEP
    dense = model_bench.sweep_argument('dense')
    assert len(dense) == 64 and dense[0] == pytest.approx(1e-12) and dense[-1] == pytest.approx(2e-6, rel=0.01)
    assert model_bench.sweep_argument('1e-12,2e-9') == [1e-12, 2e-9]
    for text in ('1e-12,-1e-9', 'bright'):
        with pytest.raises(BenchError):
            model_bench.sweep_argument(text)


def test_parameters_written_as_defparams(tmp_path):
    path = model_bench.write_parameters({'C_FD': 2.7e-14, 'follower_residual_mv': 2.0}, str(tmp_path))
    text = open(path).read()
    assert 'defparam transfer_tb.model.C_FD = 2.700000000e-14;' in text
    assert 'follower_residual_mv' not in text
    assert json.load(open(tmp_path / 'model_parameters.json'))['C_FD'] == 2.7e-14


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv('SIGNOFF_HEADER', raising=False)
    with pytest.raises(BenchError):
        model_bench.environment()


# a pixel run at tt, as model_pixel printed it

def test_pixel_case_known_answer():
    lines = open(os.path.join(CASES, 'model_pixel_tt.txt')).read().splitlines()
    found = model_bench.figures(lines, ['vref_search', 'c_fd', 'release_step'])
    assert found['c_fd'] == pytest.approx(27.32e-15, rel=1e-3)
    table = model_bench.rows(lines, 'feedback', 5)
    raw, _ = model_bench.fit_feedback(table, found['vref_search'], 27, drain_term=False)
    leakage = model_bench.fit_well_leakage(model_bench.rows(lines, 'well', 2), raw, 0.8259, -0.0791,
                                           found['vref_search'], 27, found['release_step'])
    assert 0 <= leakage < 5e-15
    law, residual = model_bench.fit_feedback(table, found['vref_search'], 27, leakage)
    assert law['FEEDBACK_VOLTAGE'] == pytest.approx(0.7083, abs=1e-3)
    assert law['FEEDBACK_SLOPE'] == pytest.approx(1.976, abs=5e-3)
    assert law['FEEDBACK_SLOPE_RISE'] == pytest.approx(0.138, abs=2e-3)
    assert 0.001 < residual < 0.004
    assert model_bench.feedback_vsg(law, 1e-9, 27) == pytest.approx(0.7073, abs=0.010)


# the model itself, in Icarus with the sequencer

def test_model_run_with_typical_parameters(tmp_path):
    results = model_bench.run_model({}, [1e-12, 5e-12, 1e-9, 1e-7], 0.45, str(tmp_path))
    held = results['held']
    assert 25 < 1000 * (held[1] - held[0]) / 4 < 35
    assert held[0] < held[1] < held[2] < held[3]
    assert results['code'] == results['ideal_code'] == 27
    assert 3e-12 < results['knee'] < 30e-12
    assert results['integration_time'] == pytest.approx(1e-3)
    assert abs(held[2] - results['log_reference']) < 0.005


def test_model_threshold_moves_the_search(tmp_path):
    # 50 mV more source-gate voltage at 1 nA needs 50 mV more vref for the same column, 5.25 taps of 1.8 V / 189
    low = model_bench.run_model({'FEEDBACK_VOLTAGE': 0.70}, [1e-9], 0.45, str(tmp_path))
    high = model_bench.run_model({'FEEDBACK_VOLTAGE': 0.75}, [1e-9], 0.45, str(tmp_path))
    assert 4 <= high['ideal_code'] - low['ideal_code'] <= 6
    assert 4 <= high['code'] - low['code'] <= 6


def test_model_run_without_photocurrents_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.run_model({}, [], 0.45, str(tmp_path))
