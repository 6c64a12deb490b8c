Design review
=============

The LNA is a pseudo-differential common-source stage without a cascode, neutralised by cross-coupled replica capacitors and matched with on-chip spirals. Before layout, the review of the plan worked concrete cases that would make a correct-looking design fail on silicon or in sign-off. Each finding below was checked against the kit or the ``signoff`` manual before the plan was changed.

Note that the figures in the findings and cases are estimates from the plan's review, worked on models outside this repository (schematic models of the core with the kit's transistor models and ideal passives). They tell us where to look, and the design is judged only by the runs that replace them. The repository now has the LNA's op, sp, noise and wide benches, run on the schematic ("LNA on the schematic"), and every figure in the last column comes from a run of this repository that the cell names.

The last column names the test or run that shows the finding is handled, or that will show it once it is built, with its key in the sign-off pending list (``signoff/pending``). A row stays "not built yet" until that test exists and passes. The LNA has no layout yet, so a row that is met on the schematic still waits for the extracted netlist (``critra:lna:layout``).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 38 16

   * - no.
     - finding
     - severity
     - what the design does
     - covered by
   * - 1
     - The common mode is unstable. In common mode the replicas add to Cgd (about 67 fF of feedback in all), and the centre-tapped Ls degenerates the common mode only by its leakage inductance L(1 - k). The review's schematic model of the core had a common-mode K of 0.2 to 0.6 and \|Scc11\| of 1.2 to 1.4 near the band at every corner.
     - high
     - Rcs and Rcd (``rppd``) sit in the centre taps of Ls and Ld. They carry no differential current, so they damp the common mode alone. In that model 30 ohm in the Ld tap and 20 ohm in the Ls tap raised the common-mode K to 1.08 for 1.2 dB of differential gain. Both are sized on the schematic before layout, and ``kcc_min`` of the wide bench is a binding row at every corner and in 40 samples.
     - ``spec:k_common`` (``wide.kcc_min``) at every corner and the project's own 40-sample row ``spec:k_common_mismatch``, both met on the schematic in ``signoff run signoff/lna.toml``: kcc_min is at least 1.00144 at every corner and 1.001824 in the samples, and the common-mode K alone at least 1.876 (5.90 GHz, tt, through the 1 nH lead, in ``wide.csv`` of ``make lna``). ``design/lna/damping_study.py`` reproduces the finding only without the supply bypass, where the lead takes the common-mode K to 0.929 at ``fast_cold`` ("LNA on the schematic", section "Common-mode damping and the supply bypass"). The extracted netlist waits for the layout (``lna:spec:k_common``)
   * - 2
     - The kit's spiral symbols do not fit a subcircuit with our own pin order. They netlist ``X.. p m sub inductor`` and ``X.. LA LC LB sub inductor3`` and append ``m=``. In the review, a ``.subckt inductor3 LA LB LC`` stopped ngspice with "Too many parameters", and with only the pin count corrected the source of M1b landed on the centre tap.
     - high
     - The subcircuits are ``inductor LA LB SUB`` and ``inductor3 LA LC LB SUB``, in the kit's order, with the substrate pin on the ring ground and no ``m=``. A test netlists one instance of each kind, simulates it and runs the kit's LVS deck on its layout.
     - ``tests/test_netlist.py`` netlists one ``inductor`` and one ``inductor3`` from the kit's symbols with xschem, drops ``m=1`` and simulates them with ``models/inductors.lib`` (L_total and L_half within 5 %); ``signoff``'s lvs runs the kit's deck on ``spiral_2t`` and ``spiral_ct`` and passes
   * - 3
     - LVS cannot see a split ground. Each half of a split ptap ring taps the substrate, and both the kit's deck and ``signoff`` join nets through the substrate, so the two halves extract as one VSS. Unjoined ground pads are what made the chips of "Design of a Low-voltage (0.7 V) Transformer-feedback LNA for Wireless LAN and a UWB LNA for UWB Systems" fail (sections 2.4.3, 3.4.3 and 4.1).
     - high
     - An own ground check requires every VSS port to be joined to the others through metal alone and ignores substrate ties. The planted ground-split fault is aimed at this check rather than at LVS.
     - the ground check and the ground-split fault, not built yet (``critra:check:ground``, ``critra:fault:ground_split``)
   * - 4
     - A shape-by-shape mirror check fails every correct LNA. CN+ and CN- cross on the symmetry axis and the spiral underpasses lie on it, so a strip drawn in TopMetal2 on one side has its image in TopMetal1.
     - medium
     - The mirror check compares instances (position, orientation and parameters) and partner nets. Crossovers lie in crossover windows declared in the parameter set and printed in the report. Two planted faults guard it: one half shifted, and a device moved inside a window.
     - the mirror check with the half-shifted and crossover-moved faults, not built yet (``critra:check:mirror``, ``critra:fault:half_shifted``, ``critra:fault:crossover_moved``)
   * - 5
     - Shorting the outputs does not give a gain failure. With outp and outn on one node Sdd21 is zero and prints as -inf, and a short drawn in the layout alone makes the own extraction differ from the schematic, so the spec rows cannot run. A crash does not count as a catch.
     - medium
     - There are two faults. A short in the layout alone must fail lvs. A short in the sizes file, which both views carry, must fail ``spec:gain``, and the bench prints a finite floor of -100 dB instead of -inf.
     - the two output-short faults, not built yet (``critra:fault:outputs_shorted_layout``, ``critra:fault:outputs_shorted_sizes``)
   * - 6
     - Figures in dB fail as printed. ``signoff`` fails a figure that meets a lone max only by being negative unless the bench lists it under ``as_printed``, so ``s11_max_db`` and ``s12_max_db`` would fail on a good design.
     - medium
     - The sp bench lists ``s11_max_db``, ``s12_max_db`` and ``s22_max_db`` under ``as_printed``.
     - ``signoff run signoff/lna.toml`` judges ``spec:s11`` and ``spec:s12`` as printed and finds both met on the schematic (worst -12.62 dB and -38.98 dB, both at tt)
   * - 7
     - The own TopMetal2 wide-space check would flag every spiral, whose 8 um lines are 3 um apart. The kit runs TM2.bR only outside the IND marker.
     - medium
     - The own check takes the kit's scope and skips TopMetal2 inside the IND marker. Rule tests place a case just inside and just outside the marker.
     - the rule tests of the own wide-space check, not built yet (``critra:rules:wide_space``)
   * - 8
     - The half-turn fault on the degeneration spiral may not fail S11. A 2-turn Ls cut to 1 turn keeps 0.43 of its inductance, and with 15 ohm of gate-inductor loss a re-tuned review model still met S11 at every corner. A 1-turn Ls cannot be halved at all.
     - medium
     - The faulted S11 is simulated at every corner before the patch is committed. Where it still passes, the fault is kept and reported as a miss. The design is not weakened to make the fault visible.
     - the half-turn fault against ``spec:s11`` at every corner, not built yet (``critra:fault:half_turns``)
   * - 9
     - Power exceeds 6 mW at a corner that was not in the set. In the review's bias models, with 3.3 mA at tt, a resistor-fed mirror drew 4.84 mA (6.38 mW) and a constant-gm reference 4.62 mA (6.09 mW) at ff, bcs, 1.32 V and 85 C. The only high-supply corner was cold, while the current rises most when hot.
     - high
     - A fourth locked corner, ``fast_hot`` (ff, bcs, 1.32 V, 85 C), sets the power budget. The plan takes about 3.1 mA at tt with a resistor-fed mirror, which allows at most 4.55 mA at ``fast_hot``. A reference whose current does not climb with temperature and supply would allow more at tt.
     - ``spec:power`` in ``signoff run signoff/lna.toml``, met on the schematic at the four locked corners. The op bench reads 5.37 mW (4.07 mA) at ``fast_hot``, the worst of them. Where ss transistors meet bcs passives the schematic misses the limit (``critra:crossings``). The extracted netlist waits for the layout (``lna:spec:power``)
   * - 10
     - Spiral capacitance kept inside the pi model makes the own extraction fail the ``signoff`` rule that it holds at least half of Magic's wiring capacitance. In the review, Magic counted 242 fF for one 6 nH gate spiral, and the four spirals were estimated at 0.9 to 1.2 pF. A plate-only estimate reached 21 % of Magic's figure.
     - high
     - The model's capacitance is switched off by a model parameter in the extracted netlist, and the own extraction writes the area and fringe capacitance of the spiral metal as wiring. A test holds each spiral net against Magic's figure, and every spiral cell goes through pex.
     - ``tests/test_extract.py`` holds the own extraction's spiral capacitance within 25 % of Magic's figure on three spirals, and pex passes on ``spiral_2t`` and ``spiral_ct`` with ``cmodel=0``. Magic's figure as drawn is cut by the fill-block layers (``critra:pex:magic_nofill``). The LNA's pex waits for its layout (``critra:lna:layout``)
   * - 11
     - The match and gain budgets left out the spirals' own capacitance, which the review put at 50 to 80 fF at each gate against 112 fF of device. With it Lg falls to 4 to 5 nH, Ls rises to 2 to 2.5 nH per side, and the estimated gain drops to 13.0 dB at tt and 12.2 dB at ``slow_hot`` before Cout and extraction losses.
     - medium
     - Lg, Ls and Ld are sized with the spiral capacitance from the first schematic on. The gain margin is 13 dB at tt and 12 dB at ``slow_hot``.
     - ``spec:gain`` in ``signoff run signoff/lna.toml``, met on the schematic at every corner with the spirals' own capacitance and substrate branches in their models. The gain is 15.24 dB at tt and 14.22 dB at ``slow_hot``, the worst ("LNA on the schematic"). The extracted netlist waits for the layout (``lna:spec:gain``)

