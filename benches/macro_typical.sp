whole macro with the co-simulated sequencer, checkerboard and inverse, clean supply
.include spice/column.spice
.include spice/daylong_analog.spice
.include benches/macro_rig.inc

* core supply through the package
vvdd vdd_src 0 {vdd}
.include benches/package.inc

* reltol 2e-3, vntol 10 uV, abstol 0.1 nA, KLU and trapezoidal steps capped at 1 ns keep the
* 2,100-transistor run with its extracted sense amplifiers within its time budget
.option reltol=2e-3 vntol=1e-5 abstol=1e-10 klu method=trap
.save v(vdd_pin) v(clk) v(done) v(check) v(ready)
+ v(seen0) v(seen1) v(seen2) v(seen3) v(seen4) v(seen5) v(seen6) v(seen7)
+ v(seen8) v(seen9) v(seen10) v(seen11) v(seen12) v(seen13) v(seen14) v(seen15)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)

.control
stop when v(done) gt 0.5
tran 1n 2u
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata macro_monitor.txt v(check) v(done)
+ v(seen0) v(seen1) v(seen2) v(seen3) v(seen4) v(seen5) v(seen6) v(seen7)
+ v(seen8) v(seen9) v(seen10) v(seen11) v(seen12) v(seen13) v(seen14) v(seen15)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
meas tran done_t when v(done)=0.5 rise=1
let done_ns = done_t * 1e9
echo done_ns = $&done_ns
.endc
.end
