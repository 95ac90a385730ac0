* regfile_array write and read bench

* One copy of the array. Round r writes bit (w + b + r + 1) mod 2 into bit b of
* word w and then reads every word back, so every cell flips in rounds 1 and 2.
* A round is one slot longer than its 16 slots, which inverts the data pulse
* from one round to the next.
.param start=1n slot=2n round=34n window=1n edge=50p
.csparam start={start}
.csparam slot={slot}
.csparam round={round}
.csparam window={window}

* Supply
Vdd vdd 0 {vdd}

* Write word lines, high 1 ns from 0.3 ns into the word's write slot
Vwwl0 wwl0 0 pulse(0 {vdd} {start+0*slot+0.3n} {edge} {edge} 1n {round})
Vwwl1 wwl1 0 pulse(0 {vdd} {start+1*slot+0.3n} {edge} {edge} 1n {round})
Vwwl2 wwl2 0 pulse(0 {vdd} {start+2*slot+0.3n} {edge} {edge} 1n {round})
Vwwl3 wwl3 0 pulse(0 {vdd} {start+3*slot+0.3n} {edge} {edge} 1n {round})
Vwwl4 wwl4 0 pulse(0 {vdd} {start+4*slot+0.3n} {edge} {edge} 1n {round})
Vwwl5 wwl5 0 pulse(0 {vdd} {start+5*slot+0.3n} {edge} {edge} 1n {round})
Vwwl6 wwl6 0 pulse(0 {vdd} {start+6*slot+0.3n} {edge} {edge} 1n {round})
Vwwl7 wwl7 0 pulse(0 {vdd} {start+7*slot+0.3n} {edge} {edge} 1n {round})

* Read word lines, high for the read window from 0.6 ns into the read slot
Vrwl0 rwl0 0 pulse(0 {vdd} {start+8*slot+0.6n} {edge} {edge} {window} {round})
Vrwl1 rwl1 0 pulse(0 {vdd} {start+9*slot+0.6n} {edge} {edge} {window} {round})
Vrwl2 rwl2 0 pulse(0 {vdd} {start+10*slot+0.6n} {edge} {edge} {window} {round})
Vrwl3 rwl3 0 pulse(0 {vdd} {start+11*slot+0.6n} {edge} {edge} {window} {round})
Vrwl4 rwl4 0 pulse(0 {vdd} {start+12*slot+0.6n} {edge} {edge} {window} {round})
Vrwl5 rwl5 0 pulse(0 {vdd} {start+13*slot+0.6n} {edge} {edge} {window} {round})
Vrwl6 rwl6 0 pulse(0 {vdd} {start+14*slot+0.6n} {edge} {edge} {window} {round})
Vrwl7 rwl7 0 pulse(0 {vdd} {start+15*slot+0.6n} {edge} {edge} {window} {round})

* Write data, high for even bits of even words in round 0
Vdata data 0 pulse(0 {vdd} {start} {edge} {edge} {slot-edge} {2*slot})
Vdata_b data_b 0 pulse({vdd} 0 {start} {edge} {edge} {slot-edge} {2*slot})

* Write drivers of 200 ohm
Rwbl0 data wbl0 200
Rwbl1 data_b wbl1 200
Rwbl2 data wbl2 200
Rwbl3 data_b wbl3 200
Rwbl4 data wbl4 200
Rwbl5 data_b wbl5 200
Rwbl6 data wbl6 200
Rwbl7 data_b wbl7 200
Rwblb0 data_b wblb0 200
Rwblb1 data wblb1 200
Rwblb2 data_b wblb2 200
Rwblb3 data wblb3 200
Rwblb4 data_b wblb4 200
Rwblb5 data wblb5 200
Rwblb6 data_b wblb6 200
Rwblb7 data wblb7 200

* Precharge through ideal switches, released from 0.5 ns to 1.8 ns of every slot
* Only read slots raise a read word line, so the release does nothing in a
* write slot.
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vprecharge precharge 0 pulse(1 0 {start+0.5n} 10p 10p 1.3n {slot})
Sprecharge0 vdd rbl0 precharge 0 precharge_switch
Sprecharge1 vdd rbl1 precharge 0 precharge_switch
Sprecharge2 vdd rbl2 precharge 0 precharge_switch
Sprecharge3 vdd rbl3 precharge 0 precharge_switch
Sprecharge4 vdd rbl4 precharge 0 precharge_switch
Sprecharge5 vdd rbl5 precharge 0 precharge_switch
Sprecharge6 vdd rbl6 precharge 0 precharge_switch
Sprecharge7 vdd rbl7 precharge 0 precharge_switch
Sprecharge_r vdd rbl_r precharge 0 precharge_switch

