.subckt pair A B VSS
xq1 A A VSS VSS npn13G2 Nx=1 selft=0
xq2 B B VSS VSS npn13G2 Nx=1 selft=0
xr1 A B VSS rppd w=1u l=3.24u
.ends pair
