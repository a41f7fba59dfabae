energy of a 16-bit read of the costliest word and of a checkerboard word
.include spice/column.spice
.include spice/daylong_analog.spice

* supplies through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh_pin 1
vvref vref_src 0 {vdd-0.3}
rvref vref_src vref 1k

* write 16'hFFFF to word 2, 16'hAAAA to word 0 and 16'h0000 to word 1, one 20 ns cycle each
vwwlen2 wwlen2_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 1u)
vwwlen0 wwlen0_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 9.8n 1u)
vwwlen1 wwlen1_src 0 pulse(0 {vdd} 45n 0.2n 0.2n 9.8n 1u)
vwdata_even wdata_even_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 1u)
vwdata_odd wdata_odd_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 39.8n 1u)

* read word 0 twice, then word 1 and word 2
* measured: the second read of 16'hAAAA (85 to 105 ns) and 16'hFFFF after 16'h0000 (125 to 145 ns),
* where every bitline falls and every output latch flips
vrd rd_src 0 pulse(0 {vdd} 65n 0.2n 0.2n 9.8n 20n)
vrwlen0 rwlen0_src 0 pulse(0 {vdd} 65n 0.2n 0.2n 39.8n 1u)
vrwlen1 rwlen1_src 0 pulse(0 {vdd} 105n 0.2n 0.2n 19.8n 1u)
vrwlen2 rwlen2_src 0 pulse(0 {vdd} 125n 0.2n 0.2n 19.8n 1u)
rwwlen0 wwlen0_src wwlen0 100
rwwlen1 wwlen1_src wwlen1 100
rwwlen2 wwlen2_src wwlen2 100
rrwlen0 rwlen0_src rwlen0 100
rrwlen1 rwlen1_src rwlen1 100
rrwlen2 rwlen2_src rwlen2 100
rrd rd_src rd 100
rwdata0 wdata_even_src wdata0 100
rwdata1 wdata_odd_src wdata1 100
rwdata2 wdata_even_src wdata2 100
rwdata3 wdata_odd_src wdata3 100
rwdata4 wdata_even_src wdata4 100
rwdata5 wdata_odd_src wdata5 100
rwdata6 wdata_even_src wdata6 100
rwdata7 wdata_odd_src wdata7 100
rwdata8 wdata_even_src wdata8 100
rwdata9 wdata_odd_src wdata9 100
rwdata10 wdata_even_src wdata10 100
rwdata11 wdata_odd_src wdata11 100
rwdata12 wdata_even_src wdata12 100
rwdata13 wdata_odd_src wdata13 100
rwdata14 wdata_even_src wdata14 100
rwdata15 wdata_odd_src wdata15 100

xmacro wwlen0 wwlen1 wwlen2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwlen0 rwlen1 rwlen2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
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

.save v(vdd_pin) i(vvdd) v(vddh_pin) i(vvddh) v(vref) i(vvref)
+ i(vvddc) i(vvddp) i(vvddt) i(vvddw) v(xmacro.pae) v(xmacro.pre_n)
+ v(sdata0) v(sdata1) v(sdata2) v(sdata3) v(sdata4) v(sdata5) v(sdata6) v(sdata7)
+ v(sdata8) v(sdata9) v(sdata10) v(sdata11) v(sdata12) v(sdata13) v(sdata14) v(sdata15)
.tran 50p 145n

.control
run
set wr_singlescale
set wr_vecnames
wrdata read_energy.txt v(vdd_pin) i(vvdd) v(vddh_pin) i(vvddh) v(vref) i(vvref)
+ i(vvddc) i(vvddp) i(vvddt) i(vvddw) v(xmacro.pae) v(xmacro.pre_n)

* every bit of each checked read over the last nanosecond of its cycle
let half = v(vdd_pin)[0] / 2
let aaaa = time ge 103e-9 and time le 104e-9
let zeros = time ge 123e-9 and time le 124e-9
let ones = time ge 143e-9 and time le 144e-9
let read_errors = (vecmax(aaaa) lt 1) + (vecmax(zeros) lt 1) + (vecmax(ones) lt 1)

* samples outside a window are masked to 0 V where a zero is checked and to 10 V where a one is
foreach bit 0 2 4 6 8 10 12 14
  let read_errors = read_errors + (vecmax(v(sdata$bit) * aaaa) gt half)
end
foreach bit 1 3 5 7 9 11 13 15
  let read_errors = read_errors + (vecmin(v(sdata$bit) + 10 * (1 - aaaa)) lt half)
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let read_errors = read_errors + (vecmax(v(sdata$bit) * zeros) gt half)
  let read_errors = read_errors + (vecmin(v(sdata$bit) + 10 * (1 - ones)) lt half)
end
echo read_errors = $&read_errors
.endc
.end
