"""Gate-column orders of the dynamic-node csa_bit_dr, drawn by the tree generator and ranked by width."""
import argparse
import heapq
import itertools
import multiprocessing
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eddy_rows import cdl, tree  # noqa: E402

CELL = "csa_bit_dr"
OUTPUTS = ("S_T", "S_F", "CO_T", "CO_F")
SUM_NETS = {"S_T", "S_F", "x0", "x1", "c0", "c1"}
PAIRS = {"S": ("S_T", "S_F", "MXST", "MXSF"), "CO": ("CO_T", "CO_F", "MXCT", "MXCF")}
PRECHARGED = {"S_T": ["MPST"], "S_F": ["MPSF"], "CO_T": ["MPCT"], "CO_F": ["MPCF"]}
OPPOSED = (("S_T", "S_F"), ("CO_T", "CO_F"), ("x0", "x1"), ("c0", "c1"), ("ka", "kb"), ("la", "lb"))
# both pairs beside the tree, on either side or both on one
SIDES = [(("S",), ("CO",)), (("CO",), ("S",)), ((), ("S", "CO")), (("S", "CO"), ()), ((), ("CO", "S")),
         (("CO", "S"), ())]
CHAINS = 64


class OrderError(Exception):
    pass


def strips(name=CELL):
    """(sum devices, carry devices, foot devices) as (name, gate, net, net), read from the cell's CDL."""
    try:
        schematic = cdl.cell(name)
    except (OSError, cdl.CdlError) as error:
        raise OrderError(f"cannot read {name}: {error}") from error
    devices = [(dev.name, dev.nets[1], dev.nets[0], dev.nets[2]) for dev in schematic.devices if "nmos" in dev.model]
    foot = [dev for dev in devices if dev[1] == "PE"]
    rest = [dev for dev in devices if dev[1] != "PE"]
    summing = [dev for dev in rest if {dev[2], dev[3]} & SUM_NETS]
    carrying = [dev for dev in rest if dev not in summing]
    if not summing or not carrying or len(foot) % 2:
        raise OrderError(f"{name} has no sum and carry trees with a foot of two devices a strip")
    return summing, carrying, foot


def chains(columns, devices, limit=CHAINS):
    """(breaks, node lists) of the chains of `devices` in the gate order `columns` with the fewest active
    breaks. A node list has one net more than there are columns, 'a|b' at a break, and ends on the foot,
    which the foot devices take next."""
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device[1], []).append(device)
    if sorted(columns) != sorted(device[1] for device in devices):
        raise OrderError("the columns do not carry the devices' gates")
    states = {(frozenset(), None): (0, [[]])}
    for gate in columns:
        grown = {}
        for (used, right), (cost, partials) in states.items():
            for device in by_gate[gate]:
                if device[0] in used:
                    continue
                for left_net, right_net in ((device[2], device[3]), (device[3], device[2])):
                    if right is None or right == left_net:
                        added, node = cost, left_net
                    else:
                        added, node = cost + 1, f"{right}|{left_net}"
                    key = (used | {device[0]}, right_net)
                    extended = [partial + [node] for partial in partials]
                    if key not in grown or added < grown[key][0]:
                        grown[key] = (added, extended[:limit])
                    elif added == grown[key][0]:
                        grown[key] = (added, (grown[key][1] + extended)[:limit])
        states = grown
    best, found = None, []
    for (_, right), (cost, partials) in states.items():
        total = cost + (right != "foot")
        last = "foot" if right == "foot" else f"{right}|foot"
        if best is None or total < best:
            best, found = total, []
        if total == best:
            found += [partial + [last] for partial in partials]
    return best, found[:limit]


def joins(columns):
    """Every way to join the two columns of each input that has two: a poly bridge between neighbours, a
    poly arch over one column, or Metal1 on track 5, whose spans may not overlap, nor may two arches."""
    where = {}
    for index, gate in enumerate(columns):
        where.setdefault(gate, []).append(index)
    choices = []
    for gate, places in where.items():
        if len(places) == 1:
            continue
        if len(places) != 2:
            raise OrderError(f"{gate} has {len(places)} columns")
        first, second = places
        options = [("bridged", first, second)] if second - first == 1 else []
        if second - first == 2:
            options.append(("arched", first, second))
        if second - first > 1:
            options.append(("track5", first, second))
        choices.append([(gate,) + option for option in options])
    found = []
    for combination in itertools.product(*choices):
        for kind in ("track5", "arched"):
            spans = sorted((first, second) for _, what, first, second in combination if what == kind)
            if any(a[1] >= b[0] for a, b in zip(spans, spans[1:])):
                break
        else:
            found.append({gate: (kind, first, second) for gate, kind, first, second in combination})
    return found


def lined(sum_nodes, carry_nodes):
    """Metal2 lines the two strips need, counted a node at a time; a break counts as one more."""
    count = Counter(net for node in sum_nodes + carry_nodes for net in node.split("|"))
    lone = {net for net, times in count.items() if times == 1 and net not in OUTPUTS}
    score = 0
    for upper, lower in zip(sum_nodes, carry_nodes):
        nets = [net for net in upper.split("|") + lower.split("|") if net not in ("foot", "VSS") and net not in lone]
        score += max(1, len(nets)) + 0.6 * ("|" in upper or "|" in lower)
    return score


