# daylong-cells

daylong is a 16-word by 16-bit gain-cell eDRAM macro on IHP SG13G2. It buffers sensor samples in a
wearable ECG and motion chip, beside the chip's always-on digital core, and shares that core's
1.2 V supply. Its main figure is error-free reads at a 50 MHz read clock while the core bounces the
supply down to 1.03 V.

Each bit is a three-transistor gain cell: an hv write device, an lv storage device whose gate holds
the data on a MIM capacitor, and an lv read device. A word is written through a boosted write
wordline and read through a precharged read bitline. Each column compares its bitline with an
external reference in a sense amplifier made of a diode-loaded preamplifier with a gain of 2 to 3
and a double-tail latch with a PMOS first stage. The preamplifier cuts the latch's kickback and
offset as seen from the nearly floating bitline, and the PMOS first stage keeps its gate drive at
the bottom of the supply range, where a stacked latch has no headroom. A self-timed read timer with
a replica bitline times each read from RD's rising edge. A synthesisable sequencer runs accesses and
refreshes every word within 10 us.

```
            VDDH 2.25-2.75 V                       VDD 1.08-1.32 V (bounce to 1.03 V)
                 |                                          |
 REQ WE ADDR  +--------------+  WWLEN[15:0]  +------------+  WWL[i]  +---------------------------+
 DIN CLK ---->|  sequencer   |-------------->| wwl_driver |--------->|                           |
 RST_N        | (SV, stdcell)|  RWLEN[15:0]  |  x16 (hv)  |          |  16 x 16 gc_cell array    |
 READY <------|  refresh and |------> AND with WLE, rwl buffer x16 ->|  (per column: WBL, RBL)   |
              |  access FSM  |  WDATA[15:0]  write_driver x16  WBL -->|                           |
              |              |  RD           +------------+          +-------------+-------------+
              |              |-------------->| read_timer |  PAE, PRE_N, WLE, SAE  | RBL[j]
              |              |               +------------+-----------------+      v
 DOUT[15:0] <-+--------------+<------ SDATA[15:0] ---------- sense_amp x16 (precharge, preamp,
                                                             double-tail latch, output latch) <-- VREF
```

## Ports

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V | core supply, shared with the digital core |
| VDDH | supply | 2.5 V | write-wordline supply |
| VREF | analog in | vdd - 0.30 V | read reference for all 16 sense amplifiers |
| CLK | in | VDD | 50 MHz clock |
| RST_N | in | VDD | asynchronous reset, active low |
| REFRESH_SLOW | in | VDD | refresh setting, asynchronous: low for a word every 24 cycles (the default after reset), high for a word every 750 cycles; taken at the next refresh |
| REQ, WE | in | VDD | access request, write when WE is high, sampled at the rising edge of CLK when READY is high |
| ADDR[3:0], DIN[15:0] | in | VDD | word address and write data |
| READY | out | VDD | high when a request will be taken at the next rising edge, low during a refresh and in reset |
| DOUT[15:0] | out | VDD | read data, loaded at the rising edge that ends the read cycle, one cycle after the edge that takes the request, and sampled by the user at the edge after that; refreshes leave it unchanged |

## Read operation

A read takes one clock cycle. At the rising edge the sequencer raises RD and RWLEN of the word. The
read timer then runs on its own, and no edge of RD ends the read.

1. RD's rising edge sets the timer's BUSY latch, which raises PAE. The preamplifiers turn on under
   the precharge, which still holds every RBL.
2. A release chain of long inverters, 2.2 ns after PAE at tt (read_timer in the CI run below), lets the preamplifiers' turn-on settle. Then
   PRE_N rises and WLE raises the selected RWL. RBL of a stored one falls, and a stored zero leaves
   RBL at the precharged level.
3. A replica bitline of about 170 fF (a 10.5 x 10.5 um MIM capacitor), discharged by a replica cell, trips a latch that raises SAE. The sense amplifier's output
   latch takes the decision and holds SDATA until the next SAE.
4. 2.4 ns after SAE at tt (same run), a hold chain drops WLE and PRE_N, so the bitlines precharge again.
   About 0.2 ns later BUSY clears, which drops PAE and SAE.
5. The sequencer samples SDATA at the rising edge that ends the read cycle, into DOUT after a read and
   into the write data of a refresh's write-back.

Every delay stage of the timer is slow in its firing direction only, and the release chain is
cleared at once when BUSY falls, so the timer is ready for the next RD within a gate delay or two of
the end of the read.

