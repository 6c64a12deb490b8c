Spiral model from DC to 20 GHz
==============================

The LNA is judged for stability from 0.5 to 20 GHz, and a gate spiral resonates not far above the band, so its model must hold through its first self-resonance. We model a symmetric spiral as a chain of sections, one per half ring, in the order that the current from LA meets them: the innermost ring's half A, outward ring by ring to the tap, then half B back in to LB. A ring is one turn of the whole winding, so each turn gives two sections, and the tap always falls between two of them. Each section is drawn below.

::

        n(k) ---- L(k) ---- R(k) ---- [R(k,1) || L(k,1)] ---- [R(k,2) || L(k,2)] ---- (underpass) ---- n(k+1)
          |                                                                                          |
       O(k)/2                                                                                     O(k)/2
          |                                                                                          |
          +--------------------------------------- s(k) -------------------------------------------+
                                                     |
                                              B(k): R || C
                                                     |
                                                    SUB

Every L(k) is coupled to every other by its mutual inductance, neighbouring half rings are joined by their coupling capacitance at both ends, and the two branches of each crossing by their overlap. The leads are a TopMetal1 resistor at LA and at LB, and each lead's overlap with the rings it passes under goes to the node at the bottom of that ring's half.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - element
     - value
     - source
   * - L(k), mutuals
     - the section's pieces in the Greenhouse sum, less the ladder's internal inductance
     - ``critra.greenhouse``, ``critra.spiralmodel.partial_inductance``
   * - R(k)
     - DC resistance of the section's TopMetal2, with ``tc1`` 3.8e-3/K
     - kit ITF sheet resistance; SG13G2 process specification, section 2 (TC1RSTM2)
   * - R(k,i) and L(k,i)
     - the ladder, the same shares of R(k) and corner frequencies in every section
     - fit to the filament solution of the winding (``critra.skin``)
   * - underpass, leads
     - TopMetal1 and TopVia2 resistance, ``tc1`` 3.7e-3/K, half of each crossing on either half
     - kit ITF; process specification (TC1RSTM1)
   * - O(k)
     - the ring's capacitance to the substrate per um times the section's length, plus the TopMetal1 leads and underpasses and the tap collar
     - field solution of the winding's cross-section over the kit ITF stack (``critra.field2d``)
   * - B(k)
     - share of the footprint's substrate branch R || C, by oxide
     - ``critra.substrate.branch``, substrate 50 ohm cm (RSBLK, process specification)
   * - neighbours
     - coupling between neighbouring rings per um, and between the collar and the outer ring
     - the same field solution
   * - crossings
     - one w by w overlap of TopMetal2 over TopMetal1
     - kit ITF

``cmodel=0`` removes O(k) and B(k) and keeps the rest, so the coupling between tracks stays in the model while the own extraction writes the capacitance to the substrate.

Inductance
----------

Each section holds the straight pieces of its half ring. The top and bottom sides are cut on the axis, and the mutual inductance of the two halves of a cut side is taken from the self inductance of the whole side, so the sections add up to exactly the Greenhouse sum of the whole winding (``tests/test_spiralmodel.py``). The crossings' jogs are left out, as in that sum. All sections carry current the same way round, clockwise from LA, and the coupling factor of every pair goes into the subcircuit as a K line.

Resistance across frequency
---------------------------

The DC resistance comes from the drawn length and width and the kit's sheet resistance, with the TopMetal1 underpasses and leads and the TopVia2 landings. For the rise with frequency we solve the winding's cross-section as filaments. Every ring is a circle of its own perimeter, its w by t section cut into 16 by 8 filaments that are finer toward the edges, and every filament is coupled to every other by Maxwell's formula for coaxial loops. The rings are in series and the filaments of one ring in parallel, so the solution holds both the skin effect and the crowding that the neighbouring rings force on each other. Twice as many filaments each way move the 20 GHz figure of ``spiral_ct``'s winding by 0.14 % (``pytest tests/test_skin.py::test_winding_has_converged_at_20_ghz -s``). The substrate's eddy currents are left out.

A ladder of R(k) in series with two R || L cells, or three where two miss by more than 3 %, is fitted to that solution for each geometry. It follows it within 3 % from DC to 20 GHz, and its inductances are the small internal inductance that the winding loses as the current crowds. Both the ladder's resistors and the DC resistors carry the metal's temperature coefficient, and its inductors do not, so the corner frequencies move with the resistivity as the skin depth does. The process specification gives no coefficient for TopVia2, so we take TopMetal1's.

