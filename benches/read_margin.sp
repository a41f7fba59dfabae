read margin of one column at the bounce's low edge, from RD to the sequencer's sampling edge
.include spice/column.spice
.include benches/column_rig.inc

* supply held at the bounce's low edge, through the package
.param vlow={vdd-0.05}
vvdd vdd_src 0 {vlow}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write a one to row 0 and a zero to row 1, then read 0, 1 and 0; the last two are measured
vwdata wdata_src 0 pulse(0 {vlow} 5n 0.2n 0.2n 19.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vlow} 5n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vlow} 25n 0.2n 0.2n 9.8n 1u)
vrd rd_src 0 pulse(0 {vlow} 45n 0.2n 0.2n 9.8n 20n)
vrwlen0 rwlen0_src 0 pulse(0 {vlow} 65n 0.2n 0.2n 19.8n 1u)
vrwlen1 rwlen1_src 0 pwl(0 0 45n 0 45.2n {vlow} 65n {vlow} 65.2n 0 85n 0 85.2n {vlow} 105n {vlow})
rwdata wdata_src wdata 100
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rrd rd_src rd 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100

xrig wwlen0 wwlen1 rwlen0 rwlen1 wdata rd vref sdata vdd_pin vddh_pin 0
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle column_rig
xseq_in sdata_seq sdata vdd_pin 0 sg13g2_buf_1

.save v(rd) v(pre_n) v(rwl0) v(rwl1) v(sae) v(sdata_seq) v(vdd_pin) v(xrig.xtimer.rdd) v(xrig.xtimer.reset_n)
.include benches/column_steps.inc
.tran 50p 106n

.control
run
let half = v(vdd_pin)[0] / 2

* 50 MHz clock; setup of the sequencer's sg13g2_dfrbp_1 in the slow 1.08 V Liberty at a 0.5 ns data slew
let period = 20e-9
let setup = 0.4e-9

* the one's read from 65 ns, the zero's from 85 ns
meas tran rd_one when v(rd)=$&half rise=1 td=60n
meas tran release_one when v(pre_n)=$&half rise=1 td=60n
meas tran rwl_one when v(rwl0)=$&half rise=1 td=60n
meas tran sae_one when v(sae)=$&half rise=1 td=60n
meas tran sdata_one when v(sdata_seq)=$&half rise=1 td=60n
meas tran rd_zero when v(rd)=$&half rise=1 td=80n
meas tran release_zero when v(pre_n)=$&half rise=1 td=80n
meas tran rwl_zero when v(rwl1)=$&half rise=1 td=80n
meas tran sae_zero when v(sae)=$&half rise=1 td=80n
meas tran sdata_zero when v(sdata_seq)=$&half fall=1 td=80n

let release_ns = (release_one - rd_one) * 1e9
let rwl_ns = (rwl_one - rd_one) * 1e9
let sae_one_ns = (sae_one - rd_one) * 1e9
let sae_zero_ns = (sae_zero - rd_zero) * 1e9
let sdata_one_ns = (sdata_one - rd_one) * 1e9
let sdata_zero_ns = (sdata_zero - rd_zero) * 1e9
echo release_ns = $&release_ns
echo rwl_ns = $&rwl_ns
echo sae_one_ns = $&sae_one_ns
echo sae_zero_ns = $&sae_zero_ns
echo sdata_one_ns = $&sdata_one_ns
echo sdata_zero_ns = $&sdata_zero_ns

* the read loop's bounds in flow/daylong_sequencer.sdc
let rd_to_sdata_max_ns = max(sdata_one_ns, sdata_zero_ns)
let rd_to_sdata_min_ns = min(sdata_one_ns, sdata_zero_ns)
echo rd_to_sdata_max_ns = $&rd_to_sdata_max_ns
echo rd_to_sdata_min_ns = $&rd_to_sdata_min_ns

* SDATA settled before SAE ends, SDATA before the next rising edge less the register's setup,
* and the timer re-armed (release chain and end signal back) before the next RD
meas tran sae_one_fall when v(sae)=$&half fall=1 td=65n
meas tran sae_zero_fall when v(sae)=$&half fall=1 td=85n
meas tran rdd_one_fall when v(xrig.xtimer.rdd)=$&half fall=last from=66n to=85n
meas tran rdd_zero_fall when v(xrig.xtimer.rdd)=$&half fall=last from=86n to=105n
meas tran end_one when v(xrig.xtimer.reset_n)=$&half rise=last from=66n to=85n
meas tran end_zero when v(xrig.xtimer.reset_n)=$&half rise=last from=86n to=105n
let strobe_left = min(sae_one_fall - sdata_one, sae_zero_fall - sdata_zero)
let sample_left = min(rd_one + period - setup - sdata_one, rd_zero + period - setup - sdata_zero)
let rearm_one = max(rdd_one_fall, end_one)
let rearm_zero = max(rdd_zero_fall, end_zero)
let rearm_left = min(rd_one + period - rearm_one, rd_zero + period - rearm_zero)
let margin_strobe_ns = strobe_left * 1e9
let margin_sample_ns = sample_left * 1e9
let margin_rearm_ns = rearm_left * 1e9
echo margin_strobe_ns = $&margin_strobe_ns
echo margin_sample_ns = $&margin_sample_ns
echo margin_rearm_ns = $&margin_rearm_ns
.endc
.end
