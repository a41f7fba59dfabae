model_leakage: droop rate of a held one at two storage levels, write bitline low

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* cells idle: write wordline and bitline low, read wordline low, read bitline precharged
vrbl rbl 0 {vdd}
x1 0 0 0 rbl 0 gc_cell
x2 0 0 0 rbl 0 gc_cell

.param level_high={vdd}
.param level_low={vdd-0.5}
.ic v(x1.sn)={level_high} v(x2.sn)={level_low}

.save v(x1.sn) v(x2.sn)
.tran 1n 1.1u

.control
run
meas tran high_start find v(x1.sn) at=0.1u
meas tran high_end find v(x1.sn) at=1.1u
meas tran low_start find v(x2.sn) at=0.1u
meas tran low_end find v(x2.sn) at=1.1u
let droop_high_level_mv_per_us = (high_start - high_end) * 1e3
let droop_low_level_mv_per_us = (low_start - low_end) * 1e3
let high_level_v = (high_start + high_end) / 2
let low_level_v = (low_start + low_end) / 2
echo droop_high_level_mv_per_us = $&droop_high_level_mv_per_us
echo droop_low_level_mv_per_us = $&droop_low_level_mv_per_us
echo high_level_v = $&high_level_v
echo low_level_v = $&low_level_v
.endc
.end
