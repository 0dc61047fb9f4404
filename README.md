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
| G | `bash .ci/run` on a clean clone with an empty HOME, held to cores 2 to 7 | 38a03e0 | extracted, and the model |
| T | the same on another clean clone, held to cores 0 and 1, beside run G | 38a03e0 | extracted, and the model |
| S | `signoff sim signoff/biolat.toml read offset droop snm --schematic --corner tt,ss,ff,sf,fs` | 74ada52 | schematic |
| E | `bash .ci/run` on a clean clone, on eight cores, before the read bench was stepped finely | c30ba5b | extracted, and the model |

The commits after 38a03e0 change only documents. In
runs G and T every macro bench and the offset and droop benches simulate the
extraction of the drawn slice, with the control, latches, decoders and
bitcells still from their schematics. Run S puts the schematic slice in their
place, on the earlier read bench that was stepped at 0.5 ns throughout and
held its inputs for 9.7 ns. The checkerboard was not run on the schematic
slice after the first cut, and the SNM bench simulates the bitcell's schematic
in both. The model bench simulates the model's blocks with the extracted slice
and runs the model in Icarus Verilog. The worst figure is taken over the five
corners of the specification unless the where column names fewer. The access
is given to 10 ps and the splits to 5 mV, the resolution that halving the read
bench's fine step shows (design failures).

| row | limit | extracted slice, run G | where | schematic, run S | where |
|---|---|---|---|---|---|
| function_tt, checkerboard read back | 512 bits | 512 | tt | not run | |
| function, checkerboard read back | 512 bits | 512 | every corner | not run | |
| function_mismatch | 512 bits | 512 | 3 samples at tt | not run | |
| access_time | at most 4 ns | 2.39 ns | ss | 2.079 ns | ss |
| offset_sigma | at most 10 mV | 3.08 mV | 40 samples at tt | 3.95 mV | 40 samples at tt |
| droop_shift | within 10 mV | -0.20 mV | fs | 0.10 mV | ff |
| bitline_split | at least 80 mV | 1310 mV | ss | 1569 mV | ss |
| read_snm | at least 120 mV | 290 mV | sf | 290 mV | sf |
| supply_current | at most 250 uA | 241.35 uA | tt | 199.0 uA | tt |
| model_agreement | within 10 % | -7.3 % (model 2.216 ns, macro 2.390 ns) | ss | not run | |
| offset_sigma_stretch | at most 5 mV | 3.08 mV | 40 samples at tt | 3.95 mV | 40 samples at tt |
| access_time_stretch | at most 2.5 ns | 2.39 ns | ss | 2.079 ns | ss |
| droop_shift_mismatch (project) | within 10 mV | 4.31 mV | 8 samples at each corner, worst at tt | 0.83 mV | 8 samples at each corner, worst at sf |
| offset_sigma_corners (project) | at most 10 mV | 2.41 mV | 8 samples at each corner, worst at ff | 3.91 mV | 8 samples at each corner, worst at ff |
| offset_nominal (project) | within 2 mV | -0.11 mV | ff | -0.28 mV | sf |
| kickback (project) | at most 100 mV | 34.4 mV | ff | 60.4 mV | ff |
| data_line_split (project) | at least 80 mV | 265 mV | ss | 457 mV | ss |
| data_line_split_sf_cold (project) | at least 80 mV | 250 mV | sf at -40 C | 439 mV | sf at -40 C |
| read_bits (project) | 72 bits | 72 | every corner | 64 of 64 | every corner |
| q_holds_in_writes (project) | 0 cycles | 0 | every corner | 0 | every corner |
| q_holds_on_reread (project) | 0 cycles | 0 | every corner | not run | |
| single_select (project) | 0 lines | 0 | every corner | not run | |
| read_failure_80mv (project) | log10 at most -9 | -139.2, from the model | tt | not run | |

The read bench steps each read at 40 ps for 3 ns from its rising edge. With
the extracted slice (run G) its access is 1.55 ns at tt, 1.21 ns at ff,
2.00 ns at sf and 2.04 ns at fs. Before the fine step, at 0.5 ns throughout,
it was 1.615, 2.443, 1.251, 2.088 and 2.122 ns at tt, ss, ff, sf and fs
(run E). The slowest read is the drooped
read of word 8 after writes to words 8 and 9 at every corner but ff, where it
is a quiet read of word 63. The kickback on the selected high bitline is
15.1 mV at tt, 20.3 mV at ss, 12.3 mV at sf and 28.0 mV at fs, at most 3.2 %
of the bitline split, and it comes from the drooped reads, where the supply's
fall pulls the high bitline down. The offset sigma over 8 samples is 1.74 mV
at tt, 1.92 mV at ss, 2.41 mV at ff, 1.87 mV at sf and 1.78 mV at fs.

