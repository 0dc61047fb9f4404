BIOLAT datasheet
================

BIOLAT is a 256-bit synchronous SRAM macro on SKY130 for a processor's
register bank. Its 16 wordlines by 16 columns of 6T cells are read and written
4 bits at a time through a 4:1 column mux, so the processor sees 64 words of
4 bits. The macro runs at 100 MHz from one supply of 1.62 to 1.98 V, from
-40 to 105 C, and is built from the kit's ``nfet_01v8`` and ``pfet_01v8``
alone.

A read works like this. The rising clock edge closes the input latches and
ends precharge, the selected wordline rises, and the selected cell of every
column pulls one bitline down. Each slice's read switch and isolation pass the
selected column's bitlines onto its data lines. The sense amplifier has two
stages and is decoupled: the data lines reach only the gates of an NMOS input
pair. The pair's tail runs in reads from the end of precharge, so the pair's
channel forms while the data lines still hang on their bitlines. When the
delay chain raises SAE, the isolation opens, the data lines float with the
split they have, and the pair's drains are released. The drain that falls
first lets go of the hold NMOS on one output of a latch with its own header,
that output rises, and a NOR of the two outputs then stops the tail, so the
data lines stay within a few tens of millivolts of their level at SAE. Supply
bounce reaches the decision only through device mismatch. A NOR latch sets on
the rising output and a buffer drives Q.

A write drives the selected column's bitline low through an NMOS write switch
while the wordline is on. The column's read switch opens as its write switch
closes, so the data lines keep most of their precharge. SAE stays low in a
write, the amplifier's outputs stay low, and Q keeps the last value read. In the low half of the clock every bitline and data line is precharged,
the amplifier is reset and the input latches are open.

Pins
----

=========  =========  ====================================================
Pin        Direction  Function
=========  =========  ====================================================
CLK        in         rising edge starts a cycle, 100 MHz, 50 % duty
WE         in         1 writes, 0 reads
A[5:0]     in         A[5:2] row, A[1:0] column of the 4:1 mux
D[3:0]     in         write data, bit b of a word in column 4b + A[1:0]
Q[3:0]     out        read data, held until the next read, drives 20 fF
VDD        supply     1.62 to 1.98 V
VSS        supply     ground, also the substrate
=========  =========  ====================================================

Timing
------

A, WE and D are captured when the input latches close just after the rising
edge of CLK. They must be valid from 1.0 ns before the edge to 0.3 ns after
it. In the second half of the read bench every input holds its value only in
that window and carries its complement outside it, so a capture that came
early or late would read a wrong but legal value. At every corner each of
those cycles raised only the addressed wordline and column select above a
tenth of VDD and every bit was read back correctly (run G).

The setup is set by a race inside the macro. The address must pass the
input latch and its predecoder before WLE rises. The decode margin below is
the least time, over the cycles with narrowed inputs, from the last predecode
line crossing mid-rail to WLE crossing mid-rail. An input that settled that
much later than 1.0 ns before the edge would still decode in time, so the
macro's own least setup is about 1.0 ns less the margin. The clock to Q time
is the read bench's slowest read into 20 fF, with a 100 mV supply droop
centred on SAE on half of the reads, stepped at 40 ps from each read's edge
for 3 ns (run G).

=================================  ======  ======  ======  ======  ======  ======  ======
Parameter                          tt      ss      ff      sf      fs      unit    run
=================================  ======  ======  ======  ======  ======  ======  ======
setup, A WE D to CLK               1.0     1.0     1.0     1.0     1.0     ns      G
hold, CLK to A WE D                0.3     0.3     0.3     0.3     0.3     ns      G
decode margin                      0.90    0.84    0.93    0.87    0.90    ns      G
CLK to Q, read access              1.55    2.39    1.21    2.00    2.04    ns      G
=================================  ======  ======  ======  ======  ======  ======  ======

At sf and -40 C, which the project adds for the weakest read switch, the
decode margin is 0.83 ns and the access 2.11 ns. The input latch alone, with
its real enable, its predecoder load and the ten other latches, captures a
value that changes as late as 8.7 to 37.4 ps before the edge and as early as
0.6 to 34.4 ps after it, and closes 73 to 114 ps after CLK (run H). Those
figures are the latch's, not the macro's. Before the read bench was stepped
finely, its 0.5 ns step limit put the access at 1.615, 2.443, 1.251, 2.088
and 2.122 ns (run D).