The review's noise, area and CI estimates closed. With 9 to 12 ohm per gate spiral the estimated NF came to 1.3 to 1.7 dB, a mirror-symmetric floorplan was estimated at 0.30 to 0.35 mm2, and the LNA sign-off at 300 to 400 runs of 0.3 to 0.6 s plus 95 s per two-tone transient. The two tones are kept about 10 MHz apart, because at 1 MHz spacing one transient of the review's model took about 16 minutes. These figures come from outside this repository as well, and ``spec:nf``, ``spec:area`` and the CI time of the LNA sign-off will replace them. The noise bench gives 2.29 to 3.45 dB on the schematic (``signoff sim signoff/lna.toml noise --schematic --samples 0``), and the spiral floorplan alone takes 0.615 mm2 inside its ring (``design/lna/size.py --write``, "LNA on the schematic").

One worry did not hold. Magic sees a spiral as plain metal, which would make every spiral cell fail LVS. ``signoff`` compares a cell whose schematic holds an inductor through the kit's KLayout deck instead, and notes this in its report (``signoff help drawn``). In the review, a probe cell made of the kit's own ``inductor3`` PCell and a ptap passed drc, lvs and pex that way. That probe cell is not part of this repository.

Open cases
----------

The cases below are estimates made on the plan in the same review. All five are built, and their status names the tests and runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - no.
     - case
     - what the design will do
     - status
   * - 1
     - K above 1 shows unconditional stability only together with \|delta\| < 1 or mu > 1, and the common mode has a K row alone. For Scc11 = 1.2, Scc22 = 0.9 and Scc12 Scc21 = -0.6, delta is 1.68 and K is 1.31, which passes, while mu is -0.26. Tuning Rcs and Rcd for K alone can end in such a region.
     - The wide bench prints ``kcc_min`` as the lesser of the common-mode K and the common-mode mu at each frequency, against the same locked limit of 1. The example above becomes a test case.
     - built: ``kcc_min`` of the wide bench is the lesser of the two at each frequency, and ``tests/test_stability.py::test_review_example_as_common_mode`` holds this example (K 1.310, ``kcc_min`` -0.256). On the schematic ``kcc_min`` is set by the common-mode mu at 0.5 GHz at every corner, 1.00144 at least (``signoff run signoff/lna.toml``), while the common-mode K alone is at least 1.876 (``wide.csv`` of the wide bench's runs in ``make lna``)
   * - 2
     - Mutual inductance is modelled only inside a centre-tapped spiral or a transformer. With gate spirals 241 um across and centres about 270 um apart, a dipole estimate gives about 50 pH between Lg (4.5 turns) and a 3 nH, 3-turn Ld. The mirrored layout turns this into differential feedback, which can move \|S11\| by about 0.07 and add an S12 term near -36 dB.
     - The mutual inductance of every pair of placed spirals is computed from the GDS, non-parallel segments included, and the couplings go into the netlist that the LNA benches simulate.
     - the mutual inductance of every pair is built: ``critra.coupling`` sums it filament by filament over the sections of each spiral in a GDS, and ``critra model`` writes the K lines for the benches (``tests/test_coupling.py``, "Spiral model from DC to 20 GHz"). Two ``spiral_2t`` 270 um apart couple by -147 pH (``pytest tests/test_coupling.py -s``). The sizing writes the floorplan of the LNA's spirals and its include (``design/lna/size.py --write``), and the sp bench includes the couplings. Ld sits 200 um from the gate spirals, where they couple by 13.6 pH (k 0.003), and S12 is -38.98 dB at tt on the schematic (``signoff run signoff/lna.toml``). The extracted netlist waits for the layout
   * - 3
     - The Ld tap reaches VDD through Rcd, and the benches use an ideal supply. Rcd of 30 ohm gives about 17 mS of common-mode damping at the drain. A 1 nH supply lead, 73 ohm at 5.8 GHz in the common-mode half circuit, brings that to about 6.7 mS, and the common-mode K of 1.08 could fall to about 0.5.
     - A damped on-chip bypass from VDD to VSS is placed beside Rcd, and the wide bench runs with a stated supply-lead inductance as well as with an ideal supply.
     - built: the bypass is in the cell (Cbyp of 28.0 pF with 5.0 ohm of Rbyp), and the wide bench runs every corner and sample with an ideal supply and through a 1 nH lead. The lead lowers the least common-mode K by 0.22 to 0.26 (``wide.csv`` of ``make lna``) and leaves every row met. ``design/lna/damping_study.py`` shows that the bypass carries this: without it the lead takes the common-mode K to 0.929 (0.683 with Rcd at 10 ohm), while a 3 nH lead or half of Cbyp changes it by less than 0.01 ("LNA on the schematic", section "Common-mode damping and the supply bypass")
   * - 4
     - Spiral resistance is taken at its 5.8 GHz value (9 to 12 ohm) at every frequency. A gate spiral of about 356 squares of TopMetal2 has 3.9 ohm at DC, so below 2 GHz the simulated loss is about twice the real one, and a K of 1.5 can really be near 0.75. The metal also loses about a quarter of its resistance at -40 C, where ``fast_cold`` has high gain.
     - Spiral resistance becomes an R-L ladder fitted from DC to 20 GHz, with the temperature coefficient of the metal. Its 1 GHz value is tested against a separate calculation near the DC resistance.
     - built: a ladder per section fitted to a filament solution of the winding, with the metal's temperature coefficient. ``tests/test_skin.py`` holds its 1 GHz figure against a lone strip's skin depth, ``tests/test_spiralmodel.py`` the fall of R at -40 C, and ``tests/test_inductors_lib.py`` ngspice against Python at 0.5, 1, 5.8 and 20 GHz and at 27 and -40 C ("Spiral model from DC to 20 GHz")
   * - 5
     - Spiral capacitance returns to ideal ground. Under a 241 um spiral a substrate of about 50 ohm cm puts roughly 230 - j430 ohm in series with the 240 fF, so the effective capacitance is nearer 45 fF. If most of it is missing on silicon, Lg ends up about 1 nH too small and \|S11\| reaches about -9.4 dB while the simulated row passes.
     - In both views the spiral's oxide capacitance returns to a local substrate node, with substrate resistance and capacitance from that node to the ring, calculated from the substrate resistivity and the distance to the ring.
     - built: each section's oxide ends on its own substrate node with its share of the branch to the tie, in the schematic model and in the own extraction. ``tests/test_spiralmodel.py`` holds one plate against a hand calculation and ``tests/test_gate_match.py`` the gate spiral's S11 from both views ("Spiral model from DC to 20 GHz")

Second round
------------

After the first landing a second review read the changed plan and these cases, worked them by hand with one ngspice run, and found four more. Their figures are estimates from that review, like those above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 38 16

   * - no.
     - finding
     - severity
     - what the design does
     - covered by
   * - 12
     - Power at ``fast_hot`` fails with the plan's own currents. The limit at 1.32 V is 4.55 mA, and 3.1 mA at tt plus 45 % gives 4.50 mA before the reference branch.
     - high
     - One tt current for every bench, worked back from ``fast_hot`` with the reference branch and a stated margin for Monte Carlo and extraction. With the threshold-referenced bias of "Gate bias of the input pair" that is 3.95 mA in all at tt and 4.09 mA at ``fast_hot``, 10.2 % under the limit. The gain at ``slow_hot`` is run at that current with hot metal resistance.
     - the bias study's table (``python3 design/lna/bias_study.py``) and the sizing's working-back from ``fast_hot``, which stops ``design/lna/size.py --write`` if the bias draws more than 4.091 mA there. On the schematic the op bench reads 3.95 mA in all at tt and 5.37 mW (4.07 mA) at ``fast_hot``, and the gain at ``slow_hot`` is 14.22 dB with the spiral metal's temperature coefficient in the models (``signoff run signoff/lna.toml``). The extracted netlist waits for the layout (``lna:spec:power``, ``lna:spec:gain``)
   * - 13
     - The extracted netlist would put the spiral capacitance back on plain ground, because with the model's capacitance off the substrate node disappears. 240 fF behind 230 - j430 ohm acts like 43 fF, so sizing on 240 fF would leave Lg about 1 nH short on silicon while the row passes.
     - high
     - The own extraction writes the metal inside each spiral's marker along its sections to their substrate nodes, and the branches to the tie stay on. The pex total still counts them.
     - ``tests/test_gate_match.py`` (S11 of ``spiral_2t`` into a fixed load, -2.78 dB from the schematic and -2.76 dB from the extraction), ``tests/test_extract.py``, and pex in ``signoff run signoff/primitives.toml`` (342.1 fF on ``spiral_ct``, its substrate branches included, as ``pytest tests/test_extract.py::test_signed_off_spiral_cells -s`` prints)
   * - 14
     - Coupling and distances to the ring would come from the layout, after sizing and stability are closed. The kit's LVS netlist reader rejects K lines.
     - medium
     - A floorplan of the four spirals and the ring comes with the schematic, and the couplings and ring distances computed from it go into a bench-only include.
     - the coupling, the floorplan with its ring distances and the include are built (``tests/test_coupling.py``, ``tests/test_floorplan.py``, "LNA spiral floorplan"). ``design/lna/size.py --write`` writes the LNA's floorplan and include with Ld 200 um from the gate spirals, and the sp bench includes the couplings with the schematic. The op bench needs none at DC. The floorplan read-back and the include with the extracted netlist wait for the layout (``critra:lna:layout``)
   * - 15
     - One pi section cannot model a gate spiral to 20 GHz. A 4.5 nH gate spiral resonates at 6.8 to 7.5 GHz, and its winding is 0.38 of a wavelength at 20 GHz.
     - medium
     - Each spiral is a chain of sections, one per half ring, each with its own ladder and substrate branch, coupled by the Greenhouse mutuals, and held to a segment-level netlist up to 20 GHz.
     - ``tests/test_spiralmodel.py`` (first self-resonance within 10 % of the segment-level netlist, 1.5 % and 1.1 % apart for the two spiral cells); ``python3 -m critra.spiralmodel --report`` prints every spiral's self-resonance, and ``design/lna/size.py --write`` prints that of each LNA spiral in the sweep and in the chosen design (8.49 GHz for the gate spirals with one end grounded, "LNA on the schematic")

Third round
-----------

After the spiral model landed, a calculation outside this repository found that the kit's plain transistor form flatters NFmin (0.30 dB against 0.61 dB finger by finger in the RF form), and that the noise-optimal 90 um per side misses 10 dB of gain at ``slow_hot`` once the spiral models sit at the gate. The plan then took the RF form finger by finger and a width sweep. A third review read the changed plan, worked cases in ngspice with the kit's models and found four more. Their figures are estimates from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 38 16

   * - no.
     - finding
     - severity
     - what the design does
     - covered by
   * - 16
     - The gain at ``slow_hot`` misses 10 dB at the plan's own bias. The reference calculation held 1.45 mA per side at every corner with an ideal CN. A resistor-fed 1:10 mirror set for 2.9 mA at tt gives 1.35 mA per side at tt, 1.05 mA at ``slow_hot`` and 1.83 mA at ``fast_hot`` (5.18 mW). With the 10-finger replicas as devices the 50 um design then gives 11.7 dB at tt and 10.2 dB at ``slow_hot``, before the 1.2 dB that Rcs and Rcd cost and before the loss of the output match.
     - high
     - The bias is chosen with the width. The threshold-referenced reference of "Gate bias of the input pair" spreads little in gm and gives 2.02 mA per side at ``slow_hot``. The width sweep runs at its currents with the replicas, Rcs, Rcd and the output match in place. Gain is the tightest row.
     - the sweep table of ``design/lna/size.py --write`` (14.68 dB at ``slow_hot`` at 50 um), and ``spec:gain`` at ``slow_hot`` on the schematic, 14.22 dB (``signoff run signoff/lna.toml``). The extracted netlist waits for the layout (``lna:spec:gain``)
   * - 17
     - The match is sized on gate capacitance that the extraction lacks. One 50 um side has 85.0 fF of gate capacitance with ``pre_layout=1`` and 57.9 fF with ``pre_layout=0``, and Magic's extraction of the core at that time added about 11 fF of wiring. A design tuned with ``pre_layout=1`` gives S11 of -7.9 dB over the band at tt on ``pre_layout=0`` with that wiring, and -5.6 dB without it.
     - high
     - M1 and the replicas carry ``pre_layout=0`` in the schematic, and the schematic's benches take the extracted core's wiring from a bench-only include (``design/lna/wiring.py``), which the extracted netlist never takes. The sizing tunes with that include.
     - ``tests/test_core_wiring.py::test_gate_capacitance_with_wiring_against_extraction`` holds the schematic's gate capacitance with the include within 2 % of the extracted core's, and ``spec:s11`` is met at every corner on the schematic with the include, worst -12.62 dB at tt (``signoff run signoff/lna.toml``). S11 of the extracted LNA waits for the layout (``lna:spec:s11``)
   * - 18
     - The two-tone transient no longer fits the time budget. A 10 ns two-tone transient of the 50 um LNA takes 1.8 s in the plain form and 26.6 s finger by finger with the replicas as devices. The plan's 95 s transient becomes about 23 minutes, and the four corners of the iip3 row about 90 minutes.
     - medium
     - The tones are 100 MHz apart, so the products at 5.65 and 5.95 GHz stay in the band and about 30 ns of transient, about 2 minutes a corner, is enough. The iip3 bench states its run time.
     - the iip3 bench's run time in the sign-off report, not built yet (``critra:bench:iip3``)
   * - 19
     - There is no headroom at 0.7 V with a 50 um device. For 1.35 mA per side it needs 0.620 V from gate to source at tt and 0.651 V at ss and 85 C. With 54 mV across Rcs the gate sits at 0.674 V and 0.705 V, above the supply at ss and 85 C. The mirror sized at 1.2 V gives about 1.0 mA in all at 0.7 V, and at 0.5 mA per side S21 is 8.3 dB at tt.
     - low (stretch)
     - The 0.7 V mode keeps the bias sized for 1.2 V, and its three stretch rows are printed with their figures, met or not. No bias of its own for 0.7 V is designed.
     - the three 0.7 V stretch rows of ``signoff run signoff/lna.toml`` on the schematic. The gain is met (worst 10.77 dB at ``slow_hot``), S11 is missed at ``fast_cold`` (-9.98 dB, ``critra:stretch:low_voltage_s11``), and NF is met (worst 3.65 dB at ``slow_hot``, ``signoff sim signoff/lna.toml noise --schematic --samples 0``)

The same review found these sound. In the finger-by-finger RF form the replica tracks Cgd, with cn_ratio 1.004 to 1.005 at all four corners, with ``pre_layout`` 1 and 0, at 50 and 89.6 um. A replica at twice its fingers drives the differential K down to -0.54 to -0.71 near 9.45 GHz at 50 um, so that fault stays visible, while the nominal design keeps K at 8.1 or more and mu at 1.02 or more. Sign-off's LVS merges parallel devices, compares the summed W and L and never compares ``rfmode``. At 50 um the review's input match held -15.5 to -17.2 dB over the band on the schematic, and its gate spiral resonated at 9.45 GHz with one end grounded.
