Design failures
===============

Each failure met while building BIOLAT is kept here with its cause and fix,
in the order met.

Control
-------

WLE too slow for the wordline budget
   WLE rose 0.329 ns after CLK at tt, which put the wordline's 50 % point past
   its 0.4 ns budget. The WLE NAND (1.5 um NMOS) and its 6 um PMOS inverter
   were too weak for about 70 fF of wordline driver inputs. The NAND NMOS
   were widened to 2.5 um and the inverter to 3/8 um, giving 0.266 ns.

Precharge released late
   PCH_B rose 0.157 ns after CLK at tt because the first clock inverter
   (2/4 um) was too weak for the 10 um PCH_B pull-up. A 3/6 um inverter and a
   12 um pull-up give 0.133 ns.

Input latches closing slowly
   LATCH_EN fell 123 ps after CLK at tt because its last stage drove about
   70 fF from a 4 um NMOS. A 10 um NMOS and a larger local clock buffer give
   93 ps. At fs and ss it is still 115 ps and 123 ps, above the 0.1 ns aim,
   while the 0.3 ns hold holds there.

Slow input latch
   The latch's D to Q delay was 237 ps because its QB path ran through a
   minimum keeper inverter and its input had 1.26 um series PMOS. A 3 um input
   PMOS and a 0.84/1.68 um keeper inverter give 177 ps.

Sense amplifier and output latch
--------------------------------

Output latch loading the amplifier unevenly
   The first amplifier resolved the wrong way at -50 mV, because the NAND SR
   latch loaded OUT and OUTB differently with the stored value and the latch
   PMOS were long. The amplifier's outputs now drive the bottom NMOS of each
   NAND stack, and the latch PMOS are short.

Offset sigma near 6 mV
   The input pair has a gain of only about 1.2 ahead of the latch, because its
   gates sit near VDD and kickback pulls them down, so the latch NMOS
   mismatch counts almost fully at the input. The latch NMOS were enlarged
   from 4/0.15 to 6/0.3.

Undecided bisection steps at ss
   At ss, 1.62 V and -40 C the latch regenerates with a time constant near
   150 ps, so steps were still undecided 1 ns after SAE, and an amplifier
   without mismatch stayed balanced at exactly 0 V. The latch PMOS were
   widened to 4 um, the decision moved to 3.5 ns after SAE, and the bisection
   interval was shifted by half a final step so that no step lands on 0 V.

Kickback on the selected bitline
   The input pair's common source falls from about VDD - Vt to ground when the
   tail turns on, and the pair's gate capacitance coupled that edge through
   the still conducting read switch onto the bitline. On the read bench at tt
   the high bitline fell 549 mV within 1 ns of SAE, 32 % of the bitline split
   there, and a one-read deck at ss showed 469 mV. A PMOS isolation pair
   between the read switches and the data lines now opens at SAE, and the tail
   turns on two inverters later. The high bitline no longer falls at all after
   SAE (0 mV at tt on the read bench). The data lines behind the isolation
   still fall 0.8 to 1.2 V, which costs about 190 ps of access time at tt.

Offset with the data lines isolated
   With the isolation in place the first 40 seeds of the floating-line offset
   bench gave 5.29 mV at tt against 4.52 mV for the circuit without it. Over
   120 seeds the two read 4.59 mV and 4.90 mV, so most of the difference was
   the draw. Switching off mismatch in all but one group of devices at a time
   gave 3.13 mV for the input pair, 2.49 mV for the latch NMOS, 0.85 mV for
   the latch PMOS, 0.70 mV for the isolation pair and under 0.3 mV for the
   rest. A 2/1 um MOS capacitor on each data line made it worse (6.58 mV),
   because the kicked line drops the capacitor out of inversion. The input
   devices were widened from 3/0.5 to 4/0.5, which gave 4.51 mV on the same
   40 seeds.

