Sizing study of the conventional stage
======================================

wikeep_dmux16_conv_1 is one footed domino stage: sixteen legs of two NMOS in series (RS next to DYN, D below it), a footer on CLK, a precharge PMOS, a keeper PMOS driven by a small keeper inverter, and a skewed output inverter that drives Z.
As first drawn, its legs and footer were 0.64 um wide and the keeper 0.30/0.13 um, and the cell took 0.70 of the delay of a tree of five sg13g2_mux4_1 at tt.
This study sizes the whole stage on extracted netlists, and the generator now draws what it picks.
The same stage will carry the conditional, split and variable-threshold keepers, so every later keeper comparison starts from here.

Layout plan
-----------

The legs form one NMOS strip, as tall as the row allows below the NWell: 0.96 um, because the NMOS diffusion must stay 0.31 um (NW.d) below the NWell edge at 1.75 um and start 0.30 um (pSD.j) above the substrate tie's implant.
FOOT is joined by a Metal1 trunk on the lower contact row and DYN by a trunk on the upper one.
The footer fingers continue the strip at its right end, with a FOOT strap on the middle contact row and their VSS columns tied down to the rail.
The precharge and keeper PMOS sit above the footer, so the clock stays inside the right end of the cell. The footer gates and the precharge gate meet on a poly bar under the first pin track, and the CLK pin lands on it.
The keeper's gate runs up over the keeper inverter in poly to a landing on the KB column, which leaves the NMOS space under the keeper free for footer fingers.
The RS and D pins kept their tracks, lengths and stagger.

In the first drawing the CLK wire ran over the whole leg strip next to the FOOT trunk, with about 3.3 fF of coupling.
In the sized cell the extracted coupling between CLK and FOOT wiring is 0.06 fF, and between CLK and DYN 0.36 fF (``make extract`` on the sized cell).

The generator takes every size of ``wikeep.cells.dmux.Sizes``. The limits of the row are:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Limit
     - Reason
   * - leg, footer finger, NMOS finger
     - 0.64 to 0.96 um
     - two contact rows below, NW.d above
   * - PMOS finger
     - 1.24 um at most
     - pSD.i plus pSD.d1 (0.33 um) from the NWell tie
   * - keeper width
     - 0.30 um at least
     - the DYN column it shares with the precharge needs a contact
   * - keeper length
     - any
     - the keeper inverter moves right when the keeper grows

Method
------

``python -m wikeep.study`` (``make study``) draws each point with the generator, runs Magic, extracts it with ``signoff extract`` in a folder of its own, and runs the bench's own measurements on the extracted netlist at the corner that binds each figure:

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Column
     - Corner
     - Figure
   * - delay_tt_ps, ratio_tt
     - tt
     - CLK rising to Z at 50 % in the delay vector, and its ratio to the tree's slower edge (the bench's delay_ratio)
   * - slowest_tt_ps, slowest_ss_ps
     - tt, ss
     - the same in the slowest of the four side states (always leg0_d1, every unselected D at 1)
   * - precharge_tt_ps, precharge_ss_ps
     - tt, ss
     - CLK falling to Z at 50 %
   * - energy_tt_fj
     - tt
     - energy per cycle, delay vector
   * - ugnm_fs_mv, ugnm_500mhz_fs_mv
     - fs
     - held UGNM and UGNM in the third evaluation at 500 MHz
   * - ugnm_mismatch_fs_mv
     - fs
     - held UGNM with every device of the hold loop shifted by 3 sigma of local mismatch, in its worst direction
   * - fmax_ss_mhz
     - ss
     - highest clock rate that evaluates and precharges correctly
   * - width_um
     -
     - drawn width, cell width plus the NWell's 0.24 um overhang on each side, as the area goal counts it

The sweep runs in stages. Each stage varies a few sizes around the best point so far:

1. leg width 0.64, 0.80 and 0.96 um against the footer (2 x 0.64, and 2 to 6 fingers of 0.96 um)
2. output inverter, PMOS fingers 1.10 and 1.24 um against NMOS fingers 0.30, 0.45 and 0.60 um
3. precharge 0.80, 1.00 and 1.24 um
4. keeper width 0.30 and 0.45 um against length 0.13, 0.26, 0.50, 1.00, 1.50 and 2.00 um
5. the footer again, 3 to 6 fingers, with the new keeper and output

A point is admissible when its held UGNM and its 500 MHz UGNM at fs are both at least 250 mV and its fmax at ss is at least 500 MHz.
Among admissible points the one with the least slowest-state delay at tt wins. Points within 1 % of that delay count as equal, and the narrowest of them wins.

The noise margin
----------------

