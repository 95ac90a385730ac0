Ladder series switch study

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* unit and leg switch widths
.param ru=200k
.param wn=0.49
.param wp=1.75

* values for the control section
.csparam runit={ru}
.csparam level={vdd}

* references and summing nodes
Vdd vdd 0 {vdd}
Vrefp refp 0 {vdd}
Vrefn refn 0 0
Vga vga 0 {vdd/2}
Vgb vgb 0 {vdd/2}
Vgc vgc 0 {vdd/2}

* code drive, gate low for a set bit
.func bit(c, w) = floor((c + 0.5) / w) - 2 * floor((c + 0.5) / (2 * w))
Vcode code 0 0
Bd5 g5 0 V = vdd * (1 - bit(v(code), 32))
Bd4 g4 0 V = vdd * (1 - bit(v(code), 16))
Bd3 g3 0 V = vdd * (1 - bit(v(code), 8))
Bd2 g2 0 V = vdd * (1 - bit(v(code), 4))
Bd1 g1 0 V = vdd * (1 - bit(v(code), 2))
Bd0 g0 0 V = vdd * (1 - bit(v(code), 1))

* leg switch
.subckt leg_switch out g refp refn vdd
XP out g refp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XN out g refn 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

* always-on series gate
.subckt series_gate a b vdd
XN a vdd b 0 sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15
XP a 0 b vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15
.ends

* section, gate at the upper end
.subckt section_gated node lower g refp refn vdd
Rleg node s {2*ru}
Xsw s g refp refn vdd leg_switch
Xtg node m vdd series_gate
Rser m lower {ru}
.ends

* section without a series gate
.subckt section_plain node lower g refp refn vdd
Rleg node s {2*ru}
Xsw s g refp refn vdd leg_switch
Rser node lower {ru}
.ends

* section, gate at the lower end
.subckt section_gated_low node lower g refp refn vdd
Rleg node s {2*ru}
Xsw s g refp refn vdd leg_switch
Rser node m {ru}
Xtg m lower vdd series_gate
.ends

* bottom leg and termination
.subckt bottom node g refp refn vdd
Rleg node s {2*ru}
Xsw s g refp refn vdd leg_switch
Rterm node t {2*ru}
Xterm t vdd refp refn vdd leg_switch
.ends

* variant a, gated series units
XA5 vga a4 g5 refp refn vdd section_gated
XA4 a4 a3 g4 refp refn vdd section_gated
XA3 a3 a2 g3 refp refn vdd section_gated
XA2 a2 a1 g2 refp refn vdd section_gated
XA1 a1 a0 g1 refp refn vdd section_gated
XA0 a0 g0 refp refn vdd bottom

* variant b, plain series units
XB5 vgb b4 g5 refp refn vdd section_plain
XB4 b4 b3 g4 refp refn vdd section_plain
XB3 b3 b2 g3 refp refn vdd section_plain
XB2 b2 b1 g2 refp refn vdd section_plain
XB1 b1 b0 g1 refp refn vdd section_plain
XB0 b0 g0 refp refn vdd bottom

* variant c, gates moved to the lower end
XC5 vgc c4 g5 refp refn vdd section_gated_low
XC4 c4 c3 g4 refp refn vdd section_gated_low
XC3 c3 c2 g3 refp refn vdd section_gated_low
XC2 c2 c1 g2 refp refn vdd section_gated_low
XC1 c1 c0 g1 refp refn vdd section_gated_low
XC0 c0 g0 refp refn vdd bottom

.control
set num_threads=1

* step through all 64 codes
dc vcode 0 63 1
let ia = i(vga)
let ib = i(vgb)
let ic = i(vgc)

* endpoint LSB and DNL of every step
let lsb_a = (ia[63] - ia[0]) / 63
let lsb_b = (ib[63] - ib[0]) / 63
let lsb_c = (ic[63] - ic[0]) / 63
let dnl_a = (ia[1,63] - ia[0,62]) / lsb_a - 1
let dnl_b = (ib[1,63] - ib[0,62]) / lsb_b - 1
let dnl_c = (ic[1,63] - ic[0,62]) / lsb_c - 1

* the 31 to 32 step
let i_a_31 = ia[31]
let i_a_32 = ia[32]
let i_b_31 = ib[31]
let i_b_32 = ib[32]
let i_c_31 = ic[31]
let i_c_32 = ic[32]
let dnl_a_31_32 = dnl_a[31]
let dnl_b_31_32 = dnl_b[31]
let dnl_c_31_32 = dnl_c[31]
print lsb_a i_a_31 i_a_32 dnl_a_31_32
print lsb_b i_b_31 i_b_32 dnl_b_31_32
print lsb_c i_c_31 i_c_32 dnl_c_31_32

* worst step of each variant, the first one at the largest magnitude
foreach variant a b c
  let dnl = dnl_$variant
  let worst = 0
  let k = 1
  while k < 63
    if abs(dnl[k]) > abs(dnl[worst])
      let worst = k
    end
    let k = k + 1
  end
  let worst_dnl_$variant = dnl[worst]
  let worst_from_$variant = worst
  print worst_dnl_$variant worst_from_$variant
end

* top series gate of variant a and top leg switch of variant b in circuit
let rgate = (v(vga) - v(xa5.m)) / ((v(xa5.m) - v(a4)) / runit)
let ileg = (v(xb5.s) - v(vgb)) / (2 * runit)
let ron_gate_top_31 = rgate[31]
let ron_gate_top_32 = rgate[32]
let ron_leg_n = abs(v(xb5.s)[31] / ileg[31])
let ron_leg_p = abs((level - v(xb5.s)[32]) / ileg[32])
print ron_gate_top_31 ron_gate_top_32 ron_leg_n ron_leg_p
.endc

.end
