import os
import sys

ANCESTORS = 4


def read_process(pid, proc='/proc'):
    with open('%s/%d/stat' % (proc, pid)) as handle:
        stat = handle.read()

    # the command name sits in parentheses and may itself hold spaces or parentheses
    name = stat[stat.index('(') + 1:stat.rindex(')')]
    fields = stat[stat.rindex(')') + 1:].split()
    parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    return name, parent, user + system


def ngspice_cpu_seconds(pid, ticks_per_second, proc='/proc'):
    for _ in range(ANCESTORS):
        name, parent, ticks = read_process(pid, proc)
        if name == 'ngspice':
            return ticks / ticks_per_second
        pid = parent
    raise LookupError('no ngspice process above %d' % pid)


if __name__ == '__main__':
    try:
        seconds = ngspice_cpu_seconds(os.getppid(), os.sysconf('SC_CLK_TCK'))
    except (LookupError, OSError, ValueError) as error:
        sys.exit('cpu time unknown: %s' % error)
    print('cpu_s = %.2f' % seconds)
