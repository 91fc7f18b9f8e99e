"""Count csa_bit_dr's least width in one strip and in two strips by the template's span rule."""
import argparse
import itertools
import math
import multiprocessing
import random
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eddy_rows import cdl  # noqa: E402
from tech import template as t  # noqa: E402

L = t.L_MIN
INPUTS = ["X_T", "X_F", "Y_T", "Y_F", "A_T", "A_F", "B_T", "B_F", "PE"]
DYNAMIC = {"dyn_t", "dyn_f", "dyn_ct", "dyn_cf"}
FOOT = "foot"
RAIL = "VSS"


# tree netlists, one per choice of series order

def series(top, gates, bottom, prefix):
    nodes = [top] + [f"{prefix}{index}" for index in range(1, len(gates))] + [bottom]
    return [(gate, nodes[index], nodes[index + 1]) for index, gate in enumerate(gates)]


def sum_tree(x_first, a_top):
    upper, middle = ("A", "B") if a_top else ("B", "A")
    edges = [
        (f"{upper}_T", "dyn_t", "x0"), (f"{upper}_F", "dyn_t", "x1"),
        (f"{upper}_T", "dyn_f", "x1"), (f"{upper}_F", "dyn_f", "x0"),
        (f"{middle}_T", "x0", "c1"), (f"{middle}_F", "x1", "c1"),
        (f"{middle}_T", "x1", "c0"), (f"{middle}_F", "x0", "c0"),
        ("X_F", "c0", FOOT), ("Y_F", "c0", FOOT),
    ]
    return edges + series("c1", ["X_T", "Y_T"] if x_first else ["Y_T", "X_T"], FOOT, "pt")


def carry_true(a_first, product_top, x_first):
    product = ["X_T", "Y_T"] if x_first else ["Y_T", "X_T"]
    edges = series("dyn_ct", ["A_T", "B_T"] if a_first else ["B_T", "A_T"], FOOT, "ka")
    if product_top:
        edges += series("dyn_ct", product, "kb", "kp")
        edges += [("A_T", "kb", FOOT), ("B_T", "kb", FOOT)]
    else:
        edges += [("A_T", "dyn_ct", "kb"), ("B_T", "dyn_ct", "kb")]
        edges += series("kb", product, FOOT, "kp")
    return edges


def carry_false(a_first, product_top):
    edges = series("dyn_cf", ["A_F", "B_F"] if a_first else ["B_F", "A_F"], FOOT, "la")
    top, bottom = ("dyn_cf", "lb") if product_top else ("lb", FOOT)
    edges += [("X_F", top, bottom), ("Y_F", top, bottom)]
    top, bottom = ("lb", FOOT) if product_top else ("dyn_cf", "lb")
    return edges + [("A_F", top, bottom), ("B_F", top, bottom)]


def variants():
    for x_first, a_top in itertools.product((True, False), repeat=2):
        for a_first, product_top, x_order in itertools.product((True, False), repeat=3):
            for f_first, f_top in itertools.product((True, False), repeat=2):
                name = (f"sum x{'XY'[not x_first]} {'AB'[not a_top]}-top, carry_t {'AB'[not a_first]}.. "
                        f"{'P' if product_top else 'A+B'}-top x{'XY'[not x_order]}, carry_f {'AB'[not f_first]}.. "
                        f"{'P' if f_top else 'A+B'}-top")
                yield name, sum_tree(x_first, a_top), carry_true(a_first, product_top, x_order) + carry_false(f_first, f_top)


# orders

def degrees(edges):
    degree = {}
    for _, a, b in edges:
        for node in (a, b):
            degree[node] = degree.get(node, 0) + 1
    return degree


@dataclass
class Order:
    """Columns of a span: per column a gate label per strip (None for no gate), per node a list of nets per strip."""
    labels: list
    nets: list