.. list-table:: R / R_DC of the winding (``python3 -m critra.spiralmodel --report``)
   :header-rows: 1

   * - spiral
     - 0.5 GHz
     - 1 GHz
     - 5.8 GHz
     - 20 GHz
   * - ``spiral_ct``, filament solution
     - 1.035
     - 1.125
     - 2.084
     - 3.944
   * - ``spiral_ct``, ladder
     - 1.033
     - 1.121
     - 2.078
     - 3.925
   * - ``spiral_2t``, filament solution
     - 1.024
     - 1.087
     - 1.773
     - 3.217
   * - ``spiral_2t``, ladder
     - 1.023
     - 1.084
     - 1.768
     - 3.203
   * - one lone 3 um strip, both faces (1-D skin depth)
     - 1.002
     - 1.006
     - 1.198
     - 2.272

The last row is the separate check near DC. At 1 GHz the skin depth in TopMetal2 is 2.89 um, about the metal's 3 um thickness, so a lone strip is only 0.6 % above its DC resistance, while the winding of ``spiral_ct`` is 12.5 % above its own (``pytest tests/test_skin.py::test_winding_against_the_slab -s``). That difference is the proximity of the neighbouring rings. The test holds the winding within 15 % of the lone strip at 1 GHz, which catches a factor of two or a skin factor taken from the wrong side of the metal.

Capacitance
-----------

The capacitance of the winding comes from a two-dimensional field solution of its cross-section (``critra.field2d``). Every ring, and the collar where there is one, is a TopMetal2 track of the drawn width and space over the substrate, in the dielectric stack of the kit's ITF file: oxide below and between the tracks, 0.4 um of nitride over them and air above. The finite-difference network of the section is factored once, and each track in turn is held at 1 V with the others at 0 V, which gives the Maxwell capacitance matrix per um of run. A row's sum is that ring's capacitance to the substrate, and the term beside the diagonal, negated, is the coupling to the next ring. The coupling between rings two apart is 2.4 % of that for w 8 um and s 3 um and is left out (``pytest tests/test_field2d.py::test_matrix_of_a_bus -s``). Each section takes its own ring's figures times its length, so the outer ring, with open field beyond it, carries more per um than the rings inside it. The collar couples to the outer ring's sections at their ends away from the tap.

For w 8 um and s 3 um the coupling between neighbouring rings is 67.2 to 68.0 aF/um, and the four rings of ``spiral_2t`` hold 60.7, 37.2, 37.2 and 60.7 aF/um to the substrate, outermost first (``pytest tests/test_spiralmodel.py -k "lateral or ground_capacitance" -s``). The earlier model took the coupling from the two-line fit of "Simple formulas for two- and three-dimensional capacitances" (Sakurai and Tamaru), 41.6 aF/um here (printed by the same test), well outside the fit's range (s/h and t/h near 0.26 against its least 0.5 and 0.3). It took the capacitance to the substrate as one band over a stack of oxide alone, with no nitride or air above the metal. The field solution in oxide throughout gives a lone 8 um line 109.9 aF/um, and in the kit's stack 87.0 (``pytest tests/test_field2d.py::test_air_above_holds_less_than_oxide_above -s``). So the change raises the coupling between rings by about 60 % and lowers the capacitance to the substrate a little. The solver's coupling is held against thin coplanar strips by conformal mapping (83.8 aF/um against 80.6 for w 8 um, s 3 um and t 0.5 um, ``pytest tests/test_field2d.py::test_coplanar_strips_by_conformal_mapping -s``). Note that the kit's Magic rules give TopMetal2 edges 3 um apart a sidewall coupling of 46.5 aF/um (227.3 aF over the space plus 1.893 um, the ``SIDEWALL`` figure of ``tests/test_spiral_hand.py``), well below our 67 to 68, and the hand calculation of the self-resonance below takes Magic's figure. The grid has 0.25 um cells near the tracks, and halving them moves the matrix by 0.55 % at most (``pytest tests/test_field2d.py::test_matrix_has_converged -s``).

.. list-table:: Effect on the spiral cells (``python3 -m critra.spiralmodel --report``, before at commit e320bdb)
   :header-rows: 1

   * - figure
     - ``spiral_ct`` before
     - ``spiral_ct`` now
     - ``spiral_2t`` before
     - ``spiral_2t`` now
   * - first self-resonance, single-ended
     - 11.24 GHz
     - 10.07 GHz
     - 9.14 GHz
     - 8.14 GHz
   * - Q at 5.8 GHz, single-ended
     - 7.5
     - 7.4
     - 6.9
     - 5.9
   * - oxide, winding, collar, leads and underpasses
     - 199.1 fF
     - 153.7 fF
     - 159.2 fF
     - 151.8 fF

