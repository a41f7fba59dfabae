Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from signoff
sim runs of the bench named in the entry, on the schematic, or from direct ngspice runs of that
bench's netlist where the entry says so.

Storage node at the operating point
-----------------------------------
The operating point failed on every storage node, since SN has no DC path. ngspice fell back to a
transient start, which left SN at arbitrary values and moved the measured gate leakage at tt from
15.4 pA to 20.2 pA. Every bench now starts SN with ``.ic`` (0 V), and the cell's leakage agrees with
a separate DC check.

Level shifter at sf_cold
------------------------
With hv pull-downs of 1 um and cross-coupled pull-ups of 0.3/0.45 um the shifter did not flip at
sf, 0 C, VDD 1.03 V and VDDH 2.75 V, because the cold hv NMOS lost to the fast hv PMOS. The
pull-ups were lengthened to 1 um and the pull-downs widened to 3 um. The shifter then flips down to
VDD 0.85 V at that corner.

Preamplifier gain at ss_cold and 1.03 V
---------------------------------------
A plain diode-loaded preamplifier put its input pair in triode (V_DS about 0.02 V) and gave a gain
of 0.1 to 0.6, because VREF sits only 0.25 V below VDD while the PMOS threshold is about 0.5 V.
Short wide loads, an input pair at l = 0.13 um in weak inversion and a cross-coupled PMOS of a
quarter of the load's width bring the gain to 2.1 to 2.9 at every corner. The cross-coupled pair is
a departure from pure diode loads, kept because no diode-only load reached a gain of 2 at 1.03 V.

Preamplifier output lag
-----------------------
With RBL at VDD under the precharge, the preamplifier's outputs saturate and then slew back, which
took 2 to 3.7 ns. Loads at l = 0.2 um, two-finger input devices and about 30 uA of tail current at
tt bring the lag to 0.5 to 1.5 ns.

PAE load
--------
A tail switch of 1/3 um put 22 fF on PAE per column, 350 fF across the macro. A 0.5/2 um tail
switch puts 5 to 6 fF on it.

Kickback from the preamplifier's turn-on
----------------------------------------
The first cut kicked a floating zero's bitline by 98 mV at tt (kickback bench), against the 10 mV
limit. About 86 mV came from the preamplifier still settling when the precharge let go: with PAE
low the tail and the bitline-side output float up to about 0.82 V, and after PAE they fall to
0.56 V with about 230 fF on about 37 uA, only two thirds done 0.9 ns later. RBL follows that node
with a ratio of 0.77, through about 96 fF of the input pair's gate (64 fF of it overlap) against
about 25 fF of cells, wire and precharge. The precharge's release edge gave 9.5 mV and the latch's
SAE edge 18 mV.

The latch's first-stage pair was cut to 0.6/0.35 um and its tail to 3 um, which cuts the SAE term to
about 7 mV. A dummy PMOS with source and drain on RBL, driven by PRE_N's inverse, cancels the
release edge. A longer input pair of the same area did not help, because its stronger inversion
doubled the release term and its gain fell to 1.04 at fs_hot. Gating PAE locally inside the sense
amplifier made the kick 167 mV, because the preamplifier then stopped before RBL was restored and
its next turn-on started from the last read's state. The settling term needed a longer lead of PAE
before the release. The timer's release delay chain was lengthened from l = 0.65 um to 1.6 um, so PAE
leads the release by about 3.2 ns at tt, and the kick fell to 4 to 7 mV at tt, ss_cold, sf_cold and
fs_hot. At l = 1.3 um ss_cold still read 11.2 mV, because its weaker tail settles slower.

Comparisons in ngspice control blocks
-------------------------------------
``<`` and ``>`` in a ``.control`` line are taken as redirections, which wrote files named
``0.8)`` and dropped the figures. Comparisons use ``lt`` and ``gt``.

Co-simulation ports wider than 32 bits
--------------------------------------
The Icarus interface of d_cosim swaps the 32-bit words of a port wider than 32 bits, which scrambled
the sequencer's outputs. The wrapper's ports are at most 32 bits wide.

Clock through an adc_bridge
---------------------------
An adc_bridge with an undecided band between in_low and in_high gives Icarus an x on the clock
during every edge, which counted as a second edge. Every input bridge has a single threshold at
half the supply.

Simulation time of the whole macro
----------------------------------
The first whole-macro run at tt (macro_typical), with gear integration, reltol 1e-4 and steps capped at 200 ps,
had not finished after 28 CPU minutes, against 15 allowed. In direct ngspice runs of its netlist, 200 ns took 169 s, 148 s of it
in device evaluation, with 35% of the timepoints rejected. Trapezoidal integration, KLU, the
default reltol of 1e-3 and a 1 ns step cap cut those 200 ns to 117 s.

Read energy
-----------
The first cut used 11.07 pJ for a 16-bit read at tt (read_energy), against the 10 pJ limit, almost
all of it inside the read's active window. PAE was RD or PRE_N, which held the 16 preamplifiers on
for the whole high half of the clock, about 10 ns, and the tail drew 39 uA at tt. The timer now
drops PAE about 2.8 ns after the precharge restarts, long enough for RBL and the preamplifier to
settle, and the tail switch was lengthened to 30 uA at tt. The read then takes 8.43 pJ. Stopping
the preamplifier before RBL was restored was tried first and made the kickback worse, because the
next read started from the last read's state.

Last strobe of the macro run
----------------------------
The stimulus first raised its done flag at the same falling edge that loaded the last read's DOUT.
A run that stops on done then ends inside that read's check strobe, where DOUT is still changing,
so the last word could not be compared. done now rises at the next rising edge, after the strobe.

Retention run at ss_cold
------------------------
With gear integration and steps up to 20 ns the retention run stopped with 'timestep too small' on
the node between the supply's resistor and inductor, 7.5 ns into the first write at ss_cold. The
retention deck uses trapezoidal integration, which runs through.

Preamplifier outputs between reads
----------------------------------
With PAE low, an idle preamplifier's outputs floated at about 1.52 V, above VDD, pumped by the
bitline swing of the previous read, and decayed by about 7 mV/ns at ff_hot. They dragged the idle
bitline through the input pair's overlap and carried the last decision into the next read. Two
PMOS resets of 0.3/0.13 um now hold both outputs at VDD while PAE is low. The precharge dummy was
widened from 0.6 to 0.8 um to match, and the cross-coupled load was narrowed from 1 to 0.75 um,
because the gain at ss_cold rose to 3.32 once the outputs no longer started from the opposite
decision. Kickback is then 2.9 to 6.4 mV over the five corners, and read energy rises from 8.43
to 9.19 pJ at tt, since the resets recharge 32 outputs on every read. Neutralising PMOS dummies on
the latch's inputs were tried for the latch's SAE term and over-cancelled it about threefold
(14.7 mV at ss_cold), and a slower SAE_N edge moved the same charge and barely lowered the peak.

Kickback against the half-cycle read at ss_cold
-----------------------------------------------
The lead of PAE before the release that the kickback needs costs the read time that ss_cold does
not have. With the release chain at l = 1.6 um the timer releases 4.83 ns after RD at ss_cold and
fires SAE at 7.82 ns, so SDATA settles about 9.1 ns after RD, close to the sequencer's sample at
the falling edge. Under supply bounce at ss_cold 8 of the 32 reads of macro_bounce returned the
previous word (128 bit errors), each a word whose SDATA had not yet changed at the sample. With the
chain at l = 1.3 um the release comes at 3.54 ns, but the preamplifier, whose outputs now start at
VDD, has not settled and the kickback grows to 22 to 28 mV. The chain stays at 1.6 um, and
bounce_bit_errors stays open. A fix needs either a faster-settling preamplifier turn-on at ss_cold
or a release that is timed from the preamplifier's own settling rather than from a fixed chain.

A second attempt ran in a scratch copy, with the preamplifier's tail switch widened from 0.5 to
0.8 um (about 1.6 times the current), the release chain at l = 1.2 um and the PAE hold chain at
0.8 um. The timer then released 3.16 ns after RD at ss_cold and fired SAE at 6.14 ns, but the
kickback bench read 21.3 mV at ss_cold, 13.8 mV at tt and 6.3 mV at ff_hot, with 9.7 mV already at
the release at ss_cold. More tail current alone does not settle the turn-on fast enough, since the
outputs, held at VDD by their resets while PAE is low, must swing about half a volt. This attempt
was not kept.

Build and bench plumbing
------------------------
- sense_amp.spice carries its sub-blocks, but its make rule depended only on its own schematic, so
  a change to sa_preamp.sch did not reach the netlist. Every leaf's netlist now depends on every
  schematic in xschem/.
- The offset command bench runs ngspice in its own folder, where no .spiceinit loaded the kit's
  OSDI models ('Unknown model type pspnqs103va'). measure/offset.py writes one there.
- The co-simulation smoke deck stopped on done at 0.5 V, before done crossed half the supply, so
  the last strobe was lost. It stops at 0.9 V.
- The column benches at a 10 ps step took about 130 s a run (read_access at tt); 50 ps gave the same
  access time within 5 ps in 41 s, from a direct ngspice run of the bench's netlist.

