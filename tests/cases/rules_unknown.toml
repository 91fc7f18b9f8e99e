
[rule."Cnt.z"]
value = 0.16
source = "values"
key = "Cnt_z"
section = "5.14 Cont"
about = "Min. Cont width, under a name the kit does not have"

[rule."M2.z"]
value = 0.05
source = "maximal deck"
section = "5.17 Metaln"
about = "Min. Metal2 endcap enclosure of Via1, under a name the kit does not have"

[rule."Poly.a"]
value = 0.13
source = "maximal deck"
section = "5.8 GatPoly"
about = "Min. GatPoly width, under a group the kit does not have"
