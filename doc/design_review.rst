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