Systematic offset of the drawn slice
   The first drawing of the slice tripped at +0.9 to +4.3 mV without mismatch
   (ff worst) against -0.1 mV for the schematic. The extraction showed SENSE_B,
   the first tail inverter's output, coupling 0.28 fF onto INNER_R alone just
   as the inner nodes leave reset, and the D input lane 0.20 fF onto INNER_L.
   Zeroing one extracted capacitor at a time showed the floating data lines
   to be the more sensitive nodes, about 45 mV for each fF of difference to
   any net and 90 mV for each fF to SAE. Grounded shields now run either side
   of the data lines, the amplifier and the output latch, the data-line
   bridges under the pair carry guards on both sides, STORED and STORED_B
   swap tracks at the centre line, and the SAE, TAIL_ON, D and D_B tracks
   reach equally far either side. The offset without mismatch is now 0.002
   to 0.238 mV over the five corners.

Collapse of the floating data lines at the decision
   The StrongARM amplifier's tail switch pulled its common source from about
   VDD - Vt to ground at SAE. The input pair's gates are 27.5 of each data
   line's 34.5 fF, so the lines gave the pair its channel charge and followed
   the source down to about its threshold. On a study deck of the schematic
   slice at tt (a fixed 20 mV split on floating lines, outside the project)
   the lines fell 1.04 V from SAE to the decision, and SAE to Q took 825 ps.
   A tail limited to tens of uA (1/1, 0.42/1 and 0.42/2 um) only slowed the
   fall, to 885, 796 and 728 mV at a decision 1.2 to 3.3 ns after SAE,
   because the floating gates follow the source whatever the current. A
   diode-connected NMOS in the tail stopped the source near 0.7 V and the
   lines near 1.5 V, but left the pair at its threshold, and the latch had
   not decided 3.5 ns after SAE. A double tail, with the pair's source held
   low before SAE and cascodes opened at SAE, kept the lines within 4 mV,
   but the cascodes set the current, the pair worked in triode behind them,
   and the latch decided the same way for splits of plus and minus 300 mV.
   The amplifier now keeps two stages with the pair unchanged: its tail runs
   from PCH_B's rise in reads, so the channel forms while the lines still hang
   on their bitlines, and the drains are released at SAE into hold NMOS that
   keep the latch's outputs low until one drain falls away. The latch has its
   own header, and a NOR of its outputs stops the tail and the holds once one
   output rises. On the design bench ``sense_decision`` (schematic slice, a
   20 mV split, PCH_B 0.6 ns ahead of SAE) the lines now fall 24 to 72 mV to
   the decision over the five corners, and the macro's figures are in the
   README.

Balanced latch undecided at ss
   With latch PMOS of 3/0.3 um the new latch sat balanced with both outputs
   near 0.65 V for nanoseconds at ss, 1.62 V and -40 C, where the 0.3 um
   PMOS threshold and the NMOS threshold together nearly equal VDD, so
   neither device carries current at the balance point. The drawn slice's
   droop row gave no value at ss, since a bisection step 0.15 mV from the
   trip point was undecided 6 ns after SAE. Latch PMOS of 2/0.15 um resolve
   that step 0.65 ns after SAE on the schematic.

Offset of the two-stage amplifier
   The first sizes gave 11.7 mV sigma over 8 samples on the schematic at tt,
   because minimum hold NMOS took the decision before the first stage had
   gained. Gate-voltage steps of 10 mV on one device at a time showed the
   latch PMOS referring about 0.47 of their threshold mismatch to the input,
   the hold NMOS 0.12 and the drain reset PMOS under 0.01. Larger hold NMOS,
   a long drain reset PMOS and a tail of 0.42/0.7 um give 4.38 mV over 40
   samples on the schematic, against 3.99 mV for the StrongARM on the same
   seeds. A stronger latch PMOS (3/0.15, 6/0.15) decided earlier and gave
   5.43 and 6.0 mV, a weaker tail (0.42/2) 10.1 mV, and a two-inverter delay
   on the latch's header 4.29 mV at 23 ps more SAE to Q, within the draw's
   spread, so it was left out.

