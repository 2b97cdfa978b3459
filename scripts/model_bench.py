#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

from column_bench import BenchError, compose, figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = re.compile(r'[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?')
ERROR = re.compile(r'^\s*error\b', re.I)
MODEL_SOURCES = ['logic/column_logic.sv', 'logic/column_search.sv', 'model/column_model.sv', 'model/transfer_tb.sv']
MODEL_TIMEOUT = 900
REFERENCE_CURRENT = 1e-9
SWEEP_POINTS = 16
TAPS = 189
FEEDBACK_LAW = ['FEEDBACK_CURRENT', 'FEEDBACK_VOLTAGE', 'FEEDBACK_SLOPE', 'FEEDBACK_SLOPE_RISE',
                'FEEDBACK_SLOPE_CURVATURE', 'FEEDBACK_LOW_CURRENT', 'FEEDBACK_HIGH_CURRENT']


def grid_current(index):
    return (1.0, 2.0, 5.0)[index % 3] * 10.0 ** (index // 3 - 12)


# the pixel bench runs 1-2-5 from 1 pA to 2 uA, and the transfer sweep is its first 16 points
GRID = [grid_current(index) for index in range(20)]
SWEEP = GRID[:SWEEP_POINTS]
DENSE = [10 ** (-12 + index / 10) for index in range(64)]


def thermal_voltage(temperature):
    return 8.617333e-5 * (temperature + 273.15)


# parsers

def number(text):
    if not NUMBER.fullmatch(text):
        raise BenchError('not a number: %r' % text)
    return float(text)


def rows(lines, tag, columns):
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise BenchError('garbled %s line: %r' % (tag, line.strip()))
        found.append(tuple(number(field) for field in fields[1:]))
    if not found:
        raise BenchError('no %s lines' % tag)
    return found


def held_outputs(lines, count):
    held = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != 'held':
            continue
        if len(fields) != 3 or not fields[1].isdigit():
            raise BenchError('garbled held line: %r' % line.strip())
        index = int(fields[1])
        if index in held:
            raise BenchError('held %d printed twice' % index)
        held[index] = number(fields[2])
    if sorted(held) != list(range(count)):
        raise BenchError('held outputs %s, expected 0 to %d' % (sorted(held), count - 1))
    return [held[index] for index in range(count)]


def checked(lines, name):
    for line in lines:
        if ERROR.match(line):
            raise BenchError('%s: %s' % (name, line.strip()))
    return lines


def model_results(lines, count):
    results = {'held': held_outputs(lines, count)}
    for tag in ('log_reference', 'code', 'ideal_code', 'integration_time', 'knee'):
        found = rows(lines, tag, 1)
        if len(found) != 1:
            raise BenchError('%s printed %d times' % (tag, len(found)))
        results[tag] = found[0][0]
    # a knee of 0 says that the ramp lies under the logarithmic level at every current
    if results['knee'] < 0:
        raise BenchError('negative knee %g' % results['knee'])
    return results


# fits

def line_fit(points):
    if len(points) < 2:
        raise BenchError('a line fit needs two points, got %d' % len(points))
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BenchError('a line fit needs distinct points')
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - gain * mean_x
    residual = max(abs(gain * x + offset - y) for x, y in points)
    return gain, offset, residual


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError('singular least-squares system')
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))) \
            / rows[row][row]
    return result


def least_squares(columns, values):
    """Coefficients of the columns (one list per point) that fit the values."""
    size = len(columns[0])
    matrix = [[sum(point[row] * point[column] for point in columns) for column in range(size)] for row in range(size)]
    vector = [sum(point[row] * value for point, value in zip(columns, values)) for row in range(size)]
    return solve(matrix, vector)


# feedback transistor: V_SG = V_1 + Ut (n l + m l^2/2 + q l^3/3) with l = ln(I/I_1), so that its slope factor
# n + m l + q l^2 follows the current; outside the fitted range the slope factor is held at the nearer end

