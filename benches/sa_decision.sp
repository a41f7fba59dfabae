sa_decision: preamplifier gain, output common mode and latch decision time at the bounce's low edge

.param drop=0.05
.param vsupply={vdd-drop}
.param vref={vdd-0.3}
.param dv=0.02

* supply, lowered by drop for the first run
vsup vsrc 0 {vsupply}
rsup vsrc vdd 1

* reference through 1 kohm, with one column's share of the decoupling
vref vrefsrc 0 {vref}
rref vrefsrc vrefdec 1k
xcdec vrefdec 0 cap_cmim w=26u l=26u
rvref vrefdec vref 10

* read bitline from a dc source through 5 kohm, input difference +dv, -dv, +dv
vrbl rblsrc 0 pwl(0 {vref+dv} 17n {vref+dv} 17.2n {vref-dv} 37n {vref-dv} 37.2n {vref+dv})
rrbl rblsrc rbl 5k
xcrbl rbl 0 cparasitic c=14f

* strobes from kit buffers, 10 ohm of wire into each pin for the charge
vpae paesrc 0 pulse(0 {vsupply} 2n 0.15n 0.15n 7n 20n)
rpae paesrc paein 100
xbpae paebuf paein vdd 0 sg13g2_buf_4
rpaew paebuf pae 10
vpre presrc 0 pulse(0 {vsupply} 3n 0.15n 0.15n 7n 20n)
rpre presrc prein 100
xbpre prebuf prein vdd 0 sg13g2_buf_4
rprew prebuf pre_n 10
vsae saesrc 0 pulse(0 {vsupply} 7n 0.15n 0.15n 5n 20n)
rsae saesrc saein 100
xbsae saebuf saein vdd 0 sg13g2_buf_4
rsaew saebuf sae 10

xdut rbl vref pre_n pae sae sdata vdd vdd 0 sense_amp
xload sdataout sdata vdd 0 sg13g2_buf_1

* start with sdata high so that the first decision is a real transition
.ic v(sdata)=1

.save v(vdd) v(rblsrc) v(rbl) v(vref) v(vrefdec) v(sdata) v(sae) v(saebuf) v(pae) v(paebuf) v(pre_n) v(prebuf) v(xdut.outp) v(xdut.outn)
.tran 10p 62n

.control
set first = 1
repeat 2
  run
  let top = v(vdd)[0]
  let half = top/2
  let ipae = (v(paebuf) - v(pae))/10
  let ipre = (v(prebuf) - v(pre_n))/10
  let isae = (v(saebuf) - v(sae))/10
  let iref = (v(vrefdec) - v(vref))/10
  let dout = v(xdut.outp) - v(xdut.outn)
  let din = v(rbl) - v(vref)
  let cm = top - (v(xdut.outp) + v(xdut.outn))/2

  * decisions: a one in the second cycle, a zero in the third
  meas tran tsae1 when v(sae)=$&half rise=2
  meas tran tsae2 when v(sae)=$&half rise=3
  meas tran tone when v(sdata)=$&half rise=1
  meas tran tzero when v(sdata)=$&half fall=2
  let one = (tone - tsae1)*1e9
  let zero = (tzero - tsae2)*1e9
  let worst = max(one, zero)

  * preamplifier 0.1 ns before the strobe
  let ts1 = tsae1 - 0.1e-9
  let ts2 = tsae2 - 0.1e-9
  meas tran out1 find dout at=$&ts1
  meas tran out2 find dout at=$&ts2
  meas tran in1 find din at=$&ts1
  meas tran in2 find din at=$&ts2
  meas tran cm1 find cm at=$&ts1
  meas tran cm2 find cm at=$&ts2
  let gain = (out2 - out1)/(in2 - in1)
  let cmmv = 1000*max(cm1, cm2)
  let inone = 1000*in1
  let inzero = 1000*in2

  * reference: dip at the strobe and charge drawn from the enable to the strobe
  meas tran vrefidle find v(vref) at=21.9n
  meas tran vrefsense find v(vref) at=$&ts1
  meas tran qref integ iref from=22n to=$&ts1
  let dip = 1000*(vrefidle - vrefsense)
  let qfc = 1e15*qref

  * precharge on-resistance from its divider with the 5 kohm source, as a time constant on 110 fF
  meas tran vpre find v(rbl) at=22.9n
  meas tran vsrc find v(rblsrc) at=22.9n
  let ron = 5e3*(top - vpre)/(vpre - vsrc)
  let tau = ron*110e-15*1e9

  * strobe input capacitance from the charge of one rising edge
  meas tran qpae integ ipae from=21.9n to=23n
  meas tran qpre integ ipre from=22.9n to=24n
  meas tran qsae integ isae from=26.9n to=28n
  let cpae = 1e15*qpae/top
  let cpre = 1e15*qpre/top
  let csae = 1e15*qsae/top

  if $first = 1
    echo preamp_gain = $&gain
    echo preamp_cm_below_vdd_mv = $&cmmv
    echo decision_one_ns = $&one
    echo decision_zero_ns = $&zero
    echo decision_ns = $&worst
    echo input_one_mv = $&inone
    echo input_zero_mv = $&inzero
    echo vref_dip_mv = $&dip
    echo vref_charge_fc = $&qfc
    echo precharge_tau_ns = $&tau
    echo pae_cin_ff = $&cpae
    echo pre_n_cin_ff = $&cpre
    echo sae_cin_ff = $&csae
    alterparam drop=0
    reset
    set first = 0
  else
    echo preamp_gain_nominal = $&gain
    echo preamp_cm_below_vdd_nominal_mv = $&cmmv
    echo decision_nominal_ns = $&worst
  end
end
.endc
.end
