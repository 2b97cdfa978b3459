#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

from column_bench import BenchError, sweep
from plot_column import RawError, read_ascii_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ['tt', 'ss_cold', 'ff_hot']
COLOURS = {'tt': 'tab:blue', 'ss_cold': 'tab:green', 'ff_hot': 'tab:red'}
SIZE = (7.0, 4.5)
DPI = 100
NUMBER = re.compile(r'[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?')
MODEL_POINT = re.compile(r'^point ([0-9]+) (\S+) A: model (\S+) V, transistors (\S+) V$')
NOISE_FIGURE = re.compile(r'^([a-z][a-z0-9_]*_uv)\s*=\s*(\S+)$')
NOISE_TEMPERATURE = 85.0
SUPPLY = re.compile(r'^\.param vdd\s*=\s*(\S+)$', re.M)
ANALYSIS_TEMPERATURE = re.compile(r'Doing analysis at TEMP = (\S+)')

# code changes more than this far apart belong to different searches
SEARCH_GAP = 150e-6
SEARCH_MARGIN = 40e-6

TRANSISTORS = 'extracted pixel and cds_amp, other cells schematic'


class DatasheetError(Exception):
    pass


# readers

def read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError('no %s at %s' % (what, path))
    with open(path) as handle:
        return handle.read()


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise DatasheetError('%s: not a number: %r' % (where, text))
    return float(text)


def model_points(path):
    """(current, model, transistors) of each point that the model bench printed, in order."""
    points = []
    for line in read_text(path, 'model bench log').splitlines():
        line = line.strip()
        if not line.startswith('point '):
            continue
        match = MODEL_POINT.match(line)
        if not match:
            raise DatasheetError('%s: garbled point line %r' % (path, line))
        if int(match.group(1)) != len(points):
            raise DatasheetError('%s: point %s out of order' % (path, match.group(1)))
        points.append(tuple(number(match.group(index), path) for index in (2, 3, 4)))
    if len(points) < 2:
        raise DatasheetError('%s: %d model points, the model bench did not finish' % (path, len(points)))
    return points


def transfer_record(path):
    """Currents, held outputs and log references a corner from the transfer record's CSV; None where it
    failed."""
    lines = [line.strip() for line in read_text(path, 'transfer record').splitlines()
             if line.strip() and not line.startswith('#')]
    if not lines or not lines[0].startswith('current_a,'):
        raise DatasheetError('%s: no header line' % path)
    corners = lines[0].split(',')[1:]
    currents, held, references = [], {corner: [] for corner in corners}, None

    def cells(fields, where):
        if len(fields) != len(corners) + 1:
            raise DatasheetError('%s: %s has %d fields, expected %d' % (path, where, len(fields), len(corners) + 1))
        return [None if field == 'failed' else number(field, path) for field in fields[1:]]

    for line in lines[1:]:
        fields = line.split(',')
        if fields[0] == 'log_reference':
            references = dict(zip(corners, cells(fields, 'the log reference row')))
            continue
        if references is not None:
            raise DatasheetError('%s: points after the log reference row' % path)
        values = cells(fields, 'a point')
        currents.append(number(fields[0], path))
        for corner, value in zip(corners, values):
            held[corner].append(value)
    if references is None or len(currents) < 2:
        raise DatasheetError('%s: no log reference row or too few points' % path)
    return currents, held, references


def code_sweep(path):
    """(code, col, vref, tap) for all 64 codes of the column bench's code sweep."""
    try:
        rows = sweep(read_text(path, 'code sweep log').splitlines())
    except BenchError as error:
        raise DatasheetError('%s: %s' % (path, error))
    return [(code,) + rows[code] for code in sorted(rows)]


def supply(path):
    found = SUPPLY.findall(read_text(path, 'corner header'))
    if len(found) != 1:
        raise DatasheetError('%s: %d vdd parameters, expected 1' % (path, len(found)))
    return number(found[0], path)


def noise_figures(path):
    """The analysis temperature and each figure in uV, in the order that the noise bench printed them."""
    text = read_text(path, 'noise bench log')
    temperatures = {number(value, path) for value in ANALYSIS_TEMPERATURE.findall(text)}
    if len(temperatures) != 1:
        raise DatasheetError('%s: analysis temperatures %s' % (path, sorted(temperatures)))
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if '=' not in line or '_uv' not in line.split('=')[0]:
            continue
        match = NOISE_FIGURE.match(line)
        if not match:
            raise DatasheetError('%s: garbled noise line %r' % (path, line))
        found[match.group(1)] = number(match.group(2), path)
    if 'output_uv' not in found or len(found) < 2:
        raise DatasheetError('%s: no output_uv or no contribution' % path)
    return temperatures.pop(), found


