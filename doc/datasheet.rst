daylong gain-cell eDRAM macro
=============================

daylong is a 16-word by 16-bit dynamic memory on IHP SG13G2 for sensor samples beside an always-on
digital core. Each bit is a three-transistor gain cell, and the macro shares the core's 1.2 V
supply, whose bounce it tolerates down to 1.03 V at a 50 MHz clock. A synthesised sequencer takes
read and write requests, refreshes every word within 10 us, and drives the analog part through
gated clocks. A real-number SystemVerilog model of the macro comes with it.

Block diagram
-------------

::

              VDDH 2.25-2.75 V                       VDD 1.08-1.32 V (bounce to 1.03 V)
                   |                                          |
   REQ WE ADDR  +--------------+  WWLEN[15:0]  +------------+  WWL[i]  +---------------------------+
   DIN CLK ---->|  sequencer   |-------------->| wwl_driver |--------->|                           |
   RST_N        | (SV, stdcell)|  RWLEN[15:0]  |  x16 (hv)  |          |  16 x 16 gain-cell array  |
   READY <------|  refresh and |------> AND with WLE, RWL buffer x16 ->|  (per column: WBL, RBL)   |
                |  access FSM  |  WDATA[15:0]  write_driver x16  WBL -->|                           |
                |              |  RD           +------------+          +-------------+-------------+
                |              |-------------->| read_timer |  PAE, PRE_N, WLE, SAE  | RBL[j]
                |              |               +------------+-----------------+      v
   DOUT[15:0] <-+--------------+<------ SDATA[15:0] ---------- sense_amp x16 (precharge, preamplifier,
                                                               double-tail latch, output latch) <-- VREF

The gain cell has an hv write device between the write bitline WBL and the storage node SN, an lv
storage device whose gate is SN (with a MIM capacitor, about 16 fF in all), and an lv read device
between the storage device and the read bitline RBL. A write wordline driver shifts WWLEN to a
WWL swing of 0 to VDDH, so that a one is written at the full VDD level. A read precharges RBL to
VDD, raises one RWL, and lets a stored one discharge RBL below VREF while a stored zero leaves it
high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply, shared with the digital core, with bounce to 1.03 V
   * - VDDH
     - supply
     - 2.25 to 2.75 V
     - write-wordline supply
   * - VREF
     - analog in
     - VDD - 0.30 V
     - read reference of the 16 sense amplifiers, decoupled inside the macro by two 40 x 40 um
       MIM capacitors (3,200 um^2), 4.8 pF at the kit's typical density of 1.5 fF/um^2 and 4.3 to
       5.3 pF over its capacitor corners
   * - CLK
     - in
     - VDD
     - clock, 50 MHz
   * - RST_N
     - in
     - VDD
     - asynchronous reset, active low
   * - REFRESH_SLOW
     - in
     - VDD
     - refresh setting, low for the default and high for the slow one; asynchronous, taken at the
       next refresh
   * - REQ, WE
     - in
     - VDD
     - access request, a write when WE is high, taken at a rising edge of CLK while READY is high
   * - ADDR[3:0], DIN[15:0]
     - in
     - VDD
     - word address and write data, with REQ
   * - READY
     - out
     - VDD
     - high when a request will be taken at the next rising edge
   * - DOUT[15:0]
     - out
     - VDD
     - read data, loaded at the rising edge that ends the read cycle

Timing
------

Every input is taken and every output changes at the rising edge of CLK. A request is taken at
edge n. A write is done in cycle n (the cell takes DIN when WWL falls, half a cycle after edge n).
A read runs in cycle n, and DOUT holds its word from edge n+1 until the next read's, so the user
samples it at edge n+2 or later.

::

   CLK      _|‾‾‾‾‾|_____|‾‾‾‾‾|_____|‾‾‾‾‾|_____|‾‾‾‾‾|_____
   edge      n-1         n           n+1         n+2
   REQ,WE   ___/‾‾‾‾‾‾‾‾‾‾‾‾\______________________________   read request, WE low
   ADDR     ===X  word A    X==============================
   READY    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   RD (int.) ____________|‾‾‾‾‾|____________________________   read timer started
   SDATA    ===================X word A ===================   3.1 to 8.5 ns after RD
   DOUT     ========================X word A =============   from edge n+1, sampled at n+2