The corners are those of the specification: tt at 1.80 V and 25 C, ss at 1.62
V and -40 C, ff at 1.98 V and 105 C, and sf and fs at 1.62 V and 105 C, with
the kit's high wire resistance and capacitance at ss, sf and fs and low at ff.
In this kit sf is fast NMOS with slow PMOS.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners and the typical value at
tt. The source says whether a figure comes from the macro with the extracted
slice, from the schematic, or from the model. The setup bench, the bitcell and
the control, latch and decoder blocks are schematics in every run, and only
the slice is drawn.

=====================================  =======  =======  =======  ======  ==========================  ====
Characteristic                         min      typ      max      unit    source                      run
=====================================  =======  =======  =======  ======  ==========================  ====
read access time, read bench           1.21     1.55     2.39     ns      macro, extracted slice      G
read access time, model bench read     1.237    1.555    2.262    ns      macro, extracted slice      G
read access time, model                1.165    1.503    2.216    ns      model                       G
supply current, 100 MHz, W and R       209.4    241.35   304.3    uA      macro, extracted slice      G
bitline split at SAE                   850      1400     1435     mV      macro, extracted slice      G
data-line split at SAE                 250      415      550      mV      macro, extracted slice      G
kickback on the high bitline           12.3     15.1     34.4     mV      macro, extracted slice      G
sense offset sigma, 8 samples          1.74     1.74     2.41     mV      extracted slice             G
sense offset sigma, 40 samples                  3.08              mV      extracted slice             G
offset without mismatch                -0.106   -0.102   0.099    mV      extracted slice             G
offset shift, 100 mV droop at SAE      -0.20    0.09     0.12     mV      extracted slice             G
offset shift, 8 samples, largest                4.31     4.31     mV      extracted slice             G
read static noise margin               290.4    400.2    410.9    mV      schematic                   G
read failures per bit at 80 mV split   -161     -139     -110     log10   model, an extrapolation     G
sense input noise, 1 MHz to 5 GHz      0.68     0.70     1.23     mV rms  extracted slice, estimate   N
=====================================  =======  =======  =======  ======  ==========================  ====

The supply current is judged at tt alone, where the specification sets it at
no more than 250 uA. The data-line split's minimum, 250 mV, is at sf and
-40 C, which the project adds to the five corners because the PMOS read switch
is weakest there. The model bench's own read is quiet and stepped at 50 ps,
while the read bench's slowest read carries a droop and narrowed inputs, so
the read bench's access is the longer one. The offset sigma of 8 samples is
the project's own row at every corner, while the 40-sample figure at tt is
the specification's. The offset figures and the SNM of run G equal those of
run D, since the offset search ends in the same final bracket as before. The
checkerboard is stepped at 0.5 ns outside its edges, so its slowest read is
a coarse figure beside the read bench's.

Each corner in full:

==================================  ======  ======  ======  ======  ======  ======
Figure                              tt      ss      ff      sf      fs      unit
==================================  ======  ======  ======  ======  ======  ======
read access time, read bench        1.55    2.39    1.21    2.00    2.04    ns
checkerboard, slowest read          1.538   2.358   1.212   2.000   2.031   ns
supply current                      241.35  209.4   304.3   216.2   235.6   uA
bitline split at SAE                1400    1310    1435    1435    850     mV
data-line split at SAE              415     265     550     415     400     mV
kickback on the high bitline        15.1    20.3    34.4    12.3    28.0    mV
sense offset sigma, 8 samples       1.74    1.92    2.41    1.87    1.78    mV
offset shift, 8 samples, largest    4.31    0.38    0.55    0.58    0.48    mV
read static noise margin            400.2   405.8   354.7   290.4   410.9   mV
sense input noise, estimate         0.70    0.68    0.77    1.05    1.23    mV rms
sense noise density at 1 GHz        9.0     8.5     10.1    13.0    14.4    nV/rtHz
==================================  ======  ======  ======  ======  ======  ======