Read lost at ss_cold and 70 C
-----------------------------
With SDATA sampled at the next rising edge but the timer unchanged, read_margin at ss_cold and
70 C (schematic, supply at 1.03 V) fired SAE 9.70 ns after RD, and RD's fall at 10 ns cleared SAE
before the output latch flipped, so the read was lost. At 0 C the release came 5.50 ns, SAE 8.91 ns
and SDATA 10.10 ns after RD. The timer was made self-timed, so no edge of RD ends a read
(design review DR18).

Re-arming the self-timed timer
------------------------------
In the first self-timed cut every delay stage had long devices both ways, so the hold and end
chains took as long to recover as to fire. At ss_cold and 0 C the read kept BUSY high from 0.4 to
14.8 ns after RD, and RESET_N rose again 0.3 ns after the next RD, which set BUSY only because the
latch's set input wins. Each stage of the hold and end chains now has one long device and one
short one, slow in the firing direction only, and the release chain has fast clears gated by BUSY.
read_margin then re-armed the timer 3.8 ns before the next RD at ss_cold and 0 C, and 2.0 ns at
70 C.

Read energy
-----------
read_energy now reads the macro's metered twin, whose preamplifiers (VDDP), timer (VDDT) and
input cells and wordline path (VDDW) have supplies of their own, and prints the energy of each
part: the preamplifier tails (VDDP while PAE is high), the output resets (VDDP while PAE is low),
the latch and restore (the column supply while PRE_N is high and low), the timer and the wordline
path, and the charge drawn on VREF. All figures in this entry but the CI one are read_energy runs at
tt on the schematic sense amplifier. With the first self-timed timer the read took 9.04 pJ at tt
(tails 4.62, output resets 1.14, latch 0.31, restore 1.41, timer 1.44, wordline 0.11 pJ). The
preamplifiers now stop about 0.2 ns after the precharge restarts instead of 1.2 ns, which gives
8.27 pJ (tails 4.17, resets 0.80, latch 0.31, restore 1.39, timer 1.48, wordline 0.11 pJ), from
a read_energy run at tt in a scratch copy of the final timer. With the extracted sense amplifier
the clean-clone CI run read 8.50 pJ (tails 4.10, resets 0.86, latch 0.38, restore 1.44, timer 1.60,
wordline 0.11 pJ). Three attempts at the 8 pJ aimed at failed:

1. The release chain at l = 1.4 um instead of 1.6 um gave 7.72 pJ, but the kickback at ss_cold
   rose to 12.5 mV (tt 9.1 mV), over the 10 mV limit, because the preamplifier's turn-on had not
   settled at the release.
2. The preamplifier's tail switch at l = 2.4 um instead of 2 um gave 7.55 pJ, but the
   preamplifier's gain at ss_cold rose to 3.49, over the 3 of preamp_gain_high, and the kickback at
   ss_cold rose to 7.3 mV.
3. Ending PAE at the precharge's restart and SAE about 1 ns later, with a shorter hold, gave
   7.97 pJ with every read_margin margin met at ss_cold and ff_hot. Its review (design review DR24
   and DR25) found that the shorter hold leaves a drooped one too little decision time, so it was
   not built.

The restore (1.39 pJ) and most of the VREF dip come from the input pair's 96 fF on every bitline.
A smaller pair would cut both and the lead that PAE needs, but the offset rows rest on its area.

The row read_energy now judges the costliest word. A checkerboard word discharges and restores
only half the bitlines, so the bench writes 16'hFFFF, 16'hAAAA and 16'h0000 into words 2, 0 and 1,
reads word 0 twice and then words 1 and 2, and integrates two windows: the read of 16'hFFFF after
the read of 16'h0000 (energy_pj), in which every bitline falls and every output latch flips, and
the second read of 16'hAAAA (energy_aaaa_pj), the bench's earlier definition. read_errors counts
every bit of the last three reads. In a signoff sim run at tt on the tree committed as 3055c8c
(extracted sense amplifier), 16'hFFFF took 10.69 pJ (tails 5.32, resets 0.45, latch 0.62, restore
2.54, timer 1.57, wordline 0.13 pJ, 31.7 fC drawn on VREF), over the 10 pJ limit, and 16'hAAAA took
9.52 pJ, as in the clean-clone CI run of commit fca7c69. The transient is 145 ns instead of 65 ns,
and the run took 10.9 minutes on a busy machine about half as fast as the CI machine, so the bench's
time-out was raised from 10 to 20 minutes.

VREF decoupling
---------------
VREF is decoupled by three 40 x 40 um MIM capacitors, 4,800 um^2, about the area of the 256 cells
at an estimated 16 um^2 each. The dip at SAE was 11.3 to 22.7 mV over the five corners in the last
clean-clone run (read_access, schematic), against the plan's 5 mV aim, because sixteen input pairs
of about 96 fF each draw their charge from VREF when the preamplifiers turn on and when the bitlines
move. The read budget carries the dip on both sides. Cutting it needs a smaller input pair (see the
read energy entry) or more area.

With the input pair halved (Lighter input pair and shorter lead) the same decoupling gave a dip of
7.0 to 15.0 mV (read_access by signoff sim at the five corners and both temperatures, extracted
sense amplifier), and two of the three capacitors, 3,200 um^2, give 8.7 to 19.1 mV, with the
kickback (2.0 to 5.2 mV) and the read margins as before within 0.01 ns. Two capacitors were kept.

read_access prints both areas beside the dip at every corner (vref_decoupling_um2 and array_um2,
3,200 and 4,096 um^2). Both come from parameters that spice/make_analog.py types out into the column
rig from the same constants as the capacitors, and the array's figure is 256 cells at the estimated
16 um^2.

Stability of the preamplifier
-----------------------------
The cross-coupled PMOS quarter of the preamplifier's load is positive feedback. preamp_stability
sweeps the input difference from -20 to +20 mV and back in 0.05 mV steps with PAE high and the
latch as load. The schematic showed no hysteresis at any corner (below 1e-8 mV) and a DC gain of
2.55 at tt. In a scratch copy, the cross-coupled pair at 4 um (gain 18) still showed none, and at
8 um the bench read 27 mV of hysteresis, so it sees a load that latches.

Sense amplifier layout
----------------------
The sense amplifier is drawn by layout/sense_amp.py, 10 um wide and 42.11 um tall. The gain
cell is not drawn yet; at an estimated 16 um^2 its column pitch is taken as 5 um, so the sense
amplifier spans two columns and the sixteen sit in two tiers of eight. The timer's lines to the
sense amplifiers then run the array's width twice, and their wire estimate in make_analog.py was
raised from 12 to 24 fF. The schematics carried no wiring estimate inside the sense amplifier, so
none was removed; the bitline's 6.4 fF in column.spice lies outside it and stays.

The first drawing, for the sizes before the resize, met these problems:

- The first drawing shorted PAE to both preamplifier outputs, because the reset gates' poly contacts
  overlapped the poly of the cross-coupled row above them. The rows above were moved up 0.25 um.
- The edge dummies of the latch's first-stage pair first sat on DP at both ends, since both outer
  strips of the A B B A order were DP. The extraction gave one dummy, whose source and drain were
  both DP, a source junction of 1.56 um^2. That area is DP's Metal1, not diffusion: Magic's
  extraction as signoff runs it gives such a device its net's whole Metal1 area and perimeter as a
  junction (Extraction of devices with source and drain on one net). DP then carried several fF
  more than DN, and sa_decision on the extracted netlist no longer read a one at 20 mV (it needed
  about 50 mV).

Kit deck and wide metal
-----------------------
The kit's KLayout deck does not flag two facing wide lines closer than the wide-metal space. Two
0.4 um Metal2 lines 0.22 um apart over a 5 um run pass the kit's run_drc.py, although the space
beside a line wider than 0.39 um is 0.24 um there. The same lines 0.20 um apart are flagged, as M2.b,
the plain minimum space. measure/kit_rules.py measures LU.b and the
wide-metal spacing on the drawn GDS by its own geometry. It departs from the deck's own LU.b check,
which counts an N+ area only when all of it lies beyond 20 um, and counts an area if any part does.

Inner nodes of a flat extraction
--------------------------------
sa_decision and sa_offset set the output latch's inner node with .ic as xdut.xlatch.sdata_n. The
extracted netlist is flat and names it xdut.xlatch_sdata_n, so the .ic went to no node. Both benches
now set SDATA alone, which fixes the latch's start.

Co-simulation check count
-------------------------
cosim_smoke counts the stimulus's check strobes. With aimed reads and refresh write-back checks the
count is no longer the pattern's 32 reads. A first count of 34 came from a sequencer image built
before the stimulus aimed the read ahead of each refresh, since the deck reads build/seq as it is;
the clean-clone run gave 36, and its row holds that count.