The specification asks for 200 mV of held UGNM. We size to 250 mV.
The extra 50 mV covers two things that the extracted cell alone does not show.
The first is local mismatch. The kit's mismatch models give one sigma of threshold shift as 3.9 mV um / sqrt(W L) for NMOS and 2.2 mV um / sqrt(W L) for PMOS, which is 11.0 mV for a 0.96 um leg and 4.0 mV for a 0.30/1.00 um keeper.
The study applies 3 sigma to every device of the hold loop at once, each in the direction that lowers the margin: the keeper weaker, the keeper inverter and the output inverter switching earlier, and the sixteen selects stronger by the mean shift of sixteen devices.
A source in series with each gate stands for the shift. tests/test_study_sim.py checks that stand-in against the kit's own DELVTO on the PSP model at fs, where the two currents agree within 1 %.
Over every point of the table this pessimistic case lowers the held UGNM by 12 to 24 mV.
The second is a static ground offset between the driving cell and the multiplexer inside a block, for which we keep 30 mV (2.5 % of VDD).

Points
------

.. include:: study_conv16.rst

The table was written by ``python -m wikeep.study`` at commit 694c2bf, on the netlists of ``signoff extract``.

Choice
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - Size (um)
     - From
   * - legs NRS, ND
     - 0.96
     - stage 1, the row's limit
   * - footer
     - 6 x 0.96
     - stages 1 and 5
   * - precharge PPRE
     - 0.80
     - stage 3
   * - keeper PK0
     - 0.30 / 1.00
     - stage 4
   * - keeper inverter NKI, PKI
     - 0.30, 0.30
     - not swept
   * - output NOUT, POUT
     - 2 x 0.30, 2 x 1.24
     - stage 2, the PMOS at the row's limit

Wider legs and more footer help most, in that order, and both stop paying near the row's limits. Going from five to six footer fingers gains only 1.1 % of delay for one more site pair of width.
A stronger output PMOS pays once the footer is wide. A stronger output NMOS shortens precharge but slows evaluation, because it loads DYN.
A wider precharge device shortens precharge and costs evaluation delay, and 0.80 um keeps fmax at ss well above 500 MHz.
The keeper is the one device that was far too strong. Lengthening it from 0.13 to 1.00 um cuts the delay by 10 % and the held UGNM at fs from 379 to 262 mV. At 1.50 um the held UGNM falls to 242 mV, below the 250 mV we size to, and the delay does not improve further.
Note that the 500 MHz UGNM stays higher than the held one at every point, so the held figure sets the keeper, as the design review intended.

The cell against the kit tree
-----------------------------

The figures below were printed by the bench in ``signoff run signoff/wikeep.toml`` at commit 694c2bf (doc/bench.rst has every figure).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - first drawing
     - sized
     - five sg13g2_mux4_1
   * - delay at tt (ps)
     - 331.9
     - 180.7
     - 471.6 (slower edge)
   * - delay ratio at tt, ss, fs
     - 0.704, 0.749, 0.670
     - 0.383, 0.385, 0.389
     - 1
   * - energy per cycle at tt (fJ)
     - 123.1
     - 127.7
     - 53.2
   * - energy ratio at tt, ss, fs
     - 2.31, 2.34, 2.27
     - 2.40, 2.38, 2.40
     - 1
   * - held UGNM at tt, ss, fs (mV)
     - 535.2, 495.3, 446.9
     - 387.5, 346.1, 262.5
     -
   * - fmax at ss (MHz)
     - 686
     - 654
     -
   * - drawn width (um)
     - 21.60
     - 22.08
     - 50.4 (footprint 190.5 um2)

The delay ratio at tt is now 0.383, well inside the 0.6 this issue asked for. The energy ratio (2.40 against a goal of 1.5) and the area (22.08 um against a goal of 20.64 um) are not met and stay listed in signoff/pending.
Three footer fingers would give a drawn width of 20.64 um and meet the area goal at 201.7 ps in the slowest state, 8 % slower than the pick.

How far sizing can go
---------------------

``python -m wikeep.study --bounds`` takes the sized cell's extracted netlist (``make extract``) and times it at tt with devices taken out or repeated, with no layout behind the change.
At commit 694c2bf it printed the table below. The tree differed from that commit only by the table that the study had just rewritten, with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Netlist
     - delay vector (ps)
     - leg0_d1 (ps)
   * - as drawn
     - 180.7
     - 186.1
   * - no keeper
     - 171.3
     - 176.6
   * - four times the footer
     - 170.1
     - 170.8
   * - twice the output inverter
     - 168.2
     - 173.4
   * - all three
     - 149.3
     - 149.7

Even with no keeper at all, 24 footer fingers and twice the output inverter, none of which fits the row or the noise margin, the delay vector takes 0.317 of the tree.
The 0.3 goal therefore needs another circuit, not more sizing. What remains is the discharge of DYN through two leg devices and the footer in series, and the output inverter's edge into the 20 um load.
A footless stage, or a leg stack that is one device high with the select merged into the data (the dual-rail and two-level trees in signoff/pending), are the candidates.
