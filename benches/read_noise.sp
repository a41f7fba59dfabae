read_noise: input-referred read noise of the preamplifier and the latch's input stage, an estimate from .noise

* ngspice has no periodic noise analysis, so the clocked sense amplifier is linearised at the sensing
* instant and its noise integrated over the band of the sensing window; every figure is an estimate

* sensing instant, the bitline source being the noise input
vsup vdd 0 {vdd}
vref vref 0 {vdd-0.3}
vrbl rbl 0 dc {vdd-0.3} ac 1

* preamplifier on, precharge released, latch strobed
vpae pae 0 {vdd}
vpre pre_n 0 {vdd}
vsae sae 0 {vdd}

xdut rbl vref pre_n pae sae sdata vdd vdd 0 sense_amp
xload sdataout sdata vdd 0 sg13g2_buf_1

* with SAE high the latch's first stage has no dc point, since its drains would charge to vdd and
* starve the pair; a 1 MH choke to 0.2 V holds each drain where the integration runs, the pair in
* saturation and the second stage not yet regenerating, and leaves the drains to integrate at noise
* frequencies (a load that the input-referred figures do not depend on)
vholdp holdp 0 0.2
vholdn holdn 0 0.2
lholdp holdp xdut.xlatch.dp 1meg
lholdn holdn xdut.xlatch.dn 1meg

* read timer on its own supply with the loads of read_timer.sp, for the sensing window
vtsup tvdd 0 {vdd}
vrd rdsrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rrd rdsrc rdin 100
xbrd rd rdin tvdd 0 sg13g2_buf_4
xtimer rd tpae tpre_n twle tsae tvdd 0 read_timer
xcpae tpae 0 cparasitic c=110f
xcpre tpre_n 0 cparasitic c=110f
xcsae tsae 0 cparasitic c=110f
xcwle twle 0 cparasitic c=30f

* the timer's BUSY latch has a balance point; start idle
.ic v(xtimer.busy)=0
.nodeset v(xtimer.busy)=0

.control
* sensing window and its noise band
* the chokes at 1 H for the transient, which stalled at its first step with 1 MH at fs_hot
alter lholdp = 1
alter lholdn = 1
tran 10p 20n
let half = v(tvdd)[0]/2
meas tran window trig v(tpre_n) val=$&half rise=1 targ v(tsae) val=$&half rise=1
let band_high = 1/(2*window)
set band_high = $&band_high

* the precharge restores the bitline every cycle but does not reset the sense amplifier's own
* flicker noise, so the band starts at 1 Hz; from 50 MHz, the read rate, it reads 13% lower at tt
set band_low = 1

alter lholdp = 1e6
alter lholdn = 1e6

* preamplifier alone, at its outputs (plots noise1 and noise2)
noise v(xdut.outp, xdut.outn) vrbl dec 20 $band_low $band_high

* preamplifier and the latch's input stage, at the latch's integrating drains (noise3 and noise4)
noise v(xdut.xlatch.dp, xdut.xlatch.dn) vrbl dec 20 $band_low $band_high

* parts in quadrature; a density that is not positive, or a latch part that is not, stops the
* run with a divide error rather than print a low or zero figure
setplot new
let points = length(noise1.inoise_spectrum)
let preamp_gain = noise1.onoise_spectrum[points-1]/noise1.inoise_spectrum[points-1]
let preamp_power = noise2.inoise_total^2
let total_power = noise4.inoise_total^2
let latch_power = total_power - preamp_power
let valid = vecmin(noise1.inoise_spectrum gt 0)*vecmin(noise3.inoise_spectrum gt 0)
let check = 1/(valid*(preamp_power gt 0)*(latch_power gt 0))

let window_ns = tran1.window*1e9
let band_high_mhz = $band_high/1e6
let input_noise_estimate_uv = 1e6*sqrt(total_power)
let preamp_noise_estimate_uv = 1e6*sqrt(preamp_power)
let latch_noise_estimate_uv = 1e6*sqrt(latch_power)

echo window_ns = $&window_ns
echo noise_band_high_mhz = $&band_high_mhz
echo preamp_gain_in_band = $&preamp_gain
echo input_noise_estimate_uv = $&input_noise_estimate_uv
echo preamp_noise_estimate_uv = $&preamp_noise_estimate_uv
echo latch_noise_estimate_uv = $&latch_noise_estimate_uv
.endc
.end