Sense amplifier on its extracted netlist
----------------------------------------
At ss_cold and 1.03 V, sa_decision on the extracted sense amplifier reads a gain of 3.23 and a
decision time of 1.68 ns, against 2.94 and 1.23 ns on the schematic, both over their rows (at most
3 and 1.5 ns). The static gain in preamp_stability is unchanged (2.61 extracted and 2.64 on the
schematic at ss_cold and 1.08 V), so the gain row's ratio, taken 0.1 ns before SAE, moves with the
settling of the bitline and the outputs, which carry about 5 and 13 fF of wiring. In the latch, DP
crosses half the supply 0.89 ns after SAE_N falls instead of 0.54 ns, with about 2.8 fF of wiring on
each of DP and DN against a few fF of devices (direct ngspice runs of the bench's netlists with the
inner nodes saved). Attempts, on the schematic at ss_cold and fs_hot:

1. The latch's clocked tail at 4 um instead of 3 um left the decision time at 1.22 ns, so the tail
   does not limit the first stage.
2. The latch's input pair at l = 0.3 um instead of 0.35 um cut it by 4% to 1.18 ns, too little for
   the 0.45 ns that the wiring adds.
3. The preamplifier's cross-coupled pair at 0.7 um instead of 0.75 um lowered the gain from 2.94 to
   2.87 at ss_cold and from 2.07 to 2.02 at fs_hot, too little for the extracted 3.23 and close to
   the lower row at fs_hot.

