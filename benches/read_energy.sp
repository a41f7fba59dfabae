energy of a 16-bit read of a checkerboard word
.include spice/column.spice
.include spice/daylong_analog.spice

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write 16'hAAAA to word 0, then read it twice; the second read is measured
vwwlen0 wwlen0_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 1u)
vrwlen0 rwlen0_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 39.8n 1u)
vrd rd_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 9.8n 20n)
vwdata_one wdata_one_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 1u)
rwwlen0 wwlen0_src wwlen0 100
rrwlen0 rwlen0_src rwlen0 100
rrd rd_src rd 100
rwdata1 wdata_one_src wdata1 100
rwdata3 wdata_one_src wdata3 100
rwdata5 wdata_one_src wdata5 100
rwdata7 wdata_one_src wdata7 100
rwdata9 wdata_one_src wdata9 100
rwdata11 wdata_one_src wdata11 100
rwdata13 wdata_one_src wdata13 100
rwdata15 wdata_one_src wdata15 100

xmacro wwlen0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwlen0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 wdata1 0 wdata3 0 wdata5 0 wdata7 0 wdata9 0 wdata11 0 wdata13 0 wdata15
+ rd vref
+ sdata0 sdata1 sdata2 sdata3 sdata4 sdata5 sdata6 sdata7 sdata8 sdata9 sdata10 sdata11 sdata12 sdata13 sdata14 sdata15
+ vddc vddp vddt vddw vddh_pin 0 daylong_analog_metered

* ammeters on the macro's block supplies, joined to the core supply pin
vvddc vddc vdd_pin 0
vvddp vddp vdd_pin 0
vvddt vddt vdd_pin 0
vvddw vddw vdd_pin 0

* sequencer input cells
xseq_in0 sdata_seq0 sdata0 vdd_pin 0 sg13g2_buf_1
xseq_in1 sdata_seq1 sdata1 vdd_pin 0 sg13g2_buf_1
xseq_in2 sdata_seq2 sdata2 vdd_pin 0 sg13g2_buf_1
xseq_in3 sdata_seq3 sdata3 vdd_pin 0 sg13g2_buf_1
xseq_in4 sdata_seq4 sdata4 vdd_pin 0 sg13g2_buf_1
xseq_in5 sdata_seq5 sdata5 vdd_pin 0 sg13g2_buf_1
xseq_in6 sdata_seq6 sdata6 vdd_pin 0 sg13g2_buf_1
xseq_in7 sdata_seq7 sdata7 vdd_pin 0 sg13g2_buf_1
xseq_in8 sdata_seq8 sdata8 vdd_pin 0 sg13g2_buf_1
xseq_in9 sdata_seq9 sdata9 vdd_pin 0 sg13g2_buf_1
xseq_in10 sdata_seq10 sdata10 vdd_pin 0 sg13g2_buf_1
xseq_in11 sdata_seq11 sdata11 vdd_pin 0 sg13g2_buf_1
xseq_in12 sdata_seq12 sdata12 vdd_pin 0 sg13g2_buf_1
xseq_in13 sdata_seq13 sdata13 vdd_pin 0 sg13g2_buf_1
xseq_in14 sdata_seq14 sdata14 vdd_pin 0 sg13g2_buf_1
xseq_in15 sdata_seq15 sdata15 vdd_pin 0 sg13g2_buf_1

.save v(vdd_pin) i(vvdd) v(vddh_pin) i(vvddh) v(vref) i(vvref) v(sdata0) v(sdata1)
+ i(vvddc) i(vvddp) i(vvddt) i(vvddw) v(xmacro.pae) v(xmacro.pre_n)
.tran 50p 65n

.control
run
set wr_singlescale
set wr_vecnames
wrdata read_energy.txt v(vdd_pin) i(vvdd) v(vddh_pin) i(vvddh) v(vref) i(vvref)
+ i(vvddc) i(vvddp) i(vvddt) i(vvddw) v(xmacro.pae) v(xmacro.pre_n)

* the read must return the word written
meas tran bit0 find v(sdata0) at=64n
meas tran bit1 find v(sdata1) at=64n
let half = v(vdd_pin)[0] / 2
let read_errors = (bit0 gt half) + (bit1 lt half)
echo read_errors = $&read_errors
.endc
.end