def law_levels(law):
    return (math.log(law['FEEDBACK_LOW_CURRENT'] / law['FEEDBACK_CURRENT']),
            math.log(law['FEEDBACK_HIGH_CURRENT'] / law['FEEDBACK_CURRENT']))


def slope_factor(law, level):
    low, high = law_levels(law)
    level = min(max(level, low), high)
    return law['FEEDBACK_SLOPE'] + law['FEEDBACK_SLOPE_RISE'] * level + law['FEEDBACK_SLOPE_CURVATURE'] * level ** 2


def polynomial(law, level):
    return level * (law['FEEDBACK_SLOPE'] + level * (law['FEEDBACK_SLOPE_RISE'] / 2
                                                      + level * law['FEEDBACK_SLOPE_CURVATURE'] / 3))


def law_offset(law, level):
    """(V_SG - V_1)/Ut at l = ln(I/I_1)."""
    low, high = law_levels(law)
    if level < low:
        return polynomial(law, low) + slope_factor(law, low) * (level - low)
    if level > high:
        return polynomial(law, high) + slope_factor(law, high) * (level - high)
    return polynomial(law, level)


def feedback_vsg(law, current, temperature):
    return law['FEEDBACK_VOLTAGE'] + thermal_voltage(temperature) * law_offset(
        law, math.log(current / law['FEEDBACK_CURRENT']))


def feedback_level(law, vsg, temperature):
    """l = ln(I/I_1) at a source-gate voltage, by Newton's method kept inside its bracket."""
    target = (vsg - law['FEEDBACK_VOLTAGE']) / thermal_voltage(temperature)
    low, high = law_levels(law)
    if target <= polynomial(law, low):
        return low + (target - polynomial(law, low)) / slope_factor(law, low)
    if target >= polynomial(law, high):
        return high + (target - polynomial(law, high)) / slope_factor(law, high)
    level = low + (high - low) * (target - polynomial(law, low)) / (polynomial(law, high) - polynomial(law, low))
    for _ in range(60):
        error = polynomial(law, level) - target
        if abs(error) < 1e-12:
            break
        if error > 0:
            high = level
        else:
            low = level
        level -= error / slope_factor(law, level)
        if not low < level < high:
            level = (low + high) / 2
    return level


def feedback_current(law, vsg, temperature):
    return law['FEEDBACK_CURRENT'] * math.exp(feedback_level(law, vsg, temperature))


def fit_law(points, temperature, reference=REFERENCE_CURRENT):
    """Least squares of vsg over (vsg, current) points, linear in V_1, n, m and q. The slope factor must stay
    between 1 and 5 over the fitted range, so that the law rises with the current and can be inverted."""
    if len(points) < 6:
        raise BenchError('the feedback law needs six points, got %d' % len(points))
    if any(current <= 0 for _, current in points):
        raise BenchError('feedback currents must be positive')
    currents = [current for _, current in points]
    if len(set(currents)) != len(currents):
        raise BenchError('feedback currents must be distinct')
    ut = thermal_voltage(temperature)
    columns = []
    for _, current in points:
        level = math.log(current / reference)
        columns.append((1.0, ut * level, ut * level ** 2 / 2, ut * level ** 3 / 3))
    voltage, slope, rise, curvature = least_squares(columns, [vsg for vsg, _ in points])
    law = {'FEEDBACK_CURRENT': reference, 'FEEDBACK_VOLTAGE': voltage, 'FEEDBACK_SLOPE': slope,
           'FEEDBACK_SLOPE_RISE': rise, 'FEEDBACK_SLOPE_CURVATURE': curvature,
           'FEEDBACK_LOW_CURRENT': min(currents), 'FEEDBACK_HIGH_CURRENT': max(currents)}

    low, high = law_levels(law)
    factors = [slope_factor(law, low + (high - low) * index / 100) for index in range(101)]
    if not (1.0 < min(factors) and max(factors) < 5.0):
        raise BenchError('feedback slope factor from %.3f to %.3f over the fitted range'
                         % (min(factors), max(factors)))
    residual = max(abs(feedback_vsg(law, current, temperature) - vsg) for vsg, current in points)
    return law, residual