## Sequencer

RST_N clears every register and the latches of the clock gates asynchronously, so every output
(READY, DOUT, WWLEN, RWLEN, WDATA, RD) is known and low within 1 ns of RST_N falling, without a
clock edge. The release passes through two synchronising flip-flops, so READY rises after the third
rising edge of CLK that follows RST_N's rise, and the first request is taken at the fourth. A
refresh starts every 24 cycles, in turn through the 16 words, and no request delays it, so each
word is refreshed every 384 cycles (7.68 us at 50 MHz). With REFRESH_SLOW high a refresh starts
every 750 cycles instead, and each word is refreshed every 240 us at 50 MHz, a setting beyond the
specification for a chip that trades the interval for standby power. The shortest retention
measured, 833 us (ff_hot, a one written at the bounce's low edge and held with its write bitline
low; `make retention-time`), keeps a margin of 3.5 against it at 50 MHz and 2.7 at 38.4 MHz.
REFRESH_SLOW passes a two-flip-flop synchroniser and is taken at the next refresh. The registers
that hold still between accesses (DOUT, WDATA, RWLEN, the refresh address, the counter's upper
bits and the WWLEN gates) have gated clocks, which cut the sequencer's idle power from 393.5 to
114.6 uW (design notes, Idle power of the sequencer).

| bench | what it checks |
|---|---|
| seq_reset | From power-up with every register and latch unknown, RST_N is asserted between clock edges. Every output bit is checked every nanosecond after the release, through about 1,600 cycles of random requests and refreshes, and through sixteen more resets: eleven asserted during a read, a write, a refresh read and a refresh write-back, between edges and at the edge that ends the cycle, four with the clock stopped high inside a pulse of RD or WWLEN (one released before the clock restarts), and one with the clock stopped low. Each kind of cycle is told from the ports alone, so the same bench runs on the routed netlist. Any x or z bit counts, so does any output away from its low reset value from 1 ns after RST_N falls, and so does a release after which READY does not rise at exactly the third rising edge. |
| seq_bench | The sequencer drives the real-number model for 24,000 cycles after writing all 16 words, with random traffic from a fixed seed in phases of back-to-back, mixed and sparse requests, each held until READY takes it. Every cycle, RD, RWLEN, WWLEN and WDATA must match the request taken or the refresh due, as a single pulse of each gated clock, and the write-back data must equal the reference memory. The write-back's WDATA must equal SDATA at the edge that ends the refresh read, and WDATA must hold through the second half of every write. DOUT must stay at its reset value until the first read's data is loaded, is then checked against the memory at the edge after it is loaded, and must hold through refreshes until the next read. Every word must be refreshed exactly every 384 cycles while REFRESH_SLOW is held low from reset, which alone gives max_refresh_interval_us. The bench then holds REFRESH_SLOW high (a checkerboard written, two slow passes waited, every word read back), where every word must be refreshed exactly every 16 x 750 cycles (max_refresh_interval_slow_us), and changes it asynchronously in every cycle of a default gap and near both ends of a slow gap, both ways, under random traffic. Every gap between refreshes must last 24 or 750 cycles, follow a setting held for 3 cycles before it starts, and refresh the next word in order, and no word may wait longer than 16 x 750 cycles. |
| seq_flow | The kit's stock OpenROAD flow (flow/seq_flow.sh): synthesis with read_slang, placement, clock tree, routing, then timing of the routed sequencer with the slow and the fast Liberty, one at a time, with a 5% derate. flow/daylong_sequencer.sdc times RD's rising edge through the analog read to SDATA as one path, with bounds on the RD-to-SDATA delay (8.6 and 3.125 ns) that the rows read_loop_slowest and read_loop_fastest hold read_margin inside. The worst setup slack is printed overall and apart at the flip-flops and at the clock gates' enables. seq_bench and seq_reset then run on the routed netlist with the kit's standard-cell Verilog models, without delays (gate_failures, gate_unknown_outputs, gate_reset_value_errors, gate_ready_edge_errors). seq_idle runs the routed netlist idle for one sweep of the refresh address (384 cycles at 50 MHz, reset released, no request, SDATA from a behavioural array), and report_power with the typical Liberty (1.2 V, 25 C) and that run's activity gives the idle power and its parts (sequencer_idle_power_uw and the figures beside it). A second run of seq_idle holds REFRESH_SLOW high for one slow gap of 750 cycles (sequencer_idle_power_slow_uw). A pin without activity from the run fails the step. |

