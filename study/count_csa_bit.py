"""Least widths of csa_bit_dr, folded and in its dynamic-node form, and of pp_and_st, by the template's rules."""
import argparse
import functools
import itertools
import math
import multiprocessing
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eddy_rows import cdl  # noqa: E402
from tech import template as t  # noqa: E402

L = t.L_MIN
INPUTS = ["X_T", "X_F", "Y_T", "Y_F", "A_T", "A_F", "B_T", "B_F", "PE"]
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


def first_order(lanes, rng, spare_columns, spare_breaks, budget=4000, tries=8, even_starts=False):
    """One order of every lane's edges (lane 0 above), found by a shuffled depth-first search, or None.

    Lanes share gate columns: a column holds the same input in every lane that has a gate there, and a lane
    below may go without a gate, keeping its node, while lane 0 never does. A lane may restart elsewhere
    (an active break) up to spare_breaks times in all. With even_starts, the tries left over once every pair
    of odd nodes has been tried go to other pairs of nodes.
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
    if even_starts:
        rest = sorted(set(itertools.product(*(sorted(degrees(edges)) for edges in lanes))) - set(pairs))
        rng.shuffle(rest)
        pairs += rest
    for at in pairs[:tries]:
        found = walk(list(at), [frozenset()] * count, spare_columns, spare_breaks, [], [[[node] for node in at]])
        if found:
            return found
    return None


def orders(lanes, samples, seed, spare_columns, spare_breaks, even_starts=False):
    rng = random.Random(seed)
    for _ in range(samples):
        found = first_order(lanes, rng, spare_columns, spare_breaks, even_starts=even_starts)
        if found:
            yield found


# escapes

def risers(order, joined=None):
    """Metal2 escapes per node: every net but the rail leaves once from each column where it lies, unless it lies
    in one column and nothing outside the tree takes it (a lone foot, or a lone inner node of a tree without
    inner-node precharges).

    joined: the nets taken outside the tree (precharges, pins, the part beside it), by default every net but
    the foot. A net in both strips of one column leaves once. One net, the one that saves most, is joined
    instead on the Metal1 wire that the arrangement keeps free (between the pad rows, or under a single strip),
    and leaves once if it is joined outside. The rail is reached from the lower strip directly and from the
    upper one unless the lower strip of the same column holds the rail too.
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

    def leaves(net):
        return net != FOOT if joined is None else net in joined

    def need(net, places):
        if net == RAIL:
            return 0
        if len(places) == 1 and not leaves(net):
            return 0
        return len(places)

    saving = {net: need(net, places) - leaves(net) for net, places in columns.items() if net != RAIL}
    wired = max(sorted(saving), key=lambda net: saving[net]) if saving else None

    counts = [0] * len(order.nets)
    for net, places in columns.items():
        if net == RAIL:
            continue
        if net == wired:
            if leaves(net):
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


def span(order, riser_counts, inputs=INPUTS):
    # every node is contacted: every column's gate has its contact in the one row above the strips, and two
    # gate pads at the plain pitch of 0.31 um would break Gat.b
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
    for name in inputs:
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
        measure = functools.partial(count, edges=sum_edges + carry_edges + foot, keeper_length=KEEPER)
        yield ("one strip", name, [sum_edges + carry_edges + foot], measure, samples, seed, False)
        for upper, lower, where in ((sum_edges + foot, carry_edges + foot, "sum above"),
                                    (carry_edges + foot, sum_edges + foot, "carry above"),
                                    (sum_edges + foot, carry_edges, "sum above, foot in it only"),
                                    (carry_edges + foot, sum_edges, "carry above, foot in it only")):
            yield ("two strips", f"{name}; {where}", [upper, lower], measure, samples, seed, False)


def odd_nodes(edges):
    return sum(1 for value in degrees(edges).values() if value % 2)