The sense amplifier's input noise is an estimate. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the noise comes
from ``.noise`` at one frozen instant of a read, when the outputs have fallen
0.1 V below VDD and the latch NMOS conduct, with the data lines held at the
level they reach there through noiseless resistors (run N). Integrated from
1 MHz to 5 GHz, the bandwidth of a 100 ps decision window, it is 0.70 mV at
tt. Added in quadrature to the 8-sample offset sigma it raises the spread by
about 8 %, and the regenerating latch's own noise is not in it.

The checkerboard wrote and read 512 bits correctly at every corner and in
three mismatch samples at tt. The kickback is the largest fall of the selected
high bitline in the 1 ns after SAE. It comes from the drooped reads, where the
falling supply pulls the high cell node and its bitline down, while in every
quiet read of run P at tt the high bitline did not fall after SAE at all.

Curves
------

.. figure:: butterfly.png

   Read butterfly of the bitcell schematic with the access gate on and both
   bitlines at VDD, at sf where the SNM is lowest (290.4 mV) and at tt
   (400.2 mV), with the largest square in each lobe (run P).

.. figure:: access_corners.png

   Read access time at each corner: the read bench on the macro with the
   extracted slice (run D), on the schematic slice (run S), and the model
   (run M). The read bench was then stepped at 0.5 ns throughout, and its
   figures lie 38 to 88 ps above the fine-stepped ones of run G in the tables
   above.

.. figure:: offset_histogram.png

   Input offset of the sense amplifier on the extracted slice in 40
   fixed-seed mismatch samples at tt, bisected to 0.1 mV on floating data
   lines (run P, equal to run D). Sigma is 3.08 mV and the mean 0.36 mV.

.. figure:: data_line_kickback.png

   The first quiet read of slice 0 at tt on the macro with the extracted
   slice (run P). The data lines carry a split of 490 mV at SAE. Both fall by
   about 0.9 V when the tail turns on, and the selected bitlines do not move.

.. figure:: read_failure.png

   Read failures per bit read against the data-line split at SAE, from the
   model at tt (run M). The line is the failure estimate, the points are the
   failure rate of the model's March C- over 10,048 simulated macros. Where
   the march has no failure its bound of one in 12.9 million reads is drawn.

.. figure:: slice_layout.png

   The drawn slice, 12.82 um by 49.54 um.

Behavioural model
-----------------

``model/biolat_model.sv`` is a real-valued SystemVerilog model of the macro
with its pins, run in Icarus Verilog. Each term of its read is one parameter
of one corner.

=====================  ======================================================  =========================
Term                   Equation                                                Taken from
=====================  ======================================================  =========================
wordline               t_WL = t_CLK + d_WL                                     read path bench
bitline slew           dV_BL/dt = I_cell / C_BL while the wordline is on       read path bench
data line              lags the bitline's ramp with tau_mux, at most V_sw      read path bench
sense enable           t_SAE = t_CLK + d_SAE                                   read path bench
kickback               the latch sees (1 - k) of the split                     slice, floating lines
decision               split > V_os + S_droop droop, V_os from N(mu, sigma)    offset and droop runs
resolve                t_res = t0 + tau_latch ln(V_half / latch input)         slice at two splits
output                 t_Q = t_SAE + t_res + d_out, d_out the slower of rise   slice into 20 fF, both
                       and fall                                                ways
droop                  t_Q later by D_droop * droop when the supply pin        slice with the supply
                       stands below its nominal value                          0.1 V low
=====================  ======================================================  =========================

The model bench (``python3 -m biolat.model``) makes these terms at every
corner from the circuits CI simulates there. The read path bench runs one
read through the control, one wordline driver with its row of 16 cells, the
read column's 16 cells and the four extracted slices, and gives the bitline
slew and the data line's lag on the splits, since the amplifier's first stage
draws both lines down together from the clock edge. The slice bench sets two
splits on floating data lines for the resolve time, the kickback share and the
output delay, with PCH_B rising as far ahead of SAE and SAE rising as slowly as
in the read path bench at the corner, since the first stage runs from PCH_B and
its drains are released by SAE. It reads both ways, for Q's two edges, and
once more with the supply 0.1 V low for the droop's delay. Eight fixed-seed mismatch samples (seeds 101 to 108) each
bisect the offset quietly and with a 100 mV droop whose falling edge is
centred on SAE. Mu is their mean, sigma their sample sigma raised to its
upper 95 % confidence bound, and S_droop the largest shift over 0.1 V. Since
the offset is bisected on the split at SAE on floating lines, it carries the
kickback loss as the split does, and k cancels from the decision.