None was kept. A fourth attempt aimed at the extracted netlist. Direct ngspice runs of the bench's
netlist at ss_cold showed the gain's ratio still falling 0.1 ns before SAE (4.44, 3.68 and 3.24 at
1.0, 0.5 and 0.1 ns before it, and 2.75, 2.36 and 2.17 at fs_hot), and the latch's second stage
firing only once DP reached about 0.6 V, which DP approached at 0.73 V/ns against 1.3 V/ns on the
schematic. Removing every wiring capacitor on DP and DN from the netlist gave 1.10 ns; no single group
of them (to the supplies, to SAE_N, to SAE, between DP and DN, to the preamplifier's outputs) was
worth more than 0.12 ns. More tail current settles the preamplifier's outputs sooner and lowers their
common mode, which also drives the latch's PMOS first stage harder. The tail switch was shortened from
l = 2 um to 1.6 um, the cross-coupled pair widened from 0.75 to 0.8 um to keep the gain at fs_hot, and
the latch's input pair shortened from l = 0.35 to 0.3 um, with the drawing moved to suit. On the
extracted netlist (sa_decision, one signoff sim run a corner) the gain is then 2.02 (fs_hot) to 2.92
(ss_cold) and the decision time 0.67 (ff_hot) to 1.45 ns (ss_cold), kickback 2.1 to 5.4 mV, the
offset sigma at fs_hot 3.69 mV over 30 seeds, and the read at tt takes 9.52 pJ, the tails rising
from 4.10 to 5.12 pJ. This attempt was kept. The gain's ratio between ss_cold and fs_hot stayed at
1.44 to 1.52 for every size tried, so the window of 2 to 3 leaves about 1% at fs_hot. The first
drawing of the wider cross-coupled pair gave 21 Magic DRC errors, where its gate pads and contact
metal came too close to the new diffusion edge; the row was drawn 0.05 um lower and the tail's
contact joined to its track by a metal1 jog.

Bounce edges at the release and at SAE
--------------------------------------
make sweep-bounce runs sweep_bounce at every corner: one column reads a one and then a zero, each
with one bounce edge (100 mV in 1 ns through 1 ohm and 1 nH) centred on its precharge release or on
its SAE, rising from vdd - 0.05 V or falling from vdd + 0.05 V. The instants come from a quiet run at
each starting level. With the extracted sense amplifier no read failed, and SDATA reached the
sequencer's input cell at least this long before the rising edge that samples it, less its setup:

.. list-table::
   :header-rows: 1

   * - corner
     - errors
     - worst sample margin
   * - tt
     - 0 of 8
     - 12.40 ns
   * - ss_cold
     - 0 of 8
     - 8.89 ns
   * - ff_hot
     - 0 of 8
     - 13.68 ns
   * - sf_cold
     - 0 of 8
     - 10.85 ns
   * - fs_hot
     - 0 of 8
     - 10.25 ns

The first sf_cold run could not time SDATA, because its output latch started high and the read of
the one left it there. The reads now start with the output latch low, so each read must flip it, and
sf_cold was run again. The other corners' runs each timed both flips.

A held one under bounce
-----------------------
make hold-bounce writes a one at the bounce's low edge at ff_hot, ss_cold and fs_hot and holds it
one refresh interval (7.70 us) with WBL low. At ff_hot SN fell 47.2 mV, from 1.240 to 1.193 V; the
one written at ss_cold reached 1.012 V and at fs_hot 1.009 V. A one at 1.009 V less the ff_hot
droop, 0.962 V, was then read with each bounce edge at the release and at SAE at ss_cold and fs_hot.
All eight reads at each corner were right, with SDATA at least 8.89 ns (ss_cold) and 10.25 ns
(fs_hot) before the sample. The replica's 2.5 C_RBL therefore has margin for the weakest one that
the hold leaves, which a smaller replica could take up (design review DR13).

Macro runs with the extracted sense amplifier
---------------------------------------------
With the extracted sense amplifiers, whose wiring adds about a hundred capacitors to each, the
macro runs took about 43% longer: 300 ns of macro_typical at tt took 5.0 CPU minutes against 3.5
with the schematic sense amplifier (direct ngspice runs of the bench's netlist). In the clean-clone
CI run, macro_bounce at ff_hot had not finished after its 40 minutes, and the run took 44.5
minutes. On the same 300 ns, reltol 2e-3 took 4.3 minutes, reltol 2e-3 with trtol 10 took 3.9,
reltol 2e-3 with vntol 10 uV and abstol 0.1 nA took 3.8, a 3 ns step cap changed nothing and gear
was slower. macro_typical uses the 3.8-minute options; its result is a bit count against margins of
several nanoseconds (read_margin). In the next clean-clone run (36.5 minutes) macro_bounce, with the
same options, stopped at every corner on 'time reversal ... in Icarus Shim VPI', a step that ngspice
took back after the co-simulated sequencer had moved on (at 1.18 us at tt). macro_bounce went back to
the default tolerance, and its time-out was raised from 40 to 60 minutes. Its runs then took up to
35.4 minutes, and the clean-clone CI run of commit 87b7791 took 38.7 minutes on 8 cores.

Crossings
---------
make crossings runs each block's shortest bench once at ss, 0 C and the bounce's low edge (1.03 V
at the devices), at ff, 70 C and 1.08 V, and with the passives set against the transistors (ss with
bcs, ff with wcs, signoff/crossings/passives.toml). sa_decision, wwl_driver_edges and
write_driver_edges lower the supply by 50 mV themselves, so they ran at vdd + 0.05 V to give the
devices the crossing's supply, and once more at the crossing's vdd (50 mV lower at the devices).
The sense amplifier is extracted and the other blocks are schematics. Results of the last run, with
the resized sense amplifier extracted (commit 0cb4ed0):

.. list-table::
   :header-rows: 1

   * - row
     - ss, 0 C, 1.03 V
     - ff, 70 C, 1.08 V
     - ss bcs / ff wcs
   * - cell_read_current (at least 20 uA)
     - 24.7 uA
     - 58.9 uA
     - 25.7 / 68.1 uA
   * - wwl_rise (at most 2 ns)
     - 0.88 ns (1.04 at 0.98 V)
     - 0.52 ns (0.57 at 1.03 V)
     - 0.83 / 0.47 ns
   * - wbl_rise (at most 1 ns)
     - 0.32 ns (0.38 at 0.98 V)
     - 0.16 ns (0.18 at 1.03 V)
     - 0.29 / 0.13 ns
   * - timer_single_sae (2 pulses)
     - 2
     - 2
     - 2 / 2
   * - timer_pae_after_precharge (at least 0)
     - 0.25 ns
     - 0.21 ns
     - 0.23 / 0.18 ns
   * - preamp_stability (at most 1 mV)
     - 8e-9 mV
     - 5e-8 mV
     - 5e-9 / 2e-5 mV
   * - preamp_gain_low and _high (2 to 3)
     - 2.91 (**3.21** at 0.98 V)
     - 2.28 (2.25 at 1.03 V)
     - 2.92 / 2.38
   * - decision_time (at most 1.5 ns)
     - 1.45 ns (**1.69** at 0.98 V)
     - 0.88 ns (0.96 at 1.03 V)
     - 1.45 / 0.67 ns
   * - precharge_tau (at most 0.3 ns)
     - 0.21 ns
     - 0.14 ns
     - 0.21 / 0.13 ns

Every row is met at the crossings' own supplies. The two misses, the preamplifier's gain and the
latch's decision with 0.98 V at the devices, lie 50 mV below the bounce's low edge and outside the
supply range; make crossings runs that case as well and so ends with status 1 on them. Before the
sense amplifier was resized, the crossing at ss, 0 C and 1.03 V missed the same two rows (3.23 and
1.68 ns), which were then open in signoff/pending. An earlier crossing run, with the latch pair's edge
dummies both on DP, could not time the latch at ff at all; that drawing was replaced. At ss, 0 C
and 1.03 V the read timer bench first started with its BUSY latch at its balance point (PAE at
0.77 V at the operating point), so its first read was not timed; the bench now starts the latch idle.

Model reads the previous word
-----------------------------
The first version of the macro model took RWLEN at RD's rising edge. In Icarus that is the same
time step in which the sequencer's registers load the new RWLEN, so the model read the word of the
cycle before (or none), and seq_bench counted 24,567 failures. In the circuit the word is selected
when RWL rises, about 4.5 ns after RD at tt, so the model now takes the word after rd_to_rwl_ns, and
writes a word with the data on its bitline when WWLEN falls. seq_bench then counted none.

Retention in the model
----------------------
With each held one drooping at the rate gc_cell_leakage measures at the written level, the model's
100 us hold at ff_hot (make model-records) lost every stored one, 256 of its 512 bits: 8.5 mV/us
for 100 us took them to 0.44 V, below the read device's threshold. The transistors keep the one
(retention, retention_100us_stretch met at ff_hot), because the storage device's gate tunnelling
and the write device's leakage fall about exponentially as the node drops. The bench model_leakage
measures the droop of a held one at vdd and at vdd - 0.5 V (10.1 and 0.67 mV/us at ff_hot, a drop
of 0.18 V for each e-fold of the rate), and the model integrates that law. It then predicts a droop
of 120 mV after 20 us at ff_hot, against 127 mV in the transistor retention run of the clean-clone CI
run of commit 87b7791, and no error after the 100 us hold. With ``uic`` the leakage bench started
every other node at 0 V and drained the storage nodes into their capacitor's inner nodes; it now
starts from the operating point with the storage nodes set by ``.ic``.

Wire-load slip on the read bitline
----------------------------------
The read timer fires SAE from its replica, so the access time from RWL to SDATA hardly depends on
the bitline's own capacitance. With the bitline wire estimate ten times too large (64 fF instead
of 6.4 fF) the model bench at ss_cold gave a transistor access of 4.03 ns against 4.10 ns with the
right estimate, and the model agreed within 3.5%, so such a slip is not caught by
model_access_agreement. The planted fault fault_rbl_wire types the estimate in picofarads (6.4 pF):
a stored one then discharges its bitline too slowly to pass VREF by SAE, and the transistor read
returns a zero while the model reads the one. The first model bench then printed no transistor
access, and signoff does not count a run without a figure as a caught fault (fault_rbl_wire failed
in the clean-clone CI run of commit fa057d3). The bench now takes a lost read's window, from RWL to
the next read, as a lower bound on the transistors' access, so the error it prints is a lower bound
too (74% at ss_cold, against 20%). A slip between the two is seen only as a smaller read margin,
which read_margin and the retention runs judge.

Icarus and $countones
---------------------
Icarus Verilog 13 miscounts ``$countones`` of an expression (8 for ``$countones(a & ~b)`` with
a = 2 and b = 0, and garbage for an expression holding a function call), which made seq_bench report
extra WWLEN pulses and model_records report errors on reads that were right. Both benches count
the bits of a plain variable.

Clock gates in the stock flow
-----------------------------
With the clock gate written as an ``always_latch`` with reset and an AND, Yosys with read_slang made
17 latches whose gate was the NAND of CLK and the synchronised reset, and the flow's hold repair
then put about 10 ns of delay cells on that reset. Under ``SYNTHESIS`` the gate is now the kit's
latch with an active-low gate and reset (sg13g2_dllrq_1) and an sg13g2_and2_1, and the simulated
model is unchanged. The kit's sg13g2_lgcp_1 is marked dont_use in its Liberty. OpenSTA infers a
clock-gating check only where the gated clock reaches a register, and RD and WWLEN end at ports, so
flow/daylong_sequencer.sdc gives each AND a data check (enable settled before CLK rises, held until
CLK falls) with a multicycle pair that makes the checks meet the right edges; without it they read
-10.7 ns. With CTS_BUF_DISTANCE = 100 the root buffer of the clock tree drove 16 leaf buffers, past
the Liberty's fanout limit of 8; 50 leaves no fanout, slew or capacitance violation.

Read loop in the flow's constraints
-----------------------------------
RD's rising edge is a generated clock at the RD port, and SDATA's input delay against it is the
slowest RD-to-SDATA delay of read_margin (11.81 ns, ss_cold at 70 C, 1.03 V at the devices) as its
maximum and the fastest (4.59 ns, ff at 0 C, 1.37 V at the devices) as its minimum, from runs with the
present sense amplifier (12.01 and 4.65 ns before its tail and latch pair were resized). read_margin
measures to the output of the sequencer's input cell, so the flow counts that cell twice, which is
safe for setup and a few tens of ps optimistic for hold, against a hold slack of 4.7 ns on those
paths. The fast run at 0 C and 1.37 V first gave a strobe margin of 1.48 ns, below the 1.5 ns of the
project's row read_margin_strobe, which is judged at the bounce's low edge only. With the resized
sense amplifier (its decision is faster) the same run gives 1.54 ns.
When read_margin moved to trapezoidal steps at reltol 1e-3 (CI time), the slowest delay became
11.822 ns (CI run of fca7c69) and the fastest 4.601 ns (signoff sim at ff_hot, 0 C and vdd 1.42 V on
commit 0cb4ed0); the constraints keep the larger maximum and the smaller minimum of the two step
controls, 11.822 and 4.589 ns.
The shorter lead of the lighter input pair moved both ends and the release. In the clean-clone CI
run of commit b2927ea the slowest delay is 8.514 ns (ss_cold, 70 C, stored zero), and signoff sim of
read_margin at ff_hot, 0 C and vdd 1.42 V on the same tree gives 3.125 ns (stored one) and a release
1.91 ns after RD, so rwlen now has 1.9 ns from the clock instead of 3.2 ns. With those three figures
in the constraints, seq_flow (signoff sim on commit 90e9d2f) has its worst setup slack on rwlen,
0.66 ns at the slow corner and 1.32 ns at the fast one, and the hold slacks are unchanged. The
clean-clone CI run of commit 5eba6d3 gives the same slacks.

Read-noise estimate
-------------------
ngspice has no periodic noise analysis, so read_noise estimates the read noise with ``.noise`` at
the sensing instant: PAE, PRE_N and SAE high, RBL and VREF at vdd - 0.3 V. The latch's first stage
has no DC point while it integrates, so each of its drains is held at 0.2 V through a 1 MH inductor,
which fixes the operating point and leaves the drains free at noise frequencies (0.1 or 0.3 V moves
the result by less than 0.2%). The noise is integrated from 1 Hz to 1/(2T), where T is the time from
the precharge release to SAE, from a copy of the read timer in the same deck (1.0 ns at ff_hot to
2.9 ns at ss_cold). Starting the band at 50 MHz instead reads 13% lower at tt. The bitline's own
reset noise at the release (about 0.19 mV on 110 fF) is not included. Three failures were met on the
way: the band edge held in a vector was lost to the next analysis's plot ('frequency of 0 is
invalid') and is now a variable; a ``.save`` line kept the noise vectors from being saved; and
ngspice's square root of a negative power echoed as 0, so a spectral density that is not positive now
stops the run with a division by zero rather than print a wrong zero.

Model records
-------------
make model-records measured the model's parameters at ff_hot (extracted sense amplifier) and ran its
two records, last on the read law fitted through the floating-node reads (Model's read of a weak
one) on commit 1aecca9. In the 100 us hold of all 256 cells with the clock stopped, once with every
write bitline low and once with every one high, no bit of the 512 read was wrong. The lowest one was
0.972 V and the highest zero 0.132 V, against a weakest readable one of 0.58 V at that corner
(where the model's latch input, from that run's parameters, is zero). In 1 ms of refresh through
the sequencer (50,000 cycles), no bit was wrong and no one fell below 1.233 V.

Numerical stalls with the resized sense amplifier
-------------------------------------------------
The clean-clone CI run of commit 489b5a2, the first with the resized sense amplifier, stopped three
runs on 'timestep too small': retention at ff_hot 5.1 ns into its first write, on the node between
the supply's resistor and inductor; the model bench's column read at ff_hot in the planted fault
fault_rbl_wire, on the same node, so the fault's row gave no value and signoff did not count it as
caught; and read_noise at fs_hot at the first step of the transient that times the sensing window,
on the latch's reset node. The package node now carries 10 fF of pad capacitance in retention and
in the model bench's column read, and both runs complete (retention at ff_hot reads no error after
20 and 100 us; the faulted model bench at ff_hot gives an error of at least 91%). In read_noise the
1 MH chokes that hold the latch's drains are set to 1 H for the transient and back to 1 MH for the
noise analyses; a 1 H choke throughout also ran, but it shorts the drains below about 1 MHz.
The pad capacitance was at first added only to the two benches that stalled, although every column
and macro bench shares the same package; it now sits in benches/package.inc, which all of them
include, and read_access at ff_hot and 70 C later stalled on the same node at reltol 1e-3 without it
(CI time).