Output latch trip point
   The NAND output latch tripped near the NMOS threshold, 0.28 ns from OUT at
   half VDD to STORED_B at half VDD at tt. Widening its set and reset PMOS to
   2 um against minimum stacks raised the trip to the winning output's dip
   and cut SAE to Q from 825 to 586 ps on the study deck, and it was drawn.
   With the two-stage amplifier the outputs rest low and only the winner
   rises, so the NAND latch would have set both ways in every cycle. It became
   a NOR latch, which sets on the rising output and holds in writes, where
   both outputs stay low. Q falls through one stage more than it rises, 513
   against 413 ps from SAE at tt on ``sense_decision``, and the model takes
   the slower of the two.

Supply current
--------------

Supply current over the limit with the extracted slice
   The read bench at tt gave 213.7 uA with the schematic slice and 260.6 uA
   with the extracted one, against the specification's 250 uA. The
   extraction adds about 160 fF of wiring to each slice, and the nets that
   switch in every write (WEN, WBL or WBLB, PCH_B, the column lines) and
   every read (SAE, TAIL_ON, the mux and data lines, the inner nodes) carry
   about 55 fF and 68 fF of it. The top-level wire estimates for PCH_B, SAE,
   WEN and the column selects still counted the run across the slices, which
   the extraction now carries, and removing that gave 258.3 uA. Precharge and
   data-line precharge devices of 0.5 um with 0.42 um equalisers, which still
   restore a bitline in about 1 ns of the 5 ns low phase, gave 250.1 uA.
   Gating the read switches off in writes through a NAND with the column's
   write select saved nothing at the schematic level (202.8 against
   202.3 uA) and was dropped. With the precharge load halved, the PCH_B
   pull-up went from 12 to 6 um and the first clock inverter from 3/6 to
   2/4 um, which saved 3.3 uA on the schematic (199.0 uA) and delayed the
   PCH_B release by 10 ps at tt. In the drawn slice the P half of the SAE
   inverters was moved under their N half, so that only SAE runs the height
   of the amplifier, and the metal 3 crossing lines and the single-net drops
   were narrowed to 0.30 um and 0.14 um. The read bench at tt then gave
   241.5 uA with the extracted slice.

Data lines in writes
   In a write the read switch stayed on, so the written bitline's data line
   followed it down and was recharged in the next precharge. The read select
   is now a NAND of the column select and the column's own write select, so
   the read switch opens as the write switch closes. The NAND gating was tried
   once before and dropped, because it saved nothing on the schematic; it is
   kept now for the quiet data lines rather than for the current. On the
   energy bench at tt with the extracted slice the data lines' share in writes
   went from 10.93 to 7.93 uA (runs U and X of the README). They still dip in
   a write, by about 0.3 V, because the read switch opens only two gates after
   WEN, while the cell and the write driver have begun to pull the bitline.
   Opening it from the latched WE instead would need a line across every
   slice that switches in every change between reads and writes, which costs
   about as much as it saves.

Supply current of the two-stage amplifier
   The two-stage amplifier took the data lines' share in reads from 15.62 to
   9.02 uA and the outputs' from 13.92 to 6.53 uA at tt on the energy bench
   with the extracted slice, but its first stage draws about 20 uA from the
   clock edge to the decision in every read, its header fights the hold NMOS
   for about 0.3 ns after SAE, and its PCH_B, WEN and SAE drops added wiring.
   The read bench at tt gave 252.13 uA against the specification's 250 uA.
   Narrower hold NMOS (1/0.5 um) cut the fight and gave 248.82 uA, but at ss
   a balanced latch under the droop was then undecided 6 ns after SAE, so
   they stayed at 1.5/0.5 um. The tail's long device was moved from PCH_B,
   which switches in every cycle, to READ, which saved 1.5 uA on the
   schematic, and the delay chain now ripples only in reads (CHAIN1 =
   !(CLOCK & WEB)), which took the chain's share from 4.84 to 2.49 uA. The
   read bench at tt then gave 249.49 uA. The project's 212 uA row is not met
   and is on the pending list.

Benches
-------

Model path bench at ss timed on a split it never reached
   When the bitline slew and the data line's lag were first timed on the
   splits, the data-line split had to reach 250 mV, which it never did before
   SAE at ss with the two-stage amplifier (172 mV there), and the model bench
   failed at ss with no figure. The data line's lag is now timed at a 100 mV
   split, which it passes before SAE at every corner, and the bitline's slew
   stays on its 50 to 250 mV window.