## Macro model

rtl/daylong_model.sv has the sequencer-side ports of the analog part and holds each storage node as
a voltage that droops by the measured law. A read discharges the bitline of a stored one with the
cell's read current until SAE, and the latch decides on VREF - RBL less the offset, in a time that
grows with the logarithm of its input. The read current follows I = k (V_SN - V_T)^alpha, fitted
through three points (0.55, 0.70 and 0.85 V) read with the storage node floating under a real
wordline edge (model_cell_read). The bench model measures the parameters at each corner from the
block decks (gc_cell_leakage, model_cell_read, model_leakage, read_timer, sa_decision at 20 and
300 mV, model_bitline and a bisection of the offset). It then searches the weak one on the
transistors, the storage level whose latch input at SAE is 30 to 100 mV (model_weak_read, starting
where the model puts 65 mV). The model in Icarus and the column's transistors read a fresh one, a
zero and that weak one, and the bench prints the access times, their largest error, both latch
inputs of the weak one and whether the model's bitline fall clipped at the supply in each read. A
fresh one always clips, so only the weak one tests the cell, the bitline and the offset.
`make model-records` runs the records too long for CI on the model at ff_hot: a 100 us hold of all
256 cells with the clock stopped, 1 ms of refresh through the sequencer at the default rate, and
a run of the slow rate of at least two slow passes and 1 ms, whose every word is read back in the
cycle before its refresh (refresh_slow_errors).

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit cfa52ef, which
ran `signoff run` on signoff/daylong.toml at all five locked corners and then on
signoff/sense_amp.toml. Both ended SIGNOFF PASS. Every row that gates was met and every planted
fault caught, and the stretch row offset_sigma_stretch was missed at every corner. Every figure of
the analog rows equals that of the earlier run of commit f5f9985, whose circuits are the same.
The sense amplifier is extracted from its drawn layout in every bench; every other block (gain
cell, drivers, read timer, kit cells) is simulated from its schematic with estimated wire loads.
signoff labels a row "on the schematic" whenever any of its cells is. The model's figures come from
the real-number model with the parameters of that run's block simulations at each corner.