CI time
-------
With the model, the sequencer's benches and flow, the noise estimate and the third planted fault,
the clean-clone CI run of commit fa057d3 took 48.7 minutes on 8 cores, with other simulations
sharing the machine, and the run of commit 489b5a2 42.9 minutes without the sense_amp configuration,
which a failed fault kept from running. Three cuts were made: the offset bisection takes 7 steps
instead of 12 (a final interval of 0.63 mV, against offsets of 3 to 4 mV sigma), its decks step at
20 ps instead of 10 ps (the same offsets within 0.04 mV on three seeds), and the model bench reads
its column from storage nodes set at the written levels instead of writing them first. Loosening
macro_bounce's vntol and abstol as in macro_typical saved only 3% at ss_cold (27.7 against 28.5
minutes, each run alone beside two others), so it was not kept. The clean-clone CI run of commit
2e84a48 then took 45.9 minutes: 38.5 for the rows of signoff/daylong.toml, where the longest
macro_bounce run (37.9 minutes on 8 busy cores, 28.5 alone) bounds the time, and 6.6 for the planted
faults, where signoff ran the faulted model bench two corners at a time. The 40 minutes aimed at are
missed. The remaining levers are a cheaper whole-macro run under bounce and a faster model bench.

The third attempt began with profiles, each of a deck that the clean-clone CI run of c773521 wrote
(extracted sense amplifier, the other blocks from their schematics). A 200 ns slice of macro_bounce
at ss_cold, alone on the machine, took 170 s: 11,248 Newton iterations over 2,983 accepted and 1,217 rejected time points,
87% of the time in loading the devices (about 12 ms an iteration for the bench's 2,515 MOS, of which
the 16 extracted sense amplifiers hold 66 each). The accepted points bunch into the nanosecond after
each clock edge, about 20 ps apart, where the digital cells switch. The same slice took 121 s with
the bounce source held at its low level, 233 s with gear, 190 s with steps capped at 0.25 ns, and
the same 11,248 iterations with 40 in place of 10 allowed per time point, so the rejections are not
Newton failures. Reltol 2e-3 took 141 s, but at that tolerance whole runs stopped on 'time reversal'
in the co-simulation (ff_hot at 1.07 us, fs_hot and ss_cold at 1.40 us), as the looser tolerances of
macro_typical had before: macro_bounce stays at reltol 1e-3, and its run is the floor of CI time.
The other benches were cut instead:

- sa_offset runs its bisection in one ngspice process a sample (pipe mode): the circuit is loaded
  once and each step sets the stacked source vdv and runs the deck's control lines again. Four
  samples at tt (signoff sim on the tree committed as bfd7669, extracted sense amplifier) gave the
  same offsets as the separate runs of the CI run of c773521, in 5.6 s a sample against 8.6 s. The model bench's own offset bisection uses the same session.
- The model bench runs its corner's simulations side by side in three processes, the column read
  starting as soon as cell_low gives the written level: 35 to 43 s a corner (signoff sim of all five
  corners on the tree committed as fca7c69, model and schematic cells with the extracted sense
  amplifier) against 117 to 120 s,
  which matters most in the planted fault fault_rbl_wire, which signoff runs two corners at a time.
