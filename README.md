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
| REQ, WE | in | VDD | access request, write when WE is high, sampled at the rising edge of CLK when READY is high |
| ADDR[3:0], DIN[15:0] | in | VDD | word address and write data |
| READY | out | VDD | high when a request will be taken at the next rising edge, low during a refresh and in reset |
| DOUT[15:0] | out | VDD | read data, loaded at the rising edge that ends the read cycle, one cycle after the edge that takes the request, and sampled by the user at the edge after that; refreshes leave it unchanged |

## Read operation

A read takes one clock cycle. At the rising edge the sequencer raises RD and RWLEN of the word. The
read timer then runs on its own, and no edge of RD ends the read.

1. RD's rising edge sets the timer's BUSY latch, which raises PAE. The preamplifiers turn on under
   the precharge, which still holds every RBL.
2. A release chain of long inverters, about 4 ns at tt, lets the preamplifiers' turn-on settle. Then
   PRE_N rises and WLE raises the selected RWL. RBL of a stored one falls, and a stored zero leaves
   RBL at the precharged level.
3. A replica bitline of about 2.5 C_RBL trips a latch that raises SAE. The sense amplifier's output
   latch takes the decision and holds SDATA until the next SAE.
4. About 2.4 ns after SAE at tt, a hold chain drops WLE and PRE_N, so the bitlines precharge again.
   About 0.2 ns later BUSY clears, which drops PAE and SAE.
5. The sequencer samples SDATA at the rising edge that ends the read cycle, into DOUT after a read and
   into the write data of a refresh's write-back.

Every delay stage of the timer is slow in its firing direction only, and the release chain is
cleared at once when BUSY falls, so the timer is ready for the next RD within a gate delay or two of
the end of the read.

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 98db631
(`signoff run signoff/daylong.toml`, all five locked corners), on the schematic with estimated
wire loads. No block is drawn yet, so no figure is extracted, and the real-number model is not
built, so no figure comes from it.

| row | limit | result | worst corner | source |
|---|---|---|---|---|
| typical_bit_errors, macro_typical (whole macro, co-simulated sequencer, no bounce) | 0 bits | 0 bits | tt | schematic |
| typical_bits_read | at least 512 | 512 | tt | schematic |
| bounce_bit_errors, macro_bounce (100 mV p-p bounce through 1 ohm and 1 nH) | 0 bits | 0 at tt, ff_hot, sf_cold and fs_hot, **120 at ss_cold (open)** | ss_cold | schematic |
| bounce_bits_read | at least 512 | 512 at every corner | all | schematic |
| access_time, read_access (RWL at 50% to SDATA at 50%, 0 and 70 C) | at most 8 ns | 1.29 to 3.65 ns | ss_cold, 0 C | schematic |
| offset_sigma, sa_offset (bisection, 30 seeds a corner) | at most 5 mV | 3.16 to 3.79 mV | fs_hot | schematic |
| offset_sigma_stretch | at most 2.5 mV | 3.79 mV, missed (stretch) | fs_hot | schematic |
| kickback, kickback (active against idle sense amplifier) | at most 10 mV | 2.90 to 6.40 mV | ss_cold | schematic |
| retention_20us, retention (one column, clock stopped) | 0 reads | 0 | all | schematic |
| retention_100us_stretch | 0 reads | 0, met (stretch) | all | schematic |
| read_energy, read_energy (16-bit read of 16'hAAAA) | at most 10 pJ | 9.19 pJ | tt | schematic |
| model_access_agreement | at most 20% | not built (open) | | model |
| sequencer bench, reset test and flow rows | | not built (open) | | |

The same run printed these design figures, which the project's own rows in signoff/daylong.toml
hold to the plan's first-cut targets:

| figure | bench | result |
|---|---|---|
| read current at SN 0.8 V (at least 20 uA) | gc_cell_leakage | 25.7 uA at ss_cold to 68.1 uA at ff_hot |
| storage-gate tunnelling, write-device leakage, SN droop at ff_hot | gc_cell_leakage | 144 pA, 2.9 pA, 8.5 mV/us |
| SN droop of a held one over 20 us | retention | 127 mV at ff_hot, 17 mV at tt |
| WWL rise, WWLEN at 50% to WWL at 90% (at most 2 ns) | wwl_driver_edges | 0.44 to 0.88 ns |
| WBL rise (at most 1 ns) | write_driver_edges | 0.12 to 0.32 ns |
| preamplifier gain at vdd - 0.05 V (2 to 3) | sa_decision | 2.07 (fs_hot) to 2.94 (ss_cold) |
| preamplifier output common mode below VDD at ss_cold, 1.03 V | sa_decision | 538 mV |
| latch decision, 20 mV input (at most 1.5 ns) | sa_decision | 0.64 to 1.23 ns |
| precharge time constant on 110 fF (at most 0.3 ns) | sa_decision | 0.13 to 0.21 ns |
| kickback residual at the precharge release | kickback | 1.3 to 3.2 mV |
| VREF dip at SAE, 16 sense amplifiers on 10.8 pF | read_access | 11.3 to 22.7 mV, against the plan's 5 mV aim |
| SAE pulses for two reads (exactly 2) | read_timer | 2 at every corner |

bounce_bit_errors is open at ss_cold. The read timer releases the precharge 4.8 ns after RD there,
because the preamplifier must settle under the precharge to keep the kickback under its limit,
and eight of the 32 reads then settle after the sequencer's sample at the falling edge. The design
notes give the figures of that trade-off. Every open item, with its reason, is in signoff/pending.

The whole-macro runs are the longest. macro_bounce at ss_cold took 24.8 CPU minutes in its first
timed run (signoff sim, with three other simulations running) and macro_typical at tt 18.0 CPU
minutes, both over the 15 minutes aimed at, so the macro benches set `minutes` to 40. The whole CI
run took 29.7 minutes of wall time and 221 CPU minutes on 8 cores.

## Using it

`signoff` is a tool the project needs: it is installed on the machine (`signoff help`) and judges
the project's benches against the specification's limits in signoff/daylong.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, each with its reason.

The project needs ngspice, xschem, Icarus Verilog and signoff, and the IHP SG13G2 PDK under
PDK_ROOT (default /opt/pdk).

| command | what it does |
|---|---|
| `make macro` | builds the netlists and the sequencer image, then runs the whole macro at tt (bit errors, bits read) and the column's read access |
| `bash .ci/run` | installs what the tests use, then runs the test command, `make test` |
| `make test` | builds, runs the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics: gc_cell, wwl_driver, write_driver, rbl_precharge, sa_preamp, sa_latch, sense_amp, read_timer |
| spice/ | column.spice and daylong_analog.spice, typed out by make_column.py and make_analog.py |
| rtl/ | daylong_sequencer.sv and the co-simulation wrapper daylong_cosim.sv with the macro benches' stimulus |
| benches/ | ngspice decks; macro_rig.inc and column_rig.inc are typed out by make_macro.py and make_rig.py |
| measure/ | offset bisection, bit-error counting and energy integration, with tests in tests/ |
| signoff/ | daylong.toml, the locked limits and the pending list |
| doc/ | design review, design notes |
