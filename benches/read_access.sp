read access of one column, RWL at 50% to SDATA at 50%
.include spice/column.spice
.include benches/column_rig.inc

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write a one to row 0 and a zero to row 1, then read 1, 0 and 1 of them
vwdata wdata_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 9.8n 1u)
vrd rd_src 0 pulse(0 {vdd} 45n 0.2n 0.2n 9.8n 20n)
vrwlen0 rwlen0_src 0 pulse(0 {vdd} 65n 0.2n 0.2n 19.8n 1u)
vrwlen1 rwlen1_src 0 pwl(0 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd})
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
* sequencer input cell
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

.save v(sdata) v(vref) v(vdd_pin) v(rwl0) v(rwl1) v(sae)
.csparam vref_decoupling_um2={vref_decoupling_um2}
.csparam array_um2={array_um2}
.include benches/column_steps.inc
.tran 50p 105n

.control
run
let half = v(vdd_pin)[0] / 2

meas tran rwl_one when v(rwl0)=$&half rise=1 td=60n
meas tran sdata_one when v(sdata)=$&half rise=1 td=60n
meas tran rwl_zero when v(rwl1)=$&half rise=1 td=80n
meas tran sdata_zero when v(sdata)=$&half fall=1 td=80n
let access_one_ns = (sdata_one - rwl_one) * 1e9
let access_zero_ns = (sdata_zero - rwl_zero) * 1e9
compose access_both values $&access_one_ns $&access_zero_ns
let access_ns = vecmax(access_both)
echo access_one_ns = $&access_one_ns
echo access_zero_ns = $&access_zero_ns
echo access_ns = $&access_ns

* VREF against its settled value before the read of the one
meas tran vref_rest find v(vref) at=64n
meas tran sae_one when v(sae)=$&half rise=1 td=65n
meas tran vref_sae find v(vref) at=sae_one
let vref_dip_mv = (vref_rest - vref_sae) * 1000
echo vref_dip_mv = $&vref_dip_mv
echo vref_decoupling_um2 = $&vref_decoupling_um2
echo array_um2 = $&array_um2
.endc
.end
