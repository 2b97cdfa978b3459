#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import json
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import time
import tomllib

import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = 'benches/records.toml'
LOCKED_CONFIG = 'signoff/column.limits.toml'
CROSSING_CONFIG = 'benches/crossings.toml'
BUILD = 'build/records'
LOCKED = ['tt', 'ss_cold', 'ff_hot']
CROSSINGS = ['ss_cold_low_rc', 'ff_hot_low_vdd', 'ff_hot_high_rc', 'ss_hot_low_vdd']
TEMPERATURES = [-40, -10, 27, 55, 85]
TARGETS = [round(0.40 + 0.01 * step, 2) for step in range(11)]
REFERENCE_CURRENT = model_bench.REFERENCE_CURRENT
TOP_OF_RANGE = 100e-9
FIT_TIMEOUT = 1200
RUN_TIMEOUT = 1200

# windows that a record holds each corner to
KNEE_RANGE = (1e-12, 100e-9)
CODE_ERROR_LSB = 1
REFERENCE_ERROR_MV = 30
LOG_REFERENCE_ERROR_MV = 10
OVERRANGE_STEP_MV = -2
RAIL_MARGIN = 1e-3

POINT = re.compile(r'^point ([0-9]+) (\S+) (\S+)$')
FIGURE = re.compile(r'^([a-z_]+) = (\S+)$')
RUN_FIGURES = ['knee_pa', 'log_reference_v', 'code', 'ideal_code']


class RecordError(Exception):
    pass


# corners

def corner_table(root=ROOT):
    corners = {}
    for path in (LOCKED_CONFIG, CROSSING_CONFIG):
        with open(os.path.join(root, path), 'rb') as handle:
            for corner in tomllib.load(handle).get('corner', []):
                corners[corner['name']] = {'temp': float(corner['temp']),
                                           'vtarget': float(corner.get('params', {}).get('vtarget', 0.45))}
    missing = [name for name in LOCKED + CROSSINGS if name not in corners]
    if missing:
        raise RecordError('corners not configured: %s' % ', '.join(missing))
    return corners


def fit_key(corner, temperature, corners):
    """A temperature equal to the corner's own needs no fit of its own."""
    if temperature is None or temperature == corners[corner]['temp']:
        return (corner, None)
    return (corner, temperature)


def key_name(key):
    corner, temperature = key
    return corner if temperature is None else '%s_temp_%g' % (corner, temperature)


# parsers

def number(text):
    try:
        return model_bench.number(text)
    except model_bench.BenchError as error:
        raise RecordError(str(error))


def failure_reason(lines):
    for line in lines:
        if line.startswith('bench failed:'):
            return line[len('bench failed:'):].strip()
    return None


def parse_run(lines, currents):
    """Points and figures from what `model_bench.py run` printed for these photocurrents."""
    reason = failure_reason(lines)
    if reason:
        raise RecordError(reason)
    points, found = [], {}
    for line in lines:
        line = line.strip()
        if line.startswith('point'):
            match = POINT.match(line)
            if not match:
                raise RecordError('garbled point line: %r' % line)
            points.append((int(match.group(1)), number(match.group(2)), number(match.group(3))))
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in found:
                raise RecordError('%s printed twice' % match.group(1))
            found[match.group(1)] = number(match.group(2))

    if [index for index, _, _ in points] != list(range(len(currents))):
        raise RecordError('%d points printed for %d photocurrents' % (len(points), len(currents)))
    for (index, current, _), expected in zip(points, currents):
        if abs(current / expected - 1) > 1e-4:
            raise RecordError('point %d at %g A, expected %g A' % (index, current, expected))
    missing = [name for name in RUN_FIGURES if name not in found]
    if missing:
        raise RecordError('the model printed no %s' % ', '.join(missing))
    result = {name: found[name] for name in RUN_FIGURES}
    result['held'] = [level for _, _, level in points]
    return result


