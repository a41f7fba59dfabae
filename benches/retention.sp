retention of one column with the clock stopped
.include spice/column.spice
.include benches/column_rig.inc

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* a one in row 0 held with WBL low, read at 20 and 100 us; then WBL goes high
* over the zero in row 1, which is read 20 and 100 us later
.param t1=20.03u t2=100.03u t3=120.1u t4=200.1u twbl=100.07u
vwdata wdata_src 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0 {twbl} 0 {twbl+0.2n} {vdd})
vwwlen0 wwlen0_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 1)
vwwlen1 wwlen1_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 9.8n 1)
vrd rd_src 0 pwl(0 0
+ {t1} 0 {t1+0.2n} {vdd} {t1+10n} {vdd} {t1+10.2n} 0
+ {t2} 0 {t2+0.2n} {vdd} {t2+10n} {vdd} {t2+10.2n} 0
+ {t3} 0 {t3+0.2n} {vdd} {t3+10n} {vdd} {t3+10.2n} 0
+ {t4} 0 {t4+0.2n} {vdd} {t4+10n} {vdd} {t4+10.2n} 0)
vrwlen0 rwlen0_src 0 pwl(0 0
+ {t1} 0 {t1+0.2n} {vdd} {t1+20n} {vdd} {t1+20.2n} 0
+ {t2} 0 {t2+0.2n} {vdd} {t2+20n} {vdd} {t2+20.2n} 0)
vrwlen1 rwlen1_src 0 pwl(0 0
+ {t3} 0 {t3+0.2n} {vdd} {t3+20n} {vdd} {t3+20.2n} 0
+ {t4} 0 {t4+0.2n} {vdd} {t4+20n} {vdd} {t4+20.2n} 0)
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

.save v(sdata) v(vdd_pin) v(xrig.xcol.xcell0.sn) v(xrig.xcol.xcell1.sn)
* trapezoidal steps, since gear with 20 ns steps stalled on the supply inductor at ss_cold; steps of
* up to 100 ns through the holds gave the same figures as 20 ns within 0.003 mV at every corner, in
* half the CPU time (design notes, CI time)
.option method=trap
.tran 50p 200.13u 0 100n

.control
run
let high = v(vdd_pin)[0]

* SDATA once each read has settled, as a share of the supply
meas tran one_20 find v(sdata) at=20.05u
meas tran one_100 find v(sdata) at=100.05u
meas tran zero_20 find v(sdata) at=120.12u
meas tran zero_100 find v(sdata) at=200.12u
let share_one_20 = one_20 / high
let share_one_100 = one_100 / high
let share_zero_20 = zero_20 / high
let share_zero_100 = zero_100 / high

* a level between 20 and 80% of the supply is undecided and counts as an error
let errors_20us = (share_one_20 lt 0.8) + (share_zero_20 gt 0.2)
let errors_100us = (share_one_100 lt 0.8) + (share_zero_100 gt 0.2)
echo errors_20us = $&errors_20us
echo errors_100us = $&errors_100us

* storage node drift over each 20 us hold
meas tran sn_one_start find v(xrig.xcol.xcell0.sn) at=40n
meas tran sn_one_end find v(xrig.xcol.xcell0.sn) at=20.03u
meas tran sn_zero_start find v(xrig.xcol.xcell1.sn) at=100.08u
meas tran sn_zero_end find v(xrig.xcol.xcell1.sn) at=120.1u
let droop_one_mv = (sn_one_start - sn_one_end) * 1000
let rise_zero_mv = (sn_zero_end - sn_zero_start) * 1000
let sn_one_written_v = sn_one_start
echo droop_one_mv = $&droop_one_mv
echo rise_zero_mv = $&rise_zero_mv
echo sn_one_written_v = $&sn_one_written_v
.endc
.end
