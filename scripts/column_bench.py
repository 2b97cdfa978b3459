import os
import re
import resource
import subprocess
import sys

FIGURE = re.compile(r'^([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s.*)?$')
NUMBER = r'(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)'
SETTLED = re.compile(r'^settled ([0-9]+) %s %s %s$' % (NUMBER, NUMBER, NUMBER))
STROBE = re.compile(r'^blanking_strobe ([0-9]+) %s$' % NUMBER)
HOLD_WINDOW = re.compile(r'^hold_window (main|reference) ([0-9]+) %s %s %s %s$' % (NUMBER, NUMBER, NUMBER, NUMBER))
HOLD_WINDOWS = [('reference', 1), ('main', 1), ('reference', 2), ('main', 2)]
CODES = 64
LOGIC_IMAGE = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
STROBES = 6


class BenchError(Exception):
    pass


def compose(body, root, header, netlist):
    title, rest = body.split('\n', 1)
    rest = rest.replace('$ROOT', root)
    rest = re.sub(r'^\.include (?!/)(\S+)', r'.include %s/\1' % root, rest, flags=re.M)
    return '\n'.join([title, '.include %s' % header, '.include %s' % netlist, rest])


def simulate(name, root, header, netlist, folder):
    body = open(os.path.join(root, 'benches', name + '.sp')).read()

    # d_cosim starts without its image and leaves the code at zero, which some figures would pass
    images = LOGIC_IMAGE.findall(body)
    if 'd_cosim' in body and not images:
        raise BenchError('%s: d_cosim names no logic image' % name)
    for image in images:
        if not os.path.isfile(os.path.join(root, image)):
            raise BenchError('%s: the logic is not built (%s)' % (name, image))
    deck = os.path.join(folder, name + '.sp')
    with open(deck, 'w') as handle:
        handle.write(compose(body, root, header, netlist))
    result = subprocess.run(['ngspice', '-b', deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + '.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError('%s: ngspice exited with %d' % (name, result.returncode))
    return result.stdout.splitlines()


def sweep(lines):
    rows = {}
    for line in lines:
        match = SETTLED.match(line.strip())
        if match:
            rows[int(match.group(1))] = tuple(float(value) for value in match.group(2, 3, 4))
    if sorted(rows) != list(range(CODES)):
        raise BenchError('code sweep gave %d of %d settled levels' % (len(rows), CODES))
    return rows


def settled_levels(lines):
    return {code: row[0] for code, row in sweep(lines).items()}


def tracking_mv(lines):
    return 1000 * max(abs(buffered - tap) for _, buffered, tap in sweep(lines).values())


def strobe_times(lines):
    times = {}
    for line in lines:
        match = STROBE.match(line.strip())
        if match:
            times[int(match.group(1))] = float(match.group(2))
    ordered = [times.get(strobe) for strobe in range(1, STROBES + 1)]

    # a failed measure keeps its last value, so a repeated time means a strobe was not found
    if None in ordered or any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise BenchError('blanking search strobes not found in order: %s' % ordered)
    return ordered


def hold_windows(lines):
    windows = {}
    for line in lines:
        match = HOLD_WINDOW.match(line.strip())
        if match:
            start, stop, highest, lowest = (float(value) for value in match.group(3, 4, 5, 6))
            if not start < stop or not highest >= lowest:
                raise BenchError('hold window %s %s garbled: %s' % (match.group(1), match.group(2), line.strip()))
            windows[(match.group(1), int(match.group(2)))] = (start, stop, 1000 * (highest - lowest))
    missing = [kind + ' ' + str(index) for kind, index in HOLD_WINDOWS if (kind, index) not in windows]
    if missing:
        raise BenchError('hold windows not measured: ' + ', '.join(missing))

    # the windows alternate in time, so a measure that found an earlier edge again shows up here
    starts = sorted(windows[key][0] for key in HOLD_WINDOWS)
    if [windows[key][0] for key in HOLD_WINDOWS] != starts or any(
            windows[later][0] <= windows[earlier][1] for earlier, later in zip(HOLD_WINDOWS, HOLD_WINDOWS[1:])):
        raise BenchError('hold windows out of order')
    return {key: windows[key][2] for key in HOLD_WINDOWS}


def hold_droop(excursions):
    worst = max(excursions, key=excursions.get)
    return excursions[worst], worst


def ideal_code(levels, target):
    below = [code for code, level in levels.items() if level < target]
    return max(below) if below else 0


def figures(lines, names):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError('missing figures: ' + ', '.join(missing))
    return found


def swept(root, header, netlist, folder, target):
    lines = simulate('code_sweep', root, header, netlist, folder)
    return ideal_code(settled_levels(lines), target), tracking_mv(lines)


def column(root, header, netlist, folder, target):
    ideal, _ = swept(root, header, netlist, folder, target)
    lines = simulate('column', root, header, netlist, folder)
    found = figures(lines, ['code_powerup', 'code_blanking', 'span_mv', 'power_uw', 'blanking_deviation_mv'])
    strobe_times(lines)
    report = {'ideal_code': ideal}
    report.update(found)
    excursions = hold_windows(lines)
    for (kind, index), excursion in excursions.items():
        report['hold_%s_%d_mv' % (kind, index)] = round(excursion, 4)
    report['hold_droop_mv'] = round(hold_droop(excursions)[0], 4)
    report['powerup_code_error_lsb'] = abs(round(found['code_powerup']) - ideal)
    report['blanking_code_error_lsb'] = abs(round(found['code_blanking']) - ideal)

    # a search that missed its code voids the span, whatever the output did
    if max(report['powerup_code_error_lsb'], report['blanking_code_error_lsb']) > 1:
        del report['span_mv']
        print('a search code is more than 1 LSB from the ideal code %d' % ideal)
    return report


def calibration(root, header, netlist, folder, target):
    ideal, tracking = swept(root, header, netlist, folder, target)
    lines = simulate('calibration', root, header, netlist, folder)
    found = figures(lines, ['code_start', 'code_searched', 'reference_error_signed_mv'])
    searched = round(found['code_searched'])
    return {'ideal_code': ideal, 'code_start': round(found['code_start']),
            'code_searched': searched, 'code_error_signed_lsb': searched - ideal,
            'code_error_lsb': abs(searched - ideal),
            'ref_error_mv': abs(found['reference_error_signed_mv']), 'vref_tracking_mv': round(tracking, 3)}


def main(argv):
    benches = {'column': column, 'calibration': calibration}
    if len(argv) != 2 or argv[1] not in benches:
        raise BenchError('usage: column_bench.py column|calibration')
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        folder = os.environ['SIGNOFF_DIR']
        target = float(os.environ['SIGNOFF_VTARGET'])
    except (KeyError, ValueError) as error:
        raise BenchError('signoff environment incomplete: %s' % error)
    report = benches[argv[1]](root, header, netlist, folder, target)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    report['cpu_s'] = round(cpu.ru_utime + cpu.ru_stime, 2)
    for name, value in report.items():
        print('%s = %s' % (name, value))


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (BenchError, OSError) as error:
        print('bench failed: %s' % error)
        sys.exit(1)