def parameter_file(folder):
    found = glob.glob(os.path.join(folder, 'spec', 'model_fit', '*', 'model_parameters.json'))
    if len(found) != 1:
        raise RecordError('%d model_parameters.json under %s, expected 1' % (len(found), folder))
    return found[0]


def read_parameters(path, temperature):
    with open(path) as handle:
        parameters = json.load(handle)
    bad = [name for name, value in parameters.items()
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise RecordError('parameters not finite: %s' % ', '.join(sorted(bad)))
    if 'TEMPERATURE' not in parameters:
        raise RecordError('the fit gives no TEMPERATURE')
    if abs(parameters['TEMPERATURE'] - temperature) > 1e-6:
        raise RecordError('the fit ran at %g C, not at %g C' % (parameters['TEMPERATURE'], temperature))
    return parameters


# figures

def held_at(currents, held, current):
    for point, level in zip(currents, held):
        if abs(point / current - 1) < 1e-4:
            return level
    raise RecordError('no point at %g A' % current)


def slope_mv(currents, held, low):
    """Output change over the decade above low."""
    return 1000 * (held_at(currents, held, 10 * low) - held_at(currents, held, low))


def smallest_step(currents, held, low, high):
    """(step in mV, lower current, upper current) of the smallest rise between neighbours within low to high;
    the first of equal steps."""
    inside = [(current, level) for current, level in zip(currents, held)
              if low * (1 - 1e-4) <= current <= high * (1 + 1e-4)]
    if len(inside) < 2:
        raise RecordError('fewer than two points between %g and %g A' % (low, high))
    best = None
    for (lower, first), (upper, second) in zip(inside, inside[1:]):
        step = 1000 * (second - first)
        if best is None or step < best[0]:
            best = (step, lower, upper)
    return best


def worst(entries, value):
    """The entry with the largest magnitude of value(entry); the first of equal ones."""
    chosen = None
    for entry in entries:
        if chosen is None or abs(value(entry)) > abs(value(chosen)):
            chosen = entry
    if chosen is None:
        raise RecordError('nothing to pick from')
    return chosen


def parameter(parameters, name):
    if name not in parameters:
        raise RecordError('the fit has no %s' % name)
    return parameters[name]


def settled_vsg(parameters, current):
    law = {name: parameter(parameters, name) for name in model_bench.FEEDBACK_LAW}
    return model_bench.feedback_vsg(law, max(current, 1e-18), parameter(parameters, 'TEMPERATURE'))


def dac_vref(parameters, code):
    return parameter(parameters, 'SUPPLY') * (94.5 + code) / model_bench.TAPS + parameter(parameters, 'BUFFER_OFFSET')


def settled_reference_column(parameters, code, current=REFERENCE_CURRENT):
    """The model's settled column with the reference pixel at current and VREF at code."""
    fd = ((dac_vref(parameters, code) - settled_vsg(parameters, current) - parameter(parameters, 'FOLLOWER_OFFSET'))
          / parameter(parameters, 'FOLLOWER_GAIN'))
    level = parameter(parameters, 'COL_GAIN') * fd + parameter(parameters, 'COL_OFFSET')
    return min(max(level, parameter(parameters, 'COL_FLOOR')), parameter(parameters, 'COL_CLIP'))


def ideal_code(parameters, target, current=REFERENCE_CURRENT):
    for code in range(63, 0, -1):
        if settled_reference_column(parameters, code, current) < target:
            return code
    return 0


def transfer_figures(currents, held, knee_pa):
    low_step = smallest_step(currents, held, currents[0], TOP_OF_RANGE)
    high_step = smallest_step(currents, held, TOP_OF_RANGE, currents[-1])
    return {'knee_pa': knee_pa,
            'slope_1n_10n_mv': slope_mv(currents, held, 1e-9),
            'slope_10n_100n_mv': slope_mv(currents, held, 1e-8),
            'min_step_mv': low_step[0], 'min_step_at': low_step[1:],
            'overrange_step_mv': high_step[0], 'overrange_step_at': high_step[1:],
            'top_v': held[-1], 'top_a': currents[-1]}


def run_faults(result, parameters, currents):
    """What a model run shows against the windows of a record."""
    faults = []
    if abs(result['code'] - result['ideal_code']) > CODE_ERROR_LSB:
        faults.append('the search gave code %d against an ideal %d' % (result['code'], result['ideal_code']))
    knee = result['knee_pa'] * 1e-12
    if knee == 0:
        faults.append('no knee: the pixel is logarithmic from the lowest current')
    elif not KNEE_RANGE[0] <= knee <= KNEE_RANGE[1]:
        faults.append('knee at %s, outside 1 pA to 100 nA' % current_text(knee))
    log_reference = result['log_reference_v']
    if not (parameter(parameters, 'OUT_LOW') + RAIL_MARGIN < log_reference
            < parameter(parameters, 'OUT_HIGH') - RAIL_MARGIN):
        faults.append('log reference %.4f V on a rail of out' % log_reference)
    if any(abs(current / REFERENCE_CURRENT - 1) < 1e-4 for current in currents):
        error = 1000 * (held_at(currents, result['held'], REFERENCE_CURRENT) - log_reference)
        if abs(error) > LOG_REFERENCE_ERROR_MV:
            faults.append('held output at 1 nA %.1f mV from the log reference' % error)
    return faults


# text

def current_text(amperes):
    for scale, unit in ((1e-6, 'uA'), (1e-9, 'nA'), (1e-12, 'pA')):
        if amperes >= scale * 0.9995:
            return '%.3g %s' % (amperes / scale, unit)
    return '%.3g pA' % (amperes / 1e-12)


def duration_text(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return '%d min %d s' % (minutes, seconds) if minutes else '%d s' % seconds


def rst_table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    if any(len(row) != len(header) for row in rows):
        raise RecordError('a table row does not have %d columns' % len(header))
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)

    def line(cells):
        return '  '.join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()
    return '\n'.join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def held_csv(currents, columns, corners, log_references):
    """Held output at every point, a column a corner, and each corner's log reference in the last row."""
    lines = ['current_a,' + ','.join(corners)]
    for index, current in enumerate(currents):
        cells = ['failed' if columns.get(corner) is None else '%.6f' % columns[corner][index] for corner in corners]
        lines.append('%.6e,%s' % (current, ','.join(cells)))
    lines.append('log_reference,' + ','.join(
        'failed' if log_references.get(corner) is None else '%.6f' % log_references[corner] for corner in corners))
    return '\n'.join(lines) + '\n'


def paragraph(text):
    return textwrap.fill(text, 112, break_long_words=False, break_on_hyphens=False)


def document(title, paragraphs, table, notes, faults):
    """A record: the title, what was run, the table, the notes under it and the faults."""
    parts = [title, '=' * len(title), '']
    for text in paragraphs:
        parts += [paragraph(text), '']
    parts += [table, '']
    for text in notes:
        parts += [paragraph(text), '']
    parts += [fault_section(faults), '']
    return '\n'.join(parts)


def fault_section(faults):
    text = ['Faults and failures', '-------------------', '']
    if not faults:
        text.append('Every run completed, and no figure left the windows above.')
    else:
        text.extend(textwrap.fill(fault, 112, initial_indent='- ', subsequent_indent='  ', break_long_words=False,
                                  break_on_hyphens=False) for fault in faults)
    return '\n'.join(text)


# runs

class Runner:
    def __init__(self, root, jobs, corners):
        self.root = root
        self.jobs = jobs
        self.corners = corners
        self.build = os.path.join(root, BUILD)

    def command(self, arguments, log, timeout):
        try:
            result = subprocess.run(arguments, cwd=self.root, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RecordError('%s ran past %d s' % (' '.join(arguments[:3]), timeout))
        output = result.stdout + result.stderr
        with open(log, 'w') as handle:
            handle.write(output)
        return result.returncode, output.splitlines()

    def fit(self, key):
        corner, temperature = key
        folder = os.path.join(self.build, 'fit', key_name(key))
        os.makedirs(os.path.dirname(folder), exist_ok=True)
        arguments = ['signoff', 'sim', CONFIG, 'model_fit', '--corner', corner, '--out', folder, '-j', '1']
        if temperature is not None:
            arguments += ['--at', 'temp=%g' % temperature]
        status, lines = self.command(arguments, folder + '.log', FIT_TIMEOUT)
        logs = glob.glob(os.path.join(folder, 'spec', 'model_fit', '*', 'command.log'))
        bench = open(logs[0]).read().splitlines() if len(logs) == 1 else []
        reason = failure_reason(bench)
        if reason:
            raise RecordError('fit: %s' % reason)
        if status != 0:
            tail = [line for line in lines if line.strip()][-1:] or ['no output']
            raise RecordError('fit: signoff sim exited with %d (%s)' % (status, tail[0].strip()))
        path = parameter_file(folder)
        expected = self.corners[corner]['temp'] if temperature is None else temperature
        return path, read_parameters(path, expected)

    def run(self, key, name, currents, argument, vtarget, path):
        folder = os.path.join(self.build, 'run', key_name(key), name)
        os.makedirs(folder, exist_ok=True)
        arguments = ['python3', 'scripts/model_bench.py', 'run', path, '--currents', argument,
                     '--vtarget', '%.3f' % vtarget, '--folder', folder]
        status, lines = self.command(arguments, os.path.join(folder, 'run.log'), RUN_TIMEOUT)
        reason = failure_reason(lines)
        if status != 0:
            raise RecordError('model run: %s' % (reason or 'exited with %d' % status))
        return parse_run(lines, currents)

    def key_job(self, key, runs):
        """One fit, then every run at its corner and temperature; a failure is kept as its reason."""
        outcome = {'fit': None, 'parameters': None, 'runs': {}}
        try:
            path, outcome['parameters'] = self.fit(key)
        except (RecordError, OSError, ValueError) as error:
            outcome['fit'] = str(error)
            return outcome
        for name, currents, argument, vtarget in runs:
            try:
                outcome['runs'][name] = self.run(key, name, currents, argument, vtarget, path)
            except (RecordError, OSError, ValueError) as error:
                outcome['runs'][name] = str(error)
        return outcome

    def execute(self, plan):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {key: pool.submit(self.key_job, key, runs) for key, runs in plan.items()}
            return {key: future.result() for key, future in futures.items()}


def outcome_of(outcomes, key, name):
    """(result, parameters) of a run, or (reason, None) when it failed."""
    outcome = outcomes[key]
    if outcome['fit'] is not None:
        return outcome['fit'], None
    result = outcome['runs'][name]
    if isinstance(result, str):
        return result, None
    return result, outcome['parameters']


# records

class Transfer:
    name = 'transfer'
    title = 'Transfer record'
    currents = model_bench.DENSE

    def plan(self, corners):
        return {fit_key(corner, None, corners): [('dense', self.currents, 'dense', corners[corner]['vtarget'])]
                for corner in LOCKED + CROSSINGS}

    def write(self, outcomes, corners, folder, run):
        rows, faults, columns, references = [], [], {}, {}
        for corner in LOCKED + CROSSINGS:
            result, parameters = outcome_of(outcomes, fit_key(corner, None, corners), 'dense')
            if parameters is None:
                rows.append([corner] + ['failed'] * 8)
                faults.append('%s failed: %s' % (corner, result))
                continue
            try:
                found = transfer_figures(self.currents, result['held'], result['knee_pa'])
                corner_faults = run_faults(result, parameters, self.currents)
            except RecordError as error:
                rows.append([corner] + ['failed'] * 8)
                faults.append('%s failed: %s' % (corner, error))
                continue
            columns[corner] = result['held']
            references[corner] = result['log_reference_v']
            if found['min_step_mv'] <= 0:
                corner_faults.append('not monotonic: the output falls by %.2f mV from %s to %s'
                                     % (-found['min_step_mv'], *map(current_text, found['min_step_at'])))
            if found['overrange_step_mv'] < OVERRANGE_STEP_MV:
                corner_faults.append('above 100 nA the output falls by %.2f mV from %s to %s'
                                     % (-found['overrange_step_mv'], *map(current_text, found['overrange_step_at'])))
            faults.extend('%s: %s' % (corner, fault) for fault in corner_faults)
            rows.append([corner, '%.2f' % found['knee_pa'], '%.1f' % found['slope_1n_10n_mv'],
                         '%.1f' % found['slope_10n_100n_mv'], '%.1f' % found['min_step_mv'],
                         '%s to %s' % tuple(map(current_text, found['min_step_at'])),
                         '%.1f' % found['overrange_step_mv'], '%.4f' % found['top_v'],
                         '%.4f' % result['log_reference_v']])

        header = ['corner', 'knee (pA)', '1-10 nA (mV)', '10-100 nA (mV)', 'smallest step (mV)', 'between',
                  'above 100 nA (mV)', 'at 2 uA (V)', 'log reference (V)']
        csv_name = 'record_transfer.csv'
        text = document(self.title, [
            'The column\'s held output was recorded from 1 pA to 2 uA at ten points a decade (``--currents '
            'dense``), each frame after a search at the 0.45 V target, at the locked corners and at the four '
            'crossings. ' + MODEL_STATEMENT,
            run.statement(['transfer record', csv_name])], rst_table(header, rows), [
            'The slopes are the output change over the decade from 1 to 10 nA and from 10 to 100 nA. The smallest '
            'step is the smallest rise between neighbouring points up to 100 nA, where the specification requires '
            'a monotonic output. The column after it gives the smallest step above 100 nA, which the project\'s '
            'overrange row holds to at least -2 mV on the transistors. The top point is 1.995 uA. The knee is the '
            'model\'s, over its 1 ms integration, and the log reference is the level held after the power-up '
            'search.',
            'The held output at every point is in %s beside this file, in volts, a column a corner, with each '
            'corner\'s log reference in its last row.' % csv_name,
            WINDOW_STATEMENT], faults)
        write_text(os.path.join(folder, 'record_transfer.rst'), text)
        write_text(os.path.join(folder, csv_name), '# written by scripts/records.py transfer, see record_transfer.rst\n'
                   + held_csv(self.currents, columns, LOCKED + CROSSINGS, references))
        return faults


class Temperature:
    name = 'temperature'
    title = 'Temperature record'
    currents = model_bench.SWEEP

    def plan(self, corners):
        plan = {}
        for temperature in TEMPERATURES:
            key = fit_key('tt', temperature, corners)
            plan[key] = [('sweep', self.currents, 'sweep', corners['tt']['vtarget'])]
        return plan

    def write(self, outcomes, corners, folder, run):
        rows, faults = [], []
        for temperature in TEMPERATURES:
            label = '%g' % temperature
            result, parameters = outcome_of(outcomes, fit_key('tt', temperature, corners), 'sweep')
            if parameters is None:
                rows.append([label] + ['failed'] * 6)
                faults.append('%s C failed: %s' % (label, result))
                continue
            try:
                error = 1000 * (held_at(self.currents, result['held'], REFERENCE_CURRENT) - result['log_reference_v'])
                slope = slope_mv(self.currents, result['held'], 1e-9)
                faults.extend('%s C: %s' % (label, fault) for fault in run_faults(result, parameters, self.currents))
            except RecordError as failure:
                rows.append([label] + ['failed'] * 6)
                faults.append('%s C failed: %s' % (label, failure))
                continue
            rows.append([label, '%.2f' % result['knee_pa'], '%.4f' % result['log_reference_v'], '%.1f' % error,
                         '%.1f' % slope, '%d' % result['code'], '%d' % result['ideal_code']])

        header = ['temperature (C)', 'knee (pA)', 'log reference (V)', '1 nA less log reference (mV)',
                  '1-10 nA (mV)', 'searched code', 'ideal code']
        text = document(self.title, [
            'The knee, the log reference and the searched code were recorded at the tt process and 1.8 V from -40 '
            'to 85 C. At each temperature the model ran the 1-2-5 sweep from 1 pA to 100 nA (``--currents sweep``) '
            'at the 0.45 V target, with its blocks fitted at that temperature (``signoff sim %s model_fit '
            '--corner tt --at temp=T``, where 27 C is the tt corner itself). ' % CONFIG + MODEL_STATEMENT,
            run.statement(['temperature record'])], rst_table(header, rows), [
            'The searched code is the one that the blanking search after the last frame leaves, and the ideal code '
            'is the model\'s largest code whose settled reference column lies below the target. The log reference '
            'is held after the power-up search, and the column after it gives the held output at 1 nA less the log '
            'reference. The slope is the output change from 1 to 10 nA.',
            WINDOW_STATEMENT], faults)
        write_text(os.path.join(folder, 'record_temperature.rst'), text)
        return faults


class Calibration:
    name = 'calibration'
    title = 'Calibration record'
    currents = [REFERENCE_CURRENT]

    def plan(self, corners):
        return {fit_key(corner, None, corners): [('target_%.2f' % target, self.currents, '%.0e' % REFERENCE_CURRENT,
                                                  target) for target in TARGETS]
                for corner in LOCKED}

    def write(self, outcomes, corners, folder, run):
        rows, faults, entries = [], [], []
        for target in TARGETS:
            row = ['%.2f' % target]
            for corner in LOCKED:
                result, parameters = outcome_of(outcomes, fit_key(corner, None, corners), 'target_%.2f' % target)
                if parameters is None:
                    row += ['failed', 'failed']
                    faults.append('%s at %.2f V failed: %s' % (corner, target, result))
                    continue
                try:
                    code, ideal = int(result['code']), int(result['ideal_code'])
                    if ideal_code(parameters, target) != ideal:
                        raise RecordError('the settled levels give ideal code %d, the model %d'
                                          % (ideal_code(parameters, target), ideal))
                    error = 1000 * (settled_reference_column(parameters, code) - target)
                except RecordError as failure:
                    row += ['failed', 'failed']
                    faults.append('%s at %.2f V failed: %s' % (corner, target, failure))
                    continue
                entries.append({'corner': corner, 'target': target, 'code_error': code - ideal, 'error': error})
                if abs(code - ideal) > CODE_ERROR_LSB:
                    faults.append('%s at %.2f V: the search gave code %d against an ideal %d'
                                  % (corner, target, code, ideal))
                if abs(error) > REFERENCE_ERROR_MV:
                    faults.append('%s at %.2f V: the reference column lies %.1f mV from the target'
                                  % (corner, target, error))
                row += ['%d (%d)' % (code, ideal), '%.2f' % error]
            rows.append(row)

        header = ['target (V)']
        for corner in LOCKED:
            header += ['%s code (ideal)' % corner, '%s error (mV)' % corner]
        notes = ['The code is the one that the blanking search leaves, and the ideal code is the model\'s largest code '
                 'whose settled reference column lies below the target. The error is the model\'s settled reference '
                 'column at the searched code less the target. A truncating search leaves it between one step '
                 '(about 10 mV) below the target and the comparator\'s offset above it.']
        if entries:
            code = worst(entries, lambda entry: entry['code_error'])
            error = worst(entries, lambda entry: entry['error'])
            if code['code_error']:
                first = 'The largest code error is %+d LSB (%s at %.2f V)' % (code['code_error'], code['corner'],
                                                                             code['target'])
            else:
                first = 'The searched code is the ideal code at every target and corner'
            notes.append('%s, and the largest reference error is %+.2f mV (%s at %.2f V).'
                         % (first, error['error'], error['corner'], error['target']))
        notes.append('The specification\'s bounds at its 0.45 V target, 1 LSB of code error and 30 mV of reference '
                     'error, are applied at every target, and a run beyond either is listed below as a fault.')
        text = document(self.title, [
            'The search was recorded at targets from 0.40 to 0.50 V in steps of 0.01 V at the locked corners, with '
            'the reference pixel at 1 nA. Each run holds the power-up search, one 1 nA frame and the blanking '
            'search after it (``--currents 1e-09 --vtarget V``). ' + MODEL_STATEMENT,
            run.statement(['calibration record'])], rst_table(header, rows), notes, faults)
        write_text(os.path.join(folder, 'record_calibration.rst'), text)
        return faults


MODEL_STATEMENT = ('Every figure comes from the real-number model (model/column_model.sv) under column_logic, with '
                   'its parameters fitted at that corner from the transistor netlists, the pixel and cds_amp '
                   'extracted from their layouts and the other cells from their schematics.')

WINDOW_STATEMENT = ('A run is listed below as a fault when its search lands more than 1 LSB from the ideal code, '
                    'when its knee lies outside 1 pA to 100 nA, when its log reference sits within 1 mV of a rail '
                    'of out, or when its held output at 1 nA lies more than 10 mV from the log reference, the '
                    'bound of the project\'s log_reference row.')

RECORDS = {record.name: record for record in (Transfer(), Temperature(), Calibration())}


class Run:
    def __init__(self, names, root, jobs):
        self.names = names
        self.jobs = jobs
        self.target = 'records' if len(names) > 1 else 'record_' + names[0]
        self.commit = revision(root)
        self.wall = None
        self.cpu = None

    def statement(self, files):
        return ('scripts/records.py wrote this %s in the %s run at commit %s (``make %s``, which runs ``python3 '
                'scripts/records.py %s``). The run took %s of wall time and %s of CPU time on %d cores.'
                % (' and '.join(files), self.target, self.commit, self.target,
                   ' '.join(self.names), duration_text(self.wall), duration_text(self.cpu), self.jobs))


def revision(root):
    def git(*arguments):
        result = subprocess.run(['git'] + list(arguments), cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError('git %s failed: %s' % (arguments[0], result.stderr.strip()))
        return result.stdout.strip()
    commit = git('rev-parse', '--short', 'HEAD')
    if git('status', '--porcelain', '--', '.', ':!doc/record_*'):
        commit += ' with uncommitted changes'
    return commit


def write_text(path, text):
    with open(path, 'w') as handle:
        handle.write(text)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(description='records of the column from the real-number model')
    parser.add_argument('records', nargs='+', choices=sorted(RECORDS))
    parser.add_argument('--jobs', type=int, default=2, help='fits and model runs at once')
    parser.add_argument('--doc', default=os.path.join(ROOT, 'doc'))
    arguments = parser.parse_args(argv[1:])
    names = list(dict.fromkeys(arguments.records))

    start = time.monotonic()
    corners = corner_table()
    run = Run(names, ROOT, arguments.jobs)

    # one fit for each corner and temperature, shared by every record of this run
    plan = {}
    for name in names:
        for key, runs in RECORDS[name].plan(corners).items():
            plan.setdefault(key, []).extend(runs)
    outcomes = Runner(ROOT, arguments.jobs, corners).execute(plan)
    run.wall = time.monotonic() - start
    run.cpu = cpu_seconds()

    failed = False
    for name in names:
        faults = RECORDS[name].write(outcomes, corners, arguments.doc, run)
        print('record_%s: %s' % (name, '%d faults or failures' % len(faults) if faults else 'complete'))
        for fault in faults:
            print('  ' + fault)
        failed = failed or bool(faults)
    print('wall %.0f s, cpu %.0f s on %d cores' % (run.wall, run.cpu, arguments.jobs))
    return 1 if failed else 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv))
    except (RecordError, OSError, ValueError, KeyError) as error:
        print('records failed: %s' % error)
        sys.exit(1)
