* regfile cell columns, a second simulation of the array_rw figures

* Three columns of regfile_cell and regfile_cell_tap without the array or the
* bench's loops. The read bit lines carry 10 fF each, as in benches/array_rw.sp,
* and the read window is 1 ns from the read word line's 50% point.

Vdd vdd 0 {vdd}
Vrwl rwl 0 pulse(0 {vdd} 0.2n 50p 50p 1n 10n)

* Replica column, eight cells held at 1 by their write access, the first one read
* Its bit line starts at vdd from .ic.
Xr0 vdd rwl vdd 0 rbl_r vdd 0 regfile_cell
Xr1 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr2 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr3 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr4 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr5 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr6 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Xr7 vdd 0 vdd 0 rbl_r vdd 0 regfile_cell
Crbl_r rbl_r 0 10f

* Data column, the first cell written from 1 to 0 and read 16 ns later
* The read follows the write as in the bench's rounds, because the falling
* storage node leaves the stack node below 0 V and the droop depends on it.
Vwwl_d wwl_d 0 pulse(0 {vdd} 0.3n 50p 50p 1n 40n)
Vrwl_d rwl_d 0 pulse(0 {vdd} 16.6n 50p 50p 1n 40n)
Vwbl wbl 0 0
Vwblb wblb 0 {vdd}
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vprecharge precharge 0 pulse(1 0 16.5n 10p 10p 10n 40n)
Sprecharge vdd rbl_d precharge 0 precharge_switch
Xd0 wwl_d rwl_d wbl wblb rbl_d vdd 0 regfile_cell
Xd1 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd2 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd3 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd4 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd5 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd6 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Xd7 0 0 wbl wblb rbl_d vdd 0 regfile_cell
Crbl_d rbl_d 0 10f

* Write column, one tapped cell written 1 at 0.3 ns and 0 at 2.3 ns
Vwwl wwl 0 pulse(0 {vdd} 0.3n 50p 50p 1n 2n)
Vdata data 0 pulse({vdd} 0 2n 50p 50p 10n 20n)
Vdata_b data_b 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
Rwbl data wbl_w 200
Rwblb data_b wblb_w 200
Cwbl wbl_w 0 10f
Cwblb wblb_w 0 10f
Xw wwl 0 wbl_w wblb_w vdd tq_w vdd 0 regfile_cell_tap
Ctq tq_w 0 10f

.ic v(rbl_r)={vdd}
.ic v(xd0.q)={vdd} v(xd0.qb)=0
.ic v(xd1.q)={vdd} v(xd1.qb)=0 v(xd2.q)=0 v(xd2.qb)={vdd}
.ic v(xd3.q)={vdd} v(xd3.qb)=0 v(xd4.q)=0 v(xd4.qb)={vdd}
.ic v(xd5.q)={vdd} v(xd5.qb)=0 v(xd6.q)=0 v(xd6.qb)={vdd}
.ic v(xd7.q)={vdd} v(xd7.qb)=0
.ic v(xw.q)=0 v(xw.qb)={vdd}

.control
set num_threads=1
tran 5p 18n 0 10p

let supply = v(vdd)[0]
let half = supply / 2
set half_v = "$&half"

* Read, from the word line's 50% point
meas tran rwl_rise when v(rwl)=$half_v rise=1
let t_sample = rwl_rise + 1n
meas tran replica_fall when v(rbl_r)=$half_v fall=1
meas tran replica_level find v(rbl_r) at=$&t_sample
meas tran rwl_d_rise when v(rwl_d)=$half_v rise=1
let t_sample_d = rwl_d_rise + 1n
meas tran data_level find v(rbl_d) at=$&t_sample_d

* Write 1, then 0
meas tran wwl_first when v(wwl)=$half_v rise=1
meas tran wwl_second when v(wwl)=$half_v rise=2
meas tran q_rise when v(xw.q)=$half_v rise=1
meas tran q_fall when v(xw.q)=$half_v fall=1

let column_replica_ns = (replica_fall - rwl_rise) * 1e9
let column_swing_v = supply - replica_level
let column_droop_v = supply - data_level
let column_write_one_ns = (q_rise - wwl_first) * 1e9
let column_write_zero_ns = (q_fall - wwl_second) * 1e9
echo "column_replica_ns = $&column_replica_ns"
echo "column_swing_v = $&column_swing_v"
echo "column_droop_v = $&column_droop_v"
echo "column_write_one_ns = $&column_write_one_ns"
echo "column_write_zero_ns = $&column_write_zero_ns"
.endc
.end
