#!/usr/bin/env python3
import itertools
import os
import re
import sys

# ternary check of the row lines of the routed sequencer
# A line that stays determined while the changing registers are unknown cannot glitch, whatever the gate delays.

kit = os.environ['PDK_ROOT'] + '/sky130A/libs.ref/sky130_fd_sc_hd'
spice = open(kit + '/spice/sky130_fd_sc_hd.spice').read()
pins = {m[1]: m[2].split() for m in re.finditer(r'^\.subckt (\S+) (.*)$', spice, re.M)}
lib = open(kit + '/lib/sky130_fd_sc_hd__tt_025C_1v80.lib').read()
functions = {}
for m in re.finditer(r'\n    cell \("?(\w+)"?\) \{', lib):
    name = m[1]
    start = m.end()
    end = lib.find('\n    cell (', start)
    body = lib[start:end if end > 0 else None]
    outs = {}
    for p in re.finditer(r'pin \("?(\w+)"?\) \{(.*?)\n        \}', body, re.S):
        f = re.search(r'function : "([^"]+)"', p[2])
        if f:
            outs[p[1]] = f[1]
    functions[name] = outs

def compile_function(text):
    expr = text.replace('!', ' not ').replace('&', ' and ').replace('|', ' or ').replace('^', ' != ')
    expr = re.sub(r'\b([A-Z]\w*)\b', r'v["\1"]', expr)
    return expr

def ternary(expr, inputs):
    unknown = [k for k, x in inputs.items() if x is None]
    results = set()
    for combo in itertools.product([False, True], repeat=len(unknown)):
        v = dict(inputs)
        v.update(zip(unknown, combo))
        results.add(bool(eval(expr, {}, {'v': v})))
        if len(results) > 1:
            return None
    return results.pop()

netlist = open(sys.argv[1]).read().replace('\n+', ' ')
top = re.search(r'^\.SUBCKT (\S+) (.*)$', netlist, re.M | re.I)
ports = top[2].split()
gates, registers = [], {}
for line in netlist.split('\n'):
    if not line.startswith('X'):
        continue
    words = line.split()
    cell, nets = words[-1], words[1:-1]
    connection = dict(zip(pins[cell], nets))
    if 'df' in cell:
        registers[words[0][1:]] = connection['Q']
        continue
    for out, f in functions[cell].items():
        used = sorted(set(re.findall(r'\b([A-Z]\w*)\b', f)))
        gates.append((connection[out], compile_function(f), {p: connection[p] for p in used}))

def evaluate(values):
    values = dict(values)
    changed = True
    while changed:
        changed = False
        for out, expr, inputs in gates:
            new = ternary(expr, {p: values.get(n, 'unset') if values.get(n, 'unset') != 'unset' else None for p, n in inputs.items()})
            if values.get(out, 'unset') != new:
                values[out] = new
                changed = True
    return values

def bits(name, value, width):
    return {f'{name}.{i}': bool((value >> i) & 1) for i in range(width)}

# A register's output net can be renamed by buffering, but its flip-flop keeps the register's name.
def net(name):
    return registers.get(name.replace('.', '_'), name)

def check(first, last, frames, fixed, unknown):
    values = {'dvdd': True, 'avss': False}
    values.update(bits('first_row', first, 5))
    values.update(bits('last_row', last, 5))
    values.update(bits('frame_clocks', frames % 4096, 12))
    values.update({net(name): value for name, value in fixed.items()})
    for name in unknown:
        values[net(name)] = None
    result = evaluate(values)
    bad = [f'{line}.{r}' for line in ('select', 'write', 'write_n', 'rst_n') for r in range(32) if result.get(f'{line}.{r}') is None]
    return bad

states = [f'frame_clock.{i}' for i in range(12)] + ['reading'] + [f'offset.{i}' for i in range(5)]
enables = ['select_on', 'write_on', 'reset_on']
phases = ['autozero', 'writeback', 'restore', 'amplify']
missing = [name for name in states + enables + phases + ['running'] if net(name) not in registers.values()]
if missing:
    print('registers not found in the netlist:', missing)
    sys.exit(1)
failures = 0
for first, last, frames in [(0, 31, 2048), (0, 1, 214), (31, 0, 214), (5, 20, 1100), (20, 3, 1500)]:
    # edge into phase 62: offset moves with every enable low
    bad = check(first, last, frames, {**{n: False for n in enables + phases}, 'running': True}, states)
    failures += len(bad)
    print(first, last, frames, 'row change:', len(bad), bad[:6])
    # other edges: the offset holds, so only the current row's lines may move
    for offset in range(0, 32, 7):
        fixed = {**bits('offset', offset, 5), 'running': True}
        bad = check(first, last, frames, fixed, [s for s in states if not s.startswith('offset')] + enables + phases)
        row = (first + offset) % 32
        others = [b for b in bad if int(b.split('.')[1]) != row]
        failures += len(others)
        if others:
            print(first, last, frames, 'offset', offset, 'other rows unknown:', others[:6])
    # first edge after reset: the offset stays at zero
    bad = check(first, last, frames, bits('offset', 0, 5), [s for s in states if not s.startswith('offset')] + enables + phases + ['running'])
    others = [b for b in bad if int(b.split('.')[1]) != first and not b.startswith('rst_n')]
    failures += len(others)
    if others:
        print(first, last, frames, 'start, other rows unknown:', others[:6])
print('hazards =', failures)
sys.exit(1 if failures else 0)