def fit_feedback(table, vref, temperature, well_leakage=0.0, drain_term=True, count=SWEEP_POINTS):
    """The feedback law from (photocurrent, vsg, fd, follower, col) rows over the first count points of the grid,
    and its largest residual there. The photocurrent is (I_sat + I_well)(1 - exp(-(vref - fd)/Ut)), or I_sat
    alone without the drain term."""
    currents = [row[0] for row in table]
    if len(table) != len(GRID) or any(abs(current / grid - 1) > 1e-3 for current, grid in zip(currents, GRID)):
        raise BenchError('feedback currents %s are not the 1-2-5 grid from 1 pA to 2 uA' % currents)

    # A point counts while fd settles between ground and vref, where the feedback carries the photocurrent.
    # Within 3 Ut of vref the channel is a small difference of the photocurrent and the well current over a small
    # drain term, so those points are left out.
    ut = thermal_voltage(temperature)
    points = []
    for current, vsg, fd, _, _ in table[:count]:
        if not 0 < fd < vref or (points and vsg <= points[-1][0]):
            break
        if vref - fd < 3 * ut:
            continue
        channel = current - well_leakage
        if drain_term:
            channel = current / (1 - math.exp((fd - vref) / ut)) - well_leakage
        if channel > 0 and (not points or channel > points[-1][1]):
            points.append((vsg, channel))
    if len(points) < 2 or points[-1][1] < 0.999 * GRID[count - 1]:
        raise BenchError('the feedback holds fd only up to %g A, short of %g A'
                         % (points[-1][1] if points else 0, GRID[count - 1]))
    return fit_law(points, temperature)


def fit_well_leakage(sweep, law, follower_gain, follower_offset, vref, temperature, step):
    """I_well from (fd - vref, current into fd) rows from 2 Ut above vref to the release step, less the
    channel of the law."""
    ut = thermal_voltage(temperature)
    top = max(step, 3 * ut)
    estimates = []
    for delta, current in sweep:
        if 2 * ut <= delta <= top:
            vsg = vref - (follower_gain * (vref + delta) + follower_offset)
            estimates.append(current / (1 - math.exp(delta / ut)) - feedback_current(law, vsg, temperature))
    if not estimates:
        raise BenchError('no well current between %.1f and %.1f mV above vref' % (2000 * ut, 1000 * top))
    return max(0.0, sum(estimates) / len(estimates))


def fit_follower(sweep, low, high):
    """Gains and offsets from (fd, follower, col) rows between fd = low and high, floor and clip from all."""
    inside = [row for row in sweep if low <= row[0] <= high]
    if len(inside) < 10:
        raise BenchError('only %d follower points between fd %.3f and %.3f V' % (len(inside), low, high))
    follower_gain, follower_offset, _ = line_fit([(row[0], row[1]) for row in inside])
    col_gain, col_offset, residual = line_fit([(row[0], row[2]) for row in inside])
    if not 0.5 < col_gain < 1.0:
        raise BenchError('follower gain %.3f out of range' % col_gain)
    return {'FOLLOWER_GAIN': follower_gain, 'FOLLOWER_OFFSET': follower_offset, 'COL_GAIN': col_gain,
            'COL_OFFSET': col_offset, 'COL_FLOOR': min(row[2] for row in sweep),
            'COL_CLIP': max(row[2] for row in sweep), 'follower_residual_mv': 1000 * residual}


