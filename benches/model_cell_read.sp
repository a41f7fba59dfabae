model_cell_read: read current of a cell at three storage levels, the node floating as in a read
* The storage node is set by .ic and left floating with the write wordline low, so the read
* wordline's edge kicks it up through the read devices' overlap as it does in the array. RBL is held
* at VREF, the level at which the preamplifier decides.

* read wordlines, one edge for all three cells
vrwl rwl_src 0 pwl(0 0 5n 0 5.2n {vdd})
rrwl rwl_src rwl 100

* bitlines at VREF, each through its own meter
vrbl rbl_src 0 {vdd-0.3}
rrbl rbl_src rbl 10
vmeter_low rbl rbl_low 0
vmeter_mid rbl rbl_mid 0
vmeter_high rbl rbl_high 0

xlow 0 0 rwl rbl_low 0 gc_cell
xmid 0 0 rwl rbl_mid 0 gc_cell
xhigh 0 0 rwl rbl_high 0 gc_cell

.ic v(xlow.sn)=@SN_LOW@ v(xmid.sn)=@SN_MID@ v(xhigh.sn)=@SN_HIGH@
.save i(vmeter_low) i(vmeter_mid) i(vmeter_high)
.tran 10p 8n

.control
run
meas tran current_low avg i(vmeter_low) from=5.5n to=7.5n
meas tran current_mid avg i(vmeter_mid) from=5.5n to=7.5n
meas tran current_high avg i(vmeter_high) from=5.5n to=7.5n
let read_low_ua = current_low * 1e6
let read_mid_ua = current_mid * 1e6
let read_high_ua = current_high * 1e6
echo read_low_ua = $&read_low_ua
echo read_mid_ua = $&read_mid_ua
echo read_high_ua = $&read_high_ua
.endc
.end
