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
the bottom of the supply range, where a stacked latch has no headroom. A replica bitline times the
sense instant. A synthesisable sequencer runs accesses and refreshes every word within 10 us.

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

## Results

RESULTS_TABLE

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
| benches/ | ngspice decks; macro_rig.inc is typed out by make_macro.py |
| measure/ | offset bisection, bit-error counting and energy integration, with tests in tests/ |
| signoff/ | daylong.toml, the locked limits and the pending list |
| doc/ | design review, design notes |
