gc_cell storage node leakage, write levels and read current

* abstol is lowered because the leakage currents read here are picoamperes
.option method=gear reltol=1e-4 abstol=1e-15

* write a one into x1 and x2 and a zero into x3, then hold them
vwwl wwl_src 0 pwl(0 0 1n 0 1.2n {vddh} 100n {vddh} 100.2n 0)
rwwl wwl_src wwl 100

* x1 gets a 0.1 V step at 40 ns to measure the storage capacitance, and its WBL falls at 150 ns
vwbl1 wbl1_src 0 pwl(0 {vdd} 40n {vdd} 40.2n {vdd-0.1} 70n {vdd-0.1} 70.2n {vdd} 150n {vdd} 150.2n 0)
rwbl1 wbl1_src wbl1_meter 100
vmeter1 wbl1_meter wbl1 0
vwbl2 wbl2_src 0 {vdd}
rwbl2 wbl2_src wbl2 100
vwbl3 wbl3_src 0 pwl(0 0 150n 0 150.2n {vdd})
rwbl3 wbl3_src wbl3 100

vrbl rbl_src 0 {vdd}
rrbl rbl_src rbl 10
x1 wwl wbl1 0 rbl 0 gc_cell
x2 wwl wbl2 0 rbl 0 gc_cell
x3 wwl wbl3 0 rbl 0 gc_cell

* read current with SN held at 0.8 V through the write device
vwwl4 wwl4_src 0 {vddh}
rwwl4 wwl4_src wwl4 100
vwbl4 wbl4_src 0 0.8
rwbl4 wbl4_src wbl4 100
vrwl4 rwl4_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrwl4 rwl4_src rwl4 100
vrbl4 rbl4_src 0 {vdd}
rrbl4 rbl4_src rbl4_meter 10
vmeter4 rbl4_meter rbl4 0
x4 wwl4 wbl4 rwl4 rbl4 0 gc_cell

* a storage node has no DC path, so the operating point needs its start
.ic v(x1.sn)=0 v(x2.sn)=0 v(x3.sn)=0 v(x4.sn)=0

.save v(x1.sn) v(x2.sn) v(x3.sn) v(x4.sn) i(vmeter1) i(vmeter4)
.tran 0.1n 2.2u

.control
run

* gate leakage at SN = vdd, with the write device on
meas tran gate_leak avg i(vmeter1) from=20n to=38n
meas tran q_step integ i(vmeter1) from=39n to=65n
meas tran sn_before find v(x1.sn) at=39n
meas tran sn_after find v(x1.sn) at=65n
let c_sn = q_step/(sn_after-sn_before)

meas tran sn_held find v(x2.sn) at=95n
meas tran sn_one find v(x2.sn) at=140n
meas tran sn_wbl_high find v(x1.sn) at=149n
meas tran sn_wbl_low find v(x1.sn) at=170n

* hold from 0.2 to 2.2 us
meas tran one_low_start find v(x1.sn) at=200n
meas tran one_low_end find v(x1.sn) at=2.2u
meas tran one_high_start find v(x2.sn) at=200n
meas tran one_high_end find v(x2.sn) at=2.2u
meas tran zero_start find v(x3.sn) at=200n
meas tran zero_end find v(x3.sn) at=2.2u
let droop_low = (one_low_start-one_low_end)/2
let droop_high = (one_high_start-one_high_end)/2
let rise_zero = (zero_end-zero_start)/2

meas tran read_current avg i(vmeter4) from=35n to=45n
meas tran sn_read find v(x4.sn) at=40n

let c_sn_ff = c_sn*1e15
let storage_gate_leak_pa = gate_leak*1e12
let sn_leak_pa = c_sn*droop_low*1e18
let write_device_leak_pa = c_sn*(droop_low-droop_high)*1e18
let droop_mv_per_us = droop_low*1e3
let zero_rise_mv_per_us = rise_zero*1e3
let one_written_v = sn_one
let wwl_kick_mv = (sn_held-sn_one)*1e3
let wbl_kick_mv = (sn_wbl_high-sn_wbl_low)*1e3
let read_ua = read_current*1e6
let read_sn_v = sn_read
echo c_sn_ff = $&c_sn_ff
echo storage_gate_leak_pa = $&storage_gate_leak_pa
echo sn_leak_pa = $&sn_leak_pa
echo write_device_leak_pa = $&write_device_leak_pa
echo droop_mv_per_us = $&droop_mv_per_us
echo zero_rise_mv_per_us = $&zero_rise_mv_per_us
echo one_written_v = $&one_written_v
echo wwl_kick_mv = $&wwl_kick_mv
echo wbl_kick_mv = $&wbl_kick_mv
echo read_ua = $&read_ua
echo read_sn_v = $&read_sn_v
.endc
.end
