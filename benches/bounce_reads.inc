* reads of a one and a zero, each with one bounce edge at its release or SAE, for
* sweep_bounce.sp and hold_bounce.sp, which set write_one and sn_start
.include spice/column.spice
.include benches/column_rig.inc

* supply through the package; one edge of the bounce's 100 mV, 1 ns, per read, rising from the
* low level (direction 1) or falling from the high one (-1); quiet=1 leaves the supply flat
.param vlow={vdd-0.05}
.param direction=1
.param quiet=1
.param before={vdd-0.05*direction}
.param after={vdd-0.05*direction+0.1*direction*(1-quiet)}
.param edge_one=50n
.param edge_zero=90n
vvdd vdd_src 0 pwl(0 {vlow} 36n {vlow} 37n {before} {edge_one} {before} {edge_one+1n} {after}
+ 72n {after} 73n {before} {edge_zero} {before} {edge_zero+1n} {after} 120n {after})
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write a one to row 0 and a zero to row 1 at the bounce's low edge; with write_one=0 row 0
* keeps the level that sn_start gives it
vwdata wdata_src 0 pulse(0 {vlow} 5n 0.2n 0.2n 19.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vlow*write_one} 5n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vlow} 25n 0.2n 0.2n 9.8n 1u)

* read row 0 from 45 ns and row 1 from 85 ns, each sampled at the rising edge 20 ns later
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

* the output latch starts low, so the read of the one must flip it
.ic v(xrig.xcol.xcell0.sn)={sn_start} v(xrig.xcol.xcell1.sn)=0 v(sdata)=0
.save v(rd) v(pre_n) v(sae) v(sdata_seq) v(vdd_pin)

.control
set failures = 0
set worst = 100
let period = 20e-9
let setup = 0.4e-9

* a quiet run at each starting level finds the release and SAE of both reads
foreach direction 1 -1
  alterparam direction = $direction
  alterparam quiet = 1
  reset
  tran 50p 110n
  let half = v(vdd_pin)[0] / 2
  meas tran release_one when v(pre_n)=$&half rise=1 td=44n
  meas tran release_zero when v(pre_n)=$&half rise=1 td=84n
  meas tran sae_one when v(sae)=$&half rise=1 td=44n
  meas tran sae_zero when v(sae)=$&half rise=1 td=84n
  if $direction eq 1
    set rise_release_one = $&release_one
    set rise_release_zero = $&release_zero
    set rise_sae_one = $&sae_one
    set rise_sae_zero = $&sae_zero
  else
    set fall_release_one = $&release_one
    set fall_release_zero = $&release_zero
    set fall_sae_one = $&sae_one
    set fall_sae_zero = $&sae_zero
  end
end

* each edge centred on each instant of both reads
foreach case 1 2 3 4
  if $case eq 1
    alterparam direction = 1
    set name = rise_release
    set time_one = $rise_release_one
    set time_zero = $rise_release_zero
  end
  if $case eq 2
    alterparam direction = 1
    set name = rise_sae
    set time_one = $rise_sae_one
    set time_zero = $rise_sae_zero
  end
  if $case eq 3
    alterparam direction = -1
    set name = fall_release
    set time_one = $fall_release_one
    set time_zero = $fall_release_zero
  end
  if $case eq 4
    alterparam direction = -1
    set name = fall_sae
    set time_one = $fall_sae_one
    set time_zero = $fall_sae_zero
  end
  let edge_one = $time_one - 0.5e-9
  let edge_zero = $time_zero - 0.5e-9
  alterparam quiet = 0
  alterparam edge_one = $&edge_one
  alterparam edge_zero = $&edge_zero
  reset
  tran 50p 110n
  let half = v(vdd_pin)[0] / 2
  meas tran rd_one when v(rd)=$&half rise=1 td=44n
  meas tran rd_zero when v(rd)=$&half rise=1 td=84n
  let sample_one = rd_one + period - setup
  let sample_zero = rd_zero + period - setup
  meas tran level_one find v(sdata_seq) at=$&sample_one
  meas tran level_zero find v(sdata_seq) at=$&sample_zero
  meas tran sdata_one when v(sdata_seq)=$&half rise=1 td=44n
  meas tran sdata_zero when v(sdata_seq)=$&half fall=1 td=84n
  let wrong = (level_one lt half) + (level_zero gt half)
  let left = min(sample_one - sdata_one, sample_zero - sdata_zero) * 1e9
  echo errors_$name = $&wrong
  echo sample_left_$name = $&left
  let total = $failures + wrong
  set failures = $&total
  let lowest = min($worst, left)
  set worst = $&lowest
end

echo sweep_errors = $failures
echo worst_sample_left_ns = $worst
.endc