Offset and droop benches drove the bitlines
   Both benches held the bitlines through 1 kohm, so the kickback's charge was
   restored within about 60 ps and neither bench met the floating data lines
   of the macro. They now precharge with the slice's own precharge and set
   the split with current pulses that end before SAE. At tt, with 40 seeds
   and the schematic slice, the figures were these.

   ======================================  ==========  ============  ==============
   bench and circuit                       offset      droop shift   droop shift,
                                           sigma (mV)  (mV)          8 seeds (mV)
   ======================================  ==========  ============  ==============
   driven lines, first cut                 4.51        0.000         -1.27 worst
   floating lines, first cut               4.52        not run       not run
   floating lines, isolated, 3/0.5 inputs  5.29        not run       not run
   floating lines, isolated, 4/0.5 inputs  4.51        0.089         0.591 worst
   ======================================  ==========  ============  ==============

Offset bench slow with the column's cells
   The floating-line offset bench first carried 16 bitcells on column 0 and
   the 5 ps step limit of the driven bench, and took 47 s a sample against 7 s
   before. Lumping the cells and wire into 20 fF and raising the step limit to
   20 ps gave 3.8 s a sample, and the offset of the same sample moved by
   0.17 mV.

Undecided steps at ss on the drawn slice
   On the extracted slice the latch regenerates at ss with a time constant near
   250 ps, so a bisection step within about 7 uV of the trip point was still
   undecided 3.5 ns after SAE, and about one bisection in seven voided its
   run. The decision now waits 6 ns.

Droop bench with undrooped controls
   The droop bench drove SAE, PCH_B and the column select from ideal sources
   on the undrooped supply, so its shift left out the droop's effect on SAE.
   SAE and WEN now come from the macro's own control on the drooped supply,
   clocked at 0.93 ns, and the precharge release and column 0 from drivers on
   that supply. The droop now delays SAE by 30 ps at ff up to 101 ps at ss.
   The control's own PCH_B is not used, since it releases the precharge only
   0.45 ns before SAE at ff, while the split pulses of this bench and of the
   model bench take 0.9 ns. The control's devices follow the slice in the
   deck, so every slice device keeps its mismatch draw.

Outlying droop shift of tt sample 8
   On the circuit of 794605a, tt sample 8 of ``droop_shift_mismatch`` shifted
   4.31 mV against at most 0.58 mV for every other sample. Two copies of the
   kit's device subcircuits, one multiplying each device's AGAUSS draw by 1
   and one by 0, silenced one device group at a time while every later draw
   stayed in place, and the copy that kept every draw reproduced the sample
   exactly. Only silencing the output latch brought the shift into line
   (0.43 mV). The operating point had left the output latch balanced
   (STORED 0.844 V, STORED_B 0.757 V). In the quiet run it settled 0.53 ns
   before SAE, but the droop whose fall ends at SAE held it balanced until
   SAE, and it then settled the other way while the amplifier decided, which
   moved OUT - OUTB by about 5 mV at SAE. The macro always holds its last
   read, so this was the bench's fault. The offset and droop benches now
   start with STORED low by ``.ic``, and with that state set sample 8 shifted
   0.29 to 0.50 mV.

Undecided steps at ss under droop with the two-stage latch
   In a first CI run of the two-stage amplifier, ss samples 4 and 7 of
   ``droop_shift_mismatch`` each left a bisection step undecided 6 ns after
   SAE, at splits of 5.8 and 18.2 mV close to their own trip points, so the
   row could not be judged. At ss
   and -40 C with the supply drooped to 1.52 V, a latch that starts balanced
   sits where both its NMOS and PMOS are near threshold and regenerates
   slowly. The decision now waits 10 ns, and all eight ss samples then
   decided, with the largest shift 0.364 mV.

Droop settings lost between steps
   ngspice's ``reset`` reloads the deck and drops earlier ``alter`` commands,
   so the offset and droop benches lost their bisection setting. Each step then
   reset before it altered the sources. The floating-line benches that
   replaced them alter the sources before each run and never reset.

