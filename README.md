# BIOLAT

BIOLAT is a 256-bit synchronous SRAM macro on SKY130 for the register bank of a
processor. Sixteen wordlines by sixteen columns of 6T cells are read and written
4 bits at a time through a 4:1 column mux, so the macro is addressed as 64 words
of 4 bits. Its sense amplifier is decoupled: the data lines reach only the gates
of an NMOS input pair, which drives a cross-coupled latch, so kickback and supply
bounce do not enter the latch through pass devices. A PMOS isolation pair
opens between the read switches and the data lines as SAE rises, and the
amplifier's tail turns on two inverters later, so the input pair's kickback
stays on the data lines and never reaches the bitlines. Every block is a
hand-written SPICE subcircuit on the kit's `nfet_01v8` and `pfet_01v8`,
simulated in ngspice.

The 4-column slice (precharge, column mux, isolation, write driver, sense
amplifier and output latch) is drawn by `layout/slice.py` in gdstk, 12.82 um
by 49.54 um (635.1 um2). Its input pair is a two-row cross-coupled quad, and
grounded shields keep one-sided wiring off the data lines and the
amplifier's inner nodes. Every macro bench simulates the slice's extraction.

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
about 0.1 ns of the rising edge and may change from 0.3 ns after it.

## Results

The figures come from these runs. The datasheet, `doc/datasheet.rst`, gives
every figure by corner with its source and run.

| run | what was run | commit | slice |
|---|---|---|---|
| B | `bash .ci/run` on a clean clone, on six cores | 357bb46 | extracted |
| C | `bash .ci/run` on a clean clone, on two cores | 74ada52 | extracted |
| S | `signoff sim signoff/biolat.toml read offset droop snm --schematic --corner tt,ss,ff,sf,fs` | 74ada52 | schematic |
| M | `signoff sim signoff/biolat.toml model --corner tt,ss,ff,sf,fs` | bb371c2 | extracted, and the model |
| E | `bash .ci/run` on a clean clone, on eight cores | c30ba5b | extracted, and the model |

Runs B and C build the same circuits, since the commits between them change
only comments and documents. In B and C every macro bench and the offset and
droop benches simulate the extraction of the drawn slice, with the control,
latches, decoders and bitcells still from their schematics. Run S puts the
schematic slice in their place. The checkerboard was not run on the schematic
slice after the first cut, and the SNM bench simulates the bitcell's
schematic in both. Run M simulates the model's blocks with the extracted
slice and runs the model in Icarus Verilog. The worst figure is taken over
the five corners of the specification unless the where column names fewer.

| row | limit | extracted slice, run B | where | schematic, run S | where |
|---|---|---|---|---|---|
| function_tt, checkerboard read back | 512 bits | 512 | tt | not run | |
| function, checkerboard read back | 512 bits | 512 | every corner | not run | |
| function_mismatch | 512 bits | 512 | 3 samples at tt | not run | |
| access_time | at most 4 ns | 2.443 ns | ss | 2.079 ns | ss |
| offset_sigma | at most 10 mV | 3.08 mV | 40 samples at tt | 3.95 mV | 40 samples at tt |
| droop_shift | within 10 mV | -0.20 mV | fs | 0.10 mV | ff |
| bitline_split | at least 80 mV | 1343 mV | ss | 1569 mV | ss |
| read_snm | at least 120 mV | 290 mV | sf | 290 mV | sf |
| supply_current | at most 250 uA | 241.5 uA | tt | 199.0 uA | tt |
| model_agreement, run M | within 10 % | -5.8 % (model 1.165 ns, macro 1.237 ns) | ff | not run | |
| offset_sigma_stretch | at most 5 mV | 3.08 mV | 40 samples at tt | 3.95 mV | 40 samples at tt |
| access_time_stretch | at most 2.5 ns | 2.443 ns | ss | 2.079 ns | ss |
| droop_shift_mismatch (project) | within 10 mV | 4.31 mV | 8 samples at each corner, worst at tt | 0.83 mV | 8 samples at each corner, worst at sf |
| offset_sigma_corners (project) | at most 10 mV | 2.41 mV | 8 samples at each corner, worst at ff | 3.91 mV | 8 samples at each corner, worst at ff |
| offset_nominal (project) | within 2 mV | -0.11 mV | ff | -0.28 mV | sf |
| kickback (project) | at most 100 mV | 30.6 mV | ff | 60.4 mV | ff |
| data_line_split (project) | at least 80 mV | 292 mV | ss | 457 mV | ss |
| data_line_split_sf_cold (project) | at least 80 mV | 264 mV | sf at -40 C | 439 mV | sf at -40 C |
| read_bits (project) | 64 bits | 64 | every corner | 64 | every corner |
| q_holds_in_writes (project) | 0 cycles | 0 | every corner | 0 | every corner |
| read_failure_80mv (project), run M | log10 at most -9 | -139.2, from the model | tt | not run | |