An electromagnetic solution of a kit-sized octagon (2 rings, w 12 um, s 3 um, od 254 um) put the earlier model's first self-resonance about 19 % too high and its L at 15 GHz about 15 % too low, which is why the capacitance was taken again. The present model gives that octagon a self-resonance of 17.79 GHz single-ended and 24.28 GHz differential, and L at 15 GHz of 5.426 nH single-ended and 2.643 nH differential (``pytest tests/test_spiralmodel.py::test_kit_sized_octagon -s``). We have no record of which drive the electromagnetic figures were taken in, so this is not held against them.

The own extraction takes the same stack. Its fringe per edge is the field solution of one lone line, as "Spiral inductors" describes under "Own extraction", so the extracted netlist and the schematic model carry the same physics by two different methods.

Substrate
---------

The oxide capacitance ends on a substrate node, and the substrate carries it to the ptap tie through a resistance and its own capacitance in parallel. We take the footprint (the outer metal, collar included) as a disc of the same area, and the disc as the hemisphere of radius 2a/pi, which has the disc's spreading resistance rho/(4a) in a half-space. With the tie a further gap away, R = rho/(2 pi) (1/r - 1/(r + gap)), and the substrate's capacitance is eps_Si rho / R, because both share one geometry. For a 50 ohm cm substrate R C is 52.7 ps, a corner of 3.02 GHz. By this formula, a 241 um octagon far from its tie gets 1010 ohm and 52.2 fF, which at 5.8 GHz is 216 - j414 ohm (``pytest tests/test_substrate.py -s``), close to the estimate of 230 - j430 ohm in finding 13 of the design review. Near its tie the branch is smaller, and ``spiral_2t``, whose tie is 22 um from its outer metal, gets 222.1 ohm and 237.2 fF (``pytest tests/test_extract.py::test_signed_off_spiral_cells -s``). The estimate is within about a factor of 1.5, and it takes the tie as a ring round the spiral, which the bar of a spiral cell is not.

The branch is shared out over the sections by oxide, so that a section's node sees its own part of the footprint. ``tests/test_spiralmodel.py`` checks the shares against the whole branch, and it holds one 100 um plate with its tie 30 um out, the branch in series with the plate's oxide, against a hand calculation at 5.8 GHz within 1 %.

Self-resonance and the segment-level netlist
--------------------------------------------

A second netlist is written by a separate function (``spiralmodel.segment_level``): every straight piece of the winding is an inductor of its own, with every mutual inductance, its own ladder, oxide, substrate branch and coupling to the piece beside it. It is assembled from the pieces again rather than from the sections. ``pytest tests/test_spiralmodel.py::test_section_and_segment_netlists_agree_to_20_ghz -s`` holds the sectioned model within 5 % of it in impedance at 0.5, 1 and 5.8 GHz and within 10 % in the first self-resonance, and prints both resonances. They differ by 1.5 % on ``spiral_ct`` and 1.1 % on ``spiral_2t``, as the table below shows.

.. list-table:: Figures of the spiral cells (``python3 -m critra.spiralmodel --report``)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ``spiral_ct`` (2.5 turns, od 180 um, tap)
     - ``spiral_2t`` (2 turns, od 240 um)
   * - R at DC, 1, 5.8 and 20 GHz, 27 C (ohm)
     - 4.85, 5.21, 7.99, 13.38
     - 5.14, 5.44, 7.92, 13.13
   * - the same at -40 C (ohm)
     - 3.63, 4.07, 6.61, 11.13
     - 3.84, 4.22, 6.52, 10.93
   * - L and Q of the winding alone at 5.8 GHz
     - 3.52 nH, 16.1
     - 4.83 nH, 22.2
   * - L and Q at 5.8 GHz single-ended (into LA, LB on SUB), with its capacitance and substrate
     - 5.19 nH, 7.4
     - 9.54 nH, 5.9
   * - L and Q at 5.8 GHz differential (LA to LB, tap open), with its capacitance and substrate
     - 4.57 nH, 11.2
     - 7.40 nH, 11.6
   * - Q single-ended with the substrate node tied to SUB
     - 9.0
     - 8.1
   * - shunt capacitance at 5.8 GHz, with its series resistance
     - 85.0 fF, 65.8 ohm
     - 97.4 fF, 47.8 ohm
   * - oxide alone
     - 153.7 fF
     - 151.8 fF
   * - first self-resonance, single-ended, sectioned (segment level)
     - 10.07 GHz (10.22 GHz)
     - 8.14 GHz (8.23 GHz)
   * - first self-resonance, differential, sectioned
     - 11.81 GHz
     - 9.66 GHz