Comparisons read as redirection
   In ngspice's control language ``<`` and ``>`` inside ``let`` are taken as
   file redirection. The benches use ``lt`` and ``gt``.

Macro run parsed twice
   The read bench first set the droop timing with ``alterparam`` and
   ``reset``, which parses the whole macro again (about 150 s of the kit's
   per-instance model set-up). The droop is now a bench source whose timing
   follows a voltage that ``alter`` sets without a reset.

Operating point stalled with KLU
   With ``.option klu`` the macro's operating point went into dynamic gmin
   stepping and had not converged after seven minutes, so the first cut kept
   the default sparse solver. With the array and output latches set by
   ``.ic``, the gmin stepping now completes, and at tt KLU gave every node of
   the operating point within 0.21 mV of the default solver and every figure
   of the checkerboard and read benches unchanged. Both macro benches use KLU.
   The stall is not gone everywhere. A schematic run of the read bench at ff
   and -40 C, which pairs a corner with a temperature the specification does
   not join and which CI does not run, was still in gmin stepping after 31
   CPU-minutes and was ended. Every corner and crossing that the
   specification and the crossings run name converged.

Solver settings that moved the figures
   KLU with ``trtol=15`` took a fifth fewer time points and moved the
   data-line split at SAE by 23 % and the SAE delay by 8 % at tt, so it was
   not adopted. KLU with ``bypass=1`` kept the printed figures within 0.3 %
   but settled the read bench at -40 C on a wrong operating point (VDD at
   1.567 V with 466 mA drawn) before the stimulus overwrote it, so it was not
   adopted either.

Sign-off configuration
----------------------

Mismatch rows judged at tt alone
   The project rows ``droop_shift_mismatch`` and ``offset_sigma_corners`` ran
   their mismatch samples only at tt, because signoff runs a row's samples at
   the typical corner unless the row lists its corners. Both rows now list all
   five corners of the specification.

Checkerboard time-out set from a lone run
   The checkerboard's time-out of 54 minutes was 1.5 times a run measured on
   its own. In CI eight checkerboard runs share the cores, and the slowest, at
   ss, took 40.3 minutes. The time-out is now 60 minutes.

CI over its CPU budget
   With the drawn slice extracted into every macro bench, a clean clone's
   ``.ci/run`` took 455 CPU-minutes against the budget of 180, and 386
   CPU-minutes in 198.6 minutes when held to two cores. A checkerboard
   run alone on an idle core takes 27.3 CPU-minutes, and 82 % of that is
   device evaluation over 24,077 time points at 4.8 Newton iterations each,
   so only a looser time-step control or device bypass would cut it much.
   Both were tried and rejected (see the solver settings above), and the
   eight checkerboard runs are fixed by the specification. The budget stays
   unmet. With the model bench and its fault added, the whole run took 454
   CPU-minutes on eight cores.

Model
-----

Macro access read late by the step limit
   The read path bench's read at tt reached Q 1.529 ns after CLK with a 10 ps
   step limit and 1.585 ns with the macro benches' 0.5 ns limit. On the
   model bench's macro read at tt the rising read took 1.604 ns at 0.5 ns,
   1.528 ns at 50 ps and 1.508 ns at 20 ps. The coarse limit moves a Q
   crossing by up to 0.1 ns, always later here, so the read and checkerboard
   benches' access figures are on the safe side and were kept for their CPU
   time. The model bench's macro read uses 50 ps.

Macro operating point in the model bench
   The first macro read of the model bench spent about 350 CPU-seconds, most
   of it in the operating point's gmin stepping. Starting the transient from
   the stored states (``uic``) takes about 70 s. The first read after such a
   start reached Q 96 ps earlier than from the operating point at tt, and a
   settling write ahead of it did not close the gap, since Q had not moved
   yet. The bench now begins with an untimed read that moves Q, and its two
   timed reads match the run from the operating point within 0.1 ps.

