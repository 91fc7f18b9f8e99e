# the csa_sum_dr stages of block/chain.toml with cells in a fifth stage of four
module = "csa_chain"
width = 4
depth = 4

# every stage's PE port reaches its cells through two inverters in series
[precharge]
port = "pe"
buffer = "inv_1"
count = 2

[[stage]]
stages = [1]
cell = "csa_sum_dr"
A = { port = "a" }
B = { port = "b" }
C = { port = "c" }

# the top bit has no upper neighbour, so its A comes from a port
[[stage]]
stages = [2, 3, 4, 5]
cell = "csa_sum_dr"
A = { from = "S", offset = 1, edge = { port = "a" } }
B = { from = "S", offset = 0 }
C = { port = "c" }

# bit 0 of every stage is a product bit
[[output]]
from = "S"
stages = [1, 2, 3, 4]
bits = [0]

[[output]]
from = "S"
stages = [4]
