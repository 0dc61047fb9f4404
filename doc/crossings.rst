Crossings
=========

The five corners of the specification pair slow process with cold and fast
process with hot. The ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI, by ``make
crossings`` on commit bb1c4d7 (the crossings run), with the two-stage sense
amplifier. The slice benches (slice, offset, droop) simulate the extracted
slice, and the other blocks their schematics. No mismatch was switched on.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Why
   * - ss at 105 C
     - slowest NMOS
   * - sf at -40 C
     - weakest PMOS, whose threshold rises about 0.15 V from 25 C
   * - ff at 1.62 V and 105 C
     - fast and hot at low supply
   * - fs at 1.98 V
     - skewed process at high supply

Every block works at every crossing, and every row of the specification or
the project that these benches feed is met there. No block needed mending.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss 105 C
     - sf -40 C
     - ff 1.62 V
     - fs 1.98 V
   * - latch
     - D to Q delay (ps)
     - 255
     - 251
     - 183
     - 172
   * - latch
     - held value kept
     - yes
     - yes
     - yes
     - yes
   * - decoder
     - WLE to wordline (ps)
     - 127
     - 115
     - 98
     - 83
   * - decoder
     - wrong wordlines raised
     - 0
     - 0
     - 0
     - 0
   * - control
     - CLK to SAE (ns)
     - 1.073
     - 0.843
     - 0.753
     - 0.675
   * - control
     - PCH_B ahead of WLE (ps)
     - 192
     - 187
     - 145
     - 119
   * - control
     - SAE pulses in writes
     - 0
     - 0
     - 0
     - 0
   * - control
     - latches closed after CLK (ps)
     - 125
     - 108
     - 100
     - 90
   * - bitcell_write
     - read current (uA)
     - 75
     - 143
     - 124
     - 131
   * - bitcell_write
     - wordline to flip (ps)
     - 274
     - 147
     - 184
     - 205
   * - snm
     - read SNM (mV)
     - 389
     - 320
     - 328
     - 450
   * - slice
     - write, wordline to flip (ps)
     - 569
     - 488
     - 418
     - 408
   * - slice
     - SAE to Q (ps)
     - 1091
     - 812
     - 663
     - 636
   * - slice
     - data-line split at SAE (mV)
     - 162
     - 165
     - 278
     - 346
   * - offset
     - offset without mismatch (mV)
     - 0.161
     - 0.480
     - 0.111
     - 0.081
   * - droop
     - offset shift under droop (mV)
     - 0.060
     - 0.506
     - 0.066
     - 0.051

The two-stage amplifier is slowest at ss and 105 C, with 1.09 ns from SAE to
Q on the slice bench against 1.22 ns for the StrongARM before it, and the
droop shifts its trip point most at sf and -40 C (0.51 mV), where its latch
resolves slowly.

The slowest crossing for the sense path is ss at 105 C, where the cell
current falls to 75 uA and the slice bench's data-line split at SAE to
162 mV, still twice the 80 mV floor of the specification. The macro itself
was not run at the crossings.
