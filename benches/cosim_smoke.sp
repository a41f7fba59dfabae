cosim_smoke: sequencer co-simulated in Icarus, write data looped back as sense data

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* clock and reset through the macro's input buffers
vclk clksrc 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clksrc clkin 100
xbclk clk clkin vdd 0 sg13g2_buf_4
vrst rstsrc 0 pwl(0 0 60n 0 60.2n {vdd})
rrst rstsrc rstin 100
xbrst rst_n rstin vdd 0 sg13g2_buf_1

* sequencer and its stimulus
aclk [clk rst_n sdata15 sdata14 sdata13 sdata12 sdata11 sdata10 sdata9 sdata8
+ sdata7 sdata6 sdata5 sdata4 sdata3 sdata2 sdata1 sdata0]
+ [d_clk d_rst_n d_sdata15 d_sdata14 d_sdata13 d_sdata12 d_sdata11 d_sdata10 d_sdata9 d_sdata8
+ d_sdata7 d_sdata6 d_sdata5 d_sdata4 d_sdata3 d_sdata2 d_sdata1 d_sdata0] adc
aseq [d_clk d_rst_n d_sdata15 d_sdata14 d_sdata13 d_sdata12 d_sdata11 d_sdata10 d_sdata9 d_sdata8
+ d_sdata7 d_sdata6 d_sdata5 d_sdata4 d_sdata3 d_sdata2 d_sdata1 d_sdata0]
+ [d_wwlen15 d_wwlen14 d_wwlen13 d_wwlen12 d_wwlen11 d_wwlen10 d_wwlen9 d_wwlen8
+ d_wwlen7 d_wwlen6 d_wwlen5 d_wwlen4 d_wwlen3 d_wwlen2 d_wwlen1 d_wwlen0
+ d_rwlen15 d_rwlen14 d_rwlen13 d_rwlen12 d_rwlen11 d_rwlen10 d_rwlen9 d_rwlen8
+ d_rwlen7 d_rwlen6 d_rwlen5 d_rwlen4 d_rwlen3 d_rwlen2 d_rwlen1 d_rwlen0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_rd d_ready
+ d_seen15 d_seen14 d_seen13 d_seen12 d_seen11 d_seen10 d_seen9 d_seen8
+ d_seen7 d_seen6 d_seen5 d_seen4 d_seen3 d_seen2 d_seen1 d_seen0
+ d_expect15 d_expect14 d_expect13 d_expect12 d_expect11 d_expect10 d_expect9 d_expect8
+ d_expect7 d_expect6 d_expect5 d_expect4 d_expect3 d_expect2 d_expect1 d_expect0
+ d_check d_done] null sequencer

