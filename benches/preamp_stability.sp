preamp_stability: hysteresis of the preamplifier's cross-coupled load on slow dc sweeps

.param vref={vdd-0.3}

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* reference and read bitline, the bitline swept about the reference
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k
vdiff rblsrc vref 0
rrbl rblsrc rbl 5k

* enabled and released, latch idle as the preamplifier's load
vpae pae 0 {vdd}
vpre pre_n 0 {vdd}
vsae sae 0 0

xdut rbl vref pre_n pae sae sdata vdd vdd 0 sense_amp
xload sdataout sdata vdd 0 sg13g2_buf_1

.save v(xdut.outp) v(xdut.outn) v(rbl) v(vref)

.control
* 0.05 mV steps, up then down; each point starts from the last, so a latching load shows as two crossings
dc vdiff -0.02 0.02 0.00005
let out_up = v(xdut.outp) - v(xdut.outn)
meas dc cross_up when out_up=0 cross=1
let gain_up = deriv(out_up)
meas dc gain_at_zero find gain_up when out_up=0 cross=1
set up_v = $&cross_up
set gain = $&gain_at_zero
dc vdiff 0.02 -0.02 -0.00005
let out_down = v(xdut.outp) - v(xdut.outn)
meas dc cross_down when out_down=0 cross=1

let hysteresis_mv = abs($up_v - cross_down) * 1000
let crossing_mv = $up_v * 1000
echo hysteresis_mv = $&hysteresis_mv
echo crossing_mv = $&crossing_mv
echo preamp_dc_gain = $gain
.endc
.end
