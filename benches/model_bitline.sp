model_bitline: read bitline capacitance of the 16 cells and the sense amplifier, without the wire

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* reference and strobes held at the sensing instant: preamplifier on, precharge off, latch idle
vref vref 0 {vdd-0.3}
vpae pae 0 {vdd}
vpre pre_n 0 {vdd}
vsae sae 0 0

* bitline stepped down from vdd by 0.3 V, through a meter
vrbl rblsrc 0 pwl(0 {vdd} 2n {vdd} 3n {vdd-0.3} 8n {vdd-0.3})
rrbl rblsrc rbl_meter 100
vmeter rbl_meter rbl 0

xdut rbl vref pre_n pae sae sdata vdd vdd 0 sense_amp
xload sdataout sdata vdd 0 sg13g2_buf_1

* 16 idle cells, a stored zero each
xc0 0 0 0 rbl 0 gc_cell
xc1 0 0 0 rbl 0 gc_cell
xc2 0 0 0 rbl 0 gc_cell
xc3 0 0 0 rbl 0 gc_cell
xc4 0 0 0 rbl 0 gc_cell
xc5 0 0 0 rbl 0 gc_cell
xc6 0 0 0 rbl 0 gc_cell
xc7 0 0 0 rbl 0 gc_cell
xc8 0 0 0 rbl 0 gc_cell
xc9 0 0 0 rbl 0 gc_cell
xc10 0 0 0 rbl 0 gc_cell
xc11 0 0 0 rbl 0 gc_cell
xc12 0 0 0 rbl 0 gc_cell
xc13 0 0 0 rbl 0 gc_cell
xc14 0 0 0 rbl 0 gc_cell
xc15 0 0 0 rbl 0 gc_cell

.save v(rbl) i(vmeter)
.tran 10p 8n

.control
run
meas tran charge integ i(vmeter) from=1.5n to=7.5n
meas tran v_start find v(rbl) at=1.5n
meas tran v_end find v(rbl) at=7.5n
let bitline_devices_ff = 1e15 * charge / (v_end - v_start)
echo bitline_devices_ff = $&bitline_devices_ff
.endc
.end
