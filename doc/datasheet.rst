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
tenth of VDD and every bit was read back correctly (run V).

The setup is set by a race inside the macro. The address must pass the
input latch and its predecoder before WLE rises. The decode margin below is
the least time, over the cycles with narrowed inputs, from the last predecode
line crossing mid-rail to WLE crossing mid-rail. An input that settled that
much later than 1.0 ns before the edge would still decode in time, so the
macro's own least setup is about 1.0 ns less the margin. The clock to Q time
is the read bench's slowest read into 20 fF, with a 100 mV supply droop
centred on SAE on half of the reads, stepped at 40 ps from each read's edge
for 3 ns (run V).

=================================  ======  ======  ======  ======  ======  ======  ======
Parameter                          tt      ss      ff      sf      fs      unit    run
=================================  ======  ======  ======  ======  ======  ======  ======
setup, A WE D to CLK               1.0     1.0     1.0     1.0     1.0     ns      V
hold, CLK to A WE D                0.3     0.3     0.3     0.3     0.3     ns      V
decode margin                      0.91    0.85    0.94    0.88    0.90    ns      V
CLK to Q, read access              1.50    2.34    1.17    1.84    1.95    ns      V
SAE to Q                           0.72    1.27    0.53    0.85    0.97    ns      V
=================================  ======  ======  ======  ======  ======  ======  ======

At sf and -40 C, which the project adds for the weakest read switch, the
decode margin is 0.84 ns and the access 1.98 ns. The input latch alone, with
its real enable, its predecoder load and the ten other latches, captures a
value that changes as late as 8.7 to 37.4 ps before the edge and as early as
0.6 to 34.4 ps after it, and closes 73 to 114 ps after CLK (run H). Those
figures are the latch's, not the macro's. Before the two-stage amplifier the
access was 1.55, 2.39, 1.21, 2.00 and 2.04 ns (run G).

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

=============================================  =======  =======  =======  ======  ==========================  ====
Characteristic                                 min      typ      max      unit    source                      run
=============================================  =======  =======  =======  ======  ==========================  ====
read access time, read bench                   1.17     1.50     2.34     ns      macro, extracted slice      V
read access time, model bench read             1.152    1.447    2.123    ns      macro, extracted slice      V
read access time, model                        1.112    1.399    2.086    ns      model                       V
SAE to Q, read bench                           0.53     0.72     1.27     ns      macro, extracted slice      V
supply current, 100 MHz, W and R, mixed data   219.0    249.49   316.6    uA      macro, extracted slice      V
bitline split at SAE                           885      1425     1475     mV      macro, extracted slice      V
data-line split at SAE                         140      325      460      mV      macro, extracted slice      V
data lines' fall, SAE to decision              64       198      258      mV      macro, extracted slice      V
kickback on the high bitline                   14.1     16.5     21.3     mV      macro, extracted slice      V
sense offset sigma, 8 samples                  5.05     5.05     6.73     mV      extracted slice             V
sense offset sigma, 40 samples                          4.40              mV      extracted slice             V
offset without mismatch                        0.015    0.183    0.258    mV      extracted slice             V
offset shift, 100 mV droop at SAE              -0.03    -0.03    0.07     mV      extracted slice             V
offset shift, 8 samples, largest                        0.08     0.36     mV      extracted slice             V
read static noise margin                       290.4    400.2    410.9    mV      schematic                   V
read failures per bit at 80 mV split           -18.1    -14.8    -7.3     log10   model, an extrapolation     V
=============================================  =======  =======  =======  ======  ==========================  ====

The supply current is judged at tt alone, where the specification sets it at
no more than 250 uA, and the project holds it to 212 uA, which it does not
meet (README). The figure is averaged over the read bench's quiet cycles 2
to 11, five writes and five reads of mixed words in which half of the
written bits flip. Data that flips every written bit and moves every Q bit
in every read, such as the checkerboard and its inverse written and read
alternately, draws more and fails the 250 uA limit. The data-line split's
minimum, 140 mV, is at sf and -40 C, which the project adds to the five
corners because the PMOS read switch is weakest there. The model bench's own
read is quiet and stepped at 50 ps, while the read bench's slowest read
carries a droop and narrowed inputs, so the read bench's access is the longer
one. The offset sigma of 8 samples is the project's own row at every corner,
while the 40-sample figure at tt is the specification's. The input noise of
the two-stage amplifier has not been estimated.

Each corner in full:

==================================  ======  ======  ======  ======  ======  ======
Figure                              tt      ss      ff      sf      fs      unit
==================================  ======  ======  ======  ======  ======  ======
read access time, read bench        1.50    2.34    1.17    1.84    1.95    ns
SAE to Q, read bench                0.72    1.27    0.53    0.85    0.97    ns
checkerboard, slowest read          1.490   2.156   1.188   1.818   1.904   ns
supply current                      249.49  219.0   316.6   225.0   240.7   uA
bitline split at SAE                1425    1345    1450    1395    885     mV
data-line split at SAE              325     185     460     330     350     mV
data lines' fall, SAE to decision   198     240     183     169     64      mV
kickback on the high bitline        16.5    18.8    17.2    14.1    21.3    mV
sense offset sigma, 8 samples       5.05    5.11    5.18    5.86    6.73    mV
offset shift, 8 samples, largest    0.08    0.36    -0.28   0.22    0.36    mV
read static noise margin            400.2   405.8   354.7   290.4   410.9   mV
model, quiet read against macro     -3.3    -1.7    -3.5    -3.2    -0.8    %
model, drooped read against macro   -2.1    -2.3    -2.1    -2.3    1.4     %
==================================  ======  ======  ======  ======  ======  ======