- read_access, read_margin and the model's column read step trapezoidally at reltol 1e-3
  (benches/column_steps.inc), with the
  package's pad capacitance: in signoff sim on the tree committed as fca7c69 (extracted sense
  amplifier), against the CI run of c773521 (gear, 1e-4, no pad capacitance), their
  figures moved by at most 0.03 ns (read_margin's re-arm margin at ff_hot, 0 C, of 12.8 ns) and
  0.07 mV (VREF dip), at every corner and both temperatures, in about half the CPU time. Gear at
  reltol 1e-3 stalled on vdd_mid at ff_hot, in read_access at 70 C without the pad capacitance and
  in read_margin at 0 C with it, so gear stays for the benches that keep 1e-4. kickback stays at
  gear and 1e-4: with gear at 1e-3 its figure moved by up to 3.3% (3.01 to 2.91 mV at ss_cold).
- retention steps through its holds at up to 100 ns instead of 20 ns, with trapezoidal steps and
  1e-4: the same figures within 0.003 mV at every corner (signoff sim on the tree committed as
  fca7c69, extracted sense amplifier), in 107 to 118 s against 221 to 242 s.
  Reltol 1e-3 there stalled at tt.

The clean-clone CI run of commit fca7c69 then took 37.6 minutes on 8 cores (rc 0, SIGNOFF PASS for
both configurations): 35.0 minutes for the rows of signoff/daylong.toml, which the macro_bounce run
at ff_hot (35.0 minutes) bounds, 1.9 minutes for the planted faults, and 0.7 for the rest. The
summed run times fell from 298 to 243 minutes (README, CPU time). Its figures match those of the
run of 2e84a48 except where the step control changed: access 1.36 to 3.94 ns, kickback 2.04 to
5.37 mV (the package's pad capacitance; kickback's own tolerance is unchanged), the read margins
1.64, 7.78 and 4.18 ns at their worst, and the model's agreement 3.53 to 5.56%. The margin to the
40 minutes is the 2.4 minutes left over by the one macro_bounce run at ff_hot; a slower machine
would take that first.

It did: the next clean-clone CI run, of commit c5002ef (the same benches; the commits between change
documents, the read loop's constraint and nothing that a row simulates), took 42.9 minutes (rc 0,
SIGNOFF PASS for both configurations): 40.2 minutes for the rows, again bounded by macro_bounce at
ff_hot (40.2 minutes against 35.0), and 1.9 minutes for the faults. Every macro_bounce run was about
15% slower than in the run before (ss_cold 35.4 against 30.2 minutes), and the summed run times rose
from 243 to 281 minutes with no other process on the machine, so the machine itself ran slower. A
perf profile of 120 ns of macro_bounce at ss_cold puts 55% of the time in the PSP model's code and
11% in the math library (pow, log, exp), against 28% in ngspice itself (solver, co-simulation and
the rest together): the run is bound mostly by evaluating the 2,515 transistors. A third clean-clone
run, of commit 9fb2a66 (documents only after c5002ef), took 40.1 minutes (rc 0, SIGNOFF PASS for both
configurations; 37.3 minutes for the rows, 2.0 for the faults), and a fourth, of commit 12239d7
(review mends: the column decks' step control moved into benches/column_steps.inc, the same
simulations), 39.0 minutes (36.2 for the rows, 2.1 for the faults), with every row's figure equal to
that of the run of fca7c69. The 40 minutes are therefore met on two runs of four; ci_time stays in
signoff/pending.

Runs outside CI after the resize
--------------------------------
The sweep-bounce, hold-bounce and crossings figures above were taken before the sense amplifier's
tail, cross-coupled pair and latch pair were resized. On commit a3131d6, with the resized sense
amplifier extracted, make sweep-bounce again read every case right at every corner, with SDATA at
least 12.49 (tt), 9.01 (ss_cold), 13.74 (ff_hot), 10.97 (sf_cold) and 10.34 ns (fs_hot) before the
sample less setup; make model-records gave the same records as before (no error in the 100 us hold
or the 1 ms of refresh, lowest one 0.972 and 1.233 V). Of the crossings, only sa_decision was run
again: at ss with bcs passives it gives a gain of 2.92 and a decision of 1.45 ns, at ff, 70 C and
1.08 V a gain of 2.28 and 0.88 ns, and at ss, 0 C and 0.98 V, below the supply range, 3.21 and
1.69 ns. On commit 0cb4ed0 (resized sense amplifier, the benches' present step control) make
crossings ran again for every block (the table under Crossings) and make hold-bounce ran again: at
ff_hot the held one fell 47.2 mV, from 1.241 to 1.193 V, in the refresh interval; the one written at
ss_cold reached 1.012 V and at fs_hot 1.009 V (transistors, extracted sense amplifier); a one at
0.962 V was read right with each bounce edge
at the release and at SAE, all eight reads at each corner, with SDATA at least 9.01 ns (ss_cold) and
10.34 ns (fs_hot) before the sample.

Flow and offset plumbing
------------------------
- The offset session first kept its log as a whole transcript rewritten after each good step, so a
  step that failed or timed out left its own output out of the log, which is where its error shows.
  Each step's output is now appended as the step ends, whatever the way it ends.
- The first seq_flow printed its figures as ``seq_flow.route_violations = 0``, which signoff does not
  read from a command, so every flow row stood unmeasured. The script prints bare names.
- One 10-sample offset run of the resized sense amplifier gave no value in any sample, because
  ``make netlists`` rewrote sense_amp.spice while the run read it. It was run again with the
  netlists left alone.

Systematic offset
-----------------
The 30 seeds of sa_offset leave a standard error of about 0.6 mV on their mean, too coarse for the
offset of the drawn sense amplifier itself. sa_offset_nominal bisects the offset with the nominal
models over -40 to +40 mV in 11 steps (a final interval of 0.04 mV), once with SDATA starting low
and once starting high, and prints the one farther from zero as systematic_offset_mv, which the
project's row systematic_offset holds to 1 mV. On commit d1fe79d, before the sense amplifier was
resized and redrawn, at the five locked corners (figures in mV):

.. list-table::
   :header-rows: 1

   * - corner
     - extracted, SDATA low
     - extracted, SDATA high
     - schematic, SDATA low
     - schematic, SDATA high
   * - tt
     - -3.50
     - -2.91
     - -2.44
     - -1.39
   * - ss_cold
     - -2.75
     - -2.48
     - -2.44
     - -1.82
   * - ff_hot
     - -3.96
     - -3.07
     - -2.25
     - -0.84
   * - sf_cold
     - -3.30
     - -2.91
     - -2.48
     - -1.74
   * - fs_hot
     - -3.85
     - -3.18
     - -2.71
     - -1.46

SDATA starting low gives the larger offset at every corner, from -2.75 to -3.96 mV extracted and
-2.25 to -2.71 mV on the schematic. The layout moves it by a further -0.3 (ss_cold) to -1.7 mV
(ff_hot). One corner takes about 37 s extracted and 25 s on the schematic (26 simulations), with
two corners run at a time.

Extraction of devices with source and drain on one net
------------------------------------------------------
In the netlist that signoff extracts from the drawn sense amplifier, a device whose source and drain
lie on one net gets that net's whole Metal1 area and perimeter as its source junction. In the
drawing of commit b5b6ed8 (signoff sim of macro_bounce at ff_hot, its netlists/sense_amp.spice):

.. list-table::
   :header-rows: 1

   * - device
     - net
     - extracted as, ps
     - drawn diffusion
   * - input pair's end dummy
     - TAIL
     - 13.8 pm^2, 174 um (about 18 fF at zero bias)
     - 2.55 pm^2, 15.7 um
   * - latch pair's end dummy
     - TAILP
     - 2.75 pm^2, 30.4 um (about 3 fF)
     - 0.10 pm^2, 1.28 um
   * - precharge's charge-compensation device MD
     - RBL
     - 1.93 pm^2, 24.3 um (about 2.4 fF)
     - 0.44 pm^2, 2.7 um

signoff/pending carries this as extraction_junctions. As the own check, the same netlist with those
three junctions set to the drawn diffusion was simulated in place of signoff's extraction (a
configuration of the same benches with the cell's extracted key, not committed), at the five locked
corners, beside signoff's own extraction of the same layout:

.. list-table::
   :header-rows: 1

   * - figure
     - signoff's extraction
     - drawn junctions
   * - kickback
     - 2.04 to 5.37 mV (ff_hot)
     - 2.75 to 6.35 mV (ff_hot)
   * - preamplifier gain
     - 2.02 (fs_hot) to 2.91 (ss_cold)
     - 2.00 (fs_hot) to 2.88 (ss_cold)
   * - decision at 20 mV
     - 0.67 to 1.45 ns (ss_cold)
     - 0.67 to 1.44 ns (ss_cold)
   * - hysteresis
     - below 3e-5 mV
     - below 3e-5 mV

The 18 fF on TAIL had damped the kick that reaches RBL through the input pair by about 1 mV. The
redrawn sense amplifier ties every dummy to a supply, so only MD still has source and drain on one
net, and its extracted junction (0.87 pm^2 and 11.6 um against 0.44 pm^2 and 2.7 um drawn) adds
about 1 fF to RBL.

Lighter input pair and shorter lead
-----------------------------------
The read of 16'hFFFF after 16'h0000 missed the 10 pJ limit (10.69 pJ, Read energy), and two of its
terms came from the preamplifier's input pair, 60 um a side at l = 0.13 um and about 96 fF on each
bitline: the tails ran through the 4 ns lead that the pair's turn-on needed under the precharge,
and the restore recharged the pair's gate with every bitline that fell. The pair was halved to
30 um a side, four 7.5 um instances a side. Every figure in this entry comes from signoff sim runs
of scratch copies on the schematic sense amplifier, at the five corners unless a corner is named.

With only the pair halved, the gain was 2.06 (fs_hot) to 2.63 and the decision 1.10 ns at ss_cold,
but the kickback at ff_hot rose from 7.3 to 11.0 mV (tt 5.1 to 8.0 mV). Saving the inner nodes at
ff_hot showed where: about 4 mV of the turn-on still settling after the release, and 7.2 mV (4.5
before) when SAE fires. At SAE the latch's first-stage tail TAILP steps from about the lower
preamplifier output plus a PMOS threshold to VDD, which lifts both outputs through the latch pair's
gate capacitance. For a stored zero the bitline-side input device is in triode, its drain within
10 mV of its source, so RBL follows that node through the pair's whole gate, and the lighter pair
left the outputs with less capacitance of their own. The latch pair at 0.9/0.3 um a side gave 9.3
mV and a decision of 1.23 ns at ss_cold, at 0.6/0.3 um 7.6 mV and 1.53 ns, and at 0.9/0.2 um 8.6 mV
and 1.18 ns. The release chain at l = 1.1 um (a lead of 2.2 ns at tt instead of 4.0) with the replica
at 10.5 x 10.5 um brought the last of these to 6.6 mV and a read of 16'hAAAA to 7.27 pJ, but the
offset sigma rose to 4.82 to 5.38 mV, over the 5 mV limit.

Bisecting the offset at tt with a 1 mV shift on the gate of one device of each matched group, with
no mismatch, gave each group's input-referred share. With the pair halved and the latch as before:
input pair 2.78 mV, latch pair 1.92, loads 1.39, second-stage inputs 0.90, cross-coupled quarter
0.76, the rest 0.3 or less, 3.85 mV in root sum against 4.39 to 4.72 mV from the 30 seeds. The
smaller latch pair had raised both its own share and that of the second stage. The latch pair was
therefore kept at 1.2/0.3 um a side, and two shares were cut instead: the loads at l = 0.26 um
(their share 1.08 mV, and their lower output common mode gives the latch pair more drive) and the
second-stage inputs at l = 0.2 um (0.72 mV). With the shorter lead this design gave:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - preamplifier gain
     - 1.99 to 2.84
     - 2.15 (fs_hot) to 2.87 (ss_cold)
   * - decision at 20 mV
     - 0.55 to 1.07 ns
     - 0.52 to 1.06 ns
   * - kickback
     - 2.8 to 7.3 mV
     - 3.6 to 8.4 mV (ff_hot)
   * - offset sigma, 30 seeds
     - 3.36 to 3.93 mV
     - 4.10 to 4.41 mV (fs_hot)
   * - read of 16'hFFFF after 16'h0000, tt
     -
     - 8.14 pJ (tails 3.85, restore 1.87 pJ)
   * - read of 16'hAAAA, tt
     - 9.30 pJ
     - 7.29 pJ

Two wider pairs were tried with the same loads. At 36 um a side with the release chain at
l = 1.2 um the kickback was 3.5 to 7.7 mV (ss_cold), the gain 2.09 to 2.95, the offset sigma at
fs_hot 4.26 mV and the read of 16'hFFFF 8.63 pJ. At 40 um a side with the chain at l = 1.3 um the
gain at ss_cold rose to 3.01, over preamp_gain_high, for an offset sigma of 4.21 mV at fs_hot and
9.05 pJ. A pair of 40 um with the chain at l = 1.1 um had kicked 16.7 mV at ss_cold, where the
heavier turn-on had not settled. The 30 um pair was kept.

The 30 seeds put the offset sigma at 4.41 mV at fs_hot, and a sigma from 30 seeds has a standard
error of about 13%. The same bench with 100 seeds at fs_hot (signoff sim with --samples 100 on the
schematic) gave 3.99 mV, so the sigma itself sits about 20% under the 5 mV limit. On the redrawn
sense amplifier, extracted (schematics and drawing of commit d6f5107), the same 100 seeds give
4.76 mV, 5% under the limit, against 4.66 mV from the 30 seeds of CI. Each matched group's share,
bisected on that netlist at fs_hot with a 1 mV shift of one device's threshold, is 2.78 mV for the
input pair, 2.23 for the latch pair, 1.29 for the loads, 1.20 for the second-stage inputs and 0.67
for the cross-coupled quarter (4.04 mV in root sum). The margin left is thin, and the latch pair and
the second stage are the next levers.

Sense amplifier redrawn for the resized schematic
-------------------------------------------------
The drawing follows the resized schematic with one finger per schematic instance of each pair. The
preamplifier's input pair is eight 7.5 um fingers across the cell, A A B B B B A A between two
dummies. The loads and the cross-coupled quarter share one stack, ML1 MX1 MX2 ML2 ML2 MX2 MX1 ML1
between two dummies, whose load fingers are 1.55 um wide and cross-coupled ones 0.4 um on stepped
diffusion. The latch's first-stage pair is drawn D A B D D B A D along y, one 0.6 um finger an
instance. The cell is 10 x 42.11 um, and its extracted netlist holds 58 devices against 66 for the
previous drawing (sense_amp.wiring_fF 54.2 fF).

The drawing is mirrored about the cell's axis. OUTN, DP, XS, SET_N and SDATA_N lie on the left and
their partners on the right. The SAE inverter sits on the axis, with MNI stacked on the clocked tail
MT2 and MPI as two halves between MP1 and MP4, and SAE_N runs up the axis. The latch pair crosses
over within its fingers: the A fingers are gated from OUTP on the right and drain DP to the left, so
no DP wire runs beside an OUTP wire. SET_N and RESET_N cross as a mirrored X. Each runs along the N
row to a step near the axis and back along the P row to the far gate column, RESET_N crossing over on
metal3, and SET_N's step carries a metal2 stub like RESET_N's via stack beside SAE_N.

Every dummy has its outer diffusion and its gate on a supply, so none has source and drain on one
net. The input pair's dummies lie between TAIL and VSS, the latch pair's between DP or DN and VDD,
and the loads' between VDDP and VDD, because VDDP is the loads' own source. The schematics carry
them (MD1 and MD2 in sa_preamp, MD1 to MD4 in sa_latch, MDL1 and MDL2 in sense_amp), and every ng
equals the fingers drawn. The precharge's charge-compensation device MD has RBL on both sides by
design, so Magic still gives it RBL's metal as its source junction (as = 0.87 pm^2, ps = 11.6 um).

The wiring on DP and DN sets the latch's decision time. The first redraw ran DP and DN up beside
SAE_N on the axis and beside the preamplifier's outputs, and decided in 1.06 ns at tt against 0.68
ns on the schematic then. In direct ngspice runs of the bench's netlist at tt, deleting DP's and
DN's wiring capacitors gave 0.64 ns, and their coupling to OUTP and OUTN was worth 0.12 ns. Once DP
and DN had been moved apart from the outputs, their coupling to SAE_N was worth another 0.12 ns. DP
and DN now leave their gates sideways, climb 1.85 um off the axis and come in to 1.05 um inside the
latch's well. With the crossing pair this took DP from 2.94 to 2.25 fF and the decision at tt to
0.93 ns. At ss_cold, deleting DP's and DN's capacitors to the supplies from the present netlist
still saves 0.16 ns (1.45 to 1.29 ns). Those capacitors lie along the climb from MN3's gate past the
clocked tail and along the pair, whose length the floorplan sets.

The drawn wiring adds no offset of its own. Averaging every wiring capacitor of the extracted netlist
with its mirror image moved sa_offset_nominal by less than one bisection step at tt and by 0.04 mV
at ff_hot, and deleting DP's and DN's wiring moved it from -0.88 to -0.92 mV at tt. The offset that
remains depends on the output latch's state, as on the schematic (SDATA starting low gives the
larger one at every corner), and the bench's inputs are unequal (RBL through 5 kohm, VREF from its
decoupling).

