read_waveforms: a read of a one and of a zero with a falling bounce edge at SAE, for the datasheet's plot
.include spice/column.spice
.include benches/column_rig.inc

* supply through the package, at the high level of the bounce until each read's edge
.param vlow={vdd-0.05}
.param quiet=1
.param edge_one=50n
.param edge_zero=90n
.param after={vdd+0.05-0.1*(1-quiet)}
vvdd vdd_src 0 pwl(0 {vlow} 36n {vlow} 37n {vdd+0.05} {edge_one} {vdd+0.05} {edge_one+1n} {after}
+ 72n {after} 73n {vdd+0.05} {edge_zero} {vdd+0.05} {edge_zero+1n} {after} 120n {after})
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write a one to row 0 and a zero to row 1 at the bounce's low edge
vwdata wdata_src 0 pulse(0 {vlow} 5n 0.2n 0.2n 19.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vlow} 5n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vlow} 25n 0.2n 0.2n 9.8n 1u)

* read row 0 from 45 ns and row 1 from 85 ns
vrd rd_src 0 pwl(0 0 45n 0 45.2n {vlow} 55n {vlow} 55.2n 0 85n 0 85.2n {vlow} 95n {vlow} 95.2n 0)
vrwlen0 rwlen0_src 0 pwl(0 0 45n 0 45.2n {vlow} 65n {vlow} 65.2n 0)
vrwlen1 rwlen1_src 0 pwl(0 0 85n 0 85.2n {vlow} 105n {vlow} 105.2n 0)
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

.ic v(xrig.xcol.xcell0.sn)=0 v(xrig.xcol.xcell1.sn)=0 v(sdata)=0
.save v(rd) v(pre_n) v(rwl0) v(rwl1) v(xrig.xcol.rbl) v(vref) v(sae) v(sdata) v(sdata_seq) v(vdd_pin)

.control
* a quiet run finds SAE of both reads
tran 50p 110n
let half = v(vdd_pin)[0] / 2
meas tran sae_one when v(sae)=$&half rise=1 td=44n
meas tran sae_zero when v(sae)=$&half rise=1 td=84n
let edge_one = sae_one - 0.5e-9
let edge_zero = sae_zero - 0.5e-9

* the falling edge centred on each SAE
alterparam quiet = 0
alterparam edge_one = $&edge_one
alterparam edge_zero = $&edge_zero
reset
tran 20p 110n
let half = v(vdd_pin)[0] / 2
meas tran level_one find v(sdata_seq) at=64.6n
meas tran level_zero find v(sdata_seq) at=104.6n
let wrong = (level_one lt half) + (level_zero gt half)
echo read_errors = $&wrong

set wr_singlescale
set wr_vecnames
wrdata read_waveforms.txt v(rd) v(pre_n) v(rwl0) v(rwl1) v(xrig.xcol.rbl) v(vref) v(sae) v(sdata) v(vdd_pin)
.endc
.end