.. list-table:: Timing of the read path, from RD at its pin, supply at the bounce's low edge
   :header-rows: 1

   * - event
     - tt, 0 C
     - ss_cold, 70 C
     - ff_hot, 0 C
   * - precharge release and WLE
     - 2.65 ns
     - 4.21 ns
     - 2.08 ns
   * - RWL at 50%
     - 2.77 ns
     - 4.39 ns
     - 2.16 ns
   * - SAE at 50%
     - 4.17 ns
     - 7.08 ns
     - 3.00 ns
   * - SDATA at the sequencer's input
     - 4.99 ns
     - 8.51 ns
     - 3.55 ns

The table comes from the bench read_margin in the clean-clone CI run of commit f5f9985 (transistors,
extracted sense amplifier), with the supply held at the bounce's low edge. SDATA comes 3.12 ns after
RD at the earliest, at ff, 0 C and the bounce's high edge, where the release comes 1.91 ns after RD
(read_margin at ff_hot with temp=0 and vdd=1.42, signoff sim on commit b2927ea, the same circuit).
From RWL to SDATA at the sequencer's input, the read takes longest at ss_cold and 0 C, 4.19 ns at
the bounce's low edge, where RWL comes 3.89 ns after RD (signoff sim of read_margin at every corner
on commit 81f51b3, transistors with the extracted sense amplifier, which gives the figures of the
table).
flow/daylong_sequencer.sdc holds 8.514 and 3.125 ns as the slowest and fastest RD-to-SDATA delays
of the read loop, and gives RWLEN 1.9 ns from the clock edge. A read of 16'hFFFF draws 7.4 fC from
VREF (read_energy). With one column reading and the other 15 sense amplifiers on idle, precharged
bitlines, VREF dips 8.7 to 19.1 mV at SAE (read_access, same CI run, VREF fed through 1 kohm, with
3,200 um^2 of decoupling). Only one preamplifier steers on VREF in that bench. A word with ones on
many columns steers many of them at once and dips VREF further, and no run of the project measures
the dip of a whole word.

Operation
---------

Write
~~~~~

At the rising edge that takes a write, the sequencer loads WDATA and opens the clock gate of the
word's WWLEN for the first half of the cycle. The wordline driver raises WWL to VDDH within 0.9 ns,
the write drivers drive each WBL to VDD or VSS, and each storage node follows its bitline. When WWL
falls, half a cycle later, the node keeps that level less the coupling of the wordline's fall (a
one is stored at about 1.18 V at tt, gc_cell_leakage on the schematic).

Read
~~~~

At the rising edge that takes a read, the sequencer raises RD through its clock gate and the
word's RWLEN. The read timer then runs on its own, and no edge of RD ends a read:

1. RD sets the timer's BUSY latch, which raises PAE. The preamplifiers turn on while the precharge
   still holds every RBL, and their turn-on settles under it.
2. A release chain of long inverters lets PRE_N rise and WLE raise the selected RWL, 2.2 ns after
   PAE at tt. RBL of a stored one falls, and a stored zero leaves RBL at the precharged level.
3. A replica bitline of about 170 fF, discharged by a replica cell whose
   storage gate is at VDD, trips a latch that raises SAE. Each sense amplifier's output latch takes
   the decision and holds SDATA until the next SAE.
4. A hold chain drops WLE and PRE_N, so the bitlines precharge again, and BUSY then clears, which
   drops PAE and SAE.

The sequencer samples SDATA at the rising edge that ends the read cycle, into DOUT after a read and
into WDATA for a refresh's write-back.

Refresh
~~~~~~~

A refresh is a read of one word followed by a write of SDATA back to it. The sequencer starts a
refresh at a fixed gap of cycles, in turn through the 16 words, and a request never delays it.
READY falls one cycle before a refresh and stays low during its read. A refresh leaves DOUT
unchanged. REFRESH_SLOW selects the gap:

.. list-table::
   :header-rows: 1

   * - setting
     - REFRESH_SLOW
     - gap
     - every word refreshed within, at 50 MHz
     - lowest clock
   * - default (after reset)
     - low
     - 24 cycles
     - 7.68 us
     - 38.4 MHz (10 us)
   * - slow
     - high
     - 750 cycles
     - 240 us
     - 38.4 MHz (312.5 us)