Figures of signoff sim on sa_decision, kickback and sa_offset_nominal at the five locked corners
(extracted sense amplifier, and its schematic with the dummies and finger counts above):

.. list-table::
   :header-rows: 1

   * - corner
     - decision, extracted / schematic
     - preamplifier gain, extracted / schematic
     - kickback, extracted / schematic
     - systematic offset, extracted / schematic
   * - tt
     - 0.93 / 0.78 ns
     - 2.67 / 2.67
     - 2.22 / 5.27 mV
     - -0.88 / -1.50 mV
   * - ss_cold
     - 1.46 / 1.21 ns
     - 2.78 / 2.79
     - 4.16 / 8.99 mV
     - -0.84 / -1.46 mV
   * - ff_hot
     - 0.69 / 0.59 ns
     - 2.54 / 2.54
     - 5.12 / 5.27 mV
     - -1.00 / -1.70 mV
   * - sf_cold
     - 1.20 / 1.00 ns
     - 2.81 / 2.81
     - 2.73 / 5.69 mV
     - -0.76 / -1.31 mV
   * - fs_hot
     - 1.21 / 1.02 ns
     - 2.12 / 2.13
     - 2.07 / 5.89 mV
     - -0.92 / -1.66 mV

The decision time at ss_cold and the offset at ff_hot lie within 0.05 ns and one bisection step of
their aims (1.5 ns and 1 mV). In the planted fault fault_preamp_load, sa_decision prints a gain of
-2.12 at fs_hot, but the inverted decisions leave SDATA without the falling edge that the deck
times in its third cycle, so signoff shows the deck's rows as not measured. The schematic gives the
same, and the bench has not changed since the fault was planted.

Time reversal in the co-simulation at ss_cold
---------------------------------------------
The clean-clone CI run of commit b2927ea stopped macro_bounce at ss_cold with 'XSPICE time is behind
vtime' and 'time reversal' in the Icarus shim at 1.240 us, ngspice 9.1 ps behind Icarus, so signoff
gave bounce_bit_errors and bounce_bits_read no value there. The other four corners read 0 errors in
576 bits, and macro_typical 0 in 576 (transistors, extracted sense amplifier). A gap of 9.1 ps is far above the 1 ps precision of the
sequencer's timescale, so the two sides had lost step.

d_cosim runs Icarus up to the end of each analog step that ngspice has accepted. When Icarus changes
an output earlier than the model's delay before that end, d_cosim cuts the step back to a third of
the delay after the change, and ngspice redoes it. If the redone step fails, ngspice shortens it
further, and its time can then fall behind Icarus's, which cannot step back. With the delay at
10 ps that margin was 3.3 ps. The sequencer's outputs now leave 100 ps after the clock (a margin of
33 ps), which is still shorter than the clock-to-output delay of the kit's flip-flop at the fast
corner (0.106 ns into the smallest load of the fast Liberty), so the rig is no slower than the logic
it stands for. A 300 ns slice of macro_bounce at ff_hot (direct ngspice runs of the deck of the CI
run, three side by side) took 592 s with 100 ps and 590 s with 10 ps, with 6,362 and 6,267 accepted
time points.

The clean-clone CI run of commit 3d0b562, with the 100 ps delay, read 0 errors in 576 bits at all
five corners, with no time reversal, and ended SIGNOFF PASS for both configurations.

CI time against 30 minutes
--------------------------
The specification aims CI at 30 minutes. Every clean-clone run so far has missed that (37.6, 42.9,
40.1 and 39.0 minutes for the runs up to commit 12239d7), and the longest single run, macro_bounce at
ff_hot, bounds each. macro_bounce stays one run a corner whose figures count the bits that it
compared, so the aim for a run on 8 cores is at most 200 CPU minutes summed and at most 25 minutes
for the longest run. The run of fca7c69 summed about 243 minutes, with 35 minutes for its longest.

The machines that run CI differ. The clean-clone CI run of commit b2927ea took 82.3 minutes on the
CI machine and 77.1 minutes on the 8 cores of the machine the work was done on (534 CPU minutes by
time -v, macro_bounce at ff_hot 71 CPU minutes). seq_flow, whose work had not changed, took 3.9
minutes there against 2.1 minutes in the run of fca7c69, so those machines run about half as fast
as the one of fca7c69. On the same machine and design as b5b6ed8, macro_bounce at ff_hot had
run past 60 minutes and been stopped by its time-out then.

Three attempts were made on macro_bounce itself, each timed on a 300 ns slice at ff_hot (the
writes of the checkerboard) by direct ngspice runs of the deck of a CI run, side by side:

1. Fewer extracted devices and an earlier reset. The redrawn sense amplifier has 58 devices
   instead of 66, 128 fewer in the macro, and the macro runs release reset at 20 ns instead of
   50 ns. The slice took 590 s against 558 s on the design of b5b6ed8, with 6,267 accepted time
   points against 5,563: the present design takes more, shorter steps, which outweighs the
   devices saved.
2. trtol 14 instead of 7. The slice took 897 s against 906 s (with other runs on the machine), with
   the same 6,281 accepted and 2,749 rejected time points, so the truncation error does not set
   the steps.
3. The co-simulated sequencer's outputs at 100 ps instead of 10 ps after the clock (Time reversal
   in the co-simulation at ss_cold): 592 s against 590 s, 6,362 accepted time points.

With the 100 ps delay, reltol 2e-3 was tried again on whole runs (direct ngspice runs of the decks of
the CI run of b2927ea, beside the CI run of 3d0b562). At ss_cold it ran through without a time reversal and
read 0 errors in 576 bits in 51.5 CPU minutes, against 64.7 at reltol 1e-3 in the CI run, but at
ff_hot it stopped at 0.574 us on 'timestep too small'. macro_bounce stays at reltol 1e-3, and the
CPU aim stays missed.

Model's read of a weak one
--------------------------
The model bench compared the model with the transistors only on a fresh one and a zero. For a
fresh one the model's bitline would fall by several volts by SAE, so it clips at the supply, the
latch sees 900 mV and the access is the timer's delay and the 300 mV decision whatever the cell,
the bitline or the offset. The bench now also searches, on the transistors of each corner, the
weak one: the storage level whose latch input at SAE (VREF - RBL) is 30 to 100 mV. It starts
where the model puts 65 mV and steps by secant. It compares the model there, and prints whether
each read clipped.

The first cut of the weak one, with the exponent fitted through read currents at 0.6, 0.8 and
1.0 V held through the write device, missed the transistors' latch input by 3 to 22 mV at tt,
ss_cold and sf_cold but by 64 mV at ff_hot and 78 mV at fs_hot (signoff sim of model at every
corner on commit 1929509, schematic cells and extracted sense amplifier). The waveforms of the
weak read at ff_hot showed two causes. The read wordline's edge kicks the floating storage node up by 9 to 17 mV
through the read devices' overlap, which raises the current near the weak level by 9 to 16%. The
alpha-power law through 0.6 to 1.0 V also misses the current below 0.6 V, where the hot corners'
weak ones sit (0.58 to 0.61 V). The law is now fitted through three points at 0.55, 0.70 and
0.85 V, read in benches/model_cell_read.sp with the node floating under a real wordline edge, and
the error fell to 3.1 to 21.7 mV, the largest at ff_hot (signoff sim of model at every corner on
the code of commit 1aecca9, and the same in the clean-clone CI run of f5f9985).