def fit_amplifier(tracking, hold, swing):
    """Gain and offset from (col, out) rows while sampling, the hold step and the column's coupling from
    (reset col, sampled col, held, vcm, col after the hold, out then), and the swing (low, high)."""
    reset_col, sampled_col, held, vcm, coupled_col, coupled = hold
    gain, intercept, residual = line_fit([(reset_col - col, out) for col, out in tracking])
    if not 0.5 < gain < 1.5 or residual > 2e-3:
        raise BenchError('amplifier gain %.4f with %.2f mV residual' % (gain, 1000 * residual))
    if coupled_col == sampled_col:
        raise BenchError('the column did not move after the hold')
    low, high = swing
    if not low < vcm < high:
        raise BenchError('out swing %.3f to %.3f V does not hold vcm %.3f V' % (low, high, vcm))
    offset = intercept - vcm
    return {'COMMON_MODE': vcm, 'AMPLIFIER_GAIN': gain, 'AMPLIFIER_OFFSET': offset,
            'HOLD_STEP': held - (vcm + offset + gain * (reset_col - sampled_col)),
            'HOLD_COUPLING': (coupled - held) / (coupled_col - sampled_col), 'OUT_LOW': low, 'OUT_HIGH': high}


def fit_dac(codes, tolerance=2e-3):
    """Buffer offset from (code, tap, vref, vcm, supply) rows, the taps held to VDD (94.5 + code)/189."""
    supply = codes[0][4]
    deviation = max(abs(tap - supply * (94.5 + code) / TAPS) for code, tap, _, _, _ in codes)
    if deviation > tolerance:
        raise BenchError('dac taps lie %.2f mV from their ratio' % (1000 * deviation))
    offset = sum(vref - tap for _, tap, vref, _, _ in codes) / len(codes)
    return {'SUPPLY': supply, 'BUFFER_OFFSET': offset, 'tap_deviation_mv': 1000 * deviation}


def comparator_offset(offset_mv):
    # the comparator bench prints the column's level above the target where the decision turns
    return {'COMPARATOR_OFFSET': -offset_mv / 1000}


# runs