The resistance is taken into LA with LB on SUB and all capacitance removed. The winding's Q falls to less than half once its capacitance and substrate are in, because both spirals work well below their first resonance only up to a few GHz. The substrate cuts the effective shunt capacitance at 5.8 GHz to 55 % and 64 % of the oxide and puts 65.8 and 47.8 ohm in series with it, which is what finding 13 of the design review is about.

The library
-----------

ngspice cannot change the number of elements of a subcircuit with its parameters, so ``models/inductors.lib`` holds one entry per geometry inside ``inductor`` and ``inductor3``, each behind an ``.if`` on the ``w``, ``s``, ``d``, ``nr_r`` and ``shape`` that the kit's deck reports. A size matches within 2.5 nm, half the kit's grid. The entries are written for every spiral cell in ``cells/`` and every spiral in ``models/spirals.toml`` by ``python3 -m critra.spiralmodel``, and a test fails if the file differs from what the code writes. A geometry with no entry stops ngspice on the element ``Dno_entry`` with the model name ``spiral_not_in_models_inductors_lib``. Note that an ``X`` line inside a branch that is not taken is still expanded by ngspice, so the entries hold R, L, C and K lines only.

ngspice on the library gives the same impedance as our own nodal solution to 1e-4 at 0.5, 1, 5.8 and 20 GHz, at 27 C and -40 C, with ``cmodel`` 0 and 1 (``pytest tests/test_inductors_lib.py``).

In the extraction
-----------------

The own extraction writes each spiral as the kit device with ``cmodel=0`` and then writes the elements that ``cmodel=0`` took out, on the same nodes. The oxide capacitors are scaled so that together they hold the metal measured inside the spiral's marker, and the substrate branches come from the measured footprint and the measured distance to the tie. The capacitors reach the subcircuit's own section nodes by their flattened names, such as ``xl1.n3``, which ngspice joins to the instance's inner nodes. ``signoff`` passes lvs on such a netlist (its resistors are wires to lvs) and counts every capacitor in pex. ``spiral_ct`` holds 167.2 fF of metal and 174.9 fF in its substrate branches, 342.1 fF in all, and ``spiral_2t`` 161.9 fF, 237.2 fF and 399.1 fF (``pytest tests/test_extract.py::test_signed_off_spiral_cells -s``). So the pex figure of a spiral cell counts the substrate's own capacitance as well as the metal.

``tests/test_gate_match.py`` drives ``spiral_2t`` in series with 50 ohm and 200 fF from a 50 ohm port at 5.8 GHz: the schematic model gives an S11 of -2.78 dB and the extraction -2.76 dB, within the 0.5 dB allowed (``pytest tests/test_gate_match.py::test_gate_spiral_s11 -s``). For ``spiral_ct`` the extraction finds 165.6 fF inside the marker against the model's 153.7 fF, 7.7 % more (``pytest tests/test_extract.py::test_winding_near_the_model_oxide -s``, which allows 10 %). The extraction takes area and one fringe figure per edge, shielded by the facing edge, while the model solves the rings' cross-section whole.

Coupling between spirals
------------------------

Spirals placed side by side couple, and the four spirals of the LNA are placed as mirror images about its axis. ``critra.coupling`` finds every spiral of a GDS (each IND marker, drawn flat or placed as an instance, rotated or mirrored), reads it back in its own frame and places its sections in the layout's frame. The mutual inductance of every section of one spiral with every section of the other is summed filament by filament over their straight pieces, at every angle, not only for parallel pairs. The pairs are listed with the largest coupling factor first.

The couplings are written as K lines between the section inductors of the placed subcircuits, by their flattened names. ngspice 45 couples inductors that sit in two different subcircuit instances this way (``K1 l.xl1.l1 l.xl2.l1 0.003``), so no other form is needed. The kit's LVS netlist reader rejects K lines, so they go into an include that only the testbenches load, with both the schematic and the extracted netlist. ``critra model`` writes that include when a GDS holds more than one spiral.

.. list-table:: Checks of the coupling (``pytest tests/test_coupling.py -s``)
   :header-rows: 1

   * - case
     - result
   * - two coplanar concentric circles as 128-sided polygons, r 100 and 90 um, against Maxwell's formula for coaxial loops
     - 0.27863 nH against 0.27868 nH, -0.02 %
   * - the same at r 100 and 60 um
     - 0.08359 nH against 0.08361 nH, -0.02 %
   * - two ``spiral_2t`` side by side, 270 um apart centre to centre, wound the same way
     - M -147.15 pH, k -0.0297 (L 4.95 nH each)
   * - the same by Neumann's double integral over the rings as closed octagonal loops, each ring's self term taken against its copy lifted by the geometric mean distance of its section
     - M -146.95 pH, k -0.0301 (L 4.89 nH each), so the sum is held within 1 % in M and 3 % in k
   * - the same with the second spiral mirrored
     - M +147.15 pH
   * - two 1-turn spirals 160 um apart in ngspice, coupled by the 16 K lines
     - Im Z12 / omega -3.623 pH against -3.622 pH from the sum