| row | limit | result | worst corner | source |
|---|---|---|---|---|
| typical_bit_errors, macro_typical (whole macro, co-simulated sequencer, no bounce) | 0 bits | 0 of 576 | tt | extracted sense amplifier |
| bounce_bit_errors, macro_bounce (100 mV p-p bounce through 1 ohm and 1 nH) | 0 bits | 0 of 576 at every corner | all | extracted sense amplifier |
| access_time, read_access (RWL at 50% to SDATA at 50%, 0 and 70 C, each corner's own supply without bounce) | at most 8 ns | 1.24 to 3.49 ns; with the supply at the bounce's low edge, RWL to SDATA at the sequencer's input takes at most 4.19 ns (ss_cold, 0 C; read_margin, signoff sim at every corner on commit 81f51b3) | ss_cold, 70 C | extracted sense amplifier |
| offset_sigma, sa_offset (bisection, 30 seeds a corner) | at most 5 mV | 4.02 to 4.66 mV | fs_hot | extracted sense amplifier |
| offset_sigma_stretch | at most 2.5 mV | missed at every corner (stretch) | | extracted sense amplifier |
| kickback, kickback (active against idle sense amplifier) | at most 10 mV | 2.01 to 5.24 mV | ff_hot | extracted sense amplifier |
| retention_20us, retention (one column, clock stopped) | 0 reads | 0 | all | extracted sense amplifier |
| retention_100us_stretch | 0 reads | 0, met (stretch) | all | extracted sense amplifier |
| read_energy, read_energy (16'hFFFF read after 16'h0000, analog part and the 16 input cells that load SDATA, from VDD and VDDH; the sequencer's clocked power is under Standby power) | at most 10 pJ | 8.23 pJ (16'hAAAA 7.44 pJ) | tt | extracted sense amplifier |
| preamp_stability (hysteresis of slow sweeps up and down) | at most 1 mV | below 2e-7 mV | all | extracted sense amplifier |
| model_access_agreement, model (model against the column's transistor read, worst of a fresh one, a zero and the weak one) | at most 20% | 4.23 to 5.95% | ss_cold | model and extracted sense amplifier |
| sequencer_bench_failures, refresh_interval, seq_bench | 0 failures, at most 10 us | 0, 7.68 us | | sequencer RTL and the model |
| sequencer_reset_unknowns, seq_reset | 0 outputs | 0 | | sequencer RTL |
| sequencer_route_violations and the four slack rows, seq_flow | 0, at least 0 ns | 0 violations; setup 0.47 and hold 0.22 ns slow, setup 1.24 and hold 0.099 ns fast (setup on rwlen) | | routed sequencer, OpenSTA |

The same run printed these figures, which the project's own rows in signoff/daylong.toml and
signoff/sense_amp.toml hold:

| figure | bench | result |
|---|---|---|
| read current at SN 0.8 V (at least 20 uA) | gc_cell_leakage | 25.7 uA at ss_cold to 68.1 uA at ff_hot |
| WWL rise, WWLEN at 50% to WWL at 90% (at most 2 ns) | wwl_driver_edges | 0.44 to 0.88 ns |
| WBL rise (at most 1 ns) | write_driver_edges | 0.12 to 0.32 ns |
| preamplifier gain at vdd - 0.05 V (2 to 3) | sa_decision | 2.12 (fs_hot) to 2.81 (sf_cold) |
| latch decision, 20 mV input (at most 1.5 ns) | sa_decision | 0.69 to 1.46 ns (ss_cold) |
| precharge time constant on 110 fF (at most 0.3 ns) | sa_decision | 0.11 to 0.22 ns |
| systematic offset without mismatch (at most 1 mV either way) | sa_offset_nominal | -0.76 to -1.00 mV (ff_hot) |
| SDATA settled before SAE falls (at least 1.5 ns) | read_margin | 1.64 (ff_hot, 0 C) to 3.08 ns |
| SDATA before the sampling edge less setup (at least 1.5 ns) | read_margin | 11.09 (ss_cold, 70 C) to 16.05 ns |
| timer re-armed before the next RD (at least 1.5 ns) | read_margin | 7.40 (ss_cold, 70 C) to 14.38 ns |
| SAE pulses for two reads (exactly 2) | read_timer | 2 at every corner |
| PAE falls after PRE_N (at least 0) | read_timer | 0.18 to 0.23 ns |
| check strobes of the co-simulated stimulus (exactly 36) | cosim_smoke | 36 |
| read noise, input-referred rms, an estimate from .noise (at most 1 mV) | read_noise | 242 (ss_cold) to 416 uV (ff_hot) |
| read energy by part at tt: preamplifier tails, output resets, latch, restore, timer, wordline | read_energy | 3.80, 0.35, 0.57, 1.83, 1.49, 0.14 pJ; 7.4 fC drawn on VREF |
| VREF dip at SAE, one column reading with the other 15 sense amplifiers on idle bitlines, 3,200 um^2 of decoupling against the array's 4,096 um^2 (a word with ones on many columns dips further and is not measured) | read_access | 8.7 (ss_cold) to 19.1 mV (ff_hot) |
| sense amplifier decision on its own extracted netlist (at most 1.5 ns) | sa_decision (sense_amp.toml) | 0.69 to 1.46 ns (ss_cold) |
| LU.b and wide-metal spacing on the drawn GDS (0 each); kit_rules also prints the netlist's ports with no label, which LVS judges | kit_rules (sense_amp.toml) | 0, 0 (0 unlabelled) |
| weak one's latch input at SAE, model against transistors (at most 30 mV) | model | 3.1 (sf_cold) to 21.7 mV (ff_hot), the weak one at 0.58 to 0.67 V |
| RD to SDATA at the sequencer's input, inside the constraint's 3.125 to 8.6 ns | read_margin | 3.48 (ff_hot, 0 C) to 8.51 ns (ss_cold, 70 C) |
| reset values and READY edges after release (0 each) | seq_reset | 0, 0 |
| routed netlist with the kit's cell models: seq_bench failures, and unknown outputs, reset values and READY edges in seq_reset (0 each) | seq_flow | 0, 0, 0, 0 |
| worst setup slack at flip-flops and at clock-gate enables (at least 0) | seq_flow | slow 10.89 and 7.80 ns, fast 11.18 and 8.99 ns |
| a one and a zero held 480 us, twice the slow refresh interval, clock stopped (0 reads lost) | retention_slow | 0 at every corner |
| longest refresh interval in the slow setting, and across changes of the setting (at most 240 us) | seq_bench | 240.0 us, 225.48 us |
| DOUT and WDATA at their reset values after a release with no request (0 cycles) | seq_reset | 0 |
| refresh of the costliest word, both supplies (at most 12 pJ) | refresh_energy | 7.19 (fs_hot) to 10.81 pJ (ff_hot), 8.89 pJ at tt |
| analog standby in the slow setting (at most 1 uW at tt, 4 uW at ff_hot) | standby | 0.64 uW at tt, 2.51 uW at ff_hot |
| sequencer's idle power, default and slow setting (at most 130 and 110 uW) | seq_flow | 114.6 and 95.0 uW |

The 30 seeds of each corner have a mean of -0.29 to +0.06 mV, with a standard error of about
0.8 mV, and the largest seed is 9.69 mV (fs_hot). signoff/sense_amp.toml passes DRC (the kit's
KLayout deck) and LVS on the drawn sense amplifier, 10 x 42.11 um, whose extracted netlist holds 58
devices. Every open item, with its reason, is in signoff/pending.

Outside CI, `make sweep-bounce`, `make hold-bounce`, `make crossings`, `make model-records` and
`make retention-time` ran; the design notes give their figures and say on which design each ran.

### Standby power

With no access, at 50 MHz, in each refresh setting (the analog part from the bench standby at tt
and ff_hot, transistors with the sense amplifier extracted; the sequencer from report_power on its
routed netlist with the typical Liberty and the activity of an idle gate-level run, seq_flow; both
from the clean-clone CI run of commit cfa52ef):

| part | default, a word every 24 cycles | slow, a word every 750 cycles |
|---|---|---|
| analog part at tt: refreshes (8.89 pJ each) and idle leakage (0.043 uW) | 18.56 uW | 0.64 uW |
| analog part at ff_hot: refreshes (10.81 pJ each) and idle leakage (1.79 uW) | 24.30 uW | 2.51 uW |
| sequencer | 114.6 uW | 95.0 uW |
| sum at tt | 133.2 uW | 95.6 uW |

A latch array of the kit's cells for the same 256 bits leaks 0.13 uW (typical Liberty). The slow
setting cuts the analog part 29 times, but the sequencer's clocked logic sets the floor (design
notes, Standby power against the latch array).

### CPU time

The specification aims CI at 30 minutes. The clean-clone CI run of commit cfa52ef that gave the
results above took 47.7 minutes of wall time on the 8 cores of the machine the work was done on,
and summed 334 CPU minutes (time -v of `bash .ci/run`, both configurations with their faults). The
machine ran faster that day than for the run of commit f5f9985, which took 77.6 minutes and summed
501 CPU minutes with the same analog circuits (macro_bounce at ff_hot took 42.1 minutes against
66.6), and the CI machine took 82.3 minutes for the run of commit b2927ea. The aim of at most 200
CPU minutes summed and at most 25 minutes for the longest run is missed: the longest run,
macro_bounce at ff_hot, took 42.1 minutes, and macro_bounce stays one run a corner whose figures
count the bits that it compared (design notes, CI time against 30 minutes; ci_time in
signoff/pending). The clean-clone CI run of commit 28f5971, which changed only the refresh rig's
generator (its output is the same), the command benches' reading of signoff's environment and
documents, gave SIGNOFF PASS for both configurations with every figure equal, in 46.6 minutes
(324 CPU minutes).

The standby power and the slow refresh setting added about 43 CPU minutes, 13% of the run:
refresh_energy at five corners (17.4 minutes), standby at tt and ff_hot (9.1 minutes of wall time
with two simulations at once, about 16 CPU minutes), retention_slow at five corners (6.6 minutes),
and about 3 minutes in seq_flow (5.7 in all) for its power reports and the longer gate-level run
of seq_bench with its slow phases. The refresh is measured on one column rather than the whole macro, which
took 6.9 minutes for read_energy's single read at tt, and retention_slow holds with steps of up
to 1 us, so its 960 us of holds cost less than retention's 200 us.

Wall time of each single-threaded ngspice or command run of the run of cfa52ef (from its run
folders' file times, on 8 busy cores), summed per bench; a model or standby run holds up to three
or two simulations at once, so its CPU time is up to three or two times its wall time. The planted
faults took 4.3 minutes more.

| bench | runs | minutes | longest run, minutes |
|---|---|---|---|
| macro_bounce | 5 | 191.2 | 42.1 |
| macro_typical | 1 | 25.0 | 25.0 |
| refresh_energy | 5 | 17.4 | 3.7 |
| sa_offset | 150 | 12.0 | 0.1 |
| retention | 5 | 10.6 | 2.2 |
| read_margin | 10 | 9.9 | 1.0 |
| read_access | 10 | 9.6 | 1.0 |
| standby | 2 | 9.1 | 4.6 |
| kickback | 5 | 8.1 | 1.8 |
| read_energy | 1 | 6.9 | 6.9 |
| retention_slow | 5 | 6.6 | 1.4 |
| seq_flow | 1 | 5.7 | 5.7 |
| model | 5 | 4.7 | 1.0 |
| cosim_smoke | 1 | 1.6 | 1.6 |
| sa_offset_nominal, seq_bench, read_timer, sa_decision, read_noise, gc_cell_leakage, seq_reset, write_driver_edges, wwl_driver_edges, preamp_stability | 42 | 4.4 | 0.8 |

## Using it

`signoff` is a tool the project needs: it is installed on the machine (`signoff help`) and judges
the project's benches against the specification's limits in signoff/daylong.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, each with its reason.

The project needs ngspice, xschem, Icarus Verilog, Magic, KLayout's Python module, Yosys with
read_slang, OpenROAD and OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), and signoff,
and the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk).

