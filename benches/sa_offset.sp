sa_offset: one bisection step, sense amplifier decision at a dc input difference

* measure/offset.py fills in the fields between at signs, loads the circuit once in one ngspice
* process, and for each step sets vdv to the input difference and runs the control lines again
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

.param dv=@DV@
.param vref={vdd-0.3}

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* reference through 1 kohm, with one column's share of the decoupling
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k
xcdec vref 0 cap_cmim w=26u l=26u

* read bitline from a dc source at vref + dv (vdv stacked on a copy of vref), drains and wire on the node
vrbl rblbase 0 {vref}
vdv rblsrc rblbase {dv}
rrbl rblsrc rbl 2k
xcrbl rbl 0 cparasitic c=14f

* strobes from kit buffers: enable, release, strobe
vpae paesrc 0 pulse(0 {vdd} 0.2n 0.15n 0.15n 20n 40n)
rpae paesrc paein 100
xbpae pae paein vdd 0 sg13g2_buf_4
vpre presrc 0 pulse(0 {vdd} 1.2n 0.15n 0.15n 20n 40n)
rpre presrc prein 100
xbpre pre_n prein vdd 0 sg13g2_buf_4
vsae saesrc 0 pulse(0 {vdd} 5.2n 0.15n 0.15n 20n 40n)
rsae saesrc saein 100
xbsae sae saein vdd 0 sg13g2_buf_4

xdut rbl vref pre_n pae sae sdata vdd vdd 0 sense_amp
xload sdataout sdata vdd 0 sg13g2_buf_1

* sdata starts at 0 or {vdd}; a decision near the threshold takes up to about 2 ns, so it is read 4 ns after the strobe
.ic v(sdata)=@SDATA_START@
.save v(sdata) v(vdd)
* 20 ps steps gave the same offsets within 0.04 mV as 10 ps on three seeds, in three quarters of the time
.tran 20p 9.3n

.control
run
meas tran level find v(sdata) at=9.2n
meas tran supply find v(vdd) at=9.2n
echo sdata_level = $&level
echo supply_level = $&supply
.endc
.end
