# CPU of the ngspice processes of each run, by deck kind
import re
import sys

work = sys.argv[1]
for form in sys.argv[2:]:
    groups = {}
    for line in open(f'{work}/cpu-{form}.log'):
        times, title = line.split(' | ', 1)
        user, system = times.split()
        if ' timing at ' in title:
            kind = 'timing'
        elif ' capacitance at ' in title:
            kind = 'capacitance'
        elif ' immunity at ' in title:
            kind = 'immunity search'
        else:
            kind = re.sub(r' at nominal.*', '', title.strip()).lstrip('* ')
        count, cpu = groups.get(kind, (0, 0.0))
        groups[kind] = (count + 1, cpu + float(user) + float(system))
    print(form)
    for kind, (count, cpu) in sorted(groups.items()):
        print(f'  {kind:50s} {count:5d} processes {cpu:8.1f} s')
