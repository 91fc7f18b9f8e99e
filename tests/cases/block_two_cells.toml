# two named cells a bit in stage 1, the second fed by the first, with shared ports
module = "two_cells"
width = 2
depth = 2

[precharge]
port = "pe"
buffer = "inv_1"
count = 2

[[stage]]
stages = [1]
name = "upper"
cell = "csa_sum_dr"
A = { port = "a", scope = "bit" }
B = { port = "b", scope = "bit" }
C = { port = "c", scope = "bit" }

[[stage]]
stages = [1]
name = "lower"
cell = "csa_sum_dr"
A = { from = "upper.S", back = 0 }
B = { port = "d", scope = "stage" }
C = { port = "e", scope = "block" }

[[stage]]
stages = [2]
cell = "csa_sum_dr"
A = { from = "lower.S", offset = 1, edge = { port = "a" } }
B = { from = "upper.S" }
C = { port = "c" }

[[output]]
from = "S"
stages = [2]
