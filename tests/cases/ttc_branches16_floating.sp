* The sixteen-branch network with 10 fF on a node held only by 1 Gohm
* (a near-floating port, as a comparator tail in reset).
.include ttc_branches16.sp
rfl col fl 1g
cfl fl 0 10f
.end
