Design review
=============

The plan of BIOLAT was reviewed before any circuit was designed, and a second
reading of the plan and the specification added two cases. Each finding is
kept here with the failing case, its severity, the fix, and the bench, row or
run that shows it stays fixed. Rows named ``project`` are the project's own
rows in ``signoff/biolat.toml``; the others are the specification's.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input latches open at the CLK fall while WLE is still high, so the
       next address pulses a second wordline and copies one row into another,
       or a write lands in the neighbouring word.
     - serious
     - The latches open only when WLE, WEN and SAE are all low, and the column
       write switches conduct only while WEN is high.
     - The checkerboard bench, whose neighbouring rows hold inverse data. The
       read bench's row change onto inverse data and its write followed by a
       write to the next column, at every corner. The control bench's
       ``latch_open_after_idle_ps``.
   * - R2
     - SAE stays high into the low phase after a write, because an inverter
       chain delays its falling edge as much as its rising one. Q then changes
       inside a write cycle.
     - serious
     - SAE is the chain output AND the internal clock AND read, with read
       taken from the closed WE latch.
     - The read bench writes and then reads the opposite value on the same
       column. Its figure ``write_q_moves`` counts write cycles in which any Q
       moved, held to zero by the project row ``q_holds_in_writes`` at every
       corner. The control bench's ``sae_in_write``.
   * - R3
     - At ss the latches, clocked from the loaded internal clock, are still
       open when the address moves 0.3 ns after the edge.
     - serious
     - A two-inverter buffer at the CLK pin clocks the latches alone.
     - Every macro bench moves its inputs exactly 0.3 ns after each rising
       edge, at every corner (``function``, ``access_time``). The latch bench.
   * - R4
     - A working macro prints 512 correct bits in every mismatch sample, which
       signoff refuses as a check that shows no mismatch.
     - serious
     - The checkerboard bench also prints ``min_split_mv`` and
       ``max_access_ns``.
     - The row ``function_mismatch``.
   * - R5
     - The checkerboard's CPU time was budgeted four times too low.
     - serious
     - Three mismatch samples, a deck with TSTEP of 0.1 ns and an explicit
       step limit that saves only what it measures, and a time-out of 1.5
       times the measured run.
     - The measured CPU time of each bench, given in the README.
   * - R6
     - The kit's sf and fs sections are the reverse of their usual reading,
       so the chain and write driver were aimed at their easiest corner.
     - minor
     - The chain and write driver are sized at fs and the read SNM minimum is
       looked for at sf.
     - The rows ``read_snm``, ``function`` and ``access_time`` at sf and fs.
   * - R7
     - A symmetric amplifier without mismatch shifts under droop only through
       layout asymmetry, and a bisection step at exactly 0 mV can stay
       metastable.
     - minor
     - A project row for the droop shift over mismatch samples, and every
       bisection step decided by the sign of OUT - OUTB at a fixed time after
       SAE, with an undecided step a bench error.
     - The project row ``droop_shift_mismatch``. The offset and droop benches.
   * - R8
     - Minimum latch devices alone refer about 17 mV of offset to the input.
     - minor
     - Input pair devices of at least 1.5 um2 each and latch NMOS of at least
       0.6 um2.
     - The row ``offset_sigma``.
   * - R9
     - The supply current, split and load budgets were recomputed.
     - minor
     - The plan's tables carry the recomputed figures.
     - The rows ``supply_current`` and ``bitline_split``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The droop shift and the offset sigma are seen with mismatch only at
       tt, so the other corners report layout asymmetry alone and the model
       would have no value of its own there.
     - serious
     - Fixed-seed mismatch samples of the offset and droop benches at every
       corner. The model is to take each corner's own values.
     - The project rows ``droop_shift_mismatch`` and ``offset_sigma_corners``.
   * - S2
     - The split is checked on the bitlines, but the amplifier senses the
       data lines behind the PMOS read switch, which lags most at 1.62 V and
       cold.
     - serious
     - The data-line split at SAE is measured in every macro read and held to
       80 mV. SAE may move earlier only while this holds.
     - The project rows ``data_line_split`` at every corner and
       ``data_line_split_sf_cold`` at sf and -40 C.

Findings of the second review
-----------------------------