VREF's dip when the 16 preamplifiers turn on (8 to 18 mV at SAE in these runs) stays out of the
model and lowers the transistors' latch input. The model's other errors, from the fitted law and
from timing the discharge between the 50% points of RWL and SAE, take either sign, and the largest
total is 21.7 mV, at ff_hot. The row model_latch_input_agreement allows 30 mV, about 10 mV of
storage level at the weak one.

Port labels of the drawn sense amplifier
----------------------------------------
The row ports_labelled repeated LVS, which already fails on a port with no label, so it was
removed. Removing the netlist option of kit_rules as well made signoff report the bench's figures
as "not measured", because a bench with a cell must read $SIGNOFF_NETLIST. kit_rules keeps reading
the netlist and prints the count of unlabelled ports, which no row judges.

Refresh interval against retention
----------------------------------
The sequencer refreshed one word every 24 cycles whatever the cells hold, which the
specification's 10 us asks for but which costs standby power. A first plan for a slower setting
rested on the architecture's hand estimate of 100 pA on 8 fF, which gives a retention of about
32 us at ff_hot. The cells were then measured (retention_time): a one and a zero written at the
bounce's low edge and held with the clock stopped, once with the write bitline low and once high,
and a search for the weak one, the storage level whose latch input at SAE is 65 mV (the bounce's
50 mV on the precharged bitline and three sigma of offset). Signoff sim of retention_time on
commit 16d7682 (schematic cells, extracted sense amplifier):

.. list-table::
   :header-rows: 1

   * - corner
     - one written (V)
     - weak one (V)
     - retention, WBL low (us)
     - retention, WBL high (us)
   * - tt
     - 1.127
     - 0.650
     - above 2000 (0.779 V left)
     - above 2000
   * - ss_cold
     - 1.012
     - 0.667
     - above 2000 (0.920 V left)
     - above 2000
   * - ff_hot
     - 1.240
     - 0.602
     - 832.8
     - 1438.7
   * - sf_cold
     - 1.003
     - 0.662
     - above 2000 (0.851 V left)
     - above 2000
   * - fs_hot
     - 1.009
     - 0.574
     - above 2000 (0.593 V left)
     - above 2000
   * - ff, 70 C, 1.08 V
     - 0.998
     - 0.569
     - 908.1
     - 1809.2

A held zero rose to at most 0.082 V in 2 ms (ff_hot, WBL high) and still read with 305 mV of
margin at SAE. The shortest retention is 832.8 us, at ff_hot with the write bitline low. The slow
setting refreshes one word every 750 cycles, every word every 240 us at 50 MHz and 312.5 us at
38.4 MHz, the slowest clock at which the default setting meets 10 us. That keeps a margin of 3.5 at
50 MHz and 2.7 at 38.4 MHz. retention_slow holds a one and a zero for 480 us, twice the slow
interval at 50 MHz, at every corner.

Reads after long holds
----------------------
The first retention search read the column every 50 us through periodic pulse sources, with steps
of up to 1 us through the holds (an exploratory deck, not committed, run by signoff sim at ff_hot on
the circuits of commit 58ee7a7, schematic cells and extracted sense amplifier). At ff_hot a zero read as a one at 350 us and a one failed at 500 us
but read right at 600 us. The saved waveforms showed no RD pulse at 350 us: ngspice stepped over the
periodic source's edge after several long steps. The retention benches now list each read's edges
in PWL sources, whose breakpoints ngspice keeps, and the storage levels come from the hold traces.
Steps of up to 1 us give the storage levels of 100 ns steps within 0.01 mV after 200 us at ff_hot.

The first cut of measure/retention.py printed a retention of 0 us at ff_hot. It looked for the
held one's fall to the weak one from the start of the trace, where the storage node still sits at
its 0 V initial condition before the write. The search now starts 100 ns in, after the writes, and
a unit test holds a trace that starts low.

Idle power settling
-------------------
The first idle_power run measured 1 us after the last read. At tt the preamplifiers' current was
still falling there, by 32% from one 400 ns window to the next, so the figure depended on the
window. The idle now lasts 10 us and the last 2.5 us are measured; measure.energy's drift figure
compares them with the 2.5 us before (-1.0% at tt, 0.0% at ff_hot, signoff sim of idle_power on
commit 3d04e19, schematic cells and extracted sense amplifier).

Idle power at the cold corners
------------------------------
idle_power at ss_cold and sf_cold did not finish within its 30 minutes (signoff sim on the circuits of
commit 3cd3754), while tt, ff_hot and fs_hot took 4 to 6 minutes. The cause was not looked
into. No row runs idle_power; the bench standby runs it at tt and ff_hot only, so CI is not held
up, and the cold corners' idle power stays unmeasured.

Idle power of the sequencer
---------------------------
On main at 3ef2a0b the sequencer took 393.5 uW idle at 50 MHz (seq_flow, typical Liberty), of
which 156 uW was the clock network and 225 uW the flip-flops. All 65 flip-flops and the 34 cells of
the 17 clock gates were clocked every cycle, while their outputs made 2.7 transitions a cycle
between them. The cause was clocked registers that hold still: DOUT, WDATA and RWLEN change only
around an access or a refresh, the refresh address once a refresh, and the interval counter's upper
bits once every few cycles.

These registers now have clock gates of the same kind as RD and WWLEN, and keep their asynchronous
reset. The 16 WWLEN gates take their clock from WDATA's gate, so they see an edge only when a write
or a refresh's write-back starts. The interval counter is split into a free-running low part of
3 bits and a high part whose gate opens when the low part wraps or a refresh starts. The period
register of REFRESH_SLOW sits on the same gated clock.

The first cut saved little, because CTS balanced the latency of the gated branches with delay
buffers on the clock root (25 of them after the first step), which run every cycle. seq_flow now
passes the stock CTS arguments with -no_insertion_delay, and the skew between gated and ungated
registers is left to the timing checks, which pass at both corners.

.. list-table::
   :header-rows: 1

   * - design
     - idle, default (uW)
     - clock network (uW)
     - flip-flops (uW)
     - idle, slow (uW)
     - worst setup slack, slow corner (ns)
   * - main, 3ef2a0b
     - 393.5
     - 156.3
     - 224.7
     -
     - 0.658
   * - DOUT and WDATA gated (fe940dd), stock CTS
     - 387.2
     - 214.6
     - 163.8
     - 378.5
     - 0.406
   * - the same without latency balancing
     - 295.0
     - 122.5
     - 163.7
     - 286.3
     - 0.755
   * - refresh address, counter and WWLEN gated (9c12b73), stock CTS
     - 211.2
     - 98.2
     - 104.0
     - 196.9
     - 0.244
   * - the same without latency balancing (e582118)
     - 171.4
     - 57.9
     - 103.8
     - 157.9
     - 0.761
   * - RWLEN gated (0290403)
     - 114.6
     - 37.2
     - 67.1
     - 95.0
     - 0.471

The figures are from signoff sim of seq_flow on the code of each commit (the rows without latency
balancing on the code of the commit with CTS_ARGS in seq_flow.sh). The slow figure is one slow gap
of 750 cycles with REFRESH_SLOW held high. In the last design 13 flip-flops and 12 gate cells are
still clocked every cycle: the state, the counter's low part and the two synchronisers.

Standby power against the latch array
-------------------------------------
The slow refresh setting was meant to divide standby power by about the ratio of the intervals.
It divides the analog part by 29 at tt (18.56 to 0.64 uW, bench standby), but the sum only by
28% (133.2 to 95.6 uW), because the sequencer's clocked power dominates even after its still
registers were gated (see Idle power of the sequencer). What is left is clocked every cycle: the
state, the interval counter's low part, the two synchronisers and the six top-level clock gates,
about 32 uW of clock network and 59 uW of sequential cells in report_power. Gating the state
register in idle would save a few microwatts more, but the floor stays near 90 uW while a 50 MHz
clock runs. A latch array of the kit's cells leaks 0.13 uW (typical Liberty) and needs no clock.
The next step is a refresh timer on a slow clock of the chip, which changes the macro's interface
and is not built.

Standby bench reading its tables in two threads
-----------------------------------------------
measure.standby ran refresh_energy and idle_power side by side and read each table in its pool
thread through measure.energy, whose lines it caught with contextlib.redirect_stdout. That swaps
the process's sys.stdout, so when both threads read at once one thread's figures could land in
the other's buffer, and the bench failed for want of a figure. Real runs end minutes apart, so no
CI run had met it. The unit test with a fake simulator, whose runs end at once, failed in the
clean-clone CI run of commit 0515021. The pool now runs only the simulations, and the tables are
read one at a time afterwards. tests/test_standby.py holds both fake runs at a barrier so that
they return together, and with it the old code failed 16 of 20 runs of that file and the new one
none (pytest on commit ba3a91a).
