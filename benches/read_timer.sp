read_timer: sequencing delays and one sense strobe per read

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* rd from the sequencer's output cell, two 50 MHz read cycles
vrd rdsrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rrd rdsrc rdin 100
xbrd rd rdin vdd 0 sg13g2_buf_4

xdut rd pae pre_n wle sae vdd 0 read_timer

* estimated sense-amplifier inputs, 16 x 5 fF each, and 30 fF of wire
xcpae pae 0 cparasitic c=110f
xcpre pre_n 0 cparasitic c=110f
xcsae sae 0 cparasitic c=110f

* wle drives one input of each read-wordline gate, word 0 selected
xcwle wle 0 cparasitic c=30f
xa0 rwl0 vdd wle vdd 0 sg13g2_and2_1
xa1 rwl1 0 wle vdd 0 sg13g2_and2_1
xa2 rwl2 0 wle vdd 0 sg13g2_and2_1
xa3 rwl3 0 wle vdd 0 sg13g2_and2_1
xa4 rwl4 0 wle vdd 0 sg13g2_and2_1
xa5 rwl5 0 wle vdd 0 sg13g2_and2_1
xa6 rwl6 0 wle vdd 0 sg13g2_and2_1
xa7 rwl7 0 wle vdd 0 sg13g2_and2_1
xa8 rwl8 0 wle vdd 0 sg13g2_and2_1
xa9 rwl9 0 wle vdd 0 sg13g2_and2_1
xa10 rwl10 0 wle vdd 0 sg13g2_and2_1
xa11 rwl11 0 wle vdd 0 sg13g2_and2_1
xa12 rwl12 0 wle vdd 0 sg13g2_and2_1
xa13 rwl13 0 wle vdd 0 sg13g2_and2_1
xa14 rwl14 0 wle vdd 0 sg13g2_and2_1
xa15 rwl15 0 wle vdd 0 sg13g2_and2_1

* word 0's read wordline: its buffer, 16 read devices and the wire
xb0 rwl0_line rwl0 vdd 0 sg13g2_buf_4
xcrwl rwl0_line 0 cparasitic c=12f
xr0 0 0 rwl0_line 0 0 gc_cell
xr1 0 0 rwl0_line 0 0 gc_cell
xr2 0 0 rwl0_line 0 0 gc_cell
xr3 0 0 rwl0_line 0 0 gc_cell
xr4 0 0 rwl0_line 0 0 gc_cell
xr5 0 0 rwl0_line 0 0 gc_cell
xr6 0 0 rwl0_line 0 0 gc_cell
xr7 0 0 rwl0_line 0 0 gc_cell
xr8 0 0 rwl0_line 0 0 gc_cell
xr9 0 0 rwl0_line 0 0 gc_cell
xr10 0 0 rwl0_line 0 0 gc_cell
xr11 0 0 rwl0_line 0 0 gc_cell
xr12 0 0 rwl0_line 0 0 gc_cell
xr13 0 0 rwl0_line 0 0 gc_cell
xr14 0 0 rwl0_line 0 0 gc_cell
xr15 0 0 rwl0_line 0 0 gc_cell

* the operating point can rest on the BUSY latch's balance point at ss, 0 C and 1.03 V; start idle
.ic v(xdut.busy)=0

.option method=gear reltol=1e-4
.save v(vdd) v(rd) v(pae) v(pre_n) v(wle) v(sae) v(rwl0_line)

.control
tran 10p 42n
let half = v(vdd)[0]/2

meas tran pae_s trig v(rd) val=$&half rise=1 targ v(pae) val=$&half rise=1
meas tran release_s trig v(rd) val=$&half rise=1 targ v(pre_n) val=$&half rise=1
meas tran sae_s trig v(rd) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran rwl_s trig v(rd) val=$&half rise=1 targ v(rwl0_line) val=$&half rise=1
meas tran restore_s trig v(rd) val=$&half rise=1 targ v(pre_n) val=$&half fall=1
meas tran wle_off_s trig v(rd) val=$&half rise=1 targ v(wle) val=$&half fall=1
meas tran pre_fall_t when v(pre_n)=$&half fall=1
meas tran pae_fall_t when v(pae)=$&half fall=1
meas tran sae_fall_t when v(sae)=$&half fall=1
meas tran pae_off_s trig v(rd) val=$&half rise=1 targ v(pae) val=$&half fall=1

let pae_ns = pae_s*1e9
let release_ns = release_s*1e9
let sae_ns = sae_s*1e9
let rwl_ns = rwl_s*1e9
let restore_ns = restore_s*1e9
let wle_off_ns = wle_off_s*1e9
let margin_ns = (restore_s - sae_s)*1e9
let pae_off_after_pre_ns = (pae_fall_t - pre_fall_t)*1e9
let pae_off_ns = pae_off_s*1e9

* count rising crossings of half supply over both cycles
let n = length(v(sae))
let sae_high = v(sae) gt half
let pre_high = v(pre_n) gt half
let sae_steps = sae_high[1,n-1] - sae_high[0,n-2]
let pre_steps = pre_high[1,n-1] - pre_high[0,n-2]
let sae_pulses = mean(sae_steps gt 0.5)*(n-1)
let pre_pulses = mean(pre_steps gt 0.5)*(n-1)

echo pae_ns = $&pae_ns
echo release_ns = $&release_ns
echo sae_ns = $&sae_ns
echo rwl_ns = $&rwl_ns
echo restore_ns = $&restore_ns
echo wle_off_ns = $&wle_off_ns
echo margin_ns = $&margin_ns
echo pae_off_after_pre_ns = $&pae_off_after_pre_ns
echo pae_off_ns = $&pae_off_ns
echo sae_pulses = $&sae_pulses
echo pre_pulses = $&pre_pulses
.endc
.end
