model_column_read: one column reads a stored zero, a one and a zero, the storage nodes set at the written levels
.include spice/column.spice
.include benches/column_rig.inc

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* no write: row 0 holds a one and row 1 a zero from the start, at the levels that measure/model.py
* fills in from the cell's own write; reads of rows 1, 0 and 1 from 5, 25 and 45 ns
vwdata wdata 0 0
vwwlen0 wwlen0 0 0
vwwlen1 wwlen1 0 0
vrd rd_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
vrwlen0 rwlen0_src 0 pwl(0 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0)
vrwlen1 rwlen1_src 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd})
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
* sequencer input cell
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

.ic v(xrig.xcol.xcell0.sn)=@SN_ONE@ v(xrig.xcol.xcell1.sn)=@SN_ZERO@
.save v(sdata) v(vdd_pin) v(rwl0) v(rwl1)
.include benches/column_steps.inc
.tran 50p 65n

.control
run
let half = v(vdd_pin)[0] / 2

* each read's window ends at the next RD
meas tran rwl_one when v(rwl0)=$&half rise=1 td=20n
meas tran rwl_zero when v(rwl1)=$&half rise=1 td=40n
meas tran one_level find v(sdata) at=45n
meas tran zero_level find v(sdata) at=65n
let one_window_ns = (45e-9 - rwl_one) * 1e9
let zero_window_ns = (65e-9 - rwl_zero) * 1e9
let one_level_v = one_level
let zero_level_v = zero_level
echo one_window_ns = $&one_window_ns
echo zero_window_ns = $&zero_window_ns
echo one_level_v = $&one_level_v
echo zero_level_v = $&zero_level_v
let supply_v = v(vdd_pin)[0]
echo supply_v = $&supply_v

meas tran sdata_one when v(sdata)=$&half rise=1 td=20n
meas tran sdata_zero when v(sdata)=$&half fall=1 td=40n
let access_one_ns = (sdata_one - rwl_one) * 1e9
let access_zero_ns = (sdata_zero - rwl_zero) * 1e9
echo access_one_ns = $&access_one_ns
echo access_zero_ns = $&access_zero_ns
.endc
.end
