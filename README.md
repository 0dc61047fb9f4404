# BIOLAT

BIOLAT is a 256-bit synchronous SRAM macro on SKY130 for the register bank of a
processor. Sixteen wordlines by sixteen columns of 6T cells are read and written
4 bits at a time through a 4:1 column mux, so the macro is addressed as 64 words
of 4 bits. Its sense amplifier is decoupled: the data lines reach only the gates
of an NMOS input pair. The pair's tail runs in reads from the end of precharge,
so the pair's channel is formed while the data lines still hang on their
bitlines, and at SAE only its drains move. A PMOS isolation pair opens between
the read switches and the data lines as SAE rises, the drains are released into
hold NMOS that keep a latch's outputs low, and the latch, on its own header,
raises the output whose drain fell first. A NOR of the outputs then stops the
tail, so the floating data lines stay within about 0.2 V of their level at SAE
instead of collapsing to the pair's threshold. A NOR latch sets on the rising
output and drives Q. The read switch of a column opens while its write select
is on. Every block is a hand-written SPICE subcircuit on the kit's `nfet_01v8`
and `pfet_01v8`, simulated in ngspice.

The 4-column slice (precharge, column mux, isolation, write driver, sense
amplifier and output latch) is drawn by `layout/slice.py` in gdstk, 12.82 um
by 50.865 um (652.1 um2). Its input pair is a two-row cross-coupled quad, and
grounded shields keep one-sided wiring off the data lines, the first stage's
drains and the amplifier's outputs. Every macro bench simulates the slice's
extraction.

![slice layout](doc/slice_layout.png)

```
          CLK  WE  A[5:0]  D[3:0]
           |    |     |       |
     +-----v----v-----v-------v------+
     | control    input latches (11) |
     +--+---------+---------+--------+
        |PCH_B    |A[5:2]   |A[1:0]
        |WLE      v         v
        |SAE   row predecoders   column predecoder
        |WEN      |                   | C[3:0]
        |     16 wordline drivers     |
        |         | WL[15:0]          |
        |   +-----v------------+      |
        |   | 16 x 16 bitcells |      |
        |   +-----+------------+      |
        |         | BL/BLB[15:0]      |
        +-->+-----v-------------------v-----+
            | 4 slices: precharge, column    |
            | mux, write driver, sense amp,  |
            | output latch                   |
            +---------------+----------------+
                            | Q[3:0]
```

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | rising edge starts a cycle, 100 MHz, 50 % duty |
| WE | in | 1 writes, 0 reads |
| A[5:0] | in | A[5:2] row, A[1:0] column of the 4:1 mux |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read and unchanged by writes |
| VDD, VSS | supply | 1.62 to 1.98 V |

Bit b of the word at column address c is stored in column 4b + c, so each
slice serves one data bit. Inputs are sampled by latches that close within
about 0.1 ns of the rising edge. They must be valid from 1.0 ns before the
edge and may change from 0.3 ns after it.

## Results

The figures come from these runs. The datasheet, `doc/datasheet.rst`, gives
every figure by corner with its source and run.

| run | what was run | commit | slice |
|---|---|---|---|
| V | `bash .ci/run` on a clean clone with an empty environment and HOME, held to cores 2 to 7 | bb1c4d7 | extracted, and the model |
| W | the same on another clean clone, held to cores 0 and 1, beside run V | bb1c4d7 | extracted, and the model |
| X | `signoff sim signoff/biolat.toml energy --corner tt --samples 0` | bb1c4d7 | extracted |
| Y | `signoff sim signoff/biolat.toml sense_decision --corner tt,ss,ff,sf,fs --samples 0` | bb1c4d7 | extracted |
| U | the energy bench at tt on the circuits before the two-stage amplifier | 794605a | extracted |
| G | `bash .ci/run` on a clean clone, held to six cores, before the two-stage amplifier | 38a03e0 | extracted, and the model |