Two coplanar loops wound the same way couple negatively, because each sits in the return flux of the other. The mirrored pair of the LNA couples positively with the same magnitude. The LNA's spirals are placed and coupled by ``critra.floorplan`` ("LNA spiral floorplan"). Until the LNA's benches include those couplings, the review case of coupled spirals stays open in ``signoff/pending``.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - figure
     - second method
     - run
   * - winding R near DC
     - skin depth of a lone strip, 1 GHz, within 15 %
     - ``pytest tests/test_skin.py``
   * - mutual inductance by filaments
     - Maxwell's formula for coaxial loops at two spacings, within 1 %
     - ``pytest tests/test_coupling.py``
   * - mutual inductance of two ``spiral_2t``
     - Neumann's double integral over the rings, M within 1 % and k within 3 %
     - ``pytest tests/test_coupling.py``
   * - R of the sectioned network from 1 to 20 GHz
     - the filament solution of the winding, within 3 %
     - ``pytest tests/test_spiralmodel.py``
   * - R at DC, L and Q at 1 GHz, shunt capacitance, self-resonance and crossing overlap of ``spiral_2t``
     - hand calculations written out in the test (table below)
     - ``pytest tests/test_spiral_hand.py -s``
   * - sectioned subcircuit
     - segment-level netlist, impedance to 5.8 GHz and first self-resonance
     - ``pytest tests/test_spiralmodel.py``
   * - coupling between tracks
     - thin coplanar strips by conformal mapping, with their thickness as plates, within 6 %
     - ``pytest tests/test_field2d.py::test_coplanar_strips_by_conformal_mapping -s``
   * - capacitance to the substrate
     - a plate over two dielectrics in series, within 2 %, and the fringe per edge against the kit's Magic rules, within 10 %
     - ``pytest tests/test_field2d.py tests/test_parasitics.py``
   * - substrate branch
     - hand calculation for one plate at 5.8 GHz, within 1 %
     - ``pytest tests/test_spiralmodel.py``
   * - sign of the coupling
     - a translated and a mirrored spiral pair
     - ``pytest tests/test_coupling.py``
   * - ngspice library
     - our nodal solution at four frequencies and two temperatures, within 1e-4
     - ``pytest tests/test_inductors_lib.py``
   * - schematic against extraction
     - S11 of ``spiral_2t`` into a fixed load at 5.8 GHz, within 0.5 dB
     - ``pytest tests/test_gate_match.py``

The hand calculations for ``spiral_2t`` take L from the current-sheet expression, R from the drawn lengths
and the kit's sheet and via resistances, the crowding at 1 GHz from "Analysis of Current Crowding Effects in
Multiturn Spiral Inductors" (Kuhn and Ibrahim), and the capacitance from the plate over the stack with the
fringe and sidewall figures of the kit's Magic extraction rules. For the self-resonance the stored energy is
summed with the voltage falling along the path by length. Each window catches a factor of 2.

.. list-table:: ``spiral_2t`` by hand (``pytest tests/test_spiral_hand.py -s``)
   :header-rows: 1

   * - figure
     - hand
     - model
     - window
   * - R at DC, 27 C
     - 5.138 ohm
     - 5.138 ohm
     - 2 %
   * - L at 1 GHz, into LA with LB on SUB
     - 5.172 nH
     - 5.018 nH
     - 10 %
   * - Q at 1 GHz
     - 5.61
     - 5.55
     - 20 %
   * - shunt capacitance at 100 MHz, LA and LB tied
     - 149.1 fF
     - 151.6 fF
     - 20 %
   * - first self-resonance
     - 8.85 GHz
     - 8.14 GHz
     - 12 %
   * - one crossing overlap
     - 0.830 fF
     - 0.830 fF
     - 10 %

Left out of the model: the substrate's eddy currents, the crossings' jogs in the inductance, the inductance of the leads, the fringe round each crossing's overlap (only its w by w plate is counted, 0.83 fF for w 8 um, ``pytest tests/test_spiral_hand.py::test_crossing_overlap -s``), and the substrate path between the nodes of two sections, which in the model meet only at the tie.
