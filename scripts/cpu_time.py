import os
def ancestor_cpu(pid):
    for _ in range(4):
        fields = open(f'/proc/{pid}/stat').read().rsplit(')', 1)[1].split()
        name = open(f'/proc/{pid}/comm').read().strip()
        if name == 'ngspice':
            ticks = int(fields[11]) + int(fields[12])
            return ticks / os.sysconf('SC_CLK_TCK')
        pid = int(fields[1])
    raise SystemExit('no ngspice above this process')
print('cpu_s = %.2f' % ancestor_cpu(os.getppid()))