* Bit-line loads of 10 fF
Cwbl0 wbl0 0 10f
Cwbl1 wbl1 0 10f
Cwbl2 wbl2 0 10f
Cwbl3 wbl3 0 10f
Cwbl4 wbl4 0 10f
Cwbl5 wbl5 0 10f
Cwbl6 wbl6 0 10f
Cwbl7 wbl7 0 10f
Cwblb0 wblb0 0 10f
Cwblb1 wblb1 0 10f
Cwblb2 wblb2 0 10f
Cwblb3 wblb3 0 10f
Cwblb4 wblb4 0 10f
Cwblb5 wblb5 0 10f
Cwblb6 wblb6 0 10f
Cwblb7 wblb7 0 10f
Crbl0 rbl0 0 10f
Crbl1 rbl1 0 10f
Crbl2 rbl2 0 10f
Crbl3 rbl3 0 10f
Crbl4 rbl4 0 10f
Crbl5 rbl5 0 10f
Crbl6 rbl6 0 10f
Crbl7 rbl7 0 10f
Crbl_r rbl_r 0 10f

* Static output loads of 10 fF
Ctq0_0 tq0_0 0 10f
Ctq0_1 tq0_1 0 10f
Ctq0_2 tq0_2 0 10f
Ctq0_3 tq0_3 0 10f
Ctq0_4 tq0_4 0 10f
Ctq0_5 tq0_5 0 10f
Ctq0_6 tq0_6 0 10f
Ctq0_7 tq0_7 0 10f
Ctq1_0 tq1_0 0 10f
Ctq1_1 tq1_1 0 10f
Ctq1_2 tq1_2 0 10f
Ctq1_3 tq1_3 0 10f
Ctq1_4 tq1_4 0 10f
Ctq1_5 tq1_5 0 10f
Ctq1_6 tq1_6 0 10f
Ctq1_7 tq1_7 0 10f
Ctq2_0 tq2_0 0 10f
Ctq2_1 tq2_1 0 10f
Ctq2_2 tq2_2 0 10f
Ctq2_3 tq2_3 0 10f
Ctq2_4 tq2_4 0 10f
Ctq2_5 tq2_5 0 10f
Ctq2_6 tq2_6 0 10f
Ctq2_7 tq2_7 0 10f

Xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl_r
+ tq0_0 tq0_1 tq0_2 tq0_3 tq0_4 tq0_5 tq0_6 tq0_7
+ tq1_0 tq1_1 tq1_2 tq1_3 tq1_4 tq1_5 tq1_6 tq1_7
+ tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 tq2_5 tq2_6 tq2_7
+ vdd 0 regfile_array

.control
set num_threads=1

* Run three rounds
let stop = start + 3 * round
tran 10p $&stop 0 50p

let supply = v(vdd)[0]
let half = supply / 2
set half_v = "$&half"

let errors = 0
let read_count = 0
let tq_count = 0
let write_count = 0
let swing_min = 1e3
let droop_max = -1e3
let write_max = -1e3
let replica_max = -1e3