Offset range too narrow for a weak amplifier
   The offset bisection started from end points at -50 and +50 mV, so a
   mismatch sample with a larger offset stopped the bench. With the latch
   NMOS at minimum size one sample of eight reached 29 mV and another went
   past 50 mV. The model bench's own offset runs now bisect over -150 to
   +150 mV in 12 halvings, and the offset and droop benches keep their range.

Kickback share depends on the split
   On floating lines at tt the data-line split lost 49 % between SAE and the
   latch parting when it started at 306 mV, but grew by 46 % from 74 mV. The
   model takes the share at the larger split, nearer the macro's own, and
   uses it in the resolve time alone, because the offset is measured on the
   same floating lines.

Model fast against the access row's read
   The model bench compared the model only with its own quiet read, while the
   access row is judged on the read bench's slowest read, which is drooped
   and has narrowed inputs at every corner but ff. Against a rerun of that
   read the model is -2.9 % at tt, -7.3 % at ss, -4.0 % at ff, -2.6 % at sf
   and -1.9 % at fs (run G), against -3.4, -2.0, -5.8, -2.1 and -1.8 % on the
   quiet read, and the row now holds the worse. The model has no term for the
   droop's effect on timing. Narrowing the inputs moved the slowest read at tt
   by under 1 ps, so the 128 ps between the two macro reads at ss is most
   likely the droop's. Its resolve and output
   terms are to follow the amplifier's next form, so the bias was not traced
   further.

Model fast against the two-stage amplifier
   With the new amplifier the model came out 14 % fast at tt on the schematic
   slice, and still 8 % at tt and 15 % at ss with the extracted slice once
   PCH_B's lead was matched, failing model_agreement. Its resolve bench released
   PCH_B 1.25 ns before SAE, while the macro does so 0.5 to 0.8 ns before, and
   the first stage's state at SAE depends on that lead. The bitline slew was
   taken on one line, which the pair's channel charge now pulls down with its
   partner, so the bitline looked 20 % lighter. The resolve bench's SAE rose
   in 0.1 ns, while the macro's SAE, loaded by four slices, takes 0.23 ns at
   tt and 0.32 ns at ss from 10 to 90 %, and it releases the first stage's
   drains. The resolve bench now takes PCH_B's lead and SAE's rise from the
   path bench at the corner, the slews are timed on the bitline and data-line
   splits, the output term is the slower of Q's two edges, and a fourth run
   at the droop's depth below the supply gives the drooped read's delay, which
   the model adds to a read whose supply pin stands below its nominal value.
   At ss the drooped read is 0.22 ns slower than the quiet one, mostly in the
   latch, which regenerates slowly at 1.52 V and -40 C.

Run time and timing resolution
------------------------------

The comparisons in this section are ``signoff sim`` runs of one bench on the
macro with the extracted slice, made on copies of the working tree on the
way to commit 008bc33, each copy differing from its partner only in the
setting named. They ran at tt unless a corner is named.

Macro runs started from the operating point
   Every macro run found an operating point before its transient, which cost
   the model bench's macro read minutes in gmin stepping and could stall at a
   corner that CI does not run. The checkerboard and read benches now start
   from stored states like the model bench: ``uic``, with ``.ic`` on every
   bitcell, both output latch nodes, the precharged bitlines and data lines,
   the amplifiers' reset outputs, the input latches and the supply node. At tt
   the checkerboard then read 512 bits with 1.53333 ns and 455.848 mV, equal
   in every printed digit to the run from the operating point on commit
   e6e7a8a, whose checkerboard stimulus differs only in the added ``.ic``. The read bench
   at its 0.5 ns step limit gave 1.61868 against 1.61874 ns, equal splits,
   11.35 against 11.32 mV of kickback and 241.457 against 241.452 uA. With
   the stored states as its initial guess the operating point itself cost
   only about 6 CPU-seconds of the read bench's 180.

First read after a stored-state start
   In the same pair of read benches the first read, cycle 1, reached Q
   104 ps earlier from the stored states than from the operating point, with
   27 mV less data-line split, while every later read moved by at most 2 ps.
   Nets of the drawn slice that carry no label, such as the amplifier's
   common source, cannot take an ``.ic`` and start from 0 V, which is the
   likely cause, but it was not traced. Neither start sets the access or
   split figures, which come from later reads, and the model bench keeps its
   untimed settling read for the same reason.