def best_of(job):
    arrangement, name, lanes, measure, samples, seed, even_starts = job
    breaks = max(0, odd_nodes(lanes[0]) // 2 - 1) if len(lanes) == 1 else 2
    columns = 0 if len(lanes) == 1 else 2
    best = None
    for order in orders(lanes, samples, seed, columns, breaks, even_starts):
        width, tree, wired = measure(order)
        if best is None or width < best[0]:
            best = (width, name, order, tree, wired)
    return arrangement, best


def best_arrangements(all_jobs, workers):
    """The narrowest result per arrangement. One worker runs in this process."""
    if workers == 1:
        results = map(best_of, all_jobs)
        return pick(results)
    with multiprocessing.Pool(workers) as pool:
        return pick(pool.imap(best_of, all_jobs))


def pick(results):
    best = {}
    for arrangement, result in results:
        if result and (arrangement not in best or result[0] < best[arrangement][0]):
            best[arrangement] = result
    return best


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


# csa_bit_dr in its dynamic-node form

STUDY = Path(__file__).resolve().parent
BIT_CDL = STUDY / "csa_bit_dr" / "csa_bit_dr.cdl"
PRODUCT_CDL = STUDY / "pp_and_st" / "pp_and_st.cdl"
BIT_INPUTS = ["P_T", "P_F", "A_T", "A_F", "B_T", "B_F", "PE"]
OUTPUTS = ["S_T", "S_F", "CO_T", "CO_F"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FEET = {1: "one foot device a strip", 2: "two foot devices a strip"}
ARRAY_BIT_LIMIT = 34


def bit_sum_tree(top):
    # P stays at the bottom: only then do the sum tree's gates match the carry trees' one for one, and a
    # strip may only leave out gates that the strip above has
    upper, middle = ("A", "B") if top == "A" else ("B", "A")
    return [
        (f"{upper}_T", "S_F", "x0"), (f"{upper}_F", "S_F", "x1"),
        (f"{upper}_T", "S_T", "x1"), (f"{upper}_F", "S_T", "x0"),
        (f"{middle}_T", "x0", "c1"), (f"{middle}_F", "x1", "c1"),
        (f"{middle}_T", "x1", "c0"), (f"{middle}_F", "x0", "c0"),
        ("P_T", "c1", FOOT), ("P_F", "c0", FOOT),
    ]


def bit_carry_tree(node, rail, inner, b_first, product_top):
    """A.B in parallel with P.(A + B) on one rail, pulling node low; inner names the series and branch nodes."""
    series_node, branch = inner
    first, second = ("B", "A") if b_first else ("A", "B")
    edges = [(f"{first}_{rail}", node, series_node), (f"{second}_{rail}", series_node, FOOT)]
    if product_top:
        return edges + [(f"P_{rail}", node, branch), (f"A_{rail}", branch, FOOT), (f"B_{rail}", branch, FOOT)]
    return edges + [(f"A_{rail}", node, branch), (f"B_{rail}", node, branch), (f"P_{rail}", branch, FOOT)]


def bit_variants():
    for top in "AB":
        for b_true, top_true, b_false, top_false in itertools.product((True, False), repeat=4):
            name = (f"sum {top}-top, CO_F {'AB'[b_true]}.. {'P' if top_true else 'A+B'}-top, "
                    f"CO_T {'AB'[b_false]}.. {'P' if top_false else 'A+B'}-top")
            carry = (bit_carry_tree("CO_F", "T", ("ka", "kb"), b_true, top_true)
                     + bit_carry_tree("CO_T", "F", ("la", "lb"), b_false, top_false))
            yield name, bit_sum_tree(top), carry


def bit_edges_of(variant):
    base = variant.split("; ")[0]
    for name, sum_edges, carry_edges in bit_variants():
        if name == base:
            return sum_edges, carry_edges
    raise ValueError(f"no netlist variant {base!r}")


def bit_lanes(sum_edges, carry_edges, feet, where):
    foot = [("PE", FOOT, RAIL)] * feet
    if where == "sum above":
        return [sum_edges + foot, carry_edges + foot]
    if where == "carry above":
        return [carry_edges + foot, sum_edges + foot]
    raise ValueError(f"no arrangement {where!r}")


def same_netlist(edges, other):
    def key(items):
        return sorted((gate, tuple(sorted((a, b)))) for gate, a, b in items)
    return key(edges) == key(other)


# parts read from the schematics

def band_orders(devices):
    """Every way to lay one band's devices along the row: (gate sequence, strips, text), strips broken where
    neighbours share no node. Every node is contacted, because every gate takes a contact in the one row."""
    for order in itertools.permutations(devices):
        for flips in itertools.product((False, True), repeat=len(order)):
            strips, gates, words, last = [], [], [], None
            for device, flip in zip(order, flips):
                drain, gate, source = device.nets[:3]
                left, right = (source, drain) if flip else (drain, source)
                if strips and left == last:
                    strips[-1].append(device.l)
                    words[-1] += f" [{gate}] {right}"
                else:
                    strips.append([device.l])
                    words.append(f"{left} [{gate}] {right}")
                gates.append(gate)
                last = right
            yield tuple(gates), [t.Strip(lengths) for lengths in strips], ", ".join(words)


def static_rows(devices):
    """Least width of a static part: (width, rows, {band: text}). Where both bands are used, their gate
    sequences must match so that every input is one straight poly column."""
    bands = {}
    for device in devices:
        if device.model not in (NMOS, PMOS):
            raise ValueError(f"{device.name}: unknown model {device.model}")
        limit = t.PMOS_TOP - t.PMOS_BOTTOM if device.model == PMOS else t.NMOS_TOP - t.NMOS_BOTTOM
        if device.w > limit:
            raise ValueError(f"{device.name}: W = {device.w} nm does not fit its {limit} nm band")
        bands.setdefault("pMOS" if device.model == PMOS else "nMOS", []).append(device)
    names = sorted(bands, reverse=True)
    choices = [list(band_orders(bands[name])) for name in names]
    best = None
    for picked in itertools.product(*choices):
        if len({gates for gates, _, _ in picked}) > 1:
            continue
        rows = [strips for _, strips, _ in picked]
        width = t.least_width(rows)
        if best is None or width < best[0]:
            best = (width, rows, {name: text for name, (_, _, text) in zip(names, picked)})
    if best is None:
        raise ValueError("the nMOS and pMOS gates cannot be placed in the same columns")
    return best


@dataclass(frozen=True)
class BitParts:
    """csa_bit_dr's schematic as the count takes it: tree edges, foot devices, precharged nets, beside part."""
    tree: tuple
    feet: int
    precharged: tuple
    beside: tuple
    beside_text: str
    joined: frozenset


def bit_parts(path=BIT_CDL):
    cell = cdl.subcircuit(path, "csa_bit_dr")
    nmos = [device for device in cell.devices if device.model == NMOS]
    pmos = [device for device in cell.devices if device.model == PMOS]
    if len(nmos) + len(pmos) != len(cell.devices):
        raise ValueError(f"{path}: a device is neither {NMOS} nor {PMOS}")
    wide = [device.name for device in nmos if device.w != t.STRIP_WIDTH]
    if wide:
        raise ValueError(f"{path}: {' '.join(wide)} not {t.STRIP_WIDTH} nm wide, so they leave the two strips")

    feet = [device for device in nmos if device.nets[1] == "PE"]
    if not feet or any({device.nets[0], device.nets[2]} != {FOOT, RAIL} for device in feet):
        raise ValueError(f"{path}: the foot must be PE-gated nMOS from {FOOT} to {RAIL}")
    tree = tuple((device.nets[1], device.nets[0], device.nets[2]) for device in nmos if device.nets[1] != "PE")
    if not any(same_netlist(tree, sum_edges + carry_edges) for _, sum_edges, carry_edges in bit_variants()):
        raise ValueError(f"{path}: the tree is none of the counted netlist variants")

    precharges = [device for device in pmos if device.nets[1] == "PE"]
    precharged = tuple(sorted(device.nets[0] if device.nets[2] == "VDD" else device.nets[2]
                              for device in precharges))
    if not set(OUTPUTS) <= set(precharged):
        raise ValueError(f"{path}: the outputs {' '.join(OUTPUTS)} need a precharge each")
    beside = [device for device in pmos if device.nets[1] != "PE"]
    if not beside:
        raise ValueError(f"{path}: no cross-coupled pMOS")
    _, rows, text = static_rows(beside)
    return BitParts(tree, len(feet), precharged, tuple(tuple(row) for row in rows), text["pMOS"],
                    frozenset(OUTPUTS) | frozenset(precharged))


def count_bit(order, parts, inputs=BIT_INPUTS):
    riser_counts, wired = risers(order, parts.joined)
    tree = span(order, riser_counts, inputs)
    over = precharge_strips(len(parts.precharged))
    width = t.least_width_parts([[[tree], over], [list(row) for row in parts.beside]])
    return width, tree, wired


def bit_jobs(samples, seed, parts):
    # Let the search start on even nodes too. With two foot devices a strip, each strip has only two odd
    # nodes, and no pair of trails from them shares its gate columns within two breaks.
    measure = functools.partial(count_bit, parts=parts)
    for feet, arrangement in FEET.items():
        for name, sum_edges, carry_edges in bit_variants():
            for where in ("sum above", "carry above"):
                yield (arrangement, f"{name}; {where}", bit_lanes(sum_edges, carry_edges, feet, where),
                       measure, samples, seed, True)


def product_count(path=PRODUCT_CDL):
    """pp_and_st: (width, sites, {band: text})."""
    cell = cdl.subcircuit(path, "pp_and_st")
    width, _, text = static_rows(cell.devices)
    return width, math.ceil(width / t.SITE), text


def foot_choice(product_sites, bit_sites, limit=ARRAY_BIT_LIMIT):
    """The most foot devices a strip, so the fastest foot, that keeps the array bit within limit sites, or None."""
    return max((feet for feet, sites in bit_sites.items() if product_sites + sites <= limit), default=None)


def foot_line(product_sites, bit_sites):
    feet = foot_choice(product_sites, bit_sites)
    if feet is None:
        return f"# foot: no foot keeps the array bit within {ARRAY_BIT_LIMIT} sites"
    return f"# foot: {FEET[feet]}, the most that keeps the array bit within {ARRAY_BIT_LIMIT} sites"


def um(length):
    return f"{length / 1000:.2f} um"


def describe_product(width, sites, text):
    lines = [f"pp_and_st: {width} nm, {sites} sites"]
    lines += [f"  {band}: {words}" for band, words in text.items()]
    lines.append(f"# {um(width)} in {sites} sites of {um(t.SITE)}, nodes and gates all contacted")
    return "\n".join(lines)


def read_product(text):
    """A written pp_and_st count: (width, sites, {band: text})."""
    found = None
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("pp_and_st: "):
            words = line.split()
            if found or len(words) != 5 or words[2] != "nm," or words[4] != "sites":
                raise ValueError(f"garbled count line: {line}")
            found = (int(words[1]), int(words[3]), {})
        elif found and line.startswith("  ") and ": " in line:
            band, words = line.strip().split(": ", 1)
            found[2][band] = words
        else:
            raise ValueError(f"unknown count line: {line}")
    if not found or not found[2]:
        raise ValueError("no pp_and_st count with its bands")
    return found


def main_bit(args):
    parts = bit_parts(args.schematic or BIT_CDL)
    option = f" --schematic {args.schematic}" if args.schematic else ""
    if args.escape_every_net:
        parts = replace(parts, joined=None)
        option += " --escape-every-net"
    _, product_sites, _ = product_count()
    best = best_arrangements(list(bit_jobs(args.limit, args.seed, parts)), args.workers)
    print(f"# Written by study/count_csa_bit.py --cell dynamic{option} --limit {args.limit} --seed {args.seed}.")
    if parts.joined is None:
        print("# Escapes: every net but the rail and a lone foot, as in the folded count.")
    else:
        print("# Escapes: a net in one column that only the tree uses stays in the tree, as a lone foot does.")
    for arrangement in FEET.values():
        if arrangement not in best:
            print(f"{arrangement}: no order found", file=sys.stderr)
            return 1
        print(f"{arrangement}:", describe(best[arrangement]))
    print(f"# Beside the tree {parts.beside_text}, over it {len(parts.precharged)} precharges on one PE bar.")
    sites = {}
    for feet, arrangement in FEET.items():
        width, _, _, tree, _ = best[arrangement]
        sites[feet] = math.ceil(width / t.SITE)
        print(f"# {arrangement}: {um(width)}, {sites[feet]} sites, tree span {um(tree.length())}, "
              f"array bit {product_sites} + {sites[feet]} = {product_sites + sites[feet]} sites")
    print(foot_line(product_sites, sites))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=("folded", "dynamic", "pp_and_st"), default="folded",
                        help="the folded csa_bit_dr, or the dynamic-node csa_bit_dr or pp_and_st of study/")
    parser.add_argument("--limit", type=int, default=2000, help="orders tried per netlist variant and arrangement")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=None, help="1 runs in this process")
    parser.add_argument("--escape-every-net", action="store_true",
                        help="with --cell dynamic, escape lone inner nets too, as the folded count did")
    parser.add_argument("--schematic", type=Path,
                        help="with --cell dynamic, count this variant of the schematic")
    args = parser.parse_args(argv)
    if args.cell == "pp_and_st":
        print("# Written by study/count_csa_bit.py --cell pp_and_st.")
        print(describe_product(*product_count()))
        return 0
    if args.cell == "dynamic":
        return main_bit(args)

    best = best_arrangements(list(jobs(args.limit, args.seed)), args.workers)
    print(f"# Written by study/count_csa_bit.py --limit {args.limit} --seed {args.seed}.")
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