At sf and -40 C the read bench gives 1.98 ns of access, 1.04 ns from SAE to
Q, a data-line split of 140 mV at SAE and a fall of 258 mV to the decision.
The checkerboard wrote and read 512 bits correctly at every corner and in
three mismatch samples at tt. The kickback is the largest fall of the
selected high bitline in the 1 ns after SAE. It comes from the drooped reads,
where the falling supply pulls the high cell node and its bitline down.

Curves
------

.. figure:: butterfly.png

   Read butterfly of the bitcell schematic with the access gate on and both
   bitlines at VDD, at sf where the SNM is lowest (290.4 mV) and at tt
   (400.2 mV), with the largest square in each lobe (run P).

.. figure:: access_corners.png

   Read access time at each corner: the read bench's slowest read on the
   macro with the extracted slice and the model's drooped read (run V), and
   the read bench before the two-stage amplifier (run G).

.. figure:: offset_histogram.png

   Input offset of the two-stage sense amplifier on the extracted slice in
   40 fixed-seed mismatch samples at tt, bisected to 0.1 mV on floating data
   lines (run V). Sigma is 4.40 mV and the mean -0.14 mV.

.. figure:: data_line_kickback.png

   The first quiet read of slice 0 at tt on the macro with the extracted
   slice (run V). The data lines carry a split of 331 mV at SAE and fall by
   about 0.2 V until the amplifier decides, where the NOR of its outputs
   stops the first stage, and then stay. The StrongARM pulled them down by
   about 0.9 V. The high bitline does not fall after SAE.

.. figure:: read_failure.png

   Read failures per bit read against the data-line split at SAE, from the
   model at tt (run V). The line is the failure estimate, the points are the
   failure rate of the model's March C- over 10,048 simulated macros. Where
   the march has no failure its bound of one in 12.9 million reads is drawn.

.. figure:: slice_layout.png

   The drawn slice, 12.82 um by 50.865 um.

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
40 ps windows. For that read, which carries the 100 mV droop at every corner
but ff, the model's supply pin is lowered by the droop. The row
``model_agreement`` holds the worse of the two (run V).

=====  =========  ==========  ======  =========  =============  =======  ======  =========  =========
       model,     quiet read  error   model,     slowest read   cycle    error   sigma, 95  S_droop
       quiet (ns) (ns)                drooped    (ns)                            % (mV)     (mV/V)
                                      (ns)
=====  =========  ==========  ======  =========  =============  =======  ======  =========  =========
tt     1.399      1.447       -3.3 %  1.469      1.501          31       -2.1 %  10.06      1.6
ss     2.086      2.123       -1.7 %  2.290      2.343          31       -2.3 %  8.99       3.7
ff     1.112      1.152       -3.5 %  1.112      1.136          5        -2.1 %  11.05      4.3
sf     1.696      1.752       -3.2 %  1.795      1.838          31       -2.3 %  12.13      2.7
fs     1.834      1.849       -0.8 %  1.973      1.946          31       1.4 %   14.86      2.6
=====  =========  ==========  ======  =========  =============  =======  ======  =========  =========

The model is within 3.5 % of the macro at every corner. Its droop delay is
0.70 ns/V at tt and 2.03 ns/V at ss, where the latch regenerates slowly at
1.52 V and -40 C, so a 100 mV droop costs the drooped read 0.20 ns there.
Before the resolve bench took PCH_B's lead and SAE's rise from the macro and
before the droop delay was added, the model was 8 % fast at tt and 15 % at
ss against the drooped read (design failures).

The read-failure probability per bit read is estimated as
``Phi((|mu| + S_droop 0.1 V - split) / sigma)``, with the droop shift taken
against the value read. It is an extrapolation of a normal distribution fitted
to eight samples far into its tail, so it says only that failures at the
80 mV split floor are far below 1e-9 at tt, the row's corner, while at fs,
where eight samples gave the largest sigma, it is 10^-7.3. At the design's
own split it falls below 1e-200 at every corner. The model's March C- runs over all 64 words
of 10,048 simulated macros, each with fresh offsets for its four slices, at
every split from 0 to 200 mV in 5 mV steps. Where at least 10 failures are
expected, the march's counts lie within 1.7 standard deviations of the
estimate at every corner (run V). One offset draw fails every read of one
value in its slice, so failures come in blocks of 128 or 192 reads and the
standard deviation counts them so.

The planted fault ``hold_nmos_minimum`` leaves the hold NMOS of the
two-stage amplifier at the kit's minimum size in the schematic and the drawn
slice. The model then puts the offset sigma at 20.1 mV (11.2 mV over eight
samples) and the failure probability at 80 mV at 10^-4.07, which fails the
project row at 1e-9, while the model still agrees with the macro within
2.9 % (the fault's rerun in run V). It replaces ``latch_nmos_minimum``, whose
latch NMOS left with the StrongARM amplifier.

Runs
----

=====  ===============================================================================  =========  ====================
Run    What was run                                                                     Commit     Slice
=====  ===============================================================================  =========  ====================
V      ``bash .ci/run`` on a clean clone with an empty environment, held to six cores   bb1c4d7    extracted, and model
W      the same on another clean clone, held to two cores, beside run V                 bb1c4d7    extracted, and model
Y      ``signoff sim signoff/biolat.toml sense_decision --corner tt,ss,ff,sf,fs``       bb1c4d7    extracted
G      ``bash .ci/run`` on a clean clone, before the two-stage amplifier                38a03e0    extracted, and model
P      ``signoff sim`` of snm at five corners, offset with 40 samples and read at tt    db04167    extracted
H      ``signoff sim signoff/biolat.toml setup_hold --corner tt,ss,ff,sf,fs``           e339b21    none
=====  ===============================================================================  =========  ====================
