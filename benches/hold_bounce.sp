hold_bounce: a one held one refresh interval at ff_hot, read with one bounce edge at its release or SAE
* sn_start, the level that hold_bounce_hold left, comes from make hold-bounce as a parameter
.param write_one=0
.include benches/bounce_reads.inc
.end
