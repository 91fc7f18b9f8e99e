"""Reference model of the demonstrator's carry-save datapath, bit by bit."""
import random
from dataclasses import dataclass

WIDTH = 4
DEPTH = 4

# Stage 1 adds the partial product on C to the incoming pair, with S_IN[i] on A and C_IN[i] on B, so both
# inputs of bit i weigh 2**i. Bit i of stage k then weighs 2**(i + k - 1) and its carry twice that. From
# stage 2 on, bit i takes A from the previous stage's sum one bit up and B from its carry of the same bit,
# and the top bit takes a dual-rail zero on A.
ALIGNMENT = {"A": ("sums", 1), "B": ("carries", 0)}


@dataclass(frozen=True)
class Stage:
    """Bit i of every field is bit i of the stage. The products of stage 1 are the pp_and_dr outputs,
    those of later stages the pp_and_st outputs beside each carry-save bit."""
    products: tuple
    sums: tuple
    carries: tuple


@dataclass(frozen=True)
class Result:
    product: int
    sum: int
    carry: int


def operand(value, width, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise ValueError(f"{name} must be an integer from 0 to {(1 << width) - 1}, not {value!r}")
    return value


def bits(value, width):
    return tuple((value >> bit) & 1 for bit in range(width))


def number(bit_values):
    return sum(value << bit for bit, value in enumerate(bit_values))


def majority(a, b, c):
    return int(a + b + c >= 2)


def adder_input(previous, pin, bit, width):
    output, offset = ALIGNMENT[pin]
    source = bit + offset
    if source >= width:
        return 0
    return getattr(previous, output)[source]


def stages(x, y, sum_in, carry_in, width=WIDTH, depth=DEPTH):
    """Stage k of one operation is element k - 1. Y has a bit per stage, the other operands a bit per column."""
    x = bits(operand(x, width, "X"), width)
    y = bits(operand(y, depth, "Y"), depth)
    found = []
    for stage in range(1, depth + 1):
        products = tuple(x_bit & y[stage - 1] for x_bit in x)
        if stage == 1:
            a = bits(operand(sum_in, width, "S_IN"), width)
            b = bits(operand(carry_in, width, "C_IN"), width)
        else:
            a = tuple(adder_input(found[-1], "A", bit, width) for bit in range(width))
            b = tuple(adder_input(found[-1], "B", bit, width) for bit in range(width))
        sums = tuple(p ^ a_bit ^ b_bit for p, a_bit, b_bit in zip(products, a, b))
        carries = tuple(majority(p, a_bit, b_bit) for p, a_bit, b_bit in zip(products, a, b))
        found.append(Stage(products, sums, carries))
    return found


def result(found):
    """P takes bit 0 of every stage's sum. S_OUT and C_OUT are the last stage's sums and carries."""
    product = number(stage.sums[0] for stage in found)
    return Result(product, number(found[-1].sums), number(found[-1].carries))


def value(outcome, depth=DEPTH):
    """The number that P, S_OUT and C_OUT stand for, which equals X * Y + S_IN + C_IN.

    Bit 0 of S_OUT is also P[depth - 1], so we drop it and count the rest of S_OUT and all of C_OUT at
    2**depth. A following block of the array takes S_OUT >> 1 as its S_IN and C_OUT as its C_IN."""
    return outcome.product + (((outcome.sum >> 1) + outcome.carry) << depth)


def operations(seed, pairs, width=WIDTH, depth=DEPTH):
    """Every X and Y with the (S_IN, C_IN) pairs all zeros, all ones and `pairs` more drawn from `seed`."""
    generator = random.Random(seed)
    top = (1 << width) - 1
    carry_save = [(0, 0), (top, top)] + [(generator.randint(0, top), generator.randint(0, top)) for _ in range(pairs)]
    return [(x, y, sum_in, carry_in) for sum_in, carry_in in carry_save
            for x in range(1 << width) for y in range(1 << depth)]