The default meets the specification's 10 us. The slow setting is beyond the specification, for a
chip that accepts a longer interval in exchange for standby power. Its gap keeps a margin of 3.5 at
50 MHz, and 2.7 at 38.4 MHz, against the shortest retention measured, 833 us at ff_hot with the
write bitline low (retention_time, see the design notes). The row retention_slow_setting holds a
one and a zero for 480 us, and both read right at every corner in the clean-clone CI run of commit
cfa52ef.

REFRESH_SLOW may change at any time. It passes a two-flip-flop synchroniser and is taken at the next
refresh, so the gap in progress keeps its length. Every word is refreshed once in 16 gaps, so
across any change no word waits longer than 16 slow gaps. After a change from slow to default,
intervals longer than 7.68 us keep ending for up to 1,136 cycles (22.7 us at 50 MHz): the
synchroniser, the slow gap in progress and 16 default gaps. Reset selects the default, and the
first refresh after reset comes 24 cycles after the release whatever REFRESH_SLOW is.

Reset
~~~~~

RST_N clears every register and the latches of the clock gates asynchronously. Every output is
known and low within 1 ns of RST_N falling, without a clock edge. The release is synchronised by two
flip-flops, so READY rises after the third rising edge of CLK that follows RST_N's rise, and the
first request is taken at the fourth. After reset the array holds no defined data: the refreshes
rewrite whatever their reads return, and each word must be written before it is read.
A reset asserted in the first half of a write-back can also corrupt the word being written, because
it clears WDATA while the write wordline is high.

Clock stopped
~~~~~~~~~~~~~

With CLK stopped, the sequencer holds its state and no refresh runs. Every cell keeps its data for
at least 20 us after its last write or refresh at 70 C, the fast corner and the highest supply
(retention row), and the same runs read it right after 100 us. In the default setting a word may
have waited up to one refresh interval (7.68 us) when the clock stops, so a stop of up to 12 us
keeps every word within the 20 us. In the slow setting a word may already have waited 240 us, so
the clock must not stop. When the clock starts again the refreshes resume where they stopped. After
a longer stop, every word the user still needs must be written again.

Sense amplifier
---------------

A gain cell's read bitline is weakly driven and nearly floating, so a dynamic latch on it would
kick the bitline with its own switching and couple supply bounce through its tail into the
decision. Each column therefore uses a double-tail latch behind a diode-loaded differential
preamplifier with a gain of 2 to 3. The preamplifier draws current only while PAE is high, isolates
the bitline from the latch's kickback, and divides the latch's offset by its gain. Its gain is kept
low, so that its outputs stay well inside the supply at the bounce's low edge and its own input
swing and kickback stay small. A stacked latch has no headroom at 1.03 V, so the latch's first
stage is a PMOS input pair with a clocked PMOS tail, and its second stage is a pair of cross-coupled
inverters with a clocked NMOS tail. A set-reset latch holds SDATA between reads.

The preamplifier's input pair has 30 um a side at l = 0.13 um (four instances of 7.5 um a side,
interdigitated), in weak inversion, with PMOS diode loads of 3.1/0.26 um and a cross-coupled PMOS
pair of 0.8/0.26 um, about a quarter of the loads' width, and a tail switch of 0.5/1.6 um. The
pair's gate area is what the offset needs, and no more, because the bitline carries the pair's
gate and the precharge recharges it after every read. The cross-coupled pair is positive feedback;
its hysteresis is measured at every corner (preamp_stability, extracted sense amplifier) and is
below 2e-7 mV in the clean-clone CI run of commit f5f9985. The latch's first-stage pair is 0.6/0.3 um
a side in two instances, and its second-stage inputs are 1/0.2 um.

With no mismatch the extracted sense amplifier has a systematic offset of -0.76 to -1.00 mV
(sa_offset_nominal, the larger of the two starting states of the output latch, worst at ff_hot,
same CI run). The mean of the 30 seeds at each corner is -0.29 to +0.06 mV with a standard error of
about 0.8 mV, so the seeds do not resolve it; the sigma is 4.02 (ss_cold) to 4.66 mV (fs_hot), and
the largest seed is 9.69 mV (fs_hot).

