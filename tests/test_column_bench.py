import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import column_bench


def sweep_lines(step=0.0095, offset=0.19, tracking=0.0):
    return ['settled %d %.6f %.6f %.6f' % (code, offset + step * code, 0.9 + 0.01 * code + tracking, 0.9 + 0.01 * code)
            for code in range(64)]


def test_ideal_code_known_answer():
    levels = column_bench.settled_levels(sweep_lines())
    assert column_bench.ideal_code(levels, 0.45) == 27


def test_ideal_code_takes_the_largest_code_below():
    levels = {code: 0.9 for code in range(64)}
    levels[30] = 0.40
    levels[40] = 0.41
    assert column_bench.ideal_code(levels, 0.45) == 40
    levels[30], levels[40] = 0.41, 0.40
    assert column_bench.ideal_code(levels, 0.45) == 40


def test_ideal_code_with_every_level_above():
    assert column_bench.ideal_code({code: 0.5 for code in range(64)}, 0.45) == 0


def test_sweep_missing_a_code_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.settled_levels(sweep_lines()[:-1])


def test_garbled_sweep_fails():
    lines = sweep_lines()
    lines[5] = 'settled 5 nan 1.0 1.0'
    with pytest.raises(column_bench.BenchError):
        column_bench.settled_levels(lines)


def test_figures_read_meas_and_echo_lines():
    lines = ['code_powerup        =  2.600000e+01', 'out_max = 5.5e-01 at= 1.2e-03', 'span_mv = 680.978']
    assert column_bench.figures(lines, ['code_powerup', 'out_max', 'span_mv']) == {
        'code_powerup': 26.0, 'out_max': 0.55, 'span_mv': 680.978}


def test_missing_figure_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.figures(['span_mv = '], ['span_mv'])


def test_compose_puts_models_first_and_roots_includes():
    body = 'title line\n.include spice/column.spice\n.include /abs/file.inc\nshell $ROOT/x\n'
    deck = column_bench.compose(body, '/root', '/run/header.spice', '/run/cells.spice')
    assert deck.splitlines() == ['title line', '.include /run/header.spice', '.include /run/cells.spice',
                                 '.include /root/spice/column.spice', '.include /abs/file.inc', 'shell /root/x']


COLUMN_FIGURES = ['code_powerup = 27', 'code_blanking = 27', 'span_mv = 650.5', 'power_uw = 40',
                  'blanking_deviation_mv = 0.4']


def fake_simulation(monkeypatch, outputs):
    monkeypatch.setattr(column_bench, 'simulate', lambda name, *rest: outputs[name])


@pytest.mark.parametrize('powerup, blanking, kept', [
    (26, 27, True), (27, 28, True), (27, 25, False), (25, 27, False), (29, 27, False)])
def test_column_withholds_span_when_a_search_missed(monkeypatch, powerup, blanking, kept):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(),
        'column': ['code_powerup = %d' % powerup, 'code_blanking = %d' % blanking,
                   'span_mv = 650.5', 'power_uw = 40', 'blanking_deviation_mv = 0.4'] + strobe_lines() + window_lines()})
    report = column_bench.column('/root', 'h', 'n', '/run', 0.45)
    assert ('span_mv' in report) == kept
    assert report['powerup_code_error_lsb'] == abs(powerup - 27)
    assert report['blanking_code_error_lsb'] == abs(blanking - 27)


def test_calibration_signs(monkeypatch):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(),
        'calibration': ['code_start = 63', 'code_searched = 25', 'reference_error_signed_mv = -21.5']})
    report = column_bench.calibration('/root', 'h', 'n', '/run', 0.45)
    assert report['code_error_signed_lsb'] == -2
    assert report['code_error_lsb'] == 2
    assert report['ref_error_mv'] == pytest.approx(21.5)


def test_upper_case_exponent():
    lines = sweep_lines()
    lines[0] = 'settled 0 4.41572E-09 1.0 1.0'
    assert column_bench.settled_levels(lines)[0] == pytest.approx(4.41572e-09)


def strobe_lines(times=(1.3251e-3, 1.3551e-3, 1.3851e-3, 1.4151e-3, 1.4451e-3, 1.4751e-3)):
    return ['blanking_strobe %d %g' % (index + 1, time) for index, time in enumerate(times)]


def test_strobe_times_known_answer():
    assert column_bench.strobe_times(strobe_lines())[5] == pytest.approx(1.4751e-3)


def test_repeated_strobe_time_fails():
    times = (1.3251e-3, 1.3551e-3, 1.3551e-3, 1.4151e-3, 1.4451e-3, 1.4751e-3)
    with pytest.raises(column_bench.BenchError):
        column_bench.strobe_times(strobe_lines(times))


def test_missing_strobe_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.strobe_times(strobe_lines()[:5])


def test_column_without_strobes_fails(monkeypatch):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(),
        'column': COLUMN_FIGURES + window_lines()})
    with pytest.raises(column_bench.BenchError):
        column_bench.column('/root', 'h', 'n', '/run', 0.45)


def test_tracking_known_answer():
    assert column_bench.tracking_mv(sweep_lines(tracking=0.004)) == pytest.approx(4.0)