The commits after bb1c4d7 change only documents and one colour in the plot
script. In runs V and W every macro bench and the offset and droop benches
simulate the extraction of the drawn slice, with the control, latches, decoders and bitcells still from their
schematics (signoff calls the droop rows "on the schematic" since the bench
now carries the control's schematic). The SNM bench simulates the bitcell's
schematic. The model bench simulates the model's blocks with the extracted
slice and runs the model in Icarus Verilog. The worst figure is taken over
the five corners of the specification unless the where column names fewer.

| row | limit | run V | where | before, run G | where |
|---|---|---|---|---|---|
| function_tt, checkerboard read back | 512 bits | 512 | tt | 512 | tt |
| function, checkerboard read back | 512 bits | 512 | every corner | 512 | every corner |
| function_mismatch | 512 bits | 512 | 3 samples at tt | 512 | 3 samples at tt |
| access_time | at most 4 ns | 2.34 ns | ss | 2.39 ns | ss |
| offset_sigma | at most 10 mV | 4.40 mV | 40 samples at tt | 3.08 mV | 40 samples at tt |
| droop_shift | within 10 mV | 0.07 mV | ff | -0.20 mV | fs |
| bitline_split | at least 80 mV | 1345 mV | ss | 1310 mV | ss |
| read_snm | at least 120 mV | 290 mV | sf | 290 mV | sf |
| supply_current | at most 250 uA | 249.49 uA | tt, the read bench's quiet cycles (mixed data) | 241.35 uA | tt |
| model_agreement | within 10 % | -3.5 % (model 1.112 ns, macro 1.152 ns) | ff | -7.3 % | ss |
| offset_sigma_stretch | at most 5 mV | 4.40 mV | 40 samples at tt | 3.08 mV | 40 samples at tt |
| access_time_stretch | at most 2.5 ns | 2.34 ns | ss | 2.39 ns | ss |
| droop_shift_mismatch (project) | within 10 mV | 0.36 mV | 8 samples at each corner, worst at ss | 4.31 mV | worst at tt |
| offset_sigma_corners (project) | at most 10 mV | 6.73 mV | 8 samples at each corner, worst at fs | 2.41 mV | worst at ff |
| offset_nominal (project) | within 2 mV | 0.26 mV | ss | -0.11 mV | ff |
| kickback (project) | at most 100 mV | 21.3 mV | fs | 34.4 mV | ff |
| data_line_split (project) | at least 80 mV | 185 mV | ss | 265 mV | ss |
| data_line_split_sf_cold (project) | at least 80 mV | 140 mV | sf at -40 C | 250 mV | sf at -40 C |
| read_bits (project) | 72 bits | 72 | every corner | 72 | every corner |
| q_holds_in_writes (project) | 0 cycles | 0 | every corner | 0 | every corner |
| q_holds_on_reread (project) | 0 cycles | 0 | every corner | 0 | every corner |
| single_select (project) | 0 lines | 0 | every corner | 0 | every corner |
| stored_nodes_exclusive (project) | 0 samples | 0 | every corner | | |
| supply_current_margin (project) | at most 212 uA | 249.49 uA, not met, pending | tt | | |
| read_failure_80mv (project) | log10 at most -9 | -14.8, from the model | tt | -139.2 | tt |

`signoff run signoff/biolat.toml` ends SIGNOFF OPEN in runs V and W: every
row passes but the project's supply current row at 212 uA, which is on the
pending list with its attempts. The three planted faults are caught, and
`signoff run signoff/slice.toml` ends SIGNOFF PASS.

| figure, read bench | tt | ss | ff | sf | fs | sf, -40 C |
|---|---|---|---|---|---|---|
| access, CLK to Q (ns) | 1.50 | 2.34 | 1.17 | 1.84 | 1.95 | 1.98 |
| SAE to Q (ns) | 0.72 | 1.27 | 0.53 | 0.85 | 0.97 | 1.04 |
| data lines' fall, SAE to the decision (mV) | 198 | 240 | 183 | 169 | 64 | 258 |
| kickback on the selected high bitline (mV) | 16.5 | 18.8 | 17.2 | 14.1 | 21.3 | 17.2 |
| data-line split at SAE (mV) | 325 | 185 | 460 | 330 | 350 | 140 |
| supply current (uA) | 249.49 | 219.0 | 316.6 | 225.0 | 240.7 | 214.1 |

The data lines now fall by a fifth of a volt or less from SAE to the moment
the amplifier's outputs stand half the supply apart, against about 1.1 V
before (1.9 to 0.75 V at tt), where the StrongARM's tail pulled them down to
its pair's threshold. SAE to Q misses its aims of 0.45 ns at tt and 0.8 ns
at ss. On the schematic slice the macro gave 0.43 and 0.71 ns, but the
drawn slice adds 4.75 fF of wiring to each first-stage drain and 5.8 fF to
each output, and the first stage's tail current, kept small so that the
pair's source barely moves, then takes longer to release the hold NMOS
(run Y: the amplifier decides 0.47 to 0.83 ns after SAE over the corners).
The data-line split at SAE fell by a third, since the pair's gates, now in
moderate inversion before SAE, load the lines more, and is lowest at sf and
-40 C (140 mV against the 80 mV row). The offset sigma over 40 samples rose
from 3.08 to 4.40 mV, within the 5 mV stretch row, and over 8 samples it is
5.05 mV at tt, 5.11 mV at ss, 5.18 mV at ff, 5.86 mV at sf and 6.73 mV at fs,
in each case with one sample near 12 to 13 mV. The latch PMOS, which both
outputs rise through before the holds let go, refer about half of their
threshold mismatch to the input (design failures).

In the second half of the read bench A, WE and D are valid only from 1.0 ns
before to 0.3 ns after each rising edge and carry their complements outside.
Every cycle raised only the addressed wordline and column select, and the
decode race, from the last predecode line crossing mid-rail to WLE rising,
had at least 0.85 ns of margin at ss, 0.91 ns at tt and 0.84 ns at sf and
-40 C. Word 9 is read twice with no write between in each half, Q did not
move in the second read or in any write, and no instant had both stored
nodes of an output latch above half the supply, at any corner.

The real-valued model, `model/biolat_model.sv`, takes its terms at each
corner from block benches that the model bench runs there, and runs in
Icarus Verilog. The model bench compares it with two reads of the macro: its
own quiet five-cycle read, and a rerun from stored states of the read bench's
slowest read at the corner. `model_agreement` holds the worse of the two.
The model now takes PCH_B's lead over SAE and SAE's rise time from the macro's
path at the corner, the slower of Q's two edges, and a delay for a drooped
supply, which it adds to the drooped read. It is 1.399 against 1.447 and
1.469 against 1.501 ns at tt, 2.086 against 2.123 and 2.290 against 2.343 ns
at ss, 1.112 against 1.152 and 1.136 ns at ff, 1.696 against 1.752 and 1.795
against 1.838 ns at sf, and 1.834 against 1.849 and 1.973 against 1.946 ns at
fs. Its read-failure estimate at the 80 mV split floor is 10^-14.8 per bit
read at tt, an extrapolation of a sigma fitted to eight samples, and its
March C- over 10,048 simulated macros agrees with the estimate wherever ten
failures are expected. With the planted fault `hold_nmos_minimum`, the hold
NMOS at the kit's minimum size, the estimate rises to 10^-4.07 and the row
fails. It replaces `latch_nmos_minimum`, whose latch NMOS left with the
StrongARM.

Sample 8 at tt of droop_shift_mismatch, which shifted 4.31 mV before, was the
droop bench's own output latch left balanced by the operating point and
settling the other way under the droop. The droop bench now takes SAE and WEN
from the macro's control on the drooped supply, and the offset and droop
benches start with the output latch set (design failures).

### Supply current by block

The energy bench (`signoff sim signoff/biolat.toml energy --corner tt`) runs
the read bench's plan at tt on `biolat_supplies`, a copy of the top netlist
with one supply pin for each block group, and sets C times the swing of each
line beside the pins, over the same quiet cycles as `idd_ua`. A line draws C
times each of its rises from VDD. The C of a line is its wire (the top-level
estimates and the slice's extraction) plus the gate and junction loads of its
devices, measured in the same run. The residual holds what C times swing
misses: short-circuit and static current, leakage and the stack nodes. Run U
is the circuit before this work (794605a) and run X the present one; both
simulate the extracted slice.

| block or line | run U (uA) | run X (uA) |
|---|---|---|
| input latches, pin | 21.47 | 21.77 |
| control, pin | 88.40 | 89.79 |
| of which PCH_B | 15.12 | 16.98 |
| of which WLE | 13.76 | 13.73 |
| of which LATCH_EN | 10.41 | 10.35 |
| of which WEN | 10.17 | 11.68 |
| of which SAE | 7.96 | 9.20 |
| of which the delay chain | 4.88 | 2.49 |
| of which the clock buffers | 12.70 | 12.60 |
| predecoders, pin | 6.77 | 7.00 |
| wordline drivers, pin | 6.84 | 6.83 |
| array, pin | 1.05 | 1.31 |
| slices, pins | 116.82 | 122.78 |
| of which the bitlines of the selected columns | 14.04 | 13.72 |
| of which the bitlines of the half-selected columns | 35.39 | 35.10 |
| of which the data lines in reads | 15.62 | 9.02 |
| of which the data lines in writes | 10.93 | 7.93 |
| of which the write lines | 9.68 | 10.09 |
| of which the amplifier's outputs | 13.92 | 6.53 |
| of which the amplifier's inner nodes, taken as a full swing a read | 20.70 | 33.51 |
| residual over the whole macro | -1.74 | 8.92 |
| all pins, equal to the single supply | 241.33 | 249.49 |

The two-stage amplifier halved the data lines' and outputs' share, but its
first stage draws about 20 uA from the clock edge to the decision in every
read, its header fights the hold NMOS for about 0.3 ns after SAE (the residual
went from -1.7 to +8.9 uA), and its drops of PCH_B, WEN and SAE added wiring
to the control's lines. The largest items left are the half-selected columns,
whose bitlines empty in every cycle while the wordline stays on for the whole
high phase, and the control. The project's row at 212 uA is on the pending
list.

### Run time

Each ngspice run has one thread. Run W held a clean clone's `.ci/run` to two
cores (`taskset -c 0,1`) and run V another to the other six, started 50 s
apart, so for V's 41 minutes every run shared the machine's memory traffic
with up to seven others. The times of single runs are their wall times,
which equal their CPU times with one thread a core.

| bench | runs in CI | one run at tt, W | slowest run, W | all runs, W | all runs, V |
|---|---|---|---|---|---|
| checkerboard | 8 | 15.8 min | 17.0 min at ss | 121.2 min | 127.7 min |
| read | 6 | 5.0 min | 5.2 min at ss | 28.1 min | 32.2 min |
| model | 5 | 3.3 min | 3.4 min at ss | 15.6 min | 18.1 min |
| droop | 45 | 11 s | 17 s, ss sample 7 | 8.6 min | 9.8 min |
| offset | 77 | 4 s | 8 s | 4.8 min | 5.3 min |
| snm | 5 | 1 s | 1 s | 0.0 min | 0.1 min |
| fault reruns: snm, model, offset | 5, 1, 5 | | 3.3 min, model at tt | 3.9 min | 4.0 min |
| droop, slice configuration | 5 | 15 s | 15 s | 1.0 min | 0.9 min |

Run W took 95.7 minutes of wall time and 182.2 CPU-minutes (10,849 s of user
and 83 s of system time), within the 110 minutes that CI's 120-minute limit
leaves on two cores. Run V took 196.7 CPU-minutes (11,708 s and 97 s) in
40.7 minutes on six cores, over the aim of 180. Before the two-stage
amplifier the same pair took 88.8 minutes and 169.3 CPU-minutes on two cores
and 177.0 CPU-minutes on six (runs T and G on 38a03e0). The model bench
grew by a falling-edge and a drooped resolve run at each corner, the droop
bench by the control it now carries, and the offset and droop benches by the
decision's wait, from 6 to 10 ns after SAE.

## Running it

On a fresh machine of this kind (Debian with ngspice, Magic, Netgen, KLayout,
the SKY130 kit under `$PDK_ROOT` and `signoff` installed), from the
repository's root:

```
bash .ci/run        # installs what the project uses, rebuilds, runs the tests
make test           # the test command: pytest, the slice's GDS, then signoff run on each configuration
```

`make sim` runs the read bench at the typical corner, and `make checkerboard`
the whole checkerboard there. `make tables` writes the sizing tables under
`build/tables/`. `make layout` draws the slice into `build/gds/slice.gds`, and
`$PYTHON_EXE layout/plot.py` renders it to `doc/slice_layout.png`. `make
crossings` runs each block's shortest bench at the crossings listed in
`doc/crossings.rst`, outside CI. `make plots` draws the datasheet's curves
from the bench runs under `build/` and needs matplotlib, which CI does not
install. The model bench needs Icarus Verilog (`iverilog` and `vvp`).

`signoff` is a tool the project needs. It runs the benches over corners and
mismatch and holds each figure to the specification. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file; `slice.spice`, `array.spice` and `biolat.spice` are generated by `biolat.netlist` |
| `benches/` | ngspice decks and the sense bisection script; the `*_stimulus.spice` includes are generated by `biolat.stimulus` |
| `layout/` | the gdstk script of the slice and its PNG renderer |
| `model/` | the real-valued SystemVerilog model, its read bench and its march |
| `biolat/` | Python: sizing tables, netlist and stimulus generators, measurements, bench post scripts, the model bench and the datasheet plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, on cases in `tests/cases/`, and the planted faults in `tests/cases/faults/` |
| `doc/` | datasheet and its plots, design review, design failures and crossings |
