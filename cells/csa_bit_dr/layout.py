"""csa_bit_dr: the carry-save bit with its partial product, its tree in two nMOS strips."""
import sys

from eddy_rows.tree import Design, build

# Gate columns, each with the same input in both strips, and the nets of the nodes between them.
# A node with two nets is an active break. The devices are the counted ones, in an order that puts
# both A_T and both A_F columns side by side, and the foot takes the last column in both strips.
DESIGN = Design(
    name="csa_bit_dr",
    columns=["Y_T", "X_T", "B_T", "A_T", "A_T", "B_T", "B_F", "A_F", "A_F", "B_F", "X_F", "Y_F", "PE"],
    upper=["kb", "kp1", "dyn_ct", "ka1", "foot", "kb", "foot", "lb", "foot", "la1", "dyn_cf", "lb",
           "dyn_cf|foot", "VSS"],
    lower=["foot", "pt1", "c1", "x0", "dyn_t|dyn_f", "x1", "c0", "x0", "dyn_f|dyn_t", "x1", "c1|foot", "c0",
           "foot", "VSS"],
    # inputs whose columns are neighbours share one gate contact on a poly bridge; the others join on track 5
    bridged={"A_T": (3, 4), "A_F": (7, 8)},
    access={"Y_T": 0, "X_T": 1, "B_T": 2, "A_T": 3, "B_F": 6, "A_F": 7, "X_F": 10, "Y_F": 11, "PE": 12},
    precharged={"pt1": ["MPP1"], "c1": ["MPC1"], "c0": ["MPC0"], "x0": ["MPX0"], "x1": ["MPX1"], "kb": ["MPKB"],
                "kp1": ["MPKP"], "ka1": ["MPKA"], "lb": ["MPLB"], "la1": ["MPLA"],
                "dyn_t": ["MPT"], "dyn_f": ["MPF"], "dyn_ct": ["MPCT"], "dyn_cf": ["MPCF"]},
    tree=["MYT", "MXT", "MYF", "MXF", "MB1", "MB2", "MB3", "MB4", "MA1", "MA2", "MA3", "MA4", "MCB1", "MCA1",
          "MCX1", "MCY1", "MCA2", "MCB2", "MCB3", "MCA3", "MCX2", "MCY2", "MCA4", "MCB4", "MF", "MF2"],
    # output, dynamic node, keeper, inverter pMOS and nMOS
    left_stages=[("S_T", "dyn_t", ["MKT"], ["MIT"], ["MNT"]), ("CO_T", "dyn_ct", ["MKCT"], ["MICT"], ["MNCT"])],
    right_stages=[("S_F", "dyn_f", ["MKF"], ["MIF"], ["MNF"]), ("CO_F", "dyn_cf", ["MKCF"], ["MICF"], ["MNCF"])],
)

if __name__ == "__main__":
    build(DESIGN).write(sys.argv[1])
