* pair, extracted by Magic
.subckt pair A B VSS
X0 A A VSS VSS npn13g2 nx=1
X1 B B VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 A B VSS rppd l=3.24u w=1u b=0
Cw0 A B 1.5e-16
.ends
