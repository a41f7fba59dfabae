sweep_bounce: one bounce edge at the precharge release or at SAE of a read of a one and of a zero
.param write_one=1
.param sn_start=0
.include benches/bounce_reads.inc
.end
