#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ('row', 'where', 'value', 'unit')


class TableError(Exception):
    pass


def limits(paths):
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError('%s: %s' % (path, error)) from error
        for spec in data.get('spec', []):
            rows[spec['name']] = {'min': spec.get('min'), 'max': spec.get('max'),
                                  'stretch': spec.get('stretch', False)}
    if not rows:
        raise TableError('no [[spec]] rows in %s' % ', '.join(str(path) for path in paths))
    return rows


def read_values(path):
    try:
        with open(path, newline='') as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
                raise TableError('%s: header %s lacks %s' % (path, reader.fieldnames, ', '.join(COLUMNS)))
            values = []
            for line, record in enumerate(reader, start=2):
                text = record['value']
                try:
                    value = float(text) if text not in ('', None) else None
                except ValueError as error:
                    raise TableError('%s:%d: value %r is not a number' % (path, line, text)) from error
                if value is not None and not math.isfinite(value):
                    raise TableError('%s:%d: value %r is not finite' % (path, line, text))
                values.append((record['row'], record['where'], value, record['unit']))
    except OSError as error:
        raise TableError(str(error)) from error
    if not values:
        raise TableError('%s holds no values' % path)
    return values


# margin is positive when the figure is inside its limit, in the figure's unit
def margin(value, low, high):
    if value is None:
        return None
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise TableError('a row without a limit')
    return min(margins)


def limit_text(low, high):
    if low is not None and high is not None:
        return '%g to %g' % (low, high)
    return 'at least %g' % low if low is not None else 'at most %g' % high


def number(value):
    if value is None:
        return 'not measured'
    return '%.4g' % value


def table(values, rows):
    lines = []
    for name, where, value, unit in values:
        if name not in rows:
            raise TableError('row %s of the values is not in the configuration' % name)
        row = rows[name]
        label = name + (' (stretch)' if row['stretch'] else '')
        lines.append((label, where, number(value), unit, limit_text(row['min'], row['max']),
                      number(margin(value, row['min'], row['max']))))

    header = ('row', 'corner', 'figure', 'unit', 'limit', 'margin')
    widths = [max(len(item[index]) for item in lines + [header]) for index in range(len(header))]
    rule = '  '.join('=' * width for width in widths)
    body = [rule, '  '.join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    body += ['  '.join(text.ljust(width) for text, width in zip(item, widths)).rstrip() for item in lines]
    body.append(rule)
    return '\n'.join(body) + '\n'


def main(argv):
    parser = argparse.ArgumentParser(description='results table of the datasheet from a signoff run')
    parser.add_argument('values', help='spec/values.csv of a signoff run')
    parser.add_argument('output')
    parser.add_argument('--config', nargs='+',
                        default=[ROOT / 'signoff/column.limits.toml', ROOT / 'signoff/column.toml'])
    arguments = parser.parse_args(argv[1:])
    text = table(read_values(arguments.values), limits(arguments.config))
    Path(arguments.output).write_text('.. written by scripts/datasheet_table.py from %s\n\n%s'
                                      % (Path(arguments.values).name, text))
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv))
    except TableError as error:
        print('datasheet table: %s' % error, file=sys.stderr)
        sys.exit(1)
