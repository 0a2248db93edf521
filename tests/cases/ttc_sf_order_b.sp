* Source follower with unequal capacitors, C_L listed first
* (values from a header: .param cpi_v cl_v)
vin in 0 dc 0
cl s 0 {cl_v}
gm 0 s g s 20m
cpi g s {cpi_v}
r1 in g 2k
.end
