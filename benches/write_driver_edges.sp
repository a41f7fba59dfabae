write_driver edges into one column of cells

.option method=gear reltol=1e-4

* core supply at the low edge of the bounce
vvdd vdd_src 0 {vdd-0.05}
rvdd vdd_src vdd 1

* the sequencer's output cell drives WDATA
vin in_src 0 pwl(0 0 3n 0 3.15n {vdd-0.05} 13n {vdd-0.05} 13.15n 0)
rin in_src in 100
xbuf wdata in vdd 0 sg13g2_buf_1

xdut wdata wbl vdd 0 write_driver

* load: 16 cells of the column and 10 fF of bitline wire
* x0 is written, a one and then a zero, the others hold with WWL low
vwwl wwl_src 0 pwl(0 0 1n 0 1.2n {vddh} 21n {vddh} 21.2n 0)
rwwl wwl_src wwl 100
vrbl rbl_src 0 {vdd-0.05}
rrbl rbl_src rbl 100
xc_wire wbl 0 cparasitic C=10f
x0 wwl wbl 0 rbl 0 gc_cell
x1 0 wbl 0 rbl 0 gc_cell
x2 0 wbl 0 rbl 0 gc_cell
x3 0 wbl 0 rbl 0 gc_cell
x4 0 wbl 0 rbl 0 gc_cell
x5 0 wbl 0 rbl 0 gc_cell
x6 0 wbl 0 rbl 0 gc_cell
x7 0 wbl 0 rbl 0 gc_cell
x8 0 wbl 0 rbl 0 gc_cell
x9 0 wbl 0 rbl 0 gc_cell
x10 0 wbl 0 rbl 0 gc_cell
x11 0 wbl 0 rbl 0 gc_cell
x12 0 wbl 0 rbl 0 gc_cell
x13 0 wbl 0 rbl 0 gc_cell
x14 0 wbl 0 rbl 0 gc_cell
x15 0 wbl 0 rbl 0 gc_cell

* a storage node has no DC path, so the operating point needs its start
.ic v(x0.sn)=0 v(x1.sn)=0 v(x2.sn)=0 v(x3.sn)=0 v(x4.sn)=0 v(x5.sn)=0 v(x6.sn)=0 v(x7.sn)=0 v(x8.sn)=0 v(x9.sn)=0 v(x10.sn)=0 v(x11.sn)=0 v(x12.sn)=0 v(x13.sn)=0 v(x14.sn)=0 v(x15.sn)=0

.save v(wdata) v(wbl) v(vdd) v(x0.sn)
.tran 10p 23n

.control
run
let core_half = v(vdd)[0]/2
let core90 = 0.9*v(vdd)[0]
let core10 = 0.1*v(vdd)[0]
meas tran data_rise when v(wdata)=core_half rise=1
meas tran data_fall when v(wdata)=core_half fall=1
meas tran wbl_rise90 when v(wbl)=core90 rise=1
meas tran wbl_rise10 when v(wbl)=core10 rise=1
meas tran wbl_fall10 when v(wbl)=core10 fall=1
meas tran wbl_fall90 when v(wbl)=core90 fall=1
meas tran sn_one find v(x0.sn) at=12.5n
meas tran sn_zero find v(x0.sn) at=20.5n
meas tran core_level find v(vdd) at=12.5n

let rise_delay_ns = (wbl_rise90-data_rise)*1e9
let rise_ns = (wbl_rise90-wbl_rise10)*1e9
let fall_delay_ns = (wbl_fall10-data_fall)*1e9
let fall_ns = (wbl_fall10-wbl_fall90)*1e9
let one_deficit_mv = (core_level-sn_one)*1e3
let zero_written_mv = sn_zero*1e3
echo rise_delay_ns = $&rise_delay_ns
echo rise_ns = $&rise_ns
echo fall_delay_ns = $&fall_delay_ns
echo fall_ns = $&fall_ns
echo one_deficit_mv = $&one_deficit_mv
echo zero_written_mv = $&zero_written_mv
.endc
.end
