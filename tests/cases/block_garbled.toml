# description cut off inside a table header
module = "csa_chain"
width = 4
[[stage]
stages = [1]