| command | what it does |
|---|---|
| `make macro` | builds the netlists, the layout and the sequencer image, then runs the column's read access and the whole macro at tt (bit errors, bits read), saying what it runs before each and printing each result as it comes; 22.4 minutes of wall time on a clean clone of commit 0cb4ed0 with an empty HOME on the faster machine of the earlier runs, while other simulations shared it for part of the time (macro_typical alone took 45.4 minutes in the CI run of b2927ea) |
| `bash .ci/run` | installs what the tests use, then runs the test command, `make test` |
| `make test` | builds, runs the unit tests of the measurement code and the stimulus, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the sense amplifier in Magic from layout/sense_amp.py into build/layout |
| `make sweep-bounce` | one column's reads with a bounce edge at the release and at SAE, rising and falling, at every corner |
| `make hold-bounce` | a one written at the bounce's low edge, held one refresh interval at ff_hot, read under those edges at ss_cold and fs_hot |
| `make crossings` | each block's shortest bench at ss, 0 C, 1.03 V, at ff, 70 C, 1.08 V, and with the passives against the transistors |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, with its route violations and slacks |
| `make retention-time` | one column's retention at every corner and at ff, 70 C, 1.08 V: a one and a zero written at the bounce's low edge and held with the write bitline low and high, against the weak one whose latch input at SAE is 65 mV; prints the shortest, from which the slow refresh setting is set |
| `make model-records` | the model's 100 us hold of all 256 cells and 1 ms of refresh at each refresh setting at ff_hot, into build/model_records |
| `make plots` | the datasheet's plots in doc/plots, from the last `make test`, `make sweep-bounce`, `make model-records` and `make layout`; it runs the read_waveforms bench first and needs matplotlib (`python3 -m pip install matplotlib`) |

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics: gc_cell, wwl_driver, write_driver, rbl_precharge, sa_preamp, sa_latch, sense_amp, and read_timer, typed out by make_read_timer.py from its device table |
| layout/ | sense_amp.py, which draws the sense amplifier in Magic |
| spice/ | column.spice and daylong_analog.spice, typed out by make_column.py and make_analog.py |
| rtl/ | daylong_sequencer.sv, the real-number model daylong_model.sv, and the co-simulation wrapper daylong_cosim.sv with the macro benches' stimulus |
| flow/ | seq_flow.sh, the sequencer's constraints and the flow's track and routing settings |
| benches/ | ngspice decks, the Icarus benches of the sequencer and the model (run by measure/icarus.py); macro_rig.inc and column_rig.inc are typed out by make_macro.py and make_rig.py |
| measure/ | offset bisection, bit-error counting, energy integration, the model's parameters and agreement, and the kit-rule measurement, with tests in tests/ |
| signoff/ | daylong.toml, sense_amp.toml, the locked limits, the pending list, and crossings/ for the crossings outside CI |
| tests/ | unit tests, the inputs they write in tests/cases/, and the planted faults' patches in tests/faults/ |
| doc/ | datasheet, design review, design notes, and make_plots.py with the plots it made in doc/plots |