The second review read the first cut's read waveforms, its CI run and the
plan for the layout, the model and the CI budget. Runs M and F, which the
model's rows name, are listed in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At SAE the input pair's common source falls from about VDD - Vt to
       ground and couples onto the floating data lines and, through the read
       switch, onto the bitline. The high bitline fell 549 mV at tt, a third
       of the split.
     - serious
     - A PMOS isolation pair between the read switches and the data lines
       opens at SAE, and the tail turns on two inverters later. The high
       bitline no longer falls after SAE.
     - The read bench's ``kickback_mv`` and ``kickback_share_pct``, and the
       project row ``kickback`` (at most 100 mV) at every corner, on the
       macro with the extracted slice. At tt that figure comes from the
       drooped reads, where the supply's fall pulls the high bitline down,
       and the quiet reads show no fall after SAE (run P in the datasheet).
   * - K2
     - The offset and droop benches drove the bitlines through 1 kohm, which
       restored the kickback charge within about 60 ps, so neither bench saw
       the floating data lines of the macro.
     - serious
     - Both benches precharge the lines with the slice's own precharge,
       release them, set the split with current pulses that end before SAE,
       and bisect on the split measured on the data lines at SAE.
     - ``offset_sigma``, ``droop_shift``, ``droop_shift_mismatch``,
       ``offset_sigma_corners`` and ``offset_nominal``, on the extracted
       slice. The old and new figures are in the design failures.
   * - S1
     - The first cut took 279 to 315 CPU minutes in CI, past 120 minutes on
       two cores.
     - serious
     - The macro benches use KLU, which kept every figure of the checkerboard
       and read benches at tt unchanged. ``trtol=15`` moved the data-line
       split by 23 % and ``bypass=1`` found a wrong operating point at -40 C,
       so neither was adopted. The 180 CPU-minute budget is not met. With
       the extracted slice the whole of CI took 455 CPU-minutes on a clean
       clone, 328 of them in the eight checkerboard runs that the
       specification asks for, and 198.6 minutes when held to two cores.
       With the model bench added it took 454 CPU-minutes (run E in the
       README), 26 of them in the model.
     - The CPU time of each bench and of the whole CI run, in the README.
   * - S2
     - The model bench cannot fit 6 CPU minutes a corner with the read
       bench's sequence.
     - serious
     - The model's macro read is a settling write, then a write and a read of
       the opposite value on one column, both ways. It starts from the stored
       states without an operating point, which alone took the macro 350 s.
       The droop sensitivity comes from eight seeded samples at the
       SAE-centred timing only.
     - The ``model`` bench's measured time in run M, 4.2 to 4.7 minutes a
       corner, given in the README.
   * - S3
     - A one-row ABBA pair puts 1.2 to 2.7 fF more on INNER_L than on
       INNER_R, tens of mV of systematic offset.
     - serious
     - The pair is drawn as a two-row cross-coupled quad with the tail in the
       middle of each row, the inner nodes at matching ends and dummy poly at
       all four ends. Grounded shields keep one-sided wiring off the data
       lines and the inner nodes.
     - The extracted capacitances below, and the project row
       ``offset_nominal`` (within 2 mV at every corner) on the extracted
       slice. The planted layout fault ``shield_left_out``.
   * - S4
     - Under a layout fault a bench can probe only nets labelled in the top
       cell, so the offset and droop benches would crash on OUT and OUTB.
     - serious
     - OUT, OUTB, DL and DLB are labelled on metal in the slice's top cell.
     - The planted layout fault ``shield_left_out``, which fails
       ``offset_nominal`` with every offset bench run completing.
   * - S5
     - Without mismatch a command bench gets one offset and a sigma of 0, and
       8 samples put the failure probability orders of magnitude too low.
     - serious
     - The model bench switches mismatch on with seeds 101 to 108 in its own
       offset runs, quotes sigma at its upper 95 % confidence bound and draws
       a fresh offset for each slice of each of 10,048 simulated macros. The
       march counts are compared with the estimate only where 10 failures are
       expected, with a deviation that counts the blocks of reads one draw
       fails together.
     - ``model.offset_sigma_mv`` beside ``model.offset_sigma_sample_mv``, and
       ``model.march_deviation_sigma``, in run M at every corner. The known
       answers of ``tests/test_model.py``.
   * - M1
     - A wordline cut at SAE saves about 5 uA, not 30.
     - minor
     - No cut is made.
     - The row ``supply_current``.
   * - M2
     - ``model_agreement`` moves with a circuit fault in both the model and
       the macro, so it cannot catch one.
     - minor
     - The model's fault is aimed at the project row ``read_failure_80mv``,
       the model's failure estimate at the 80 mV split floor at tt.
     - The planted circuit fault ``hold_nmos_minimum``, which fails
       ``read_failure_80mv`` (10^-4.07 against 1e-9) while
       ``model_agreement`` stays at -2.9 % in the fault's rerun of run V.
       Before the two-stage amplifier ``latch_nmos_minimum`` did so
       (10^-1.70, -4.5 % in run G).
   * - M3
     - Once the slice's five blocks leave the cell list, LVS cannot find
       their subcircuits.
     - minor
     - ``cells/slice.spice`` is generated by ``biolat.netlist`` with the five
       blocks written in and without wire capacitors.
     - The slice configuration's ``lvs`` check.
   * - M4
     - An earlier SAE buys little access time.
     - minor
     - SAE is left where it is. The isolation added about 190 ps at tt.
     - The rows ``data_line_split`` and ``data_line_split_sf_cold``.