def design(columns, join, sum_nodes, carry_nodes, sum_upper, left, right, name=CELL, precharged=None):
    """The tree generator's Design of one order, the foot devices in the last two columns."""
    all_columns = list(columns) + ["PE", "PE"]
    sum_strip = list(sum_nodes) + ["VSS", "foot"]
    carry_strip = list(carry_nodes) + ["VSS", "foot"]
    upper, lower = (sum_strip, carry_strip) if sum_upper else (carry_strip, sum_strip)
    bridged = {gate: (first, second) for gate, (kind, first, second) in join.items() if kind == "bridged"}
    bridged["PE"] = (len(columns), len(columns) + 1)
    arched = {gate: (first, second) for gate, (kind, first, second) in join.items() if kind == "arched"}
    access = {}
    for index, gate in enumerate(all_columns):
        access.setdefault(gate, index)
    precharged = precharged or PRECHARGED
    count = Counter(net for node in upper + lower for net in node.split("|"))
    plain = tuple(sorted(net for net, times in count.items()
                         if times == 1 and net not in precharged and net not in OUTPUTS + ("foot", "VSS")))
    schematic = cdl.cell(name)
    return tree.Design(name=name, columns=all_columns, upper=upper, lower=lower, bridged=bridged, access=access,
                       precharged=precharged, tree=[dev.name for dev in schematic.devices if "nmos" in dev.model],
                       left_pairs=[PAIRS[side] for side in left], right_pairs=[PAIRS[side] for side in right],
                       arched=arched, plain=plain, drain_reach=1200, opposed=OPPOSED)


def draw(candidate):
    """(sites, description) of every drawing of one candidate that the generator completes."""
    _, columns, sum_nodes, carry_nodes, ways = candidate
    drawn = []
    for join in ways:
        for sum_upper in (True, False):
            for left, right in SIDES:
                try:
                    cell = tree.build(design(columns, join, sum_nodes, carry_nodes, sum_upper, left, right))
                except ValueError:
                    continue
                drawn.append((cell.sites, columns, join, sum_nodes, carry_nodes, sum_upper, left, right))
    return drawn


def layouts(job):
    """The `keep` strip layouts of one column order with the fewest lines, or none if its inputs cannot be
    joined."""
    columns, summing, carrying, keep = job
    ways = joins(columns)
    if not ways:
        return []
    _, sum_chains = chains(columns, summing)
    _, carry_chains = chains(columns, carrying)
    scored = [(lined(sum_nodes, carry_nodes), columns, sum_nodes, carry_nodes, ways)
              for sum_nodes in sum_chains for carry_nodes in carry_chains]
    return heapq.nsmallest(keep, scored, key=lambda item: (item[0], item[1], item[2], item[3]))


def candidates(keep, jobs=1, name=CELL):
    """The `keep` strip layouts with the fewest lines, over every column order whose inputs can be joined;
    equal scores in column and node order."""
    summing, carrying, _ = strips(name)
    gates = sorted(device[1] for device in summing)
    if gates != sorted(device[1] for device in carrying):
        raise OrderError("the sum and carry trees do not carry the same inputs")
    work = [(columns, summing, carrying, keep) for columns in sorted(set(itertools.permutations(gates)))]
    with multiprocessing.Pool(jobs) as pool:
        found = [item for part in pool.imap(layouts, work, chunksize=200) for item in part]
    return heapq.nsmallest(keep, found, key=lambda item: (item[0], item[1], item[2], item[3]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=int, default=3000, help="strip layouts drawn, fewest lines first")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, help="write the ranked drawings here")
    parser.add_argument("--rows", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        if args.keep < 1:
            raise OrderError("--keep must be at least 1")
        chosen = candidates(args.keep, args.jobs)
        with multiprocessing.Pool(args.jobs) as pool:
            drawn = [item for found in pool.imap(draw, chosen, chunksize=4) for item in found]
        if not drawn:
            raise OrderError("the generator drew none of the candidates")
    except OrderError as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    drawn.sort(key=lambda item: (item[0], str(item[1:])))
    lines = [f"# Written by study/order_csa_bit.py --keep {args.keep}: {len(drawn)} drawings of {len(chosen)} strip "
             f"layouts, narrowest first (sites, columns, joins, sum strip, carry strip, sum strip upper, pairs)"]
    for sites, columns, join, sum_nodes, carry_nodes, sum_upper, left, right in drawn[:args.rows]:
        joined = " ".join(f"{gate}:{kind}" for gate, (kind, _, _) in sorted(join.items()))
        lines.append(f"{sites} | {' '.join(columns)} | {joined} | {' '.join(sum_nodes)} | {' '.join(carry_nodes)} | "
                     f"{'yes' if sum_upper else 'no'} | {'+'.join(left) or '-'} / {'+'.join(right) or '-'}")
    text = "\n".join(lines) + "\n"
    if args.out:
        args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