Access read late by the 0.5 ns step limit
   At the read bench's 0.5 ns limit the slowest read at tt reached Q at
   1.619 ns, 70 ps later than with a fine step, and the data-line split at
   SAE was 26 mV high. The stimulus now adds a dummy PWL source whose corners force a time
   point every 40 ps from each read's rising edge for 3 ns, past the Q edge
   at ss, and the 0.5 ns limit covers the rest. At tt the run cost 375 s
   against 176 s at 0.5 ns, 495 s with 20 ps windows and 788 s with 10 ps.
   Halving the window's step from 40 to 20 ps moved every access by at most
   3.0 ps at tt and 4.3 ps at ss, and every data-line split by at most 1.4 mV
   and 5.1 mV. From 20 to 10 ps at tt they moved by at most 0.5 ps and
   0.5 mV. The access is therefore given to 10 ps and the splits to 5 mV.

Device bypass from stored states
   ``bypass=1`` had been rejected because it settled the read bench at -40 C
   on a wrong operating point. From stored states there is no operating
   point, and the read bench with 40 ps windows at all six of its conditions
   (five corners and sf at -40 C) gave every access within 3.6 ps, every
   data-line split within 1.4 mV, the kickback within 1.6 mV and the supply
   current within 0.13 uA of the run without bypass, for 11 % less CPU time.
   On the checkerboard at tt it read the same 512 bits with the minimum
   split 0.06 mV lower and the slowest read, at the 0.5 ns limit, 6.5 ps
   later, for 13 % less CPU time. Both macro benches use it.

Looser tolerances and step control on the checkerboard
   The checkerboard judges bits, so a looser setting may serve it alone if it
   reads the same 512 bits with a minimum data-line split within 5 % of the
   run at the default accuracy, at tt and at ss. Against that run with bypass
   (993 s at tt and 1042 s at ss, 455.8 and 294.3 mV), ``abstol=1e-10`` with
   ``vntol=1e-5`` read the same bits with 455.9 and 294.5 mV for 13 % and 6 %
   less CPU time, and was adopted. ``trtol=15`` gave 379.4 mV at tt (-17 %)
   and ``reltol=2e-3`` 402.6 mV (-12 %), and ``trtol=10`` 466.0 mV (+2.2 %)
   at tt, but with the looser tolerances 278.0 mV at ss (-5.5 %), so none of
   them was adopted. These runs shared the machine with up to nine others, so
   their CPU times are good to about a tenth.

Fewer bisection steps
   Each offset bisection ran both ends of a ±50 mV interval and then ten
   halvings, 12 transient runs, and the droop bench ran four bisections. The
   search now starts on a ±12.5 mV bracket of the same grid, and each droop
   search on 16 final steps around that run's quiet trip point. An end point
   is run only when every step went one way, and the bracket then doubles and
   moves out past it, up to the old interval. A bisection ends in the same
   final bracket as before, so every offset and shift of the offset and droop
   benches at tt (nominal and 8 samples), of 40 offset samples at tt, of 8
   droop samples at each other corner and of the model's eight seeds came out
   equal to 0.001 mV. The quiet search takes 8 runs and each droop search 4,
   so the droop bench at tt took 193 transient runs against 432. Sample 8 at
   tt, whose droop shift is 4.31 mV, widened twice and took 33 runs. A search
   that runs more than four times its halvings plus two steps stops the bench,
   so a broken bracket update cannot loop until the time-out.

CI held to two cores
   With these levers a clean clone's ``.ci/run`` held to two cores took
   88.8 minutes of wall time and 169.3 CPU-minutes (run T in the README),
   and another held to the other six cores beside it took 177.0 CPU-minutes
   in 35.5 minutes (run G). A first pair on 008bc33 took 85.2 minutes and
   162.4 CPU-minutes, and 179.5 CPU-minutes. Both ended SIGNOFF PASS for both configurations.
   The eight checkerboard runs still take about two thirds of it, 119.7 to 124.1
   CPU-minutes, and the read bench with its fine steps 24.3 to 29.8.