The extracted capacitances of the drawn slice's matched nets are these, read
from ``signoff extract signoff/slice.toml slice`` on commit 9cd5e66, after the
two-stage amplifier was drawn. Each is the sum of every capacitor on the net,
less the one between the two nets of the pair, which is listed on its own.
The StrongARM's inner nodes, INNER_L and INNER_R, read 4.635 and 4.630 fF on
commit 74ada52.

.. list-table::
   :header-rows: 1

   * - Nets
     - Left (fF)
     - Right (fF)
     - Between (fF)
   * - DRAIN_L, DRAIN_R
     - 4.752
     - 4.751
     - 0.419
   * - OUT, OUTB
     - 5.780
     - 5.798
     - 1.767
   * - DL, DLB
     - 5.371
     - 5.344
     - 0.710

Findings of the third review
----------------------------

The third review read the macro with its drawn slice and model after the
specification was met, its CI run, the read bench's waveforms at tt and ss,
and every cell, bench and document. Rows marked open are left for the replica
timer. Runs G and T are the CI runs before the two-stage amplifier, and runs
U, V, X and Y those of the README after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The supply current at tt has 3.4 % margin with only the slice drawn,
       and every low bitline of the selected row empties in reads and writes.
     - serious
     - Measured by block on the energy bench (README, runs U and X). The
       bitlines of the half-selected columns take 35.1 uA and the control
       89.8 uA. The amplifier work moved the total from 241.33 to 249.49 uA,
       and the project's row at 212 uA is pending for the self-timed
       wordline and a wordline segmented by column address.
     - The rows ``supply_current`` and ``supply_current_margin``, 249.49 uA
       at tt in run V.
   * - T2
     - The floating data lines collapse to about the pair's threshold when the
       tail turns on, and the latch regenerates through the starved pair.
     - serious
     - A two-stage amplifier with the same input pair: its tail runs in reads
       from PCH_B's rise, so the pair's channel forms while the lines hang on
       their bitlines, its drains are released at SAE into hold NMOS, a latch
       on its own header regenerates, and a NOR of its outputs stops the
       tail. The lines fall 64 to 258 mV from SAE to the decision over the
       corners, against about 1.1 V before. A current-limited tail, a
       diode-stopped tail and a cascoded double tail were tried first (design
       failures). SAE to Q is 0.72 ns at tt and 1.27 ns at ss, short of the
       aims of 0.45 and 0.8 ns, and the offset sigma rose from 3.08 to
       4.40 mV over 40 samples.
     - ``dl_fall_mv`` beside ``kickback``, ``offset_sigma_stretch`` and
       ``offset_sigma_corners`` in run V, and the datasheet's data-line
       plot.
   * - T3
     - The NAND output latch trips near the bottom of OUT's swing.
     - serious
     - The amplifier's outputs now rest low and only the winner rises, and a
       NOR latch sets on the rising output. Q falls through one stage more
       than it rises, and the model takes the slower edge.
     - ``access_time_stretch`` and ``q_holds_in_writes`` in run V, and the
       design bench ``sense_decision`` (run Y).
   * - T4
     - Timed figures came from a 0.5 ns step limit, which put Q up to 0.1 ns
       late, and the model was compared with another, quiet read.
     - serious
     - Each read of the read bench is stepped at 40 ps for 3 ns from its
       edge. The model bench reruns the read bench's slowest read from
       stored states and holds ``model_agreement`` on the worse of the two
       comparisons.
     - The window halving in the design failures. The model bench's
       ``access_error_quiet_pct`` and ``access_error_slowest_pct`` in run G.
   * - T5
     - CI cost 2.5 times its two-core budget.
     - serious
     - Every macro run starts from stored states, both macro benches use
       device bypass, the checkerboard looser tolerances, and the offset
       search runs fewer steps. Looser step control was measured for the
       checkerboard and rejected.
     - Run W, 95.7 minutes held to two cores, and run V, 196.7
       CPU-minutes on six, in the README, after the two-stage amplifier
       (runs T and G, 88.8 minutes and 177.0 CPU-minutes, before it).
   * - T6
     - The published setup and hold were the input latch's, while every
       macro bench held its inputs 9.7 ns before the edge.
     - serious
     - In the read bench's second half A, WE and D are valid only from
       1.0 ns before to 0.3 ns after each edge, with their complements
       outside. The bench prints the decode race's margin.
     - The project rows ``single_select`` and ``read_bits`` at every corner,
       and ``decode_margin_ns`` in the datasheet.
   * - T7
     - The droop bench drives SAE, PCH_B and the column select from undrooped
       sources, and tt sample 8 of ``droop_shift_mismatch`` stands out.
     - minor
     - SAE and WEN come from the macro's control on the drooped supply, and
       the precharge release and column 0 from drivers on it. Sample 8 was
       the bench's output latch left balanced by the operating point, shown
       by silencing one device group's mismatch at a time while keeping
       every draw (design failures). Both benches now start with the output
       latch set.
     - ``droop_shift_mismatch`` and ``droop_shift`` in run V.
   * - T8
     - No bench read one word twice without a write between.
     - minor
     - The read bench reads word 9 twice in each half.
     - The project row ``q_holds_on_reread`` and ``read_bits`` at every
       corner.
   * - T9
     - In a write the read switch stays on, so both data lines discharge.
     - minor
     - The read select is a NAND of the column select and the column's write
       select, so the read switch opens as the write switch closes. The data
       lines' share in writes fell from 10.93 to 7.93 uA, since they still
       dip about 0.3 V before the switch opens.
     - The energy bench (runs U and X), and every write at every corner of
       the checkerboard and read benches in run V.
   * - T10
     - The delay chain's comment said its NMOS sets the delay, while half of
       its edges are driven by PMOS.
     - minor
     - The chain leaves with the replica timer.
     - ``bitline_split`` and ``data_line_split`` at fs.
   * - T11
     - The kickback row watches the bitline, which the isolation shields,
       while the data lines' fall at the decision has no figure.
     - minor
     - The read bench prints ``dl_fall_mv``, the larger fall of the two data
       lines from SAE to the moment the amplifier's outputs stand half the
       supply apart, beside the kickback at every corner.
     - ``kickback`` and ``dl_fall_mv`` in run V.