def test_tracking_takes_the_largest_magnitude_in_either_order():
    lines = sweep_lines()
    lines[3] = 'settled 3 0.2185 0.9330 0.9300'
    lines[40] = 'settled 40 0.5700 1.2950 1.3000'
    assert column_bench.tracking_mv(lines) == pytest.approx(5.0)
    lines[3] = 'settled 3 0.2185 0.9350 0.9300'
    lines[40] = 'settled 40 0.5700 1.2970 1.3000'
    assert column_bench.tracking_mv(lines) == pytest.approx(5.0)


def test_sweep_line_without_vref_fails():
    lines = sweep_lines()
    lines[7] = 'settled 7 0.2565'
    with pytest.raises(column_bench.BenchError):
        column_bench.sweep(lines)


def test_calibration_reports_tracking(monkeypatch):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(tracking=-0.0025),
        'calibration': ['code_start = 63', 'code_searched = 27', 'reference_error_signed_mv = -3.5']})
    report = column_bench.calibration('/root', 'h', 'n', '/run', 0.45)
    assert report['vref_tracking_mv'] == pytest.approx(2.5)


def test_missing_logic_image_fails(tmp_path):
    (tmp_path / 'benches').mkdir()
    (tmp_path / 'benches' / 'column.sp').write_text(
        'title\n.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]\n')
    with pytest.raises(column_bench.BenchError, match='not built'):
        column_bench.simulate('column', str(tmp_path), 'h', 'n', str(tmp_path))


def test_unnamed_logic_image_fails(tmp_path):
    (tmp_path / 'benches').mkdir()
    (tmp_path / 'benches' / 'column.sp').write_text('title\n.model search d_cosim simulation="ivlng"\n')
    with pytest.raises(column_bench.BenchError, match='names no logic image'):
        column_bench.simulate('column', str(tmp_path), 'h', 'n', str(tmp_path))


def window_lines(excursions=(0.3, 0.2, 0.3, 0.1)):
    starts = (320.5e-6, 1550.4e-6, 1830.4e-6, 3060.4e-6)
    kinds = (('reference', 1), ('main', 1), ('reference', 2), ('main', 2))
    return ['hold_window %s %d %.7e %.7e %.7e %.7e' % (kind, index, start, start + 195e-6, 0.92 + 1e-3 * excursion, 0.92)
            for (kind, index), start, excursion in zip(kinds, starts, excursions)]


def test_hold_droop_known_answer():
    droop, worst = column_bench.hold_droop(column_bench.hold_windows(window_lines((0.31, 0.12, 0.2, 0.05))))
    assert droop == pytest.approx(0.31, abs=1e-6)
    assert worst == ('reference', 1)


def test_hold_droop_takes_the_worst_window_in_either_order():
    late = column_bench.hold_windows(window_lines((0.2, 0.1, 0.3, 0.9)))
    early = column_bench.hold_windows(window_lines((0.9, 0.1, 0.3, 0.2)))
    assert column_bench.hold_droop(late) == (pytest.approx(0.9, abs=1e-6), ('main', 2))
    assert column_bench.hold_droop(early) == (pytest.approx(0.9, abs=1e-6), ('reference', 1))


def test_hold_droop_is_max_less_min():
    lines = window_lines()
    lines[1] = 'hold_window main 1 1.5504e-03 1.7454e-03 5.3500e-01 5.3450e-01'
    assert column_bench.hold_windows(lines)[('main', 1)] == pytest.approx(0.5, abs=1e-6)


def test_missing_hold_window_fails():
    lines = window_lines()
    del lines[3]
    with pytest.raises(column_bench.BenchError, match='main 2'):
        column_bench.hold_droop(column_bench.hold_windows(lines))


def test_garbled_hold_window_fails():
    lines = window_lines()
    lines[2] = 'hold_window reference 2 2.0254e-03 1.8304e-03 9.2e-01 9.1e-01'
    with pytest.raises(column_bench.BenchError):
        column_bench.hold_windows(lines)
    lines[2] = 'hold_window reference 2 1.8304e-03 2.0254e-03 9.1e-01 9.2e-01'
    with pytest.raises(column_bench.BenchError):
        column_bench.hold_windows(lines)


def test_hold_window_printed_without_a_value_fails():
    lines = window_lines()
    lines[0] = 'hold_window reference 1 3.205e-04 5.154e-04 $&reference_max_1 9.2e-01'
    with pytest.raises(column_bench.BenchError, match='reference 1'):
        column_bench.hold_windows(lines)


def test_repeated_hold_window_fails():
    lines = window_lines()
    lines[2] = lines[0].replace('reference 1', 'reference 2')
    with pytest.raises(column_bench.BenchError, match='order'):
        column_bench.hold_windows(lines)


def test_column_reports_hold_droop(monkeypatch):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(),
        'column': COLUMN_FIGURES + strobe_lines() + window_lines((0.2, 0.6, 0.3, 0.1))})
    report = column_bench.column('/root', 'h', 'n', '/run', 0.45)
    assert report['hold_droop_mv'] == pytest.approx(0.6, abs=1e-4)
    assert report['hold_main_1_mv'] == pytest.approx(0.6, abs=1e-4)


def test_column_without_hold_windows_fails(monkeypatch):
    fake_simulation(monkeypatch, {
        'code_sweep': sweep_lines(),
        'column': COLUMN_FIGURES + strobe_lines()})
    with pytest.raises(column_bench.BenchError):
        column_bench.column('/root', 'h', 'n', '/run', 0.45)
