"""Lump Magic's small coupling capacitors to ground and merge the long w = 0.35 serpentines, for a
cheaper extracted netlist.

    python3 layout/reduce_pex.py IN.spice OUT.spice [THRESHOLD_F]

Magic's extraction of the core holds some 3,500 capacitors, most of them a few aF between
neighbouring wires; ngspice evaluates each at every iteration, which made the whole circuit 1.7
times slower than the schematic with the same steps and iterations. A coupling capacitor under
the threshold (default 1 fF) is moved whole to ground at both of its nets; those at or above it
stay as couplings. Each net keeps its total capacitance, and the devices are not touched.
The ground net is the subcircuit's vss. Fails on a missing or garbled input.

Then each series chain of w = 0.35 res_high_po columns (the OTA's nulling resistor and the
preset's degeneration, drawn as tens of columns) becomes one device: a node joined to exactly two
such column ends and to nothing but its lumped capacitance is an inner node of a chain. The
merged device's length is the sum of its columns', as the schematic's single device has it, so
the check that the netlist is an extraction of the cell still holds; the merged device lacks its
inner columns' heads (MERGE_UM of body each), which puts the nulling resistor and the preset's
degeneration 1.5 % below their drawn value. An inner node's capacitance goes half to each end of
its chain. The string (w = 1), whose columns set the frequency, and every other device are kept
as drawn.
"""
import sys
from collections import defaultdict

MERGED = "sky130_fd_pr__res_high_po_0p35"
# a w = 0.35 column is 717.7 ohm of head plus 996.9 ohm/um over l + 0.247 um at nominal sheet
# resistance: each column's overhead equals 0.247 + 717.7/996.9 um of body
MERGE_UM = 0.247 + 717.7 / 996.9


def reduce(lines, threshold=1e-15, ground="vss"):
    out, lump, inside, kept, moved = [], defaultdict(float), False, 0, 0
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            if ground not in t[2:]:
                raise ValueError(f"subcircuit {t[1]} has no {ground} port")
            inside = True
        if inside and t and t[0].lower() == ".ends":
            for i, (net, c) in enumerate(sorted(lump.items())):
                out.append(f"Cl{i} {net} {ground} {c:.6g}\n")
            inside = False
        if inside and t and t[0][0] in "Cc":
            if len(t) != 4:
                raise ValueError(f"unread capacitor line: {ln.strip()}")
            a, b, c = t[1], t[2], float(t[3])
            if c < threshold or ground in (a, b):
                for net in (a, b):
                    if net != ground:
                        lump[net] += c
                moved += 1
                continue
            kept += 1
        out.append(ln)
    if inside or not any(l.split()[:1] and l.split()[0].lower() == ".ends" for l in out):
        raise ValueError("no complete subcircuit")
    return out, kept, moved


def merge_chains(lines, ground="vss"):
    """Merge series chains of MERGED columns; returns the lines and the number of columns removed."""
    res, other_nets, caps = {}, defaultdict(int), {}
    for i, ln in enumerate(lines):
        t = ln.split()
        if not t or t[0].startswith("*") or t[0][0] == ".":
            continue
        if t[0][0] in "Xx" and MERGED in t:
            lm = [x for x in t if x.startswith("l=")]
            if len(t) < 5 or len(lm) != 1:
                raise ValueError(f"unread resistor line: {ln.strip()}")
            res[i] = (t[1], t[2], float(lm[0][2:]))
        elif t[0][0] in "Cc" and len(t) == 4 and ground in t[1:3]:
            net = t[1] if t[2] == ground else t[2]
            if net in caps:
                other_nets[net] += 1
            caps[net] = (i, float(t[3]))
        else:
            for net in t[1:]:
                if "=" not in net:
                    other_nets[net] += 1
    ends = defaultdict(list)
    for i, (a, b, _) in res.items():
        ends[a].append(i)
        ends[b].append(i)
    inner = {n for n, ix in ends.items() if len(ix) == 2 and n != ground and not other_nets[n]}
    drop, extra_cap, new, removed, seen = set(), defaultdict(float), {}, 0, set()
    for i in res:
        if i in seen:
            continue
        chain, nodes = [i], []
        for side in (0, 1):                     # walk both ways through inner nodes
            cur, node = i, res[i][side]
            while node in inner:
                nxt = [j for j in ends[node] if j != cur][0]
                if nxt in chain:
                    raise ValueError(f"resistor loop at {node}")
                if side:
                    chain.append(nxt)
                else:
                    chain.insert(0, nxt)
                nodes.append(node)
                a, b, _ = res[nxt]
                node, cur = (b if a == node else a), nxt
            if side == 0:
                first = node
            else:
                last = node
        seen.update(chain)
        if len(chain) == 1:
            continue
        length = sum(res[j][2] for j in chain)
        for n in nodes:
            if n in caps:
                ci, c = caps[n]
                drop.add(ci)
                extra_cap[first] += c / 2
                extra_cap[last] += c / 2
        t = lines[chain[0]].split()
        t[1], t[2] = first, last
        t = [x if not x.startswith("l=") else f"l={length:.4g}" for x in t]
        new[chain[0]] = " ".join(t) + "\n"
        drop.update(chain[1:])
        removed += len(chain) - 1
    out = []
    for i, ln in enumerate(lines):
        if i in drop:
            continue
        out.append(new.get(i, ln))
        if ln.split()[:1] and ln.split()[0].lower() == ".ends":
            tail = out.pop()
            for k, (net, c) in enumerate(sorted(extra_cap.items())):
                out.append(f"Cm{k} {net} {ground} {c:.6g}\n")
            out.append(tail)
    return out, removed


if __name__ == "__main__":
    src, dst = sys.argv[1], sys.argv[2]
    th = float(sys.argv[3]) if len(sys.argv) > 3 else 1e-15
    lines, kept, moved = reduce(open(src).readlines(), th)
    lines, removed = merge_chains(lines)
    with open(dst, "w") as f:
        f.write(f"* generated by layout/reduce_pex.py from {src}: couplings under {th:g} F lumped to vss,"
                " w = 0.35 serpentines merged\n")
        f.writelines(lines)
    print(f"reduce_pex: {kept} couplings kept, {moved} capacitors lumped to ground, "
          f"{removed} serpentine columns merged -> {dst}")