Findings on the plan for the work beyond the specification
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The self-timed read alone could not bring the supply current to a
       175 uA row.
     - serious
     - The current was measured by block against a budget that adds up to
       the pins (runs U and X), and the row was set at 212 uA, 15 % below the
       specification. It is not met and is pending, with its attempts in the
       design failures.
     - The project row ``supply_current_margin``.
   * - P2
     - The output-latch fix assumed the amplifier's polarity.
     - serious
     - The output stage follows the two-stage amplifier, whose outputs rest
       low: a NOR latch, which holds in writes and between reads and sets on
       the rising output. The read bench counts every instant at which both
       stored nodes stand above half the supply.
     - The project rows ``stored_nodes_exclusive`` and
       ``q_holds_in_writes`` at every corner in run V.
   * - P3
     - Replica cells would hold a state that nothing sets.
     - serious
     - Open, for the replica timer.
     - None yet.
   * - P4
     - The two-core limit was not shown to be reachable.
     - serious
     - The model's comparison reruns three or four cycles, fine steps are
       kept to windows around each read, and the CPU time of each bench is
       in the README.
     - Runs V and W in the README, with the CPU time of each bench.
   * - P5
     - A setup and hold window in the quiet cycles would have raised the
       supply current measured there.
     - serious
     - The window and the second read of one word are on the drooped half,
       outside the quiet cycles.
     - The supply current with and without the window on the same tree, in
       the README.

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The supply current named no data, and the noise row was the
       StrongARM's.
     - minor
     - The datasheet names the mixed data, says full-toggle data fails
       250 uA, and drops the noise row.
     - The datasheet's electrical characteristics.
