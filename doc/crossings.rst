Crossings
=========

The five corners of the specification pair slow process with cold and fast
process with hot. The ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI, by ``make
crossings`` on commit 74ada52 (the crossings run). The slice benches (slice,
offset, droop) simulate the extracted slice, and the other blocks their
schematics. No mismatch was switched on.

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
     - 128
     - 116
     - 98
     - 84
   * - decoder
     - wrong wordlines raised
     - 0
     - 0
     - 0
     - 0
   * - control
     - CLK to SAE (ns)
     - 1.041
     - 0.824
     - 0.733
     - 0.657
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
     - 583
     - 475
     - 426
     - 431
   * - slice
     - SAE to Q (ps)
     - 1223
     - 1031
     - 836
     - 683
   * - slice
     - data-line split at SAE (mV)
     - 203
     - 266
     - 359
     - 431
   * - offset
     - offset without mismatch (mV)
     - 0.033
     - -0.057
     - 0.002
     - 0.122
   * - droop
     - offset shift under droop (mV)
     - -0.138
     - -0.132
     - -0.123
     - -0.089

At fs and 1.98 V the rising SAE couples the floating high data line through
the isolation gates to 2.19 V, 0.21 V above VDD, about 90 ps after SAE
crosses half the supply and before the tail pulls it down. This was read from
a copy of the crossings run's slice deck with three added measurements. It
forward biases the n-well junctions of the data line's PMOS devices by
0.21 V, far below a junction's turn-on.

The slowest crossing for the sense path is ss at 105 C, where the cell
current falls to 75 uA and the slice bench's data-line split at SAE to
203 mV, still 2.5 times the 80 mV floor of the specification. The macro
itself was not run at the crossings.
