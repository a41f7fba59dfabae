wwl_driver flip and edges into one row of cells

.option method=gear reltol=1e-4

* core supply at the low edge of the bounce, where the shifter's pull-downs are weakest
vvdd vdd_src 0 {vdd-0.05}
rvdd vdd_src vdd 1
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 1

* the sequencer's output cell drives WWLEN
vin in_src 0 pwl(0 0 2n 0 2.15n {vdd-0.05} 12n {vdd-0.05} 12.15n 0)
rin in_src in 100
xbuf wwlen in vdd 0 sg13g2_buf_1

xdut wwlen wwl vdd vddh 0 wwl_driver

* load: 16 cells of the row and 15 fF of wordline wire
* x0 writes a one from its WBL at VDD, the others hold zeros
vwbl wbl_src 0 {vdd-0.05}
rwbl wbl_src wbl_one 100
vrbl rbl_src 0 {vdd-0.05}
rrbl rbl_src rbl 100
xc_wire wwl 0 cparasitic C=15f
x0 wwl wbl_one 0 rbl 0 gc_cell
x1 wwl 0 0 rbl 0 gc_cell
x2 wwl 0 0 rbl 0 gc_cell
x3 wwl 0 0 rbl 0 gc_cell
x4 wwl 0 0 rbl 0 gc_cell
x5 wwl 0 0 rbl 0 gc_cell
x6 wwl 0 0 rbl 0 gc_cell
x7 wwl 0 0 rbl 0 gc_cell
x8 wwl 0 0 rbl 0 gc_cell
x9 wwl 0 0 rbl 0 gc_cell
x10 wwl 0 0 rbl 0 gc_cell
x11 wwl 0 0 rbl 0 gc_cell
x12 wwl 0 0 rbl 0 gc_cell
x13 wwl 0 0 rbl 0 gc_cell
x14 wwl 0 0 rbl 0 gc_cell
x15 wwl 0 0 rbl 0 gc_cell

* a storage node has no DC path, so the operating point needs its start
.ic v(x0.sn)=0 v(x1.sn)=0 v(x2.sn)=0 v(x3.sn)=0 v(x4.sn)=0 v(x5.sn)=0 v(x6.sn)=0 v(x7.sn)=0 v(x8.sn)=0 v(x9.sn)=0 v(x10.sn)=0 v(x11.sn)=0 v(x12.sn)=0 v(x13.sn)=0 v(x14.sn)=0 v(x15.sn)=0

.save v(wwlen) v(wwl) v(vdd) v(vddh) v(x0.sn)
.tran 10p 20n

.control
run
let core_half = v(vdd)[0]/2
let high90 = 0.9*v(vddh)[0]
let high10 = 0.1*v(vddh)[0]
meas tran en_rise when v(wwlen)=core_half rise=1
meas tran en_fall when v(wwlen)=core_half fall=1
meas tran wwl_rise90 when v(wwl)=high90 rise=1
meas tran wwl_rise10 when v(wwl)=high10 rise=1
meas tran wwl_fall10 when v(wwl)=high10 fall=1
meas tran wwl_top find v(wwl) at=11.5n
meas tran vddh_top find v(vddh) at=11.5n
meas tran sn_top find v(x0.sn) at=11.5n
meas tran wwl_bottom max v(wwl) from=19n to=20n

let rise_delay_ns = (wwl_rise90-en_rise)*1e9
let rise_ns = (wwl_rise90-wwl_rise10)*1e9
let fall_delay_ns = (wwl_fall10-en_fall)*1e9
let high_deficit_mv = (vddh_top-wwl_top)*1e3
let low_v = wwl_bottom
let one_written_v = sn_top
echo rise_delay_ns = $&rise_delay_ns
echo rise_ns = $&rise_ns
echo fall_delay_ns = $&fall_delay_ns
echo high_deficit_mv = $&high_deficit_mv
echo low_v = $&low_v
echo one_written_v = $&one_written_v
.endc
.end