def first_order(lanes, rng, spare_columns, spare_breaks, budget=4000, tries=8):
    """One order of every lane's edges (lane 0 above), found by a shuffled depth-first search, or None.

    Lanes share gate columns: a column holds the same input in every lane that has a gate there, and a lane
    below may go without a gate, keeping its node, while lane 0 never does. A lane may restart elsewhere
    (an active break) up to spare_breaks times in all.
    """
    count = len(lanes)
    steps = [0]

    def ends(edges, used, at):
        return [i for i, (g, a, b) in enumerate(edges) if i not in used and at in (a, b)]

    def walk(at, used, columns, breaks, labels, nets):
        steps[0] += 1
        if steps[0] > budget:
            return None
        if all(len(u) == len(e) for u, e in zip(used, lanes)):
            return Order(labels, nets)
        # restart a lane whose node has no edge left
        for lane in range(count):
            if len(used[lane]) < len(lanes[lane]) and not ends(lanes[lane], used[lane], at[lane]):
                if not breaks:
                    return None
                choices = sorted({n for i, (_, a, b) in enumerate(lanes[lane]) if i not in used[lane] for n in (a, b)})
                rng.shuffle(choices)
                for node in choices:
                    moved = list(at)
                    moved[lane] = node
                    last = [list(nets[-1][k]) for k in range(count)]
                    last[lane].append(node)
                    found = walk(moved, used, columns, breaks - 1, labels, nets[:-1] + [last])
                    if found:
                        return found
                return None
        top = ends(lanes[0], used[0], at[0])
        rng.shuffle(top)
        for i in top:
            gate, a, b = lanes[0][i]
            options = [[(i, b if a == at[0] else a)]]
            for lane in range(1, count):
                here = [(j, lanes[lane][j][2] if lanes[lane][j][1] == at[lane] else lanes[lane][j][1])
                        for j in ends(lanes[lane], used[lane], at[lane]) if lanes[lane][j][0] == gate]
                rng.shuffle(here)
                options.append(here + [(None, at[lane])])
            for choice in itertools.product(*options):
                skipped = sum(1 for j, _ in choice[1:] if j is None)
                if skipped > columns:
                    continue
                new_used = [used[k] | ({choice[k][0]} if choice[k][0] is not None else set()) for k in range(count)]
                found = walk([node for _, node in choice], new_used, columns - skipped, breaks,
                             labels + [tuple(gate if j is not None else None for j, _ in choice)],
                             nets + [[[node] for _, node in choice]])
                if found:
                    return found
        return None

    # an unbroken trail starts on a node of odd degree, so those are tried first
    starts = []
    for edges in lanes:
        odd = sorted(node for node, degree in degrees(edges).items() if degree % 2)
        starts.append(odd or sorted(degrees(edges)))
    pairs = list(itertools.product(*starts))
    rng.shuffle(pairs)
    for at in pairs[:tries]:
        found = walk(list(at), [frozenset()] * count, spare_columns, spare_breaks, [], [[[node] for node in at]])
        if found:
            return found
    return None


def orders(lanes, samples, seed, spare_columns, spare_breaks):
    rng = random.Random(seed)
    for _ in range(samples):
        found = first_order(lanes, rng, spare_columns, spare_breaks)
        if found:
            yield found


# escapes

def risers(order):
    """Metal2 escapes per node: every net but the rail and a lone foot leaves once from each column where it lies.

    A net in both strips of one column leaves once. One net, the one that saves most, is joined instead on the
    Metal1 wire that the arrangement keeps free (between the pad rows, or under a single strip), and leaves once
    if it is precharged. The rail is reached from the lower strip directly and from the upper one unless the
    lower strip of the same column holds the rail too.
    """
    lanes = len(order.nets[0])
    columns = {}
    for position, node in enumerate(order.nets):
        for lane in range(lanes):
            for net in node[lane]:
                # a node that runs on under a gate of the strip above is one place
                runs_on = position and order.labels[position - 1][lane] is None and net in order.nets[position - 1][lane]
                if not runs_on:
                    columns.setdefault(net, set()).add(position)

    def need(net, places):
        if net == RAIL:
            return 0
        if net == FOOT and len(places) == 1:
            return 0
        return len(places)

    saving = {net: need(net, places) - (0 if net == FOOT else 1) for net, places in columns.items() if net != RAIL}
    wired = max(sorted(saving), key=lambda net: saving[net]) if saving else None

    counts = [0] * len(order.nets)
    for net, places in columns.items():
        if net == RAIL:
            continue
        if net == wired:
            if net != FOOT:
                counts[min(places)] += 1
            continue
        if need(net, places):
            for position in places:
                counts[position] += 1
    if lanes > 1:
        for position, node in enumerate(order.nets):
            if RAIL in node[0] and not any(RAIL in lower for lower in node[1:]):
                counts[position] += 1
    return counts, wired


