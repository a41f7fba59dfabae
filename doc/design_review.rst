Design review
=============

The plan was checked against the specification before design work. Each finding below is a
failing case worked through the plan by hand, with its severity, the change that answers it and
the run that covers it. Runs not built yet are named with the part that will bring them and stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The pattern is 64 accesses. With reset and two refreshes of two cycles each it needs at least
       69 cycles, so a 1.3 us transient loses the last reads and compares at most 448 bits.
     - blocker
     - The macro benches run to the stimulus's done flag, 72 cycles or more, and their time-out is
       raised.
     - rows bounce_bits_read and typical_bits_read
   * - DR2
     - A stored zero leaves RBL floating. A preamplifier tail switched off while RBL floats moves it
       by 80 to 150 mV through the input pair's channel charge and gate coupling. A slow precharge
       leaves 40 to 100 mV of the turn-on kick at the release.
     - blocker
     - PAE rises under the precharge, at least three precharge time constants before the release.
       The precharge time constant is 0.3 ns or less. The bitlines precharge again before PAE falls.
     - row kickback (active read against the same read with PAE and SAE held low), and the
       kickback bench's figure kick_release_mv for the residual at the release
   * - DR3
     - At ss_cold and VDD 1.03 V a diode load at 0.6 V output common mode sits at threshold, so the
       gain is about 1. An NMOS latch input at a 0.35 to 0.5 V common mode runs in weak inversion,
       about ten times slower than the decision budget.
     - major
     - The diode loads and the gain stay. The output common mode sits one PMOS gate-source voltage
       below VDD, and the latch's first stage is a PMOS pair with a clocked PMOS tail, whose gate
       drive follows the loads' at every corner and through bounce.
     - bench sa_decision (preamp_gain, preamp_cm_below_vdd_mv and decision_ns at vdd - 0.05 V,
       which is 1.03 V at ss_cold, with rows preamp_gain_low, preamp_gain_high and
       decision_time), row access_time
   * - DR4
     - At sf, 0 C, VDD 1.03 V and VDDH 2.75 V the hv pull-down of the level shifter has about
       0.23 V of gate drive against a fast hv PMOS, so a shifter sized at sf_hot does not flip.
     - major
     - The skewed corners are sf_cold and fs_hot, and wwl_driver is sized at sf_cold with the
       bounce's low edge.
     - bench wwl_driver_edges (rise_delay_ns at the bounce's low edge at every corner, row wwl_rise), every macro row at sf_cold
   * - DR5
     - With a 26 ns bounce period and a 20 ns clock, rising bounce edges land only at even
       nanoseconds of the cycle, so an instant such as SAE sees one edge direction only.
     - major
     - The bounce period is 27 ns, prime to the clock, with rise to fall 13.5 ns.
     - row bounce_bit_errors; make sweep-bounce (pending)
   * - DR6
     - At ss_cold a replica of 1.5 C_RBL fires SAE before a one at SN 0.7 V has pulled RBL 375 mV
       low. The WBL coupling of a one written at the bounce's low edge and the VREF dip of eight
       falling bitlines were missing from the margin.
     - major
     - The replica is loaded with about 2.5 C_RBL, the cell gives at least 20 uA at SN 0.8 V at
       ss_cold, and the VREF decoupling is sized for a dip under 5 mV.
     - row retention_20us, vref_dip_mv printed by read_access, make hold-bounce (pending)
   * - DR7
     - The lv storage gate tunnels. With the write device's leakage on a 3 fF node, SN falls 0.45
       to 0.85 V in 20 us at ff_hot.
     - major
     - MS is kept as small as the read current allows and SN carries a MIM capacitor that does not
       tunnel. Gate and write-device leakage were measured at ff_hot before the capacitor was
       chosen.
     - bench gc_cell_leakage (storage_gate_leak_pa, write_device_leak_pa, droop_mv_per_us), row retention_20us
   * - DR8
     - The planned sizing gives 4.3 mV offset sigma at a gain of 2.5. A sigma from 30 seeds has a
       standard error of 13%, so the fixed draw fails about one time in eight. Samples without
       corners ran at typical only.
     - major
     - The design target is 3.5 mV with an 8 um^2 input pair, and the offset rows run 30 seeds at
       all five corners.
     - rows offset_sigma and offset_sigma_stretch
   * - DR9
     - The long diode loads put tens of fF on the preamplifier's outputs, which lag RBL by 0.5 to
       1 ns, and SAE from the replica did not allow for it.
     - minor
     - The replica's delay covers the lag, and the access budget carries it.
     - row access_time at 0 and 70 C
   * - DR10
     - The locked rows imply about 180 CPU-minutes, over CI's limit on 2 cores, and a macro run
       near 30 minutes meets the default time-out.
     - major
     - The first macro run is timed at ss_cold before anything else is added, saves only the
       nodes it measures, and the macro benches set ``minutes`` to 40.
     - CPU time of macro_bounce at ss_cold, stated in the README (24.8 CPU minutes, over the
       15 minutes aimed at)
   * - DR11
     - The replica's own precharge, started by the timer a margin after SAE, recharges the
       replica bitline too. SAE then falls near 5 ns while RD is still high, PRE_N releases again
       and a second SAE can meet RD's fall while RBL is being recharged above VREF, so SDATA turns
       to zero after the sampling edge and a refresh writes that zero over a one.
     - major
     - The replica's crossing sets a latch that only RD low clears. SAE comes from this latch and
       the latch blocks a second release of PRE_N and WLE within the same read.
     - bench read_timer (sae_pulses, one SAE per RD pulse), rows access_time and bit errors
   * - DR12
     - The co-simulated sequencer is RTL without delays. A read that the access row allows (7.8 ns
       at ss_cold) plus 1.8 ns from RD to RWL gives SDATA 9.6 ns after RD, which the RTL still
       samples at 10 ns. The routed sequencer adds about 0.7 ns of clock-to-output and setup, so
       it samples the previous read's data while the slack rows stay positive.
     - major
     - The flow constrains RD through the analog part to SDATA as one half-cycle path, using the
       slowest RD-to-SDATA delay measured under bounce, so that setup slack covers the whole loop.
     - seq_flow (pending, with the flow)
