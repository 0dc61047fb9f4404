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

Benches
-------

Droop settings lost between steps
   ngspice's ``reset`` reloads the deck and drops earlier ``alter`` commands,
   so the offset and droop benches lost their bisection setting. Each step now
   resets before it alters the sources.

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
   stepping and had not converged after seven minutes. The macro benches use
   the default sparse solver.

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