* control outputs into the sequencer's output cells
adrive [d_wwlen15 d_wwlen14 d_wwlen13 d_wwlen12 d_wwlen11 d_wwlen10 d_wwlen9 d_wwlen8
+ d_wwlen7 d_wwlen6 d_wwlen5 d_wwlen4 d_wwlen3 d_wwlen2 d_wwlen1 d_wwlen0
+ d_rwlen15 d_rwlen14 d_rwlen13 d_rwlen12 d_rwlen11 d_rwlen10 d_rwlen9 d_rwlen8
+ d_rwlen7 d_rwlen6 d_rwlen5 d_rwlen4 d_rwlen3 d_rwlen2 d_rwlen1 d_rwlen0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_rd]
+ [c_wwlen15 c_wwlen14 c_wwlen13 c_wwlen12 c_wwlen11 c_wwlen10 c_wwlen9 c_wwlen8
+ c_wwlen7 c_wwlen6 c_wwlen5 c_wwlen4 c_wwlen3 c_wwlen2 c_wwlen1 c_wwlen0
+ c_rwlen15 c_rwlen14 c_rwlen13 c_rwlen12 c_rwlen11 c_rwlen10 c_rwlen9 c_rwlen8
+ c_rwlen7 c_rwlen6 c_rwlen5 c_rwlen4 c_rwlen3 c_rwlen2 c_rwlen1 c_rwlen0
+ c_wdata15 c_wdata14 c_wdata13 c_wdata12 c_wdata11 c_wdata10 c_wdata9 c_wdata8
+ c_wdata7 c_wdata6 c_wdata5 c_wdata4 c_wdata3 c_wdata2 c_wdata1 c_wdata0 c_rd] dac
xbww15 wwlen15 c_wwlen15 vdd 0 sg13g2_buf_1
xbww14 wwlen14 c_wwlen14 vdd 0 sg13g2_buf_1
xbww13 wwlen13 c_wwlen13 vdd 0 sg13g2_buf_1
xbww12 wwlen12 c_wwlen12 vdd 0 sg13g2_buf_1
xbww11 wwlen11 c_wwlen11 vdd 0 sg13g2_buf_1
xbww10 wwlen10 c_wwlen10 vdd 0 sg13g2_buf_1
xbww9 wwlen9 c_wwlen9 vdd 0 sg13g2_buf_1
xbww8 wwlen8 c_wwlen8 vdd 0 sg13g2_buf_1
xbww7 wwlen7 c_wwlen7 vdd 0 sg13g2_buf_1
xbww6 wwlen6 c_wwlen6 vdd 0 sg13g2_buf_1
xbww5 wwlen5 c_wwlen5 vdd 0 sg13g2_buf_1
xbww4 wwlen4 c_wwlen4 vdd 0 sg13g2_buf_1
xbww3 wwlen3 c_wwlen3 vdd 0 sg13g2_buf_1
xbww2 wwlen2 c_wwlen2 vdd 0 sg13g2_buf_1
xbww1 wwlen1 c_wwlen1 vdd 0 sg13g2_buf_1
xbww0 wwlen0 c_wwlen0 vdd 0 sg13g2_buf_1
xbrw15 rwlen15 c_rwlen15 vdd 0 sg13g2_buf_1
xbrw14 rwlen14 c_rwlen14 vdd 0 sg13g2_buf_1
xbrw13 rwlen13 c_rwlen13 vdd 0 sg13g2_buf_1
xbrw12 rwlen12 c_rwlen12 vdd 0 sg13g2_buf_1
xbrw11 rwlen11 c_rwlen11 vdd 0 sg13g2_buf_1
xbrw10 rwlen10 c_rwlen10 vdd 0 sg13g2_buf_1
xbrw9 rwlen9 c_rwlen9 vdd 0 sg13g2_buf_1
xbrw8 rwlen8 c_rwlen8 vdd 0 sg13g2_buf_1
xbrw7 rwlen7 c_rwlen7 vdd 0 sg13g2_buf_1
xbrw6 rwlen6 c_rwlen6 vdd 0 sg13g2_buf_1
xbrw5 rwlen5 c_rwlen5 vdd 0 sg13g2_buf_1
xbrw4 rwlen4 c_rwlen4 vdd 0 sg13g2_buf_1
xbrw3 rwlen3 c_rwlen3 vdd 0 sg13g2_buf_1
xbrw2 rwlen2 c_rwlen2 vdd 0 sg13g2_buf_1
xbrw1 rwlen1 c_rwlen1 vdd 0 sg13g2_buf_1
xbrw0 rwlen0 c_rwlen0 vdd 0 sg13g2_buf_1
xbwd15 wdata15 c_wdata15 vdd 0 sg13g2_buf_1
xbwd14 wdata14 c_wdata14 vdd 0 sg13g2_buf_1
xbwd13 wdata13 c_wdata13 vdd 0 sg13g2_buf_1
xbwd12 wdata12 c_wdata12 vdd 0 sg13g2_buf_1
xbwd11 wdata11 c_wdata11 vdd 0 sg13g2_buf_1
xbwd10 wdata10 c_wdata10 vdd 0 sg13g2_buf_1
xbwd9 wdata9 c_wdata9 vdd 0 sg13g2_buf_1
xbwd8 wdata8 c_wdata8 vdd 0 sg13g2_buf_1
xbwd7 wdata7 c_wdata7 vdd 0 sg13g2_buf_1
xbwd6 wdata6 c_wdata6 vdd 0 sg13g2_buf_1
xbwd5 wdata5 c_wdata5 vdd 0 sg13g2_buf_1
xbwd4 wdata4 c_wdata4 vdd 0 sg13g2_buf_1
xbwd3 wdata3 c_wdata3 vdd 0 sg13g2_buf_1
xbwd2 wdata2 c_wdata2 vdd 0 sg13g2_buf_1
xbwd1 wdata1 c_wdata1 vdd 0 sg13g2_buf_1
xbwd0 wdata0 c_wdata0 vdd 0 sg13g2_buf_1
xbrd rd c_rd vdd 0 sg13g2_buf_4

* no array here, so each write bit returns as its sense bit through a cell input
xbsd15 sdata15 wdata15 vdd 0 sg13g2_buf_1
xbsd14 sdata14 wdata14 vdd 0 sg13g2_buf_1
xbsd13 sdata13 wdata13 vdd 0 sg13g2_buf_1
xbsd12 sdata12 wdata12 vdd 0 sg13g2_buf_1
xbsd11 sdata11 wdata11 vdd 0 sg13g2_buf_1
xbsd10 sdata10 wdata10 vdd 0 sg13g2_buf_1
xbsd9 sdata9 wdata9 vdd 0 sg13g2_buf_1
xbsd8 sdata8 wdata8 vdd 0 sg13g2_buf_1
xbsd7 sdata7 wdata7 vdd 0 sg13g2_buf_1
xbsd6 sdata6 wdata6 vdd 0 sg13g2_buf_1
xbsd5 sdata5 wdata5 vdd 0 sg13g2_buf_1
xbsd4 sdata4 wdata4 vdd 0 sg13g2_buf_1
xbsd3 sdata3 wdata3 vdd 0 sg13g2_buf_1
xbsd2 sdata2 wdata2 vdd 0 sg13g2_buf_1
xbsd1 sdata1 wdata1 vdd 0 sg13g2_buf_1
xbsd0 sdata0 wdata0 vdd 0 sg13g2_buf_1

* bench outputs, not part of the macro
aprobe [d_ready d_check d_done] [ready check done] dac

.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
* outputs 100 ps after the clock, as in the macro's rig
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/daylong_cosim.vvp"] delay=100p

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(rd) v(ready) v(check) v(done)

.control
stop when v(done) > 0.9
tran 0.1n 2u
let half = v(vdd)[0]/2

meas tran done_t when v(done)=$&half rise=1
let done_ns = done_t*1e9

let n = length(v(check))
let check_high = v(check) gt half
let check_steps = check_high[1,n-1] - check_high[0,n-2]
let checks = mean(check_steps gt 0.5)*(n-1)

echo done_ns = $&done_ns
echo checks = $&checks
.endc
.end
