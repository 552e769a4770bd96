# Loop decks of the study, generated from the flow decks in original/
import re, sys, os

def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines

def parse(path):
    lines = logical(open(path).read())
    d = {'title': lines[0], 'lines': lines[1:]}
    return d

SRC = re.compile(r'^(v\S+)\s+(\S+)\s+0\s+(.*)$', re.I)

def source_value(rest):
    m = re.match(r'pwl\((.*)\)\s*$', rest)
    if m:
        return [float(x) for x in m.group(1).split()]
    return float(rest.split()[0])

def fmt(x):
    return '%.6e' % x if x != 0 else '0'

class Run:
    def __init__(self, name, lines, sources, ics, analysis, meas, stop):
        self.name, self.lines, self.sources, self.ics, self.analysis, self.meas, self.stop = name, lines, sources, ics, analysis, meas, stop

def split_deck(d):
    # classify logical lines; sources are keyed by name; ic/nodeset lines as (kind, [(node, value)])
    lines, sources, ics, meas, analysis = [], {}, [], [], None
    for line in d['lines']:
        low = line.lower()
        m = SRC.match(line)
        if m and m.group(1).lower() not in ('vdd', 'vss', 'vbelow', 'vabove'):
            sources[m.group(1)] = (m.group(2), source_value(m.group(3)))
            lines.append(('src', m.group(1)))
        elif low.startswith('.ic ') or low.startswith('.nodeset '):
            kind = low.split()[0]
            pairs = re.findall(r'v\(([^)]+)\)=(\S+)', line)
            ics.append((kind, [(n, float(v)) for n, v in pairs]))
            lines.append(('ic', len(ics) - 1))
        elif low.startswith('.meas'):
            meas.append(line[1:])
        elif low.startswith('.tran') or low.startswith('.dc'):
            analysis = line[1:]
        elif low == '.end':
            pass
        else:
            lines.append(('text', line))
    if analysis.startswith('tran'):
        stop = float(analysis.split()[2])
    else:
        stop = 1e-9
    return Run(d['title'], lines, sources, ics, analysis, meas, stop)

def build(title, runs, note):
    base = runs[0]
    # every run must share the fixed text
    for r in runs[1:]:
        if r.lines != base.lines:
            sys.exit('netlist differs: %s' % r.name)
    names = [n for kind, n in base.lines if kind == 'src']
    varying = [n for n in names if any(r.sources[n] != base.sources[n] for r in runs)]
    dc_only = [n for n in varying if all(not isinstance(r.sources[n][1], list) for r in runs)]
    held = lambda r: [v for kind, pairs in r.ics for _, v in pairs]
    ic_vary = any(held(r) != held(base) for r in runs)
    out = [title]
    params = []
    for kind, item in base.lines:
        if kind == 'text':
            out.append(item)
        elif kind == 'src':
            node, value = base.sources[item]
            if item in varying and item not in dc_only:
                points = value if isinstance(value, list) else [0, value, base.stop, value]
                out.append('%s %s 0 pwl(%s)' % (item, node, ' '.join(fmt(x) for x in points)))
            else:
                out.append('%s %s 0 %s' % (item, node, fmt(value) if not isinstance(value, list) else 'pwl(%s)' % ' '.join(fmt(x) for x in value)))
        elif kind == 'ic':
            k, pairs = base.ics[item]
            if ic_vary:
                terms = []
                for n, v in pairs:
                    p = 'held_%d' % len(params)
                    params.append((p, v))
                    terms.append('v(%s)={%s}' % (n, p))
                out.append('%s %s' % (k, ' '.join(terms)))
            else:
                out.append('%s %s' % (k, ' '.join('v(%s)=%s' % (n, fmt(v)) for n, v in pairs)))
    if params:
        out.insert(out.index(next(l for l in out if l.startswith('.param'))) + 1 if any(l.startswith('.param') for l in out) else 5,
                   '.param ' + ' '.join('%s=%s' % (p, fmt(v)) for p, v in params))
    out.append('')
    out.append('.control')
    loaded = held(base)
    for i, r in enumerate(runs):
        out.append('echo occn-point %d' % (i + 1))
        if ic_vary and held(r) != loaded:
            for (p, _), v in zip(params, held(r)):
                out.append('alterparam %s=%s' % (p, fmt(v)))
            out.append('reset')
            loaded = held(r)
        for n in varying:
            value = r.sources[n][1]
            if n in dc_only:
                out.append('alter @%s[dc] = %s' % (n, fmt(value)))
            else:
                points = value if isinstance(value, list) else [0, value, r.stop, value]
                out.append('alter @%s[pwl] = [ %s ]' % (n, ' '.join(fmt(x) for x in points)))
        out.append(r.analysis)
        out.extend(r.meas)
    out.append('echo occn-end')
    out.append('quit')
    out.append('.endc')
    out.append('.end')
    # wrap long lines
    wrapped = []
    for line in out:
        while len(line) > 100 and not line.startswith(('alter', 'meas')):
            cut = line.rfind(' ', 0, 100)
            wrapped.append(line[:cut])
            line = '+ ' + line[cut + 1:]
        wrapped.append(line)
    return '\n'.join(wrapped) + '\n'

