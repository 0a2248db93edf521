* Sixteen identical R-C branches on one node behind a two-pole RC source
* (a column in reset: a source with its decoupling, a switch, sixteen
* capacitor-plus-switch branches and a comparator load on col).
.param cu=4.7f rsw=20k
vin in 0 dc 0
r1 in s 200
c1 s 0 5p
r2 s col 2k
ccmp col 0 30f
* one branch: capacitor from col to a bottom plate, switch resistance to ground
.subckt branch col params: c=1f r=1k
cb col bp {c}
rb bp 0 {r}
.ends
.subckt quad col params: c=1f r=1k
x0 col branch c={c} r={r}
x1 col branch c={c} r={r}
x2 col branch c={c} r={r}
x3 col branch c={c} r={r}
.ends
xq0 col quad c={cu} r={rsw}
xq1 col quad c={cu} r={rsw}
xq2 col quad c={cu} r={rsw}
xq3 col quad c={cu} r={rsw}
.end