Layout
~~~~~~

The sense amplifier with its precharge is drawn in Magic by layout/sense_amp.py, 10 x 42.11 um, two
column pitches of an estimated 5 um gain cell, so the 16 sense amplifiers sit in two tiers of eight.
The drawing has one finger for each instance of the schematic. The preamplifier's input pair is
eight fingers, A A B B B B A A between two dummies, and its loads and cross-coupled pair share one
stack, interdigitated between two dummies. The latch's first-stage pair is drawn D A B D D B A D.
Every dummy has its gate and its outer diffusion on a supply. The cell is mirrored about its
vertical axis, with the SAE inverter on the axis, and DP/DN, OUTP/OUTN and SET_N/RESET_N are routed
as mirror images. Substrate ties lie within the LU.b distance of every N+ area. The layout has no
DRC error in the kit's KLayout deck and matches its schematic in LVS, and its extracted netlist
holds 58 devices and 54.2 fF of wiring (signoff/sense_amp.toml in the same CI run). The extracted
netlist replaces the schematic in every bench.

.. image:: plots/sense_amp_layout.png

Macro model
-----------

rtl/daylong_model.sv has the sequencer-side ports of the analog part (WWLEN, RWLEN, WDATA, RD and
SDATA) and holds every storage node as a voltage. A write sets a node to the level of its bitline
when WWLEN falls. A held one droops at the rate r(v) = r_w exp((v - v_w) / v_s), where r_w is the
droop at the written level v_w, and v_s comes from the droop at a second level, and a held zero
rises at its measured rate while its bitline is high. A read takes the word whose RWLEN is high
when RWL rises, discharges each bitline of a one by I t / C for the time from RWL to SAE, with the
cell's read current following I = k (V_SN - V_T)^alpha, and gives the latch VREF - RBL less the
input offset. The bitline's fall ends at the supply. The latch decides in a time that falls with the
logarithm of its input between its decision at 20 mV and at 300 mV. Every parameter is named after
the quantity it holds, and the bench model measures them at each corner from the block decks
(gc_cell_leakage, model_cell_read, model_leakage, read_timer, sa_decision at 20 and 300 mV,
model_bitline and a bisection of the offset). k, V_T and alpha come from read currents at 0.55,
0.70 and 0.85 V with the storage node floating, so they include the read wordline's kick on the
node. The bench then compares the model's read with the transistors' for a fresh one, a zero and a
weak one, the storage level at which the transistors' latch input at SAE is 30 to 100 mV, found by
a search on the transistors of the same corner. A fresh one's bitline fall clips at the supply in
the model, so only the weak one tests the cell current, the bitline and the offset. The model
leaves out VREF's dip at SAE (see Timing). The defaults are the typical corner's; the bench prints
every parameter at its corner, and those lines can be passed to the model as parameter overrides
(benches/model_read.sv shows how).

