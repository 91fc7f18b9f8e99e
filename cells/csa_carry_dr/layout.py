"""csa_carry_dr: the dual-rail majority of a carry-save bit, its tree in one nMOS strip."""
import sys

from eddy_rows.tree import Design, build

# Both devices of every input sit in neighbouring columns on one gate contact; the two trees meet at
# the foot, whose two devices share the rail contact in the middle.
DESIGN = Design(
    name="csa_carry_dr",
    columns=["C_T", "B_T", "B_T", "A_T", "A_T", "PE", "PE", "A_F", "A_F", "B_F", "B_F", "C_F"],
    upper=["dyn_t", "kc_t", "foot", "ka_t", "dyn_t|kc_t", "foot", "VSS", "foot", "kc_f|dyn_f", "ka_f", "foot",
           "kc_f", "dyn_f"],
    lower=None,
    bridged={"B_T": (1, 2), "A_T": (3, 4), "PE": (5, 6), "A_F": (7, 8), "B_F": (9, 10)},
    access={"C_T": 0, "B_T": 1, "A_T": 3, "PE": 5, "A_F": 7, "B_F": 9, "C_F": 11},
    precharged={"dyn_t": ["MPT"], "dyn_f": ["MPF"], "ka_t": ["MPKAT"], "kc_t": ["MPKCT"], "ka_f": ["MPKAF"],
                "kc_f": ["MPKCF"]},
    tree=["MAT1", "MBT1", "MCT", "MAT2", "MBT2", "MAF1", "MBF1", "MCF", "MAF2", "MBF2", "MF", "MF2"],
    # output, dynamic node, keeper, inverter pMOS and nMOS
    left_stages=[("CO_T", "dyn_t", ["MKT"], ["MIT"], ["MNT"])],
    right_stages=[("CO_F", "dyn_f", ["MKF"], ["MIF"], ["MNF"])],
)

if __name__ == "__main__":
    build(DESIGN).write(sys.argv[1])