def search_windows(times, codes, count=2):
    """(start, end) around each of the first count searches, from the times at which the code changes."""
    changes = [times[index] for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    clusters = []
    for time in changes:
        if clusters and time - clusters[-1][1] <= SEARCH_GAP:
            clusters[-1][1] = time
        else:
            clusters.append([time, time])
    if len(clusters) < count:
        raise DatasheetError('%d searches in the code trace, expected %d' % (len(clusters), count))
    return [(max(times[0], start - SEARCH_MARGIN), min(times[-1], end + SEARCH_MARGIN))
            for start, end in clusters[:count]]


def corner_folder(results, bench, corner):
    folder = os.path.join(results, 'spec', bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError('no %s results at %s: run signoff run signoff/column.toml first' % (bench, folder))
    return folder


def noise_folders(results):
    """The noise bench's folder for each corner, named CORNER or CORNER_temp_T."""
    found = {}
    for path in glob.glob(os.path.join(results, 'spec', 'noise', '*', 'run.log')):
        name = os.path.basename(os.path.dirname(path))
        corner = name.split('_temp_')[0]
        if corner in CORNERS:
            if corner in found:
                raise DatasheetError('two noise runs at %s under %s' % (corner, results))
            found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError('no noise bench log at %s under %s/spec/noise' % (', '.join(missing), results))
    return found


# plots

def pyplot():
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot
    return matplotlib.pyplot


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color='0.35')


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)


def plot_transfer(results, output):
    plots = pyplot()
    figure, axes = plots.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = model_points(os.path.join(corner_folder(results, 'model', corner), 'command.log'))
        currents = [point[0] for point in points]
        axes.plot(currents, [point[2] for point in points], 'o', mfc='none', color=COLOURS[corner],
                  label='%s transistors' % corner)
        axes.plot(currents, [point[1] for point in points], '-', color=COLOURS[corner], label='%s model' % corner)
    axes.set_xscale('log')
    axes.set_xlim(0.8e-12, 1.25e-7)
    axes.set_xlabel('photocurrent (A)')
    axes.set_ylabel('held output (V)')
    axes.set_title('Transfer curve, transistors and model')
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc='upper left')
    caption(figure, 'model bench: transfer deck on the %s, model fitted at each corner' % TRANSISTORS)
    save(figure, output)


def plot_log_region(record, output):
    currents, held, references = transfer_record(record)
    plots = pyplot()
    figure, axes = plots.subplots(figsize=SIZE)
    for corner in CORNERS:
        if corner not in held or None in held[corner] or references.get(corner) is None:
            raise DatasheetError('%s has no complete result at %s' % (record, corner))
        region = [(current, level) for current, level in zip(currents, held[corner]) if current >= 0.9995e-9]
        axes.plot([point[0] for point in region], [point[1] for point in region], '.-', color=COLOURS[corner],
                  label=corner)
        axes.axhline(references[corner], color=COLOURS[corner], linestyle='--', linewidth=1,
                     label='%s log reference' % corner)
    axes.set_xscale('log')
    axes.set_xlabel('photocurrent (A)')
    axes.set_ylabel('held output (V)')
    axes.set_title('Logarithmic region, model')
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc='upper left')
    caption(figure, 'transfer record, model fitted at each corner from the %s' % TRANSISTORS)
    save(figure, output)


