"""pp_and_dr: the dual-rail AND of two dual-rail inputs, its tree in one nMOS strip."""
import sys

from eddy_rows.tree import Design, build

DESIGN = Design(
    name="pp_and_dr",
    columns=["X_T", "Y_T", "PE", "PE", "Y_F", "X_F"],
    upper=["dyn_t", "m", "foot", "VSS", "foot", "dyn_f", "foot"],
    lower=None,
    bridged={"PE": (2, 3)},
    access={"X_T": 0, "Y_T": 1, "PE": 2, "Y_F": 4, "X_F": 5},
    precharged={"dyn_t": ["MPT"], "dyn_f": ["MPF"], "m": ["MPM"]},
    tree=["MXT", "MYT", "MXF", "MYF", "MF", "MF2"],
    # output, dynamic node, keeper, inverter pMOS and nMOS
    left_stages=[("P_T", "dyn_t", ["MKT"], ["MIT"], ["MNT"])],
    right_stages=[("P_F", "dyn_f", ["MKF"], ["MIF"], ["MNF"])],
)

if __name__ == "__main__":
    build(DESIGN).write(sys.argv[1])