With the extracted slice (run B) the access time is 1.615 ns at tt, 1.251 ns
at ff, 2.088 ns at sf and 2.122 ns at fs, and the kickback on the selected
high bitline is 12.6 mV at tt, 19.1 mV at ss, 10.1 mV at sf and 25.2 mV at fs,
at most 2.7 % of the bitline split. At tt these falls come from the drooped
reads, where the supply's fall pulls the high bitline down, and in the quiet
reads the high bitline does not fall after SAE. Before the isolation pair was
added the high bitline fell 549 mV at tt on the schematic, 32 % of the split.
The offset sigma over 8 samples is 1.74 mV at tt, 1.92 mV at ss, 2.41 mV at
ff, 1.87 mV at sf and 1.78 mV at fs.

The real-valued model, `model/biolat_model.sv`, takes its terms at each corner
from block benches that the model bench runs there, and runs in Icarus
Verilog. Against the macro's own read of the model bench (run M) it is 1.503
against 1.555 ns at tt, 2.216 against 2.262 ns at ss, 1.165 against 1.237 ns
at ff, 1.948 against 1.989 ns at sf and 2.000 against 2.037 ns at fs. Its
read-failure estimate at the 80 mV split floor is 10^-139 per bit read at tt,
an extrapolation far into the tail of a sigma fitted to eight samples, and
its March C- over 10,048 simulated macros agrees with the estimate wherever
ten failures are expected. With the planted fault `latch_nmos_minimum`, the
latch NMOS at the kit's minimum size, the estimate rises to 10^-1.7 and the
row fails.

One mismatch sample stands out in droop_shift_mismatch. At tt, sample 8
shifts by 4.31 mV when the droop's falling edge ends at SAE (8.99 mV against
4.68 mV quiet), while the other 39 samples stay within 0.58 mV. Its cause has
not been found yet.

### Run time

Each ngspice run has one thread. Run B kept six runs on six cores and run C
two on two, while the two runs shared the machine, so every run below was
slowed by the others' memory traffic. A checkerboard run at tt alone on an
idle core took 27.3 CPU-minutes, of which 82 % went into device evaluation,
over 24,077 time points at 4.8 Newton iterations each.

| bench | runs in CI | one run at tt | slowest run | all runs |
|---|---|---|---|---|
| checkerboard | 8 | 42.4 min | 43.9 min, tt sample 2 | 328 min |
| read | 6 | 10.8 min | 11.3 min at ff | 62 min |
| offset | 77 | 11 s | 19 s | 19 min |
| droop | 45 | 49 s | 86 s | 43 min |
| snm | 5 | 2 s | 2 s | 0.1 min |
| droop, slice configuration | 5 | 49 s | 63 s | 4.8 min |
| model, run M | 5 | 4.3 min | 4.7 min at ff | 22.1 min |
| DRC, LVS and extraction of the slice | 1 | | | 0.2 min |

Run B's whole `.ci/run` took 455 CPU-minutes (27,181 s of user and 125 s of
system time) in 82.6 minutes on six cores. Run C took 386 CPU-minutes
(23,113 s and 69 s) in 198.6 minutes on two cores, and every figure of its
sign-off equals run B's. Run E, with the model bench and its planted fault
added, took 454 CPU-minutes (27,123 s and 137 s) in 66.7 minutes on eight
cores. Its model runs took 26.1 minutes in all and 5.8 minutes at the
slowest corner, its checkerboards 329 minutes, and it ended SIGNOFF PASS for
both configurations with every figure of the earlier benches unchanged. All
three are well over the budget of 180 CPU-minutes that fits 120 minutes on
two cores, and on a two-core machine CI does not finish in time. The eight checkerboard runs take most of it, and the
specification fixes their number. KLU is the only solver setting adopted.
Looser time-step control and device bypass, which saved more, moved a figure
or found a wrong operating point, as the design failures record.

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
