# eddy-rows

eddy-rows is a row library of dual-rail domino carry-save cells for IHP SG13G2 at 1.2 V, drawn on a
2.94 um row of 0.48 um sites with sg13_lv_nmos and sg13_lv_pmos only, and a self-timed multiplier
slice built from it. It is meant for datapath designers on open shuttles who need multiplier arrays
in less silicon than the kit's static cells take.

## Set-up and use

    make        # builds the cell GDS, LEF, extracted netlists, Liberty and the routed block under build/
    make test   # runs the unit tests and the sign-off

The machine must have the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, KLayout, Magic, Netgen, ngspice, OpenROAD,
OpenSTA, Yosys and the sign-off command `signoff` on the PATH. `signoff` is the project's sign-off
tool: `make test` runs `signoff run signoff/eddy_rows.toml`, and only a run whose last line reads
SIGNOFF PASS is signed off. Items that are not met yet are listed, each with its reason, in
`signoff/pending` (`make pending` prints them).

`make views` copies the freshly built LEF and Liberty over the committed files in `lef/` and `lib/`.

## Cells

| Cell | Sites | Function |
|---|---|---|
| tap_1 | 2 | N+ tie to VDD in the NWell, P+ tie to VSS, also the row end cap |
| fill_1 | 1 | rails and wells |
| inv_1 | 3 | Y = !A |
| csa_sum_dr | 21 | dual-rail XOR3 sum, footed domino, both rails low while PE is low |
| csa_carry_dr | 18 | dual-rail majority CO of A, B and C, footed domino |
| pp_and_dr | 10 | dual-rail AND P = X & Y, footed domino |
| pp_and_st | 5 | static partial product P_T = X & Y and P_F = !(X & Y), a NAND2 and an inverter |
| csa_bit_dr | 37 | carry-save bit S = P ^ A ^ B, CO = majority(P, A, B); the outputs are the dynamic nodes, both rails high while PE is low, held by cross-coupled pMOS |
| csa_bit_ip_dr | 41 | csa_bit_dr with its inner nodes x0, x1, ka and la precharged too, for stage 2, whose inputs are low while they precharge |

csa_bit_dr and csa_bit_ip_dr are drawn by one generator (`eddy_rows/tree.py`) and use Metal3 inside.
csa_sum_dr, csa_carry_dr and pp_and_dr are drawn by hand in their `layout.py`, with no Metal3;
csa_carry_dr and pp_and_dr in Metal1 and poly alone but for one short Metal2 piece of pp_and_dr. The sign-off and the LEF tests take the cells that have a layout generator.

The row template, the rule table and the drawn widths are described in `doc/cells.rst`.

The charge bench (`python -m eddy_rows.charge CELL ...`, described in `doc/benches.rst`) drives every
dynamic cell through charge-sharing sequences and reports the droop of its dynamic nodes and the
glitch on its outputs. The sign-off runs it as its `charge` bench, and `doc/cells.rst` gives the
glitch of each cell without each inner-node precharge.

A folder `cells/CELL/` with a `cell.toml` and a `CELL.cdl` is a cell of the library. The description
gives the role (tap, filler, logic, domino or dynamic) and the Liberty function of each output. A
domino or dynamic cell also gives its precharge and legal expressions, as the sign-off configuration
repeats them, and the `!(X_T & X_F)` or `(X_T ^ X_F)` terms of legal name its dual-rail input pairs. Ports, directions and device sizes are
read from the CDL, so they are not repeated in the description. For example, csa_sum_dr has:

    role = "domino"
    precharge = "!PE"
    legal = "!(A_T & A_F) & !(B_T & B_F) & !(C_T & C_F)"

The cells are listed by role in that order and then by name.

## Layout of the repository

| Folder | Contents |
|---|---|
| tech/ | rule table and its generator, row template, SITE LEF, OpenROAD tracks file |
| cells/CELL/ | layout generator, CDL, Verilog model and description (cell.toml) of each cell |
| eddy_rows/ | drawing helpers, LEF writer, Liberty writer, pin capacitance, stage delay and charge-sharing runs, coupling in extracted netlists |
| block/ | block generator, stage descriptions (the demonstrator's datapath, which `make` routes, and an earlier chain), reference model, OpenROAD flow, GDS merge, block and area figures, picture (`doc/block.rst`) |
| reference/ | the static reference slice in Verilog and its mapping by Yosys and ABC on the kit's typical Liberty (`make reference`) |
| study/ | schematics, descriptions and Verilog models of cells sized before they are drawn, with their runs; the span-rule count of csa_bit_dr and pp_and_st (`study/count_csa_bit.py`), the search for csa_bit_dr's gate order (`study/order_csa_bit.py`) and a 17-site drawing of csa_sum_dr that does not yet route in the datapath (`study/csa_sum_dr/`); `make study` runs the sign-off's logic check on them |
| lef/, lib/ | committed views, written by `make views` |
| signoff/ | sign-off configuration, locked specification, pending list |
| tests/ | unit tests; tests/cases holds our own inputs, tests/faults the planted bugs |
| doc/ | cell notes, design review, bench rules |

## License

eddy-rows is released under the Apache License 2.0, as the kit's own libraries are (see `LICENSE`).
