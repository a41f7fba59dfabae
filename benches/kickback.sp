kickback of the sense amplifier on a floating read bitline
.include spice/column.spice
.include benches/column_rig.inc

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write a one to row 0 and a zero to row 1, read the one, then the zero
vwdata wdata_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 9.8n 1u)
vrd rd_src 0 pulse(0 {vdd} 45n 0.2n 0.2n 9.8n 20n)
vrwlen0 rwlen0_src 0 pulse(0 {vdd} 45n 0.2n 0.2n 19.8n 1u)
vrwlen1 rwlen1_src 0 pulse(0 {vdd} 65n 0.2n 0.2n 19.8n 1u)
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

* the same column with its sense amplifier idle: PAE and SAE held low, PRE_N and the wordlines shared
xidle wwl0 wwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wdata_buf pre_n 0 0 vref sdata_idle vdd_pin vdd_pin 0 column
xseq_in_idle sdata_idle_seq sdata_idle vdd_pin 0 sg13g2_buf_1

.save v(xrig.xcol.rbl) v(xidle.rbl) v(pre_n) v(vdd_pin) v(sdata)
.tran 50p 85n

.control
run
let half = v(vdd_pin)[0] / 2

* floating window of the zero's read: precharge release to its restart
meas tran release when v(pre_n)=$&half rise=1 td=64n
meas tran restart when v(pre_n)=$&half fall=1 td=66n
let kick = abs(v(xrig.xcol.rbl) - v(xidle.rbl))
meas tran kick_peak max kick from=release to=restart
meas tran kick_at_release find kick at=release
let kickback_mv = kick_peak * 1000
let kick_release_mv = kick_at_release * 1000
echo kickback_mv = $&kickback_mv
echo kick_release_mv = $&kick_release_mv

* the zero must still read as a zero
meas tran sdata_end find v(sdata) at=80n
let zero_read_high = sdata_end gt half
echo zero_read_high = $&zero_read_high
.endc
.end