def glitches(d):
    # one pseudo deck for each instance of an immunity deck
    run = split_deck(d)
    count = len([1 for k, l in run.lines if k == 'text' and re.match(r'^x\d+ ', l)])
    pseudo = []
    for k in range(count):
        lines = []
        for kind, item in run.lines:
            if kind == 'text' and re.match(r'^x\d+ ', item):
                if item.startswith('x%d ' % k):
                    tokens = item.split()
                    tokens = ['x0'] + [re.sub(r'_%d$' % k, '_0', t) for t in tokens[1:-1]] + tokens[-1:]
                    lines.append(('text', ' '.join(tokens)))
            elif kind == 'src':
                if item.endswith('_%d' % k):
                    lines.append(('src', item[:-len(str(k))] + '0'))
            else:
                lines.append((kind, item))
        sources = {n[:-len(str(k))] + '0': (node[:-len(str(k))] + '0', v) for n, (node, v) in run.sources.items() if n.endswith('_%d' % k)}
        pairs = [(n.replace('x%d.' % k, 'x0.'), v) for n, v in run.ics[0][1] if n.startswith('x%d.' % k)]
        meas = [re.sub(r'x%d\.' % k, 'x0.', re.sub(r'\(([a-z_]+)_%d\)' % k, r'(\1_0)', m)) for m in run.meas
                if re.match(r'meas tran (lvl%d_\d+|end%d) ' % (k, k), m)]
        end = float(re.search(r'at=(\S+)', [m for m in meas if m.startswith('meas tran end')][0]).group(1))
        glitch = [v for n, (node, v) in sources.items() if isinstance(v, list)][0]
        width = (glitch[4] - glitch[2]) * 4
        max_step = min(0.1 * width, 0.05e-9)
        stop = end + 1e-12
        analysis = 'tran 1.000000e-12 %s 0 %s' % (fmt(stop), fmt(max_step))
        pseudo.append(Run('glitch %d' % k, lines, sources, [('.ic', pairs)], analysis, meas, stop))
    # runs of one held state follow each other, so the circuit is re-loaded once for each state
    order = sorted(range(count), key=lambda k: [v for _, v in pseudo[k].ics[0][1]])
    return [pseudo[k] for k in order]

if __name__ == '__main__':
    kind, title, target = sys.argv[1], sys.argv[2], sys.argv[3]
    decks = [parse(p) for p in sys.argv[4:]]
    if kind == 'split':
        runs = glitches(decks[0])
    else:
        runs = [split_deck(d) for d in decks]
    open(target, 'w').write(build(title, runs, ''))
