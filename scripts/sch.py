import os
import re

# xschem sheets of kit devices, placed by coordinates and joined by labels

FMT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
       'as=@as ad=@ad ps=@ps pd=@pd"')

def fmt(v):
    s = ('%.4f' % v).rstrip('0').rstrip('.')
    return s

def junctions(wf, ng):
    outer, inner = 0.34, 0.38
    if ng % 2:
        ns = nd = (ng + 1) // 2
        a_s = outer * wf + (ns - 1) * inner * wf
        p_s = 2 * (wf + outer) + (ns - 1) * 2 * (wf + inner)
        a_d, p_d = a_s, p_s
    else:
        ns, nd = ng // 2 + 1, ng // 2
        a_s = 2 * outer * wf + (ns - 2) * inner * wf
        p_s = 2 * 2 * (wf + outer) + (ns - 2) * 2 * (wf + inner)
        a_d = nd * inner * wf
        p_d = nd * 2 * (wf + inner)
    return a_s, a_d, p_s, p_d

out = []
lab = [0]
ports_at = [-3100, -1400]

def label(x, y, net, right=True):
    lab[0] += 1
    flip = 1 if right else 0
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, lab[0], net))

def text(x, y, s, size=0.2):
    out.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

def mos(kind, name, x, y, d, g, s, wf, l, ng, why, b=None):
    w = wf * ng
    a_s, a_d, p_s, p_d = junctions(wf, ng)
    model = 'sg13_lv_%s' % kind
    if b is None:
        b = 'vss' if kind == 'nmos' else 'vdd'
    out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X %s as=%sp ad=%sp ps=%su pd=%su}'
               % (model, x, y, name, fmt(l), fmt(w), ng, model, FMT, fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d)))
    top, bottom = (d, s) if kind == 'nmos' else (s, d)
    label(x + 20, y - 30, top)
    label(x - 20, y, g, right=False)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, b)
    if why:
        text(x + 90, y + 40, why)

def mim(name, x, y, plus, minus, side, why):
    out.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}' % (x, y, name, fmt(side), fmt(side)))
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    if why:
        text(x + 90, y + 40, why)

def res(name, x, y, p, m, l, why):
    out.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=0.5e-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1}' % (x, y, name, fmt(l)))
    label(x, y - 30, p)
    label(x, y + 30, m)
    if why:
        text(x + 90, y + 40, why)


def pins(symbol):
    path = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/xschem', symbol)
    found = {}
    for line in open(path):
        match = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)', line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            found[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return found

def gate(cell, name, x, y, inputs, output):
    symbol = 'sg13g2_stdcells/sg13g2_%s.sym' % cell
    out.append('C {%s} %d %d 0 0 {name=%s VDD=vdd VSS=vss prefix=sg13g2_}' % (symbol, x, y, name))
    where = pins(symbol)
    for pin, net in zip('AB', inputs):
        label(x + where[pin][0], y + where[pin][1], net, right=False)
    out_pin = [pin for pin in where if pin not in 'AB'][0]
    label(x + where[out_pin][0], y + where[out_pin][1], output)

def sheet(banner, ports):
    out.append('v {xschem version=3.4.8RC file_version=1.3}')
    for k in 'GKVSE':
        out.append('%s {}' % k)
    x, y = ports_at
    text(x, y - 100, banner, 0.3)
    for i, (sym, net) in enumerate(ports):
        out.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (sym, x, y + 40 * i, i + 1, net))

def write(path):
    open(path, 'w').write('\n'.join(out) + '\n')
