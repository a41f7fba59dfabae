hold_bounce_hold: a one written at the bounce's low edge and held one refresh interval
.include spice/column.spice
.include benches/column_rig.inc

* supply at the bounce's low edge for the write, then at vdd; WBL low from 25 ns for the whole hold
.param vlow={vdd-0.05}
vvdd vdd_src 0 pwl(0 {vlow} 30n {vlow} 31n {vdd})
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* 24 cycles between refreshes of 16 words, and one access cycle of delay, from the write's end
.param interval=7.70u
vwdata wdata_src 0 pwl(0 0 5n 0 5.2n {vlow} 25n {vlow} 25.2n 0)
vwwlen0 wwlen0_src 0 pwl(0 0 5n 0 5.2n {vlow} 15n {vlow} 15.2n 0)
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100

xrig wwlen0 0 0 0 wdata 0 vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig

.ic v(xrig.xcol.xcell0.sn)=0 v(xrig.xcol.xcell1.sn)=0
.save v(vdd_pin) v(wwl0) v(xrig.xcol.xcell0.sn)
* trapezoidal steps, since gear with 20 ns steps stalled on the supply inductor at ss_cold
.option method=trap
.tran 50p {interval+60n} 0 20n

.control
run
meas tran wwl_off when v(wwl0)=0.5 fall=1
meas tran sn_written_v find v(xrig.xcol.xcell0.sn) at=30n
let held_at = wwl_off + 7.70e-6
meas tran sn_held_v find v(xrig.xcol.xcell0.sn) at=$&held_at
let droop_mv = (sn_written_v - sn_held_v) * 1000
echo droop_mv = $&droop_mv
.endc
.end