In the second half of the read bench A, WE and D are valid only from 1.0 ns
before to 0.3 ns after each rising edge and carry their complements outside.
Every cycle raised only the addressed wordline and column select, and the
decode race, from the last predecode line crossing mid-rail to WLE rising,
had at least 0.84 ns of margin at ss, 0.90 ns at tt and 0.83 ns at sf and
-40 C. The supply current is averaged over the quiet cycles of the first
half, which keep 9.7 ns of setup. On one tree at tt, with the narrowed
inputs and without them, it was 241.350 uA both times, while the average
over the second half rose from 241.5 to 348.2 uA with them. Word 9 is read
twice with no write between in each half, and Q did not move in the second
read at any corner.

The real-valued model, `model/biolat_model.sv`, takes its terms at each
corner from block benches that the model bench runs there, and runs in
Icarus Verilog. The model bench compares it with two reads of the macro: its
own quiet five-cycle read, and a rerun from stored states of the read bench's
slowest read at the corner, which lands within 1 ps of that read in the read
bench. `model_agreement` holds the worse of the two. The model is 1.503
against 1.555 and 1.549 ns at tt, 2.216 against 2.262 and 2.390 ns at ss,
1.165 against 1.237 and 1.213 ns at ff, 1.948 against 1.989 and 2.000 ns at
sf and 2.000 against 2.037 and 2.038 ns at fs. It is fast at every corner,
most against the drooped read at ss, since it has no term for the droop's
effect on timing. Its read-failure estimate at the 80 mV split floor is
10^-139 per bit read at tt, an extrapolation far into the tail of a sigma
fitted to eight samples, and its March C- over 10,048 simulated macros
agrees with the estimate wherever ten failures are expected. With the
planted fault `latch_nmos_minimum`, the latch NMOS at the kit's minimum size,
the estimate rises to 10^-1.7 and the row fails.

One mismatch sample stands out in droop_shift_mismatch. At tt, sample 8
shifts by 4.31 mV when the droop's falling edge ends at SAE (8.99 mV against
4.68 mV quiet), while the other 39 samples stay within 0.58 mV. Its cause has
not been found yet.

### Run time

Each ngspice run has one thread. Run T held a clean clone's `.ci/run` to two
cores (`taskset -c 0,1`) and run G another to the other six, started within a
minute of each other, so for the first 36 minutes every run shared the
machine's memory traffic with up to seven others. The times of single runs
are their wall times, which equal their CPU times with one thread a core.

| bench | runs in CI | one run at tt, T | slowest run, T | all runs, T | all runs, G |
|---|---|---|---|---|---|
| checkerboard | 8 | 15.2 min | 16.8 min at ss | 119.7 min | 124.1 min |
| read | 6 | 5.3 min | 5.3 min at tt | 24.3 min | 29.8 min |
| model | 5 | 2.1 min | 2.3 min at fs | 10.5 min | 12.9 min |
| droop | 45 | 5 s | 7 s, tt sample 8 | 3.9 min | 4.2 min |
| offset | 77 | 2 s | 3 s | 3.1 min | 3.1 min |
| snm | 5 | 1 s | 1 s | 0.1 min | 0.1 min |
| fault reruns: snm, offset, model | 5, 5, 1 | | 2.6 min, model at tt | 3.1 min | 3.0 min |
| droop, slice configuration | 5 | 9 s | 9 s | 0.5 min | 0.4 min |
| DRC, LVS and extraction of the slice | 1 | | | 0.1 min | 0.1 min |

Run T took 88.8 minutes of wall time and 169.3 CPU-minutes (10,083 s of user
and 75 s of system time), within the 110 minutes that CI's 120-minute limit
leaves on two cores. Run G took 177.0 CPU-minutes (10,521 s and 96 s) in
35.5 minutes on six cores, within the aim of 180. The same pair of runs on
008bc33, which lacks the bisection's step-count guard, the stimulus writer's
present structure and some documents, took 85.2 minutes and 162.4
CPU-minutes held to two cores and 179.5 CPU-minutes on six. All four ended
SIGNOFF PASS for both configurations with the same figures. The levers were a start from
stored states in every macro run, device bypass in both macro benches, the
looser absolute tolerances of the checkerboard, and a bisection that starts
on a narrow bracket. The fine step in each read's window and the model's
rerun of the slowest read added time back. Before them, run E took 454
CPU-minutes. The same circuits have taken about half as long on another
machine of this kind, so CPU times of different machines compare only
roughly, and the design failures give what each lever is worth as a ratio
on one machine.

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