The records too long for CI run on the model (make model-records, bench model_records). With the
slow refresh setting, the sequencer ran the model for 1,334 us after writing every word, and each
word was read in the cycle before its refresh, past two slow passes. At ff_hot, the corner of the
shortest retention, no bit was wrong and the lowest one held 0.835 V; at fs_hot none was wrong and
the lowest one held 0.893 V (signoff sim of model_records on the RTL of commit 1628f5a, with
parameters from that run's block simulations, extracted sense amplifier). The weak ones of those
corners are 0.602 and 0.574 V (retention_time).

Results
-------

Every figure below comes from one run of ``bash .ci/run`` on a clean clone of commit f5f9985, which
ran ``signoff run`` on signoff/daylong.toml at the five corners and then on signoff/sense_amp.toml.
The sense amplifier is simulated from its extracted layout in every bench; the gain cell, the
drivers, the read timer and the kit cells are simulated from their schematics with estimated wire
loads, so signoff labels every transistor row "on the schematic". The model's figures come from the
model parameterised from the same run's block simulations.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - limit
     - result
     - worst corner
     - source
   * - bit errors under bounce, whole macro (bounce_bit_errors)
     - 0 of at least 512 bits
     - 0 of 576 bits at every corner
     - every corner
     - transistors, extracted sense amplifier
   * - bit errors without bounce at tt (typical_bit_errors)
     - 0 of at least 512 bits
     - 0 of 576 bits
     - tt
     - transistors, extracted sense amplifier
   * - read access, RWL to SDATA, at each corner's own supply without bounce (access_time)
     - at most 8 ns
     - 1.24 to 3.49 ns; 4.19 ns at the bounce's low edge (ss_cold, 0 C, read_margin, see Timing)
     - ss_cold, 70 C
     - transistors, extracted sense amplifier
   * - input offset sigma, 30 seeds a corner (offset_sigma)
     - at most 5 mV
     - 4.02 to 4.66 mV
     - fs_hot
     - transistors with mismatch, extracted sense amplifier
   * - kickback on the read bitline (kickback)
     - at most 10 mV
     - 2.01 to 5.24 mV
     - ff_hot
     - transistors, extracted sense amplifier
   * - reads lost after a 20 us hold at 70 C (retention_20us)
     - 0
     - 0
     - every corner
     - transistors, extracted sense amplifier
   * - read energy of 16 bits at tt, 25 C, 16'hFFFF after 16'h0000, analog part and the 16 input
       cells that load SDATA, from VDD and VDDH (read_energy)
     - at most 10 pJ
     - 8.23 pJ (16'hAAAA 7.44 pJ); the sequencer's clocked power is under Standby power
     - tt
     - transistors, extracted sense amplifier
   * - model's access against the transistors', worst of a fresh one, a zero and a weak one
       (model_access_agreement)
     - at most 20%
     - 4.23 to 5.95%
     - ss_cold
     - model and transistors
   * - hysteresis of the preamplifier (preamp_stability)
     - at most 1 mV
     - below 2e-7 mV
     - every corner
     - transistors, extracted sense amplifier
   * - sequencer's bench failures and longest refresh interval
     - 0, at most 10 us
     - 0 failures in 24,000 cycles, 7.68 us
     - tt
     - sequencer RTL and the model
   * - outputs unknown after reset (sequencer_reset_unknowns)
     - 0
     - 0
     - tt
     - sequencer RTL in Icarus
   * - route violations, setup and hold slack at the slow and fast corners with a 5% derate
     - 0, at least 0 ns
     - 0 violations; setup 0.66 and hold 0.36 ns slow, setup 1.32 and hold 0.094 ns fast
     - slow, fast
     - routed sequencer in OpenSTA

The stretch goals: retention after 100 us (retention_100us_stretch) is met at every corner, and an offset
sigma of at most 2.5 mV (offset_sigma_stretch) is missed at every corner (4.02 to 4.66 mV). The
worst setup slack at the slow and the fast corner is on rwlen, which must settle before WLE rises.

.. list-table:: The project's own rows, same run
   :header-rows: 1

   * - row
     - limit
     - result
   * - cell read current at SN 0.8 V (cell_read_current)
     - at least 20 uA
     - 25.7 (ss_cold) to 68.1 uA
   * - WWL rise into 16 cells at the bounce's low edge (wwl_rise)
     - at most 2 ns
     - 0.44 to 0.88 ns
   * - WBL rise (wbl_rise)
     - at most 1 ns
     - 0.12 to 0.32 ns
   * - preamplifier gain at the bounce's low edge (preamp_gain_low, preamp_gain_high)
     - 2 to 3
     - 2.12 (fs_hot) to 2.81 (sf_cold)
   * - latch decision for a 20 mV input (decision_time)
     - at most 1.5 ns
     - 0.69 to 1.46 ns (ss_cold)
   * - precharge time constant on 110 fF (precharge_tau)
     - at most 0.3 ns
     - 0.11 to 0.22 ns
   * - SDATA settled before SAE falls, before the sampling edge, timer re-armed (read_margin_*)
     - at least 1.5 ns each
     - at least 1.64, 11.09 and 7.40 ns
   * - systematic offset without mismatch (systematic_offset)
     - at most 1 mV either way
     - -0.76 to -1.00 mV (ff_hot)
   * - read noise, input-referred rms, an estimate (read_noise_estimate)
     - at most 1 mV
     - 242 (ss_cold) to 416 uV (ff_hot)
   * - weak one's latch input at SAE, model against transistors (model_latch_input_agreement)
     - at most 30 mV
     - 3.1 (sf_cold) to 21.7 mV (ff_hot)
   * - RD to SDATA at the sequencer's input (read_loop_slowest, read_loop_fastest)
     - 3.125 to 8.6 ns, the bounds of flow/daylong_sequencer.sdc
     - 3.48 (ff_hot, 0 C) to 8.51 ns (ss_cold, 70 C)
   * - reset values and READY edges after release in seq_reset (sequencer_reset_values,
       sequencer_ready_edges)
     - 0 each
     - 0, 0
   * - routed netlist with the kit's cell models: seq_bench failures, unknown outputs, reset values
       and READY edges in seq_reset (sequencer_gate_*)
     - 0 each
     - 0, 0, 0, 0
   * - worst setup slack at flip-flops and at clock-gate enables, slow and fast
       (sequencer_setup_flops_*, sequencer_setup_gates_*)
     - at least 0 ns
     - 10.26 and 8.78 ns slow, 11.02 and 9.42 ns fast


Read noise
~~~~~~~~~~

ngspice has no periodic noise analysis, and its devices are silent in transient, so the read noise
is an estimate from ``.noise`` (bench read_noise). At the sensing instant (PAE, PRE_N and SAE high,
RBL and VREF at VDD - 0.3 V, the latch's integrating drains held by a large inductor) the noise of
the preamplifier and of the latch's input stage, referred to RBL, is integrated from 1 Hz to
1/(2T), where T is the time from the precharge release to SAE at the corner. The estimate is
242 uV (ss_cold) to 416 uV (ff_hot) rms, about a tenth of the offset sigma, so it adds little to the offset in quadrature.
The latch's input stage, referred through the preamplifier's gain, gives about two thirds of the
noise power. The bitline's own reset noise at the release (about 0.19 mV on 110 fF) is not included.

Standby power
~~~~~~~~~~~~~

With no access, the macro draws the energy of its refreshes, the analog part's leakage and the
sequencer's clocked power. Standby power at 50 MHz is their sum:

.. list-table:: Standby power at 50 MHz, no access
   :header-rows: 1

   * - part
     - default setting (a word every 24 cycles)
     - slow setting (a word every 750 cycles)
   * - refreshes of the analog part, tt (8.89 pJ each)
     - 18.52 uW
     - 0.59 uW
   * - idle power of the analog part, tt
     - 0.04 uW
     - 0.04 uW
   * - sequencer, typical Liberty
     - 114.6 uW
     - 95.0 uW
   * - sum, tt
     - 133.2 uW
     - 95.6 uW
   * - analog part, ff_hot (10.81 pJ a refresh, 1.79 uW idle)
     - 24.30 uW
     - 2.51 uW

The analog figures come from the bench standby at tt and ff_hot, which runs refresh_energy and
idle_power itself, and the sequencer's from seq_flow, both in the clean-clone CI run of commit
cfa52ef (transistors with schematic cells and the extracted sense amplifier; the routed sequencer).
seq_flow uses report_power on the routed netlist with the typical Liberty
(1.2 V, 25 C) and the activity of seq_idle, over one sweep of 384 cycles in the default setting
and one slow gap of 750 cycles. The slow setting divides the analog part by 29 at tt. The sum falls
by only 28%, because the sequencer's 13 flip-flops and 12 clock-gate cells that see every clock
edge dominate it. A latch array of the kit's cells for the same 256 bits (256 sg13g2_dlhq_1 and
80 sg13g2_mux4_1) leaks 0.13 uW in the typical Liberty and 0.62 uW in the slow 125 C one, from
their cell_leakage_power, and needs no clock while it holds.

A refresh is measured on one column with the real timer, wordline drivers and 15 load sense
amplifiers (refresh_energy, benches/refresh_rig.inc). The word's energy is the timer and wordline
path once plus 16 times the column's preamplifier, latch, precharge and write driver. The costliest
bit is a one read after the latch held a zero and written back with WBL rising from low. Its read
part, 8.07 pJ at tt, is 1.9% under the analog macro's read of 16'hFFFF after 16'h0000 in read_energy
(8.23 pJ; signoff sim of both benches at tt on commit 0a0562c, schematic cells and extracted sense
amplifier). The idle power is taken on the whole macro (idle_power) with all 256 cells holding a
one and WDATA low, and every other input low, over the last 2.5 us of a 10 us idle; at tt the
preamplifiers' current still falls for microseconds after the last read. All ones with WDATA low
leak the most: at ff_hot they drew 1.85 uW at the supply pins 1 us after the writes, all zeros
1.68 uW, in two variants of the deck run once by signoff sim on commit d7b0226 and not committed.

.. list-table:: Refresh energy and idle power of the analog part
   :header-rows: 1

   * - corner
     - refresh of the costliest word
     - idle
   * - tt
     - 8.89 pJ
     - 0.043 uW
   * - ss_cold
     - 7.27 pJ
     - not finished
   * - ff_hot
     - 10.81 pJ
     - 1.79 uW
   * - sf_cold
     - 7.22 pJ
     - not finished
   * - fs_hot
     - 7.19 pJ
     - 0.348 uW

At tt the refresh splits into 3.82 pJ of preamplifier tails, 0.38 pJ of output resets, 0.57 pJ of
latch, 1.76 pJ of restore, 0.42 pJ of write driver, 1.43 pJ of timer, 0.18 pJ of wordline path on
VDD and 0.33 pJ on VDDH. A zero refreshed after a one takes 7.61 pJ. The refresh energies come from
refresh_energy (row refresh_energy, at most 12 pJ) in the clean-clone CI run of commit cfa52ef.
The idle powers come from the same run's standby bench at tt and ff_hot, and from idle_power at
fs_hot (signoff sim on commit 2ddfa31, the same circuits). idle_power at ss_cold and sf_cold did not
finish within its 30 minutes, so the cold corners' idle power is not measured; no row runs
idle_power there.

Plots
~~~~~

The plots are made by doc/make_plots.py (``make plots``) from the runs named in doc/plots/sources.txt.
There, build/signoff/daylong and build/layout are the clean-clone CI run of commit f5f9985, the
read_waveforms and sweep_bounce runs were made by signoff sim on commit b2927ea, whose circuits are
those of f5f9985, and the model_records run by signoff sim on commit 1aecca9, whose model and block
decks are those of f5f9985. The sense amplifier is extracted in every run.

.. figure:: plots/read_ss_cold.png

   A read of a stored one and of a stored zero at ss_cold under a falling bounce edge at SAE
   (bench read_waveforms, extracted sense amplifier).

.. figure:: plots/offset_seeds.png

   Input offset of 30 seeds at each corner, with the mean and one sigma (bench sa_offset).

.. figure:: plots/storage_decay.png

   A stored one at ff_hot with its write bitline low, held and refreshed every 7.68 us, from the
   model with the parameters of that corner's block runs (make model-records).

.. figure:: plots/standby_power.png

   Standby power of the analog part against the refresh interval of a word at tt and ff_hot, with
   the sequencer's idle power at its two settings and the leakage of a latch array of the kit's
   cells from the kit's Liberty (benches standby and seq_flow, clean-clone CI run of commit
   cfa52ef).

.. figure:: plots/sweep_bounce.png

   Sample margin of a read with one bounce edge at the precharge release or at SAE (make
   sweep-bounce).

.. figure:: plots/model_agreement.png

   The model against the transistors at each corner: the worst access over a fresh one, a zero and a
   weak one, and the weak one's latch input at SAE (bench model).

Limits of use
-------------

- VDD from 1.08 to 1.32 V, with bounce to 1.03 V; VDDH from 2.25 to 2.75 V; 0 to 70 C.
- CLK from 38.4 to 50 MHz. A slower clock stretches both refresh intervals in proportion: at
  38.4 MHz the default refreshes each word every 10 us, the specification's limit, and the slow
  setting every 312.5 us.
- CLK may stop for at most 12 us without loss of data in the default setting (the 20 us of the
  retention row less one refresh interval), and must not stop in the slow setting.
- A reset does not keep the array's contents: RST_N may fall in a write or a refresh's write-back.
- VREF must sit 0.30 V below VDD and follow it; the bench drives it through 1 kohm.
- The array is not initialised by reset: write each word before reading it.
- The gain cell and the array are not drawn; only the sense amplifier is. The figures of the other
  blocks come from their schematics with estimated wire loads.