The model bench then runs the model on a write and a read of the opposite
value on one column, both ways, and compares it with two reads of the macro
with the extracted slice. The first is the same five cycles, stepped at 50 ps
and quiet. The second reruns the read bench's slowest read at the corner from
the read before it, with the same stored states, droop, narrowed inputs and
40 ps windows, and lands within 1 ps of that read in the read bench. The
row ``model_agreement`` holds the worse of the two (run G).

=====  =========  ==========  ======  =============  =======  ======  =========  =========
       model (ns) quiet read  error   slowest read   cycle    error   sigma, 95  S_droop
                  (ns)                (ns)                            % (mV)     (mV/V)
=====  =========  ==========  ======  =============  =======  ======  =========  =========
tt     1.503      1.555       -3.4 %  1.549          31       -2.9 %  3.16       3.1
ss     2.216      2.262       -2.0 %  2.390          31       -7.3 %  3.01       2.4
ff     1.165      1.237       -5.8 %  1.213          5        -4.0 %  3.56       3.3
sf     1.948      1.989       -2.1 %  2.000          31       -2.6 %  2.93       4.1
fs     2.000      2.037       -1.8 %  2.038          31       -1.9 %  3.05       3.9
=====  =========  ==========  ======  =============  =======  ======  =========  =========

The model is faster than the macro at every corner, and most at ss against
the drooped, narrowed read, where it misses 174 ps. The model has no term for
the droop's effect on timing, and its other terms come from quiet block
benches, so its bias grows where the droop and the slow corner add delay. The
terms of the amplifier and the output stage are to change with the amplifier
work, so the bias was not traced further.

The read-failure probability per bit read is estimated as
``Phi((|mu| + S_droop 0.1 V - split) / sigma)``, with the droop shift taken
against the value read. It is an extrapolation of a normal distribution fitted
to eight samples far into its tail, so it says only that failures at the
80 mV split floor are far below 1e-9. At the design's own split it falls
below 1e-1900 at every corner. The model's March C- runs over all 64 words
of 10,048 simulated macros, each with fresh offsets for its four slices, at
every split from 0 to 200 mV in 5 mV steps. Where at least 10 failures are
expected, the march's counts lie within 1.5 standard deviations of the
estimate at every corner (run M). One offset draw fails every read of one
value in its slice, so failures come in blocks of 128 or 192 reads and the
standard deviation counts them so.

The planted fault ``latch_nmos_minimum`` leaves the latch NMOS at the kit's
minimum size in the schematic and the drawn slice. The model then puts the
offset sigma at 37.7 mV (21.0 mV over eight samples) and the failure
probability at 80 mV at 10^-1.70, which fails the project row at 1e-9, while
the model still agrees with the macro within 4.5 % on the worse of its two
reads (the fault's rerun in run G, 3.7 % in run E on the quiet read alone).

Runs
----

=====  ===============================================================================  =========  ====================
Run    What was run                                                                     Commit     Slice
=====  ===============================================================================  =========  ====================
D      ``bash .ci/run`` on a clean clone                                                db04167    extracted
S      ``signoff sim signoff/biolat.toml read offset droop snm --schematic``,           74ada52    schematic
       five corners
P      ``signoff sim`` of snm at five corners, offset with 40 samples and read at tt    db04167    extracted
H      ``signoff sim signoff/biolat.toml setup_hold --corner tt,ss,ff,sf,fs``           e339b21    none
M      ``signoff sim signoff/biolat.toml model --corner tt,ss,ff,sf,fs``                bb371c2    extracted, and model
F      run M at tt on a copy with the patch ``latch_nmos_minimum`` and ``make layout``  e339b21    extracted, faulted
E      ``bash .ci/run`` on a clean clone, with the faults' reruns                       c30ba5b    extracted, and model
G      ``bash .ci/run`` on a clean clone, held to six cores, beside run T                38a03e0    extracted, and model
T      ``bash .ci/run`` on a clean clone, held to two cores, beside run G                38a03e0    extracted, and model
N      ``signoff sim signoff/biolat.toml sense_noise --corner tt,ss,ff,sf,fs``          8fe8801    extracted
=====  ===============================================================================  =========  ====================
