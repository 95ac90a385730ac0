Mid-rail switch on-resistance

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.param dv=10m
.param vmid={vdd/2}

* supplies and channel levels
Vdd vdd 0 {vdd}
Vmlo mlo 0 {vmid-dv/2}

* transmission gate
.subckt tgate a b vdd w=1
XN a vdd b 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
XP a 0 b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15
.ends

* W = 1 um
Vn1r n1r 0 {dv}
XN1R n1r vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vn1m n1m 0 {vmid+dv/2}
XN1M n1m vdd mlo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vp1r p1r 0 {vdd-dv}
XP1R p1r 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vp1m p1m 0 {vmid+dv/2}
XP1M p1m 0 mlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vt1l t1l 0 {dv}
XT1L t1l 0 vdd tgate w=1
Vt1m t1m 0 {vmid+dv/2}
XT1M t1m mlo vdd tgate w=1
Vt1h t1h 0 {vdd-dv}
XT1H t1h vdd vdd tgate w=1

* W = 10 um
Vn10r n10r 0 {dv}
XN10R n10r vdd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vn10m n10m 0 {vmid+dv/2}
XN10M n10m vdd mlo 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vp10r p10r 0 {vdd-dv}
XP10R p10r 0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
Vp10m p10m 0 {vmid+dv/2}
XP10M p10m 0 mlo vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
Vt10l t10l 0 {dv}
XT10L t10l 0 vdd tgate w=10
Vt10m t10m 0 {vmid+dv/2}
XT10M t10m mlo vdd tgate w=10
Vt10h t10h 0 {vdd-dv}
XT10H t10h vdd vdd tgate w=10

.control
set num_threads=1
op

* NMOS and PMOS alone
let ron_n_w1_rail = abs(v(n1r) / i(vn1r))
let ron_n_w1_mid = abs((v(n1m) - v(mlo)) / i(vn1m))
let ron_p_w1_rail = abs((v(p1r) - v(vdd)) / i(vp1r))
let ron_p_w1_mid = abs((v(p1m) - v(mlo)) / i(vp1m))
let ron_n_w10_rail = abs(v(n10r) / i(vn10r))
let ron_n_w10_mid = abs((v(n10m) - v(mlo)) / i(vn10m))
let ron_p_w10_rail = abs((v(p10r) - v(vdd)) / i(vp10r))
let ron_p_w10_mid = abs((v(p10m) - v(mlo)) / i(vp10m))

* transmission gates
let ron_tg_w1_low = abs(v(t1l) / i(vt1l))
let ron_tg_w1_mid = abs((v(t1m) - v(mlo)) / i(vt1m))
let ron_tg_w1_high = abs((v(t1h) - v(vdd)) / i(vt1h))
let ron_tg_w10_low = abs(v(t10l) / i(vt10l))
let ron_tg_w10_mid = abs((v(t10m) - v(mlo)) / i(vt10m))
let ron_tg_w10_high = abs((v(t10h) - v(vdd)) / i(vt10h))

print vdd
print ron_n_w1_rail ron_n_w1_mid ron_p_w1_rail ron_p_w1_mid
print ron_n_w10_rail ron_n_w10_mid ron_p_w10_rail ron_p_w10_mid
print ron_tg_w1_low ron_tg_w1_mid ron_tg_w1_high
print ron_tg_w10_low ron_tg_w10_mid ron_tg_w10_high
.endc

.end
