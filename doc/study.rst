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

Keeper split of the conditional cell
====================================

wikeep_dmux16_cond_1 is the conventional stage with PK0 split into PK1, whose gate is the keeper inverter's output KB, and PK2, whose gate KG is low only while CLKD_N is low and DYN is high.
KG is the OR of CLKD_N and KB, drawn as a NOR2 (NKA, NKB, PKA, PKB) into KX and an inverter (NKG, PKG) into KG, all at 0.30 um.
CLKD_N comes from wikeep_kdly_1, three inverters skewed so that CLKD_N falls T_keeper after CLK rises and rises again early in the precharge.
The first stage pulls down through a long NMOS and the second pulls up through a long PMOS, and their common length sets T_keeper.
The last stage has two fingers of 0.96 um NMOS and 1.24 um PMOS for max_capacitance, eight CLKD_N pins and 300 um of wire (65 fF, with 52 fF of wire at the flow's 0.173 fF/um and 1.4 fF for each extracted CLKD_N pin).

Layout
------

The stage generator (wikeep/layout/dmux.py) draws every multiplexer from its circuit description's groups: the leg strip, the clocked devices, the keeper group and the output inverter.
Each keeper style has its own code for its group, and the conventional cell's layout and LEF came out unchanged when it moved to the generator.
The conditional keeper group starts as the conventional one, with PK1 in PK0's place above the footer, and goes on with the NOR2, the inverter and PK2 between the keeper inverter and the output inverter.
Each drain of that group is joined to the gate it drives twice, by a landing over the NMOS and one under the PMOS, so no Metal1 crosses between the strips there.
That leaves one track between the strips free, and DYN runs on it from the keeper inverter to PK2's drain and on to a landing beside the output inverter.
A 0.15 um keeper is too narrow for a contact, so its source and drain columns widen to one contact, Gat.d clear of the gate.
The cell is 26.40 um wide against 21.60 um for the conventional cell, and the delay cell is 4.32 um at its chosen length.
CLKD_N is a bar on the top track over the NOR2, and every pin of both cells takes a whole Via1 at all seven Metal2 track phases.

Points
------

PK0, PK1 and PK2 share one length and W(PK1) + W(PK2) = W(PK0), so the held keeper keeps its full strength.
At the conventional cell's 0.30/1.00 um the kit's least width of 0.15 um leaves one split, 0.15 plus 0.15 um.
The study also redraws PK0 at the same W/L as 0.60/2.00 um in both cells, which allows PK1 of 0.15, 0.30 and 0.45 um.
Each split is taken with the delay cell's long devices at 0.40, 0.50 and 0.60 um.
Every point is drawn, extracted with ``signoff extract``, and run through the dmux16_cond and kdly benches at tt, ss and fs (``make split``, about 5 minutes of wall time on 8 cores).
conv_tt_ps is the conventional cell's delay at tt with that point's PK0.
tkeeper_ss_ps and recovery_ss_ps are the delay cell's at max_capacitance.

.. include:: study_cond16.rst

A point is admitted when both UGNMs at fs are at least 250 mV (the conventional cell's margin), ugnm_loss_mv is at most 10 mV and tkeeper_margin_ps is positive at tt, ss and fs, the cell evaluates at 500 MHz, and the delay cell meets kdly_tkeeper and our recovery row of 1000 ps at full load.
The pick is the least delay at tt. Points within 1 % of it count as equal, and the one with the most T_keeper margin wins, because clock skew between a delay cell and its lanes eats that margin.

Choice
------

The study picks PK0 at 0.30/1.00 um, split into PK1 and PK2 of 0.15 um each, and the delay cell's long devices at 0.60 um.
The conventional cell therefore keeps its PK0, and its layout, views, Liberty and bench figures are unchanged.
PK2 is off until T_keeper has passed, so the delay does not move with T_keeper, and the longest of the three delays gives a least margin of 107.1 ps at tt, 198.1 ps at ss and 138.4 ps at fs.
At 0.40 um the margin is negative at tt, and at 0.50 um it is 47.3 ps.
At full load the chosen delay cell takes 807.0 ps to fall at ss, inside the 1000 ps of kdly_tkeeper, and 501.5 ps to rise to 90 %.
The held UGNM does not suffer from the split. ugnm_loss_mv is -4.7, 0.0 and -2.3 mV at tt, ss and fs, so the conditional cell holds as well as the conventional one or slightly better.

Redrawing PK0 at 0.60/2.00 um costs the conventional cell 4.3 % of delay at tt (188.6 against 180.7 ps) through PK0's wider drain on DYN.
With it, a PK1 of 0.15 um gives 184.7 ps, and wider PK1 are slower again, so the larger keeper buys the conditional cell nothing either.

Against the conventional cell
-----------------------------

At tt the conditional cell takes 183.8 ps and 145.6 fJ a cycle against 180.7 ps and 127.7 fJ for the conventional cell, so 1.017 of its delay and 1.14 of its energy (the CI run at e6697b0, doc/bench.rst).
Of the energy, 16.5 fJ is the one eighth of a fully loaded delay cell that the bench adds, and the cell's own 129.1 fJ is 1.01 of the conventional cell's.
The survey's conditional keeper reached 0.85 of the delay and 0.70 of the energy of its conventional cell, with a keeper strong enough to fight the evaluation hard.
Our keeper was sized long and weak (0.30/1.00 um), so there is little contention for the split to remove.
Halving it during evaluation gains less than the DYN wiring that the split adds, 7.1 fF of extracted wire on DYN against 5.8 fF.

Split domino
============

wikeep_dmux16_split2_1 puts legs 0 to 7 on DYN0 and legs 8 to 15 on DYN1, each node with its own precharge device, keeper, foot and footer, and a NAND2 of the two nodes drives Z.
Both keepers take Z as their gate. While both nodes are high Z is low and both keepers hold, and once either node falls Z rises and both let go.
The survey's split cell drives its keepers through minimum-size NAND gates. Here Z itself is the keeper control, which saves the four devices and the wiring of a second NAND2 in the middle of the cell, at the cost that the keepers let go only as fast as Z rises into its load.
RS stays next to DYN, RS is one-hot over all sixteen legs, and the function and the allowed inputs are the conventional cell's.

Layout
------

A Metal1 net cannot cross a leg strip in this row. Over the legs the lower contact row carries FOOT, the upper one DYN, and the four pin tracks take the rest of the height, so a second DYN trunk has no room.
The generator (wikeep/layout/split.py) therefore draws the two halves as mirror images, with the legs at the outer ends and the NAND2 at the axis.
Each half is the conventional stage's left end: the leg strip, the footer, and the precharge device over the footer, with the DYN riser at the precharge drain and DYN on the first track towards the middle.
The precharge strip runs on into the middle with the keeper and the NAND2 PMOS of its node, and the two halves meet in one VDD column on the axis.
The NAND2's NMOS stack (VSS, DYN0, DYN1, Z) sits under the axis, with its gates shared with the innermost PMOS of each node.
Z runs on the middle contact row from one keeper's landing to the other, over the stack, and rises at the axis between the two nodes' gate landings to a strap over the PMOS drains, where the Z pin lies on the second track.
CLK reaches the right half through a poly line above the middle's PMOS, from one precharge gate to the other, so every PMOS of the middle is at most 0.80 um wide. Under 0.69 um the VDD contacts of the NAND2 would come down onto the Z strap.
The generator refuses halves that differ, since the right half is drawn as the left one mirrored.
The drawn cell is 27.84 um wide (28.32 um with the NWell overhang), and every pin takes a whole Via1 at all seven Metal2 track phases.

Each half has a foot of its own. A shared foot would need a FOOT wire through the middle, where the stack's contacts take the lower row and Z the middle one.
We measured what sharing would give by joining FOOT0 and FOOT1 in the picked cell's extracted netlist, with no wire added.
``python -m wikeep.study_split2 --bounds`` printed at commit fdd3312, at tt:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist
     - delay vector (ps)
     - slowest state (ps)
     - energy (fJ)
   * - as drawn
     - 142.8
     - 146.5
     - 125.9
   * - one shared foot
     - 139.0
     - 141.7
     - 138.1
   * - no keepers
     - 135.9
     - 139.6
     - 122.7

A shared foot would be 2.7 % faster and take 9.7 % more energy a cycle, because the charge that the selected leg's half moves at precharge then spreads over both feet and all sixteen legs.
Separate feet keep the energy down, and they are what fits the row.

Method
------

``python -m wikeep.study_split2`` (``make study_split2``, about 5 minutes of wall time on 8 cores) works as the conventional study: each point is drawn, run through Magic, extracted with ``signoff extract`` in a folder of its own, and measured with the dmux16_split2 bench's runs at the corner that binds each figure.
The columns are those of the conventional table. The slowest state is taken over the eight side states of the split bench, and the mismatch case shifts the selects by the mean of eight devices, since eight legs share a node.
The stages are:

1. legs of 0.80 and 0.96 um against 3 to 6 footer fingers a half and a NAND2 NMOS of 0.60 and 0.96 um
2. NAND2 PMOS of 0.70 and 0.80 um, two or four a node, against keeper lengths of 0.50, 0.75 and 1.00 um
3. precharge 0.60, 0.80 and 1.00 um
4. keeper width 0.15 and 0.30 um against length 0.50, 0.75, 1.00, 1.50 and 2.00 um
5. the footers again, 3 to 6 fingers, and the NAND2 NMOS at 0.60, 0.80 and 0.96 um

The NAND2 PMOS is swept with the keeper, because a stronger NAND2 turns at a lower noise level. A first run at commit ebe1a72, stopped after that stage, kept the keeper at 0.15/1.00 um there: four PMOS a node then held 244 to 247 mV at fs, and the stage kept two, at 177.4 ps in the slowest state where four gave 148.1 to 153.7 ps.
Admission and the pick are the conventional study's: held and 500 MHz UGNM at fs of at least 250 mV, fmax at ss of at least 500 MHz, the least slowest-state delay at tt, and within 1 % of it the narrowest cell.

.. include:: study_split2.rst

The table was written by ``python -m wikeep.study_split2`` at commit 283dd92.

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
   * - footers NFOOT0, NFOOT1
     - 5 x 0.96 each
     - stages 1 and 5
   * - precharge PPRE0, PPRE1
     - 0.60
     - stage 3
   * - keepers PK0, PK1
     - 0.15 / 0.50
     - stages 2 and 4
   * - NAND2 PMOS PZ0, PZ1
     - 4 x 0.80 a node
     - stage 2, the width at the CLK poly's limit
   * - NAND2 NMOS NZ0, NZ1
     - 0.80
     - stage 5

The NAND2 PMOS matter most. Four fingers a node instead of two take 15 % off the delay, because the rising edge of Z comes from the falling node's PMOS alone, so each node needs about as much PMOS as the conventional output inverter has in all (2 x 1.24 um).
The NMOS stack is the other limit. At 0.60 um the cell is 1.6 % faster, but its precharge at ss is 724 ps and fmax at ss falls to 460 MHz, below the row.
Each node carries half the legs, so half the leakage, and the keeper that holds 250 mV at fs is 0.15/0.50 um against the conventional 0.30/1.00 um, the same W/L.

Against the conventional cell
-----------------------------

The sized cell takes 142.8 ps at tt in the delay vector against 180.7 ps for the conventional cell, 0.79 of its delay, and its delay ratio against the tree is 0.303 at tt, 0.297 at ss and 0.308 at fs (``make bench`` at commit fdd3312; the bench in ``signoff run`` of the CI run at 0189046 printed the same worst values, 0.308, 560 MHz and 280 mV at their corners).
The survey's split cell reached 0.73 of its conventional cell.
Its energy a cycle is 125.9 fJ against 127.7 fJ, 0.99 of the conventional cell's where the survey found 0.47. The half that evaluates switches less, but ten footer fingers, two precharge devices and the CLK poly raise the clock's share from 15.9 to 25.1 fJ, and the eight NAND2 PMOS load the node that falls.
Its drawn width is 28.32 um against 22.08 um, 1.28 of the area where the survey's split cell took 1.105.

Four dynamic nodes
------------------

``dmux_split(16, sizes, nodes=4)`` describes the same stage with four legs on each of DYN0 to DYN3 and a NAND4 into Z, whose NMOS stack runs VSS, DYN0, DYN1, DYN2, DYN3, Z.
It is not a library cell yet. Its layout has a generator of its own (wikeep/layout/split4.py), picked by the number of precharge devices, so split.py and the two-node cell's rectangles stay as they are.
Two two-node halves side by side would not wire up, because the middle of each pair is closed in Metal1 and the poly line over it carries CLK.

Each half again mirrors the other about the axis. From the cell edge inwards it holds the outer node's footer and legs, the inner node's footer and legs, and one PMOS strip with both precharge devices, both keepers and the NAND4 PMOS of the two nodes up to the axis.
The footers sit at the outer ends of their legs, and the NAND4 stack lies under the PMOS fingers next to the axis, each stack gate sharing its line with one finger.
The leg pins are 0.71 um bars on tracks 1 and 3, which leaves track 0 free over the legs, and the outer node's DYN runs there over the inner node to its precharge drain.
A 0.71 um bar takes a whole Via1 at all seven Metal2 track phases wherever it lies, while a bar of PIN_MIN_LENGTH (0.65 um) would have to sit on the 0.06 um phase grid.
We do not use track 2, because the landings of two gates 0.40 um apart on adjacent tracks come closer than Gat.b at their corners.

CLK runs in a poly band just above the landings on track 3, over the whole cell, and every footer gate and precharge gate goes up into it.
The CLK pin is a bar on track 0 over the left footer.
The inner node's DYN rises through track 0 to its precharge drain, so the outer node's Metal1 has to end before it.
The outer node therefore reaches its NAND4 gates in poly. A landing just past the inner legs drops to a bus between the substrate tie and the NMOS, the bus runs under the inner node's wiring to the stack gate of the outer node's last finger, and a bridge under the PMOS joins that finger to the node's other fingers.
The keeper gates drop to Z landings on the middle contact row, above the bus. Z runs on that row from the outer keeper on one side to the outer keeper on the other, and rises at the axis to the strap over the NAND4 drains as in the two-node cell.
Everything is drawn in Metal1 and below.

With SPLIT16's leg, precharge and keeper sizes, three footer fingers and two NAND4 PMOS fingers a node, the stage is 36.00 um wide.
Magic reports no DRC error, and every one of its 64 devices is found in Magic's extracted netlist (tests/test_stage.py).
The CLK band and the outer nodes' poly bus add resistance that this extraction does not include, so they must be extracted with resistance and simulated before the stage is sized or joins the library.