def plot_search(results, output):
    path = os.path.join(corner_folder(results, 'column', 'tt'), 'column.raw')
    try:
        columns = read_ascii_raw(path)
    except RawError as error:
        raise DatasheetError(str(error))
    missing = [name for name in ('time', 'v(xcolumn.vref)', 'bits') if name not in columns]
    if missing:
        raise DatasheetError('%s holds no %s' % (path, ', '.join(missing)))
    times, vref, codes = columns['time'], columns['v(xcolumn.vref)'], columns['bits']
    windows = search_windows(times, codes)

    plots = pyplot()
    figure, axes = plots.subplots(2, 2, figsize=SIZE, sharey='row', gridspec_kw={'height_ratios': [3, 2]})
    for column, ((start, end), title) in enumerate(zip(windows, ['power-up search', 'first blanking search'])):
        inside = [index for index, time in enumerate(times) if start <= time <= end]
        time_us = [1e6 * times[index] for index in inside]
        axes[0][column].plot(time_us, [vref[index] for index in inside], color='tab:blue')
        axes[1][column].step(time_us, [codes[index] for index in inside], where='post', color='tab:orange')
        axes[0][column].set_title(title)
        axes[1][column].set_xlabel('time (us)')
        for row in axes:
            row[column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel('VREF (V)')
    axes[1][0].set_ylabel('code')
    caption(figure, 'column bench at tt, 1 nA reference, 0.45 V target: %s' % TRANSISTORS)
    save(figure, output)


def plot_vref(results, output):
    plots = pyplot()
    figure, (share, error) = plots.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={'height_ratios': [3, 1]})
    for corner in CORNERS:
        folder = corner_folder(results, 'column', corner)
        rows = code_sweep(os.path.join(folder, 'code_sweep.log'))
        vdd = supply(os.path.join(folder, 'header.spice'))
        codes = [row[0] for row in rows]
        share.plot(codes, [row[2] / vdd for row in rows], '.', color=COLOURS[corner],
                   label='%s, VDD %.2f V' % (corner, vdd))
        error.plot(codes, [1000 * (row[2] - row[3]) for row in rows], '.-', color=COLOURS[corner], markersize=3)
    share.set_ylabel('VREF / VDD')
    share.set_title('VREF against code, transistors')
    share.legend(fontsize=8, loc='upper left')
    error.set_ylabel('VREF less tap (mV)')
    error.set_xlabel('code')
    for axes in (share, error):
        axes.grid(True, alpha=0.3)
    caption(figure, 'code sweep of the column bench, settled, 1 nA reference: %s' % TRANSISTORS)
    save(figure, output)


def plot_noise(results, output):
    found = {}
    for corner, path in noise_folders(results).items():
        temperature, figures = noise_figures(path)
        if temperature != NOISE_TEMPERATURE:
            raise DatasheetError('%s ran at %g C, not at %g C' % (path, temperature, NOISE_TEMPERATURE))
        found[corner] = figures
    names = list(found[CORNERS[0]])
    if any(list(figures) != names for figures in found.values()):
        raise DatasheetError('the noise runs print different figures: %s' % {corner: list(figures)
                                                                              for corner, figures in found.items()})
    plots = pyplot()
    figure, axes = plots.subplots(figsize=SIZE)
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        positions = [index + (offset - (len(CORNERS) - 1) / 2) * width for index in range(len(names))]
        axes.bar(positions, [found[corner][name] for name in names], width, color=COLOURS[corner], label=corner)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(['total' if name == 'output_uv' else name[:-3].replace('_', ' ') for name in names])
    axes.set_ylabel('uV rms')
    axes.set_title('Dark output noise at 85 C, a .noise estimate')
    axes.grid(True, axis='y', alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, 'noise bench at 85 C, the total the root sum of the rest: %s' % TRANSISTORS)
    save(figure, output)


def main(argv):
    parser = argparse.ArgumentParser(description='datasheet plots from the column\'s results and records')
    parser.add_argument('--results', default=os.path.join(ROOT, 'build', 'signoff', 'column'),
                        help='folder of a signoff run of signoff/column.toml')
    parser.add_argument('--record', default=os.path.join(ROOT, 'doc', 'record_transfer.csv'))
    parser.add_argument('--doc', default=os.path.join(ROOT, 'doc'))
    arguments = parser.parse_args(argv[1:])
    if not os.path.isdir(arguments.results):
        raise DatasheetError('no results at %s: run signoff run signoff/column.toml first' % arguments.results)

    plots = [('transfer_model_transistors.png', lambda path: plot_transfer(arguments.results, path)),
             ('log_region.png', lambda path: plot_log_region(arguments.record, path)),
             ('calibration_search.png', lambda path: plot_search(arguments.results, path)),
             ('vref_against_code.png', lambda path: plot_vref(arguments.results, path)),
             ('noise_contributions.png', lambda path: plot_noise(arguments.results, path))]
    for name, draw in plots:
        path = os.path.join(arguments.doc, name)
        draw(path)
        print('wrote %s (%d bytes)' % (path, os.path.getsize(path)))


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (DatasheetError, OSError) as error:
        print('datasheet failed: %s' % error, file=sys.stderr)
        sys.exit(1)