def span(order, riser_counts):
    lanes = len(order.nets[0])
    gates = [tuple(L if label else 0 for label in column) for column in order.labels]
    nodes = []
    for position, node in enumerate(order.nets):
        letters = ""
        for lane in range(lanes):
            nets = node[lane]
            if not nets:
                letters += "-"
            elif len(nets) > 1:
                letters += "b"
            else:
                letters += "c"
        nodes.append(letters)
    access = [False] * len(gates)
    for name in INPUTS:
        best = None
        for column, labels in enumerate(order.labels):
            if name in labels and not access[column]:
                trial = list(access)
                trial[column] = True
                length = t.Span(gates, nodes, riser_counts, trial).length()
                if best is None or length < best[0]:
                    best = (length, column)
        if best is None:
            raise ValueError(f"no gate column takes input {name}")
        access[best[1]] = True
    return t.Span(gates, nodes, riser_counts, access)


# the parts beside and above the tree

def precharge_strips(count):
    """PE-gated precharge pMOS in pairs that share a VDD contact, under one poly bar, over the tree span."""
    strips = [t.Strip([L, L]) for _ in range(count // 2)]
    return strips + ([t.Strip([L])] if count % 2 else [])


def beside_rows(keeper_length):
    """Output inverters and keepers of four rails: their gates are contacted, so they sit beside the tree."""
    pmos = [t.Strip([L, L]), t.Strip([keeper_length, keeper_length])] * 2
    nmos = [t.Strip([L, L])] * 2
    return [pmos, nmos]


def precharged(edges):
    return sorted({n for _, a, b in edges for n in (a, b)} - {FOOT, RAIL})


def count(order, edges, keeper_length):
    riser_counts, wired = risers(order)
    tree = span(order, riser_counts)
    over = precharge_strips(len(precharged(edges)))
    width = t.least_width_parts([[[tree], over], beside_rows(keeper_length)])
    return width, tree, wired


def jobs(samples, seed):
    foot = [("PE", FOOT, RAIL)]
    for name, sum_edges, carry_edges in variants():
        yield ("one strip", name, [sum_edges + carry_edges + foot], sum_edges + carry_edges + foot, samples, seed)
        for upper, lower, where in ((sum_edges + foot, carry_edges + foot, "sum above"),
                                    (carry_edges + foot, sum_edges + foot, "carry above"),
                                    (sum_edges + foot, carry_edges, "sum above, foot in it only"),
                                    (carry_edges + foot, sum_edges, "carry above, foot in it only")):
            yield ("two strips", f"{name}; {where}", [upper, lower], sum_edges + carry_edges + foot, samples, seed)


def odd_nodes(edges):
    return sum(1 for value in degrees(edges).values() if value % 2)


def best_of(job):
    arrangement, name, lanes, edges, samples, seed = job
    breaks = max(0, odd_nodes(lanes[0]) // 2 - 1) if len(lanes) == 1 else 2
    columns = 0 if len(lanes) == 1 else 2
    best = None
    for order in orders(lanes, samples, seed, columns, breaks):
        width, tree, wired = count(order, edges, KEEPER)
        if best is None or width < best[0]:
            best = (width, name, order, tree, wired)
    return arrangement, best


# keepers as csa_sum_dr draws them
KEEPER = cdl.device("csa_sum_dr", "MKT").l


def describe(result):
    width, name, order, tree, wired = result
    lanes = len(order.nets[0])
    lines = [f"{width} nm, {math.ceil(width / t.SITE)} sites; tree span {tree.length()} nm; {name}; free wire: {wired}"]
    for lane in range(lanes):
        row = [",".join(order.nets[0][lane]) or "-"]
        for column, labels in enumerate(order.labels):
            row += [labels[lane] or "|", ",".join(order.nets[column + 1][lane]) or "-"]
        lines.append("  strip %d: %s" % (lane, " ".join(row)))
    lines.append("  risers: " + " ".join(str(r) for r in tree.risers))
    lines.append("  access: " + " ".join(labels[0] or labels[-1] for labels, flag in zip(order.labels, tree.access) if flag))
    return "\n".join(lines)


def read(text):
    """The arrangements of a written count: {name: (width, variant, Order, risers, access labels)}."""
    found, current = {}, None
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if not line.startswith(" "):
            name, rest = line.split(": ", 1)
            parts = rest.split("; ")
            if len(parts) < 4 or not parts[0].endswith(" sites") or not parts[-1].startswith("free wire: "):
                raise ValueError(f"garbled count line: {line}")
            width = int(parts[0].split(" nm,")[0])
            current = found[name] = {"width": width, "variant": "; ".join(parts[2:-1]), "strips": []}
            continue
        if current is None:
            raise ValueError(f"count line before any arrangement: {line}")
        key, value = line.strip().split(":", 1)
        if key.startswith("strip "):
            current["strips"].append(value.split())
        elif key == "risers":
            current["risers"] = [int(word) for word in value.split()]
        elif key == "access":
            current["access"] = value.split()
        else:
            raise ValueError(f"unknown count line: {line}")
    result = {}
    for name, entry in found.items():
        strips = entry["strips"]
        if not strips or len({len(tokens) for tokens in strips}) != 1 or len(strips[0]) % 2 == 0:
            raise ValueError(f"{name}: strips of unequal or even length")
        if "risers" not in entry or "access" not in entry:
            raise ValueError(f"{name}: risers or access missing")
        labels = [tuple(None if tokens[k] == "|" else tokens[k] for tokens in strips)
                  for k in range(1, len(strips[0]), 2)]
        nets = [[[] if tokens[k] == "-" else tokens[k].split(",") for tokens in strips]
                for k in range(0, len(strips[0]), 2)]
        result[name] = (entry["width"], entry["variant"], Order(labels, nets), entry["risers"], entry["access"])
    return result


def edges_of(variant):
    base = variant.split("; ")[0]
    for name, sum_edges, carry_edges in variants():
        if name == base:
            return sum_edges + carry_edges + [("PE", FOOT, RAIL)]
    raise ValueError(f"no netlist variant {base!r}")


def edge_moves(one_strip_sites, two_strip_sites, margin=3):
    """The NWell and pSD edge moves to 1.65 um only if two strips win by margin sites or more."""
    return one_strip_sites - two_strip_sites >= margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit", type=int, default=2000, help="orders tried per netlist variant and arrangement")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    best = {}
    with multiprocessing.Pool(args.workers) as pool:
        for arrangement, result in pool.imap(best_of, list(jobs(args.limit, args.seed))):
            if result and (arrangement not in best or result[0] < best[arrangement][0]):
                best[arrangement] = result
    print(f"# Written by tech/count_csa_bit.py --limit {args.limit} --seed {args.seed}.")
    for arrangement in ("one strip", "two strips"):
        if arrangement not in best:
            print(f"{arrangement}: no order found", file=sys.stderr)
            return 1
        print(f"{arrangement}:", describe(best[arrangement]))
    sites = [math.ceil(best[name][0] / t.SITE) for name in ("one strip", "two strips")]
    print(f"# edge {'moves to 1.65 um' if edge_moves(*sites) else 'stays at 1.47 um'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
