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
by 50.04 um (641.5 um2). Its input pair is a two-row cross-coupled quad, and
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

Every figure below comes from the schematic netlists in transistors. No
layout is drawn yet, so the rows that the specification judges on the macro
with the extracted slice are met here on the schematic slice only. Run A is
`signoff run signoff/biolat.toml` as CI runs it on a clean clone. The worst
figure is taken over the five corners of the specification unless the where
column names fewer.

| row | limit | worst figure | where | run |
|---|---|---|---|---|
| function_tt, checkerboard read back | 512 bits | 512 | tt | A |
| function, checkerboard read back | 512 bits | 512 | every corner | A |
| function_mismatch | 512 bits | 512 | 3 samples at tt | A |
| access_time | at most 4 ns | 1.779 ns | ss | A |
| offset_sigma | at most 10 mV | 4.51 mV | 40 samples at tt | A |
| droop_shift | within 10 mV | 0.10 mV | ff | A |
| bitline_split | at least 80 mV | 1503 mV | ss | A |
| read_snm | at least 120 mV | 290 mV | sf | A |
| supply_current | at most 250 uA | 210.3 uA | tt | A |
| model_agreement | within 10 % | not measured, the model is not built | | |
| offset_sigma_stretch | at most 5 mV | 4.51 mV | 40 samples at tt | A |
| access_time_stretch | at most 2.5 ns | 1.779 ns | ss | A |
| droop_shift_mismatch (project) | within 10 mV | -1.56 mV | 8 samples at each corner, worst at sf | A |
| offset_sigma_corners (project) | at most 10 mV | 3.55 mV | 8 samples at each corner, worst at ff | A |
| data_line_split (project) | at least 80 mV | 505 mV | ss | A |
| data_line_split_sf_cold (project) | at least 80 mV | 500 mV | sf at -40 C | A |
| read_bits (project) | 64 bits | 64 | every corner | A |
| q_holds_in_writes (project) | 0 cycles | 0 | every corner | A |

The access time at the other corners is 1.167 ns at tt, 0.929 ns at ff,
1.537 ns at sf and 1.513 ns at fs. The offset sigma over 8 samples is 3.11 mV
at tt, 2.53 mV at ss, 3.55 mV at ff, 3.34 mV at sf and 3.35 mV at fs.

### Run time

Each run is one ngspice thread, and run A keeps eight of them on the eight
cores, so the wall time of a single run below is close to its CPU time.

| bench | one run at tt | slowest run | runs in CI |
|---|---|---|---|
| checkerboard | 31.3 min | 31.3 min at tt | 8 |
| read | 4.6 min | 7.6 min at sf and -40 C | 6 |
| snm | under 1 s | 1 s | 5 |
| offset | 7 s a sample | 10 s | 72 |
| droop | 27 s | 31 s | 45 |

The whole of CI took 43.8 minutes for run A, which is over 30 minutes. The
eight checkerboard runs take most of it, and each spends about 150 s parsing
the macro and setting up the kit's models before its transient starts.
A checkerboard run took up to 40.3 minutes in an earlier CI run of the same
netlists, so the time-out of 60 minutes is set from that figure.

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
`doc/crossings.rst`, outside CI.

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
| `biolat/` | Python: sizing tables, netlist and stimulus generators, measurements and bench post scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, on cases in `tests/cases/`, and the planted faults in `tests/cases/faults/` |
| `doc/` | design review, design failures, crossings and the layout plot |
