"""csa_bit_dr: the carry-save bit in its dynamic-node form, the sum tree in the upper nMOS strip and both
carry trees in the lower one, with the cross-coupled pMOS pairs beside the tree."""
import sys

from eddy_rows.tree import Design, build

# Gate columns, each with the same input in both strips, and the nets of the nodes between them; a node
# with two nets is an active break. The order comes from a search over the column orders whose duplicate
# inputs can be joined (a poly bridge between neighbours, a poly arch over one column, or Metal1 on
# track 5), kept to the narrowest that the generator draws. ka and la join nothing but their two devices.
DESIGN = Design(
    name="csa_bit_dr",
    columns=["A_F", "A_F", "B_F", "P_F", "B_F", "A_T", "B_T", "A_T", "B_T", "P_T", "PE", "PE"],
    upper=["S_T", "x0|S_F", "x1", "c1|foot", "c0", "x0", "S_F|c0", "x1", "S_T|x0", "c1", "foot", "VSS", "foot"],
    lower=["lb", "foot", "la", "CO_T", "lb", "foot", "kb", "foot", "ka", "CO_F", "kb|foot", "VSS", "foot"],
    bridged={"A_F": (0, 1), "PE": (10, 11)},
    arched={"B_F": (2, 4), "A_T": (5, 7)},
    access={"A_F": 0, "B_F": 2, "P_F": 3, "A_T": 5, "B_T": 6, "P_T": 9, "PE": 10},
    precharged={"S_T": ["MPST"], "S_F": ["MPSF"], "CO_T": ["MPCT"], "CO_F": ["MPCF"]},
    tree=["MF", "MF2", "MF3", "MF4", "MP1", "MP0", "MB1", "MB2", "MB3", "MB4", "MA1", "MA2", "MA3", "MA4",
          "MCB1", "MCA1", "MCP1", "MCA2", "MCB2", "MCB3", "MCA3", "MCP2", "MCA4", "MCB4"],
    # true rail, false rail, pMOS whose drain is the true rail, pMOS whose drain is the false rail
    left_pairs=[("S_T", "S_F", "MXST", "MXSF")],
    right_pairs=[("CO_T", "CO_F", "MXCT", "MXCF")],
    plain=("ka", "la"),
    # the arches keep the precharge gates off three columns each, so a drain may sit up to 1.2 um off its line
    drain_reach=1200,
    # rails that switch apart keep off neighbouring Metal3 lanes where they can
    opposed=(("S_T", "S_F"), ("CO_T", "CO_F"), ("x0", "x1"), ("c0", "c1"), ("ka", "kb"), ("la", "lb")),
)

if __name__ == "__main__":
    build(DESIGN).write(sys.argv[1])