def simulate(name, root, header, netlist, folder):
    body = open(os.path.join(root, 'benches', name + '.sp')).read()
    deck = os.path.join(folder, name + '.sp')
    with open(deck, 'w') as handle:
        handle.write(compose(body, root, header, netlist))

    # line-buffered, so that the line of a shell command cannot land inside another line
    result = subprocess.run(['stdbuf', '-oL', 'ngspice', '-b', deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + '.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError('%s: ngspice exited with %d' % (name, result.returncode))
    return checked(result.stdout.splitlines(), name)


def extract(root, header, netlist, folder, temperature):
    pixel = simulate('model_pixel', root, header, netlist, folder)
    found = figures(pixel, ['vref_search', 'reset_resistance', 'c_fd', 'release_step'])
    if not 1e-15 < found['c_fd'] < 1e-12:
        raise BenchError('C_FD of %g F' % found['c_fd'])
    table = rows(pixel, 'feedback', 5)
    vref = found['vref_search']
    parameters = {'TEMPERATURE': temperature, 'C_FD': found['c_fd'],
                  'RESET_RESISTANCE': found['reset_resistance'], 'RELEASE_STEP': found['release_step']}

    # the follower is fitted over the sweep's swing, from fd at 100 nA to fd after release
    follower = rows(simulate('model_follower', root, header, netlist, folder), 'follower', 3)
    parameters.update(fit_follower(follower, table[SWEEP_POINTS - 1][2], vref + max(found['release_step'], 0)))

    # well current less the channel of the law as the table stands, then the law less the well current
    raw, _ = fit_feedback(table, vref, temperature, drain_term=False)
    leakage = fit_well_leakage(rows(pixel, 'well', 2), raw, parameters['FOLLOWER_GAIN'],
                               parameters['FOLLOWER_OFFSET'], vref, temperature, found['release_step'])
    parameters['WELL_LEAKAGE'] = leakage
    law, residual = fit_feedback(table, vref, temperature, leakage)
    parameters.update(law)
    parameters['feedback_residual_mv'] = 1000 * residual

    amplifier = simulate('model_amplifier', root, header, netlist, folder)
    hold, = rows(amplifier, 'hold', 6)
    swing, = rows(amplifier, 'swing', 2)
    parameters.update(fit_amplifier(rows(amplifier, 'tracking', 2), hold, swing))

    parameters.update(fit_dac(rows(simulate('model_dac', root, header, netlist, folder), 'code', 5)))
    comparator = simulate('comparator_decision', root, header, netlist, folder)
    parameters.update(comparator_offset(figures(comparator, ['offset_mv'])['offset_mv']))
    return parameters


def write_parameters(parameters, folder):
    with open(os.path.join(folder, 'model_parameters.json'), 'w') as handle:
        json.dump(parameters, handle, indent=1, sort_keys=True)
    path = os.path.join(folder, 'model_parameters.sv')
    with open(path, 'w') as handle:
        handle.write('// written by scripts/model_bench.py from its block benches\n')
        handle.write('module model_parameters;\n')
        for name in sorted(parameters):
            if name.isupper():
                handle.write('  defparam transfer_tb.model.%s = %.9e;\n' % (name, parameters[name]))
        handle.write('endmodule\n')
    return path


def run_model(parameters, currents, vtarget, folder, reference=REFERENCE_CURRENT):
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES] + [write_parameters(parameters, folder)]
    image = os.path.join(folder, 'transfer.vvp')
    sweep = os.path.join(folder, 'photocurrents.txt')
    with open(sweep, 'w') as handle:
        handle.write(''.join('%.6e\n' % current for current in currents))
    commands = [['iverilog', '-g2012', '-s', 'transfer_tb', '-s', 'model_parameters', '-o', image] + sources,
                ['vvp', '-n', image, '+photocurrents=' + sweep, '+vtarget=%.6f' % vtarget,
                 '+reference=%.6e' % reference]]
    log = []
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError('%s ran past %d s' % (command[0], MODEL_TIMEOUT))
        output = result.stdout + result.stderr
        log.append(output)
        if result.returncode != 0 or any(ERROR.match(line) for line in output.splitlines()):
            raise BenchError('%s failed:\n%s' % (command[0], output.strip()))
    with open(os.path.join(folder, 'model.log'), 'w') as handle:
        handle.write(''.join(log))
    return model_results(log[-1].splitlines(), len(currents))


# figures

def worst_error_mv(model, transistor):
    if len(model) != len(transistor) or not model:
        raise BenchError('%d model points against %d transistor points' % (len(model), len(transistor)))
    return max(abs(1000 * (level - other)) for level, other in zip(model, transistor))


def at(held, currents, current):
    for level, point in zip(held, currents):
        if abs(point / current - 1) < 1e-6:
            return level
    raise BenchError('the sweep has no point at %g A' % current)


def sweep_figures(held, currents):
    return {'sensitivity_mv_per_pa': 1000 * (at(held, currents, 5e-12) - at(held, currents, 1e-12)) / 4,
            'slope_1n_10n_mv': 1000 * (at(held, currents, 1e-8) - at(held, currents, 1e-9)),
            'slope_10n_100n_mv': 1000 * (at(held, currents, 1e-7) - at(held, currents, 1e-8))}


def bench(root, header, netlist, folder, vtarget, temperature, transistors=True):
    parameters = extract(root, header, netlist, folder, temperature)
    model = run_model(parameters, SWEEP, vtarget, folder)

    report = {}
    if transistors:
        transistor = held_outputs(simulate('transfer', root, header, netlist, folder), SWEEP_POINTS)
        for index, (current, level, other) in enumerate(zip(SWEEP, model['held'], transistor)):
            print('point %d %.0e A: model %.4f V, transistors %.4f V' % (index, current, level, other))
        report['error_mv'] = worst_error_mv(model['held'], transistor)
    else:
        for index, (current, level) in enumerate(zip(SWEEP, model['held'])):
            print('point %d %.0e A: model %.4f V' % (index, current, level))
    report.update(sweep_figures(model['held'], SWEEP))
    report['knee_pa'] = 1e12 * model['knee']
    report['log_reference_v'] = model['log_reference']
    report['log_reference_error_mv'] = 1000 * (at(model['held'], SWEEP, 1e-9) - model['log_reference'])
    report['code'] = model['code']
    report['ideal_code'] = model['ideal_code']
    report['c_fd_ff'] = 1e15 * parameters['C_FD']
    report['well_leakage_fa'] = 1e15 * parameters['WELL_LEAKAGE']
    report['feedback_voltage_v'] = parameters['FEEDBACK_VOLTAGE']
    report['feedback_slope'] = parameters['FEEDBACK_SLOPE']
    report['feedback_slope_rise'] = parameters['FEEDBACK_SLOPE_RISE']
    report['feedback_slope_curvature'] = parameters['FEEDBACK_SLOPE_CURVATURE']
    report['feedback_residual_mv'] = parameters['feedback_residual_mv']
    report['follower_residual_mv'] = parameters['follower_residual_mv']
    return report


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def environment():
    try:
        return (os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'], os.environ['SIGNOFF_DIR'],
                float(os.environ['SIGNOFF_VTARGET']), float(os.environ['SIGNOFF_TEMP']))
    except (KeyError, ValueError) as error:
        raise BenchError('signoff environment incomplete: %s' % error)


def sweep_argument(text):
    named = {'sweep': SWEEP, 'grid': GRID, 'dense': DENSE}
    if text in named:
        return named[text]
    currents = [number(value) for value in text.split(',')]
    if any(current <= 0 for current in currents):
        raise BenchError('photocurrents must be positive: %s' % text)
    return currents


def main(argv):
    parser = argparse.ArgumentParser(description='real-number model of the column against its transistors')
    commands = parser.add_subparsers(dest='command', required=True)
    commands.add_parser('bench', help='fit at the corner that signoff gives, run the model and the transfer deck')
    commands.add_parser('fit', help='fit at the corner that signoff gives and write the parameters')
    commands.add_parser('figures', help='fit at the corner that signoff gives and run the model alone')
    run = commands.add_parser('run', help='run the model from the parameters of a fit')
    run.add_argument('parameters', help='model_parameters.json written by a fit or a bench run')
    run.add_argument('--currents', default='sweep',
                     help='sweep (1-2-5, 1 pA to 100 nA), grid (1-2-5 to 2 uA), dense (10 a decade, 1 pA to '
                          'about 2 uA) or amperes separated by commas')
    run.add_argument('--vtarget', type=float, default=0.45)
    run.add_argument('--reference', type=float, default=REFERENCE_CURRENT)
    run.add_argument('--folder', default='build/model')
    arguments = parser.parse_args(argv[1:])

    if arguments.command == 'run':
        with open(arguments.parameters) as handle:
            parameters = json.load(handle)
        folder = os.path.abspath(arguments.folder)
        os.makedirs(folder, exist_ok=True)
        currents = sweep_argument(arguments.currents)
        results = run_model(parameters, currents, arguments.vtarget, folder, arguments.reference)
        for index, (current, level) in enumerate(zip(currents, results['held'])):
            print('point %d %.6e %.6f' % (index, current, level))
        report = {'knee_pa': 1e12 * results['knee'], 'log_reference_v': results['log_reference'],
                  'code': results['code'], 'ideal_code': results['ideal_code']}
    else:
        header, netlist, folder, vtarget, temperature = environment()
        if arguments.command == 'fit':
            report = extract(ROOT, header, netlist, folder, temperature)
            write_parameters(report, folder)
        else:
            report = bench(ROOT, header, netlist, folder, vtarget, temperature, arguments.command == 'bench')
    report['cpu_s'] = cpu_seconds()

    bad = [name for name, value in report.items() if not math.isfinite(value)]
    if bad:
        raise BenchError('figures not finite: %s' % ', '.join(bad))
    for name, value in report.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (BenchError, OSError, ValueError) as error:
        print('bench failed: %s' % error)
        sys.exit(1)