foreach r 0 1 2
  let pulse_index = $r + 1

  * Compare every TQ bit after each write, 0.1 ns before the slot ends
  * A word that this round has not written yet holds the previous round's
  * data, and round 0 compares only the words it has written so far.
  foreach w 0 1 2 3 4 5 6 7
    let t_tq = start + $r * round + ($w + 1) * slot - 0.1n
    foreach wt 0 1 2
      let held_round = $r - ($wt gt $w)
      let compared = held_round ge 0
      foreach b 0 1 2 3 4 5 6 7
        meas tran tq_level find v(tq{$wt}_{$b}) at=$&t_tq
        let stored = ($wt + $b + held_round + 1) % 2
        let tq_bit = tq_level gt half
        let errors = errors + compared * (tq_bit ne stored)
        let tq_count = tq_count + compared
      end
    end
  end

  * Read each word at the end of its read window
  foreach w 0 1 2 3 4 5 6 7
    meas tran rwl_rise when v(rwl$w)=$half_v rise=$&pulse_index
    let t_sample = rwl_rise + window
    meas tran replica_fall when v(rbl_r)=$half_v fall=1 td=$&rwl_rise
    let replica_max = max(replica_max, replica_fall - rwl_rise)
    foreach b 0 1 2 3 4 5 6 7
      meas tran rbl_level find v(rbl$b) at=$&t_sample
      let stored = ($w + $b + $r + 1) % 2
      let read_bit = rbl_level lt half
      let errors = errors + (read_bit ne stored)
      let read_count = read_count + 1

      * Take the swing of a 1 and the droop of a 0
      * An offset of 1 kV keeps each kind of read out of the other's figure.
      let drop = supply - rbl_level
      let swing_min = min(swing_min, drop + (1 - stored) * 1e3)
      let droop_max = max(droop_max, drop - stored * 1e3)
    end
  end
end

* Time the write of every cell in rounds 1 and 2, where each one flips
* Every storage node is named in full, because sign-off rewrites only literal
* names such as xarray.xw0_b0.q into the extracted netlist's xarray.xw0_b0_q.
foreach r 1 2
  let pulse_index = $r + 1
  let cell = 0
  foreach node xarray.xw0_b0.q xarray.xw0_b1.q xarray.xw0_b2.q xarray.xw0_b3.q
  + xarray.xw0_b4.q xarray.xw0_b5.q xarray.xw0_b6.q xarray.xw0_b7.q
  + xarray.xw1_b0.q xarray.xw1_b1.q xarray.xw1_b2.q xarray.xw1_b3.q
  + xarray.xw1_b4.q xarray.xw1_b5.q xarray.xw1_b6.q xarray.xw1_b7.q
  + xarray.xw2_b0.q xarray.xw2_b1.q xarray.xw2_b2.q xarray.xw2_b3.q
  + xarray.xw2_b4.q xarray.xw2_b5.q xarray.xw2_b6.q xarray.xw2_b7.q
  + xarray.xw3_b0.q xarray.xw3_b1.q xarray.xw3_b2.q xarray.xw3_b3.q
  + xarray.xw3_b4.q xarray.xw3_b5.q xarray.xw3_b6.q xarray.xw3_b7.q
  + xarray.xw4_b0.q xarray.xw4_b1.q xarray.xw4_b2.q xarray.xw4_b3.q
  + xarray.xw4_b4.q xarray.xw4_b5.q xarray.xw4_b6.q xarray.xw4_b7.q
  + xarray.xw5_b0.q xarray.xw5_b1.q xarray.xw5_b2.q xarray.xw5_b3.q
  + xarray.xw5_b4.q xarray.xw5_b5.q xarray.xw5_b6.q xarray.xw5_b7.q
  + xarray.xw6_b0.q xarray.xw6_b1.q xarray.xw6_b2.q xarray.xw6_b3.q
  + xarray.xw6_b4.q xarray.xw6_b5.q xarray.xw6_b6.q xarray.xw6_b7.q
  + xarray.xw7_b0.q xarray.xw7_b1.q xarray.xw7_b2.q xarray.xw7_b3.q
  + xarray.xw7_b4.q xarray.xw7_b5.q xarray.xw7_b6.q xarray.xw7_b7.q
    let word = floor(cell / 8)
    set word_v = "$&word"
    meas tran wwl_rise when v(wwl$word_v)=$half_v rise=$&pulse_index
    meas tran q_cross when v($node)=$half_v cross=1 td=$&wwl_rise
    let write_max = max(write_max, q_cross - wwl_rise)
    let write_count = write_count + 1
    let cell = cell + 1
  end
end

let rbl_swing_min_v = swing_min
let rbl_droop_max_v = droop_max
let write_time_max_ns = write_max * 1e9
let replica_discharge_ns = replica_max * 1e9
echo "errors = $&errors"
echo "read_count = $&read_count"
echo "tq_count = $&tq_count"
echo "write_count = $&write_count"
echo "rbl_swing_min_v = $&rbl_swing_min_v"
echo "rbl_droop_max_v = $&rbl_droop_max_v"
echo "write_time_max_ns = $&write_time_max_ns"
echo "replica_discharge_ns = $&replica_discharge_ns"
.endc
.end
