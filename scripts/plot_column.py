import sys


class RawError(Exception):
    pass


def read_ascii_raw(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, count, start = [], None, None
    for index, line in enumerate(lines):
        if line.startswith('No. Points:'):
            count = int(line.split(':')[1])
        elif line.startswith('Variables:'):
            position = index + 1
            while position < len(lines) and lines[position].startswith('\t'):
                names.append(lines[position].split()[1])
                position += 1
        elif line.startswith('Values:'):
            start = index + 1
            break
    if not names or count is None or start is None:
        raise RawError('%s is not an ascii raw file' % path)

    tokens = ' '.join(lines[start:]).split()
    width = len(names) + 1
    if len(tokens) != count * width:
        raise RawError('%s holds %d values, expected %d' % (path, len(tokens), count * width))
    columns = {name: [] for name in names}
    for point in range(count):
        row = tokens[point * width:(point + 1) * width]
        if int(row[0]) != point:
            raise RawError('%s: point %s out of order' % (path, row[0]))
        for name, value in zip(names, row[1:]):
            columns[name].append(float(value.split(',')[0]))
    return columns


def plot(columns, output):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as pyplot

    time_us = [value * 1e6 for value in columns['time']]
    figure, (analog, digital) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5),
                                                gridspec_kw={'height_ratios': [3, 1]})
    analog.plot(time_us, columns['v(xcolumn.vref)'], label='VREF')
    analog.plot(time_us, columns['v(xcolumn.col)'], label='col')
    analog.plot(time_us, columns['v(out)'], label='out')
    analog.set_ylabel('V')
    analog.legend(loc='upper right')
    analog.grid(True, alpha=0.3)
    digital.step(time_us, columns['bits'], where='post')
    digital.set_ylabel('code')
    digital.set_xlabel('time (us)')
    digital.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: plot_column.py COLUMN_RAW OUTPUT_PNG')
    try:
        plot(read_ascii_raw(sys.argv[1]), sys.argv[2])
    except (RawError, OSError, KeyError, ValueError) as error:
        sys.exit('plot failed: %s' % error)
