LNA on the schematic
====================

The LNA is a pseudo-differential common-source stage for 5.8 GHz, with one ``sg13_lv_nmos`` per side and no cascode. The Cgd of each side is cancelled by a replica capacitor from its gate to the other side's drain (CNa from ga to db, CNb from gb to da). Each input is matched to 50 ohm by its gate spiral together with the shared degeneration spiral Ls, and the two drains share the centre-tapped tank Ld, with a series capacitor to each output. This page gives the sizes that the sizing chose and the figures of the schematic at the four locked corners, noise and stability included. The LNA has no layout yet, so no figure here comes from an extracted netlist.

Circuit
-------

The signal path of side a runs from inp through the DC block Cina and the gate spiral Lga to the gate ga of M1a. The source sa sits on one end of Ls and the drain da on one end of Ld, and Couta carries da to outp. Side b is the mirror image. The centre tap of Ls goes to VSS through Rcs and that of Ld to VDD through Rcd. The differential current does not flow in the taps, so the two resistors damp the common mode alone. Cbyp with Rbyp in series is the on-chip supply bypass from VDD to VSS, and Rbyp damps it against the inductance of a supply lead. The gates take their DC voltage from the bias block through the feed resistors XRfa and XRfb.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - notes
   * - inp, inn
     - in
     - 100 ohm differential, DC blocked on chip
   * - outp, outn
     - out
     - 100 ohm differential, DC blocked on chip
   * - VDD
     - supply
     - 1.2 V, 1.08 to 1.32 V over the corners, 0.7 V in the stretch rows
   * - VSS
     - ground
     - one net

The sizes are those of ``design/lna/sizes.toml``. The values are nominal at typical, as ``Cap.value`` and ``Res.value`` in ``critra/lna.py`` compute them from the kit's sheet figures. ``tests/test_size.py`` holds both against the kit's models within 2 % (``test_rppd_value_against_the_kit_model``, ``test_cmim_value_against_the_kit_model``).

.. list-table:: Devices
   :header-rows: 1

   * - instance
     - kit device
     - size
     - value
   * - M1a, M1b
     - ``sg13_lv_nmos``
     - 20 fingers of 2.5 um, L 0.13 um, 50 um per side
     -
   * - CNa, CNb
     - ``sg13_lv_nmos``, drain and source joined
     - 10 fingers of 2.5 um, L 0.13 um
     -
   * - XLga, XLgb
     - ``inductor``
     - see the spiral table
     -
   * - XLs, XLd
     - ``inductor3``
     - see the spiral table
     -
   * - Cina, Cinb
     - ``cap_cmim``
     - two units of 48.27 x 48.27 um each
     - 7.01 pF
   * - Couta, Coutb
     - ``cap_cmim``
     - 11.39 x 11.39 um
     - 196 fF
   * - Rcs
     - ``rppd``
     - w 10 um, l 0.5 um
     - 20.0 ohm
   * - Rcd
     - ``rppd``
     - w 10 um, l 0.885 um
     - 30.0 ohm
   * - Cbyp
     - ``cap_cmim``
     - six units of 55.725 x 55.725 um
     - 28.0 pF
   * - Rbyp
     - ``rppd``
     - w 60 um, l 0.885 um
     - 5.0 ohm
   * - XRfa, XRfb
     - ``rppd``
     - w 0.5 um, l 10 um
     - 5.22 kohm
   * - bias block
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd``
     - the ``[bias]`` table
     - see "Gate bias of the input pair"

The core cell ``lna_core`` holds M1a, M1b and the replicas in ABBA order with two dummy fingers at each end. The sizing tunes only the three spirals, Cin and Cout. Rcs, Rcd, Cbyp and Rbyp keep their first values from the plan, and the damping study under "Common-mode damping and the supply bypass" shows what each of them does to stability.

All spirals are octagons on TopMetal2 with 3 um space. L, Q and the first self-resonance are given for the drive each spiral sees in the LNA, as ``design/lna/size.py --write`` printed them.

.. list-table:: Spirals (``design/lna/size.py --write``)
   :header-rows: 1

   * - spiral
     - turns
     - width (um)
     - od (um)
     - drive
     - L at 5.8 GHz (nH)
     - Q at 5.8 GHz
     - first self-resonance (GHz)
   * - Lga, Lgb
     - 2
     - 8
     - 233.2
     - single-ended
     - 8.43
     - 6.5
     - 8.49
   * - Ls
     - 1, tapped
     - 10
     - 174.7
     - differential
     - 1.04
     - 14.5
     - 38.61
   * - Ld
     - 2, tapped
     - 8
     - 225.5
     - differential
     - 6.11
     - 12.5
     - 10.55

Transistor form in the schematic
--------------------------------

Every bench simulates M1 and the replicas one RF-form instance per finger with ``pre_layout=0`` ("Transistor forms and the core's wiring"). In the schematic each of them is an xschem instance array of the kit's ``sg13_lv_nmos`` symbol (``M1a[19:0]``, ``CNa[9:0]``), so xschem writes one instance per finger. The kit's symbol writes neither ``rfmode`` nor ``pre_layout``, so each array carries a ``format`` of its own that adds them::

    format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode pre_layout=@pre_layout"

The instance sets ``rfmode=1`` and ``pre_layout=0``. LVS will still match the drawn device. It merges parallel devices before it compares them, compares the summed W and L and never compares ``rfmode``, so 20 instances of 2.5 um match one drawn device of 20 fingers per side. The third review round checked this (Design review, "Third round").

The core cell's own schematic writes ``rfmode=1`` as well, so signoff simulates the extracted fingers of ``lna_core`` in the RF form, as the LNA's benches do. The replica row of the core then reads:

.. list-table:: cn_ratio of 10 replica fingers on 20 of M1 (locked row 0.9 to 1.1)
   :header-rows: 1

   * - netlist
     - cn_ratio over the four corners
     - run
   * - extracted core, RF form
     - 0.968 to 0.981
     - ``signoff run signoff/primitives.toml``, spec table
   * - schematic, one RF-form instance per finger, 0.634 V on the gates
     - 1.005
     - ``python3 design/lna/cn_study.py --fingers 10 10 --vg 0.5 0.634``
   * - schematic, the three plain forms, 0.634 V on the gates
     - 0.996 to 1.035
     - the same command

Bias
----

The gates are biased by the threshold-referenced reference of "Gate bias of the input pair", chosen because the gm of M1 spreads little over the corners with it. The sizing starts from the currents it gives with M1 at 20 fingers:

.. list-table:: Bias per corner (``design/lna/size.py --write``, from the bias study)
   :header-rows: 1

   * - corner
     - per side (mA)
     - gm per side (mS)
     - supply (mA)
     - power (mW)
   * - tt
     - 1.888
     - 15.49
     - 3.949
     - 4.738
   * - slow_hot
     - 2.018
     - 14.89
     - 4.202
     - 4.538
   * - fast_cold
     - 1.579
     - 14.80
     - 3.338
     - 4.406
   * - fast_hot
     - 1.959
     - 14.86
     - 4.088
     - 5.397

Among the locked corners the power limit of 6 mW binds at fast_hot, where 1.32 V allows 4.545 mA. We keep 10 % of that for Monte Carlo and extraction, which leaves 4.091 mA. The reference draws 4.088 mA there, and that sets 3.949 mA at tt, reference branch included. The sizing stops with an error if the bias draws more than the margin allows at fast_hot. The whole cell draws within 1 % of the study's supply current at every corner (see the figures below), and 5.37 mW at fast_hot, 10.5 % under the limit. At ss transistors with bcs passives the schematic misses the limit.

Sizing
------

``design/lna/size.py`` sizes the stage in two passes.

The sweep takes M1 from 40 to 120 um per side. At each width it reads one side's Cgg, Cgd, gm and Cdd at tt from an .op and a 5.8 GHz .ac of the pair with its replicas, and sets first values of the three spirals and of Cin and Cout from design equations. It then tunes the outer diameters of Lg, Ls and Ld and the values of Cin and Cout on the whole cell in ngspice at tt and slow_hot. The tuning runs Nelder-Mead on all five values, then on the output pair and the input three in turn, because the neutralised stage is nearly unilateral. Its cost is the least gain over the corners plus 2 per dB of S11 above -13 dB and 0.5 per dB of S22 above -10 dB. The S11 aim leaves room for extraction and mismatch. In the sweep the bias is an ideal current into the mirror device, set at each corner to the current per side that the reference gives there, and the core's wiring is the extracted include scaled to the finger count.

The refinement tunes the chosen width again at all four corners, with the cell's own reference, the core's wiring extracted at that width and the couplings of the spiral floorplan.

The sizing judges NF with its own .noise, which drives the LNA as deck A of the noise bench does (see "Noise" below) but at 5 points over the band. The two agree at every corner to the two decimals the tables show. ``tests/test_size.py::test_noise_figure_of_a_matched_pad`` holds the sizing's NF of a matched pad at tt and slow_hot within 0.02 dB of 1 + (L - 1) T / 290 K.

Width sweep
-----------

The sweep ran at the bias's currents, 1.888 mA per side at tt and 2.018 mA at slow_hot. Both tables are from ``design/lna/size.py --write``. The core's figures are for one side at tt. Each spiral's L is taken at 5.8 GHz as it is driven in the LNA (Lg single-ended, Ls and Ld differential).

.. list-table:: Core and spirals over width
   :header-rows: 1

   * - W (um)
     - fingers
     - Cgg (fF)
     - Cgd (fF)
     - gm (mS)
     - Cdd (fF)
     - Lg (nH)
     - Ls (nH)
     - Ld (nH)
     - self-resonance Lg / Ls / Ld (GHz)
   * - 40
     - 16
     - 61.8
     - 23.7
     - 14.35
     - 46.9
     - 9.82
     - 1.33
     - 7.19
     - 8.1 / 31.7 / 9.8
   * - 50
     - 20
     - 77.5
     - 28.4
     - 15.54
     - 58.6
     - 8.09
     - 0.95
     - 6.52
     - 8.6 / 41.3 / 10.2
   * - 60
     - 24
     - 90.4
     - 32.9
     - 16.53
     - 70.3
     - 7.03
     - 1.21
     - 6.07
     - 9.1 / 34.2 / 10.9
   * - 70
     - 28
     - 105.5
     - 37.3
     - 17.37
     - 82.1
     - 6.18
     - 1.10
     - 5.42
     - 9.6 / 36.8 / 11.5
   * - 90
     - 36
     - 128.3
     - 45.7
     - 18.77
     - 105.5
     - 5.18
     - 1.29
     - 4.58
     - 10.4 / 32.5 / 12.7
   * - 120
     - 48
     - 171.3
     - 57.7
     - 20.48
     - 140.7
     - 4.49
     - 1.60
     - 3.91
     - 10.9 / 27.5 / 14.0

.. list-table:: Figures over width, tuned at tt and slow_hot
   :header-rows: 1

   * - W (um)
     - S21 tt (dB)
     - S21 slow_hot (dB)
     - S11 tt (dB)
     - S11 slow_hot (dB)
     - NF tt (dB)
     - NF slow_hot (dB)
   * - 40
     - 15.22
     - 14.18
     - -14.23
     - -14.66
     - 3.10
     - 3.63
   * - 50
     - 15.65
     - 14.68
     - -13.06
     - -13.89
     - 2.80
     - 3.30
   * - 60
     - 15.15
     - 14.26
     - -13.68
     - -13.98
     - 2.59
     - 3.07
   * - 70
     - 14.92
     - 14.08
     - -13.01
     - -13.33
     - 2.44
     - 2.90
   * - 90
     - 13.70
     - 12.93
     - -13.00
     - -13.50
     - 2.30
     - 2.74
   * - 120
     - 11.99
     - 11.28
     - -9.59
     - -10.00
     - 2.04
     - 2.43

The sizing takes the width with the most gain at slow_hot among those that meet S11 (-10 dB) and NF (4.5 dB) at tt and slow_hot. 120 um misses S11 at tt, and of the rest 50 um has the most gain at slow_hot, 14.68 dB. Gain is the tightest row, while NF keeps more than 1 dB in hand at every width, so at slow_hot we give up the 0.56 dB of NF that 90 um would save for 1.75 dB of gain.

The plan's reference calculation gave 11.6, 10.4 and 8.9 dB at slow_hot at 50, 70 and 90 um, and 5.2 dB at 120 um. It held a constant 1.45 mA per side with an ideal CN and an ideal output match. Our sweep gives 14.68, 14.08, 12.93 and 11.28 dB at those widths, with the replicas as devices, Rcs, Rcd and the output match in place, but at the bias's currents (1.6 to 2.0 mA per side over the corners, 2.02 mA at slow_hot). Above 50 um the gain falls with width in both. An earlier exploration swept at a constant 1.45 mA per side but was not kept, so we have no figures of our own at the plan's current, and the gap between the two cannot be split into current and the rest.

Floorplan
---------

The spirals are placed as in "LNA spiral floorplan", except that Ld sits 200 um from the gate spirals (``DRAIN_CLEARANCE`` in ``design/lna/size.py``). The first refinement had Ld at the default 10 um, where it coupled to both gate spirals with k 0.022 and the mirror image turned that into differential feedback. That run, which is not kept, gave S12 of -17.8 dB and S22 of -1.6 dB at tt. At 200 um k falls to 0.003, at the cost of a ring of 646.40 x 952.09 um (0.615 mm2 inside it).

.. list-table:: Couplings of the LNA's spirals as placed (``design/lna/size.py --write``)
   :header-rows: 1

   * - pair
     - M (pH)
     - k
   * - Lga, Lgb
     - 41.35
     - 0.00877
   * - Lga, Ls
     - -21.91
     - -0.00985
   * - Ls, Lgb
     - 21.91
     - 0.00985
   * - Lga, Ld
     - -13.62
     - -0.00297
   * - Ld, Lgb
     - 13.62
     - 0.00297
   * - Ld, Ls
     - -1.35
     - -0.00062

The spirals' centres are Lga (-179.6, 0), Lgb (179.6, 0), Ls (0, -244.11) and Ld (0, 453.88) um, each 25 um from the ring. The sizing writes the floorplan and the couplings include, and the sp bench includes the couplings with the core's wiring.

Figures at every corner
-----------------------

The table is the refined design on the schematic, with the cell's own reference, the extracted core's wiring and the spiral couplings. Gain is Sdd21 at 5.8 GHz, the S-parameters are the worst over 5.6 to 6.0 GHz, and the imbalance is the difference of \|S31\| and \|S41\| at 5.8 GHz with inp driven alone.

.. list-table:: The schematic at the locked corners
   :header-rows: 1

   * - corner
     - gain (dB)
     - S11 (dB)
     - S12 (dB)
     - S22 (dB)
     - imbalance (dB)
     - supply (mA)
     - power (mW)
     - NF (dB)
   * - limit
     - at least 10
     - at most -10
     - at most -25 at tt
     - at most -10, stretch
     - at most 0.5, stretch
     -
     - at most 6
     - at most 4.5
   * - tt
     - 15.24
     - -12.62
     - -38.98
     - -8.44
     - 1.93
     - 3.948
     - 4.74
     - 2.84
   * - slow_hot
     - 14.22
     - -12.74
     - -40.03
     - -6.85
     - 2.30
     - 4.240
     - 4.58
     - 3.33
   * - fast_cold
     - 15.63
     - -12.71
     - -37.58
     - -6.87
     - 1.58
     - 3.307
     - 4.36
     - 2.29
   * - fast_hot
     - 14.62
     - -12.89
     - -39.05
     - -8.70
     - 1.76
     - 4.070
     - 5.37
     - 3.45

Gain, S11, S12, S22 and imbalance are from ``signoff sim signoff/lna.toml sp --schematic --samples 0``, supply and power from ``signoff sim signoff/lna.toml op --schematic --samples 0``, and NF from ``signoff sim signoff/lna.toml noise --schematic --samples 0``. The sizing's own runs of the same design print the same S-parameters and supply current to the digits they show. In the 40 fixed-seed Monte Carlo samples of ``signoff run signoff/lna.toml`` at tt, S12 is at worst -38.80 dB (sample 15) and the imbalance 1.95 dB (sample 14).

.. list-table:: At a 0.7 V supply, stretch (``signoff sim signoff/lna.toml sp --schematic --samples 0`` and the same for ``noise``)
   :header-rows: 1

   * - corner
     - gain (dB)
     - S11 (dB)
     - NF (dB)
   * - tt
     - 12.58
     - -11.63
     - 3.04
   * - slow_hot
     - 10.77
     - -11.15
     - 3.65
   * - fast_cold
     - 14.09
     - -9.98
     - 2.37
   * - fast_hot
     - 12.91
     - -11.82
     - 3.56

The 0.7 V runs keep the bias sized for 1.2 V.

Noise
-----

The noise bench is a command bench of ``signoff/lna.toml`` (``python3 -m critra.noise bench``). At each corner it writes three decks into its run folder, each with the corner's header and the ``lna`` netlist that signoff hands it, and the LNA's two benches also take the core's wiring and the spiral couplings. The LNA instance is ``xdut`` with VDD at ``{vdd}`` and VSS at 0.

.. list-table:: Decks of the noise bench
   :header-rows: 1

   * - deck
     - what it runs
     - prints
   * - A
     - .noise of v(outp,outn) from 5.6 to 6.0 GHz in 21 points. A noiseless 1 V drive is split into +0.5 and -0.5 V by two E sources, each feeding inp or inn through 50 ohm, and each output is loaded by 50 ohm with ``noisy=0``. An .op comes first.
     - ``nf_max_db``, ``nf_max_ghz``, and ``ga_v``, ``sa_v``, ``da_v`` (the gate, source and drain of M1a)
   * - B
     - .sp with noise on, the LNA as a two-port between two 100 ohm ports, each through an ideal 1:1 balun
     - ``nf_sp_max_db``, ``nf_methods_dev_db`` (largest difference from deck A over the band)
   * - C
     - .sp with noise on M1 of one side alone, 20 ``rfmode=1`` fingers as in the LNA (w, l and the count from ``[M1]`` of the sizes file), at deck A's gate, source and drain voltages through ideal bias tees, bulk at 0, between 50 ohm ports
     - ``nfmin_db`` at 5.8 GHz and ``side_ma``, its drain current

NF is defined with the source at 290 K, but ngspice holds every resistor at the corner's temperature. Deck A therefore runs .noise twice, once with the source resistors noisy and once with ``noisy=0`` (``alterparam`` and ``reset`` on one parameter), and takes the source's share of the output noise back to 290 K::

    NF = 10 log10(1 + own / (source * 290 K / T)),  source = total - own

with the spectra squared. A run in which the source adds no noise is refused. A resistor's own ``temp=`` does not do this in ngspice 45, where a matched 6.02 dB pad at 290 K read 5.73 dB with it. The NF and NFmin of .sp are taken with the source at the circuit's temperature, so a matched 6 dB pad reads 6.000 dB at ``.temp 85``. Decks B and C refer each point to 290 K with F = 1 + (F_T - 1) T / 290 K.

In deck B's baluns an E source sets the voltage across the floating pair of pins and an F source returns the pair's current to the port. Two 1 Gohm resistors with ``noisy=0`` give the DC-blocked pins a level. ``tests/test_noise.py`` holds a 6.02 dB pad's S21 through the baluns at 0.5, and its NF by both methods at its loss at 16.85 C and at 1 + 3 T / 290 K at 85 C, within 0.001 dB.

A netlist without ``xdut.ga``, ``xdut.sa`` and ``xdut.da``, such as the tests' pad, prints the figures of decks A and B and then stops with exit 1 and the missing nodes named, so ``nfmin_db`` is never printed in place of a measurement. ``--includes`` with no file leaves out the core's wiring and the couplings, which reach nodes of the LNA alone.

.. list-table:: Noise on the schematic (``signoff sim signoff/lna.toml noise --schematic --samples 0``)
   :header-rows: 1

   * - corner
     - NF, .noise (dB)
     - NF, .sp (dB)
     - difference (dB)
     - NFmin of M1 at 5.8 GHz (dB)
     - M1 current per side (mA)
   * - tt
     - 2.8364
     - 2.8364
     - 0.0000
     - 0.3393
     - 1.8874
   * - slow_hot
     - 3.3253
     - 3.3253
     - 0.0000
     - 0.4095
     - 2.0366
   * - fast_cold
     - 2.2909
     - 2.2909
     - 0.0000
     - 0.2826
     - 1.5632
   * - fast_hot
     - 3.4515
     - 3.4515
     - 0.0000
     - 0.4113
     - 1.9498

The NF is worst at 6.0 GHz at every corner, and it is the sizing's figure to the two decimals shown there. The two methods agree within 0.0001 dB. Note that both run ngspice's noise models of the same devices, so their agreement shows that the bench's source, terminations and temperature handling are right, not that the kit's noise models are. The worst NF lies 2.0 to 3.1 dB above NFmin at 5.8 GHz, and no run here splits that between the gate spirals, Ls, the bias and the output. The plan expected NFmin of about 0.5 dB at 1.45 mA per side, and we read 0.34 dB at the bias's 1.89 mA at tt. ``design/lna/nfmin_study.py`` runs deck C at tt at a set drain current, with the source and drain at the LNA's tt voltages and the gate found by bisection. The gap is the kit's ``pre_layout`` switch, not the current. At 1.45 mA the RF form reads 0.367 dB with ``pre_layout=0``, as in the LNA, and 0.521 dB with ``pre_layout=1``, and the plain form 0.236 and 0.314 dB. The plan's figures of 0.5 and 0.3 dB match the second pair, which carries the extra gate capacitance of an unextracted schematic. At 1.89 mA the study gives 0.339 dB, the bench's figure. A run takes about 3 s a corner, and the four corners with the four 0.7 V runs took 21 to 26 s with ``-j 1``.

.. list-table:: NF against frequency (``noise.csv`` of each corner's run, ``make lna``)
   :header-rows: 1

   * - corner
     - NF at 5.6 GHz (dB)
     - NF at 5.8 GHz (dB)
     - NF at 6.0 GHz (dB)
     - NFmin of M1, 5.6 to 6.0 GHz (dB)
   * - tt
     - 2.616
     - 2.702
     - 2.836
     - 0.328 to 0.351
   * - slow_hot
     - 3.090
     - 3.180
     - 3.325
     - 0.396 to 0.423
   * - fast_cold
     - 2.092
     - 2.169
     - 2.291
     - 0.273 to 0.292
   * - fast_hot
     - 3.205
     - 3.301
     - 3.451
     - 0.397 to 0.425

NF rises by 0.15 to 0.25 dB across the band at every corner, and the .sp method agrees with .noise to 2e-6 dB at each of these points. ``make lna`` also plots both methods and NFmin into ``build/lna/noise.png``.

The RF form's share is shown by ``python3 -m critra.noise study``, which runs decks A and C at tt once as the schematic stands and once with M1 in the plain form. It writes the plain form into ``build/lna/noise_study/plain/lna.spice`` by turning ``rfmode=1`` into ``rfmode=0`` on the 40 XM1a and XM1b lines of ``build/lna/lna.spice``, and the replicas stay in the RF form. The lone device is biased at each form's own operating point.

.. list-table:: M1's form at tt (``python3 -m critra.noise study``)
   :header-rows: 1

   * - form of M1
     - NF, worst over the band (dB)
     - NFmin of M1 at 5.8 GHz (dB)
   * - RF, one instance per finger
     - 2.8364
     - 0.3393
   * - plain
     - 2.7835
     - 0.2169

The RF form's gate resistance and its other RF terms thus cost 0.05 dB of the LNA's NF and 0.12 dB of NFmin at tt.

Every run of the bench writes ``noise.csv`` (frequency, NF by both methods and NFmin over the band) into its run folder. The plot of NF against frequency at the four corners is drawn from those files::

    python3 -m critra.noise plot --output build/lna/noise.png build/signoff/lna.sim.noise/spec/noise/{tt,slow_hot,fast_cold,fast_hot}

Stability
---------

The wide bench (``design/lna/wide.sp``) runs the four 50 ohm ports of the sp bench from 0.5 to 20 GHz in 25 MHz steps, twice. The first run has an ideal supply and the second feeds VDD through a 1 nH lead outside ``lna``. A 1 uohm resistor across the lead gives the first run, and ``alterparam`` lifts it to 1 Tohm for the second, so both runs are one sample with the same mismatch. ``python3 -m critra.rf wide`` converts both four-ports to mixed mode and takes Rollett's K and Edwards and Sinsky's mu of the differential two-port (Sdd), and the same two of the common-mode two-port (Scc). Every figure is the least over the band and over the two runs:

.. list-table:: Figures of the wide bench
   :header-rows: 1

   * - figure
     - row
     - what it is
   * - ``k_min``
     - k, k_mismatch
     - K of Sdd
   * - ``mu_min``
     - mu
     - mu of Sdd
   * - ``kcc_min``
     - k_common, k_common_mismatch
     - the lesser of K and mu of Scc at each frequency

K above 1 alone does not make a two-port unconditionally stable, and the review's example shows why the common mode takes mu as well. With Scc11 = 1.2, Scc22 = 0.9 and Scc12 Scc21 = -0.6, K is 1.31 and mu is -0.26, so ``kcc_min`` is -0.26 and fails its row. ``tests/test_stability.py::test_review_example_as_common_mode`` holds this case. The same file holds K and mu of a matched attenuator, a series resistor and an unmatched L pad against their closed forms, and the least-value picks with the least at either end of the band and in either run. K and mu are clipped to 1e6, and a two-port whose S12 S21 is exactly zero reads 1e6 only if both its reflections are below 1.

The specification has no sample count on k_common, while the plan holds ``kcc_min`` in every Monte Carlo sample. ``signoff/lna.toml`` therefore adds its own row, k_common_mismatch, on 40 fixed-seed samples at tt.

.. list-table:: Stability on the schematic (``signoff run signoff/lna.toml``; the least over 0.5 to 20 GHz and both supply runs)
   :header-rows: 1

   * - corner
     - k_min
     - mu_min
     - kcc_min
     - common-mode K alone
   * - tt
     - 5.6799 at 7.325 GHz
     - 1.000099 at 0.5 GHz
     - 1.001843 at 0.5 GHz
     - 1.876 at 5.90 GHz, lead
   * - slow_hot
     - 6.9390 at 7.300 GHz
     - 1.000144 at 0.5 GHz
     - 1.002339 at 0.5 GHz
     - 1.901 at 5.80 GHz, lead
   * - fast_cold
     - 4.5444 at 7.400 GHz
     - 1.000061 at 0.5 GHz
     - 1.001442 at 0.5 GHz
     - 1.966 at 6.00 GHz, lead
   * - fast_hot
     - 6.5190 at 7.400 GHz
     - 1.000097 at 0.5 GHz
     - 1.001440 at 0.5 GHz
     - 2.163 at 5.80 GHz, lead
   * - 40 samples at tt
     - 5.5594 to 5.7846
     -
     - 1.001824 to 1.0019
     -

The common-mode K alone is the least of ``kc_ideal`` and ``kc_lead`` in each run's ``wide.csv`` (the runs of ``make lna``), and the damping study below reads the same. Every row holds at every corner and in every sample. K is least near 7.35 GHz, between the band and the gate spirals' self-resonance at 8.49 GHz. Both mu figures are least at 0.5 GHz, the lowest frequency of the bench, and only 1e-4 to 2e-3 above 1 there. This is not a loss of stability. Behind the DC blocks (7.0 pF at the inputs and 196 fF at the outputs) the ports are nearly lossless at 0.5 GHz, with \|Sdd22\| at 0.9999, and mu tends to 1 from above as a two-port becomes lossless. Mu is printed with six decimals for that reason. The differential mu climbs slowly from there, to 1.002 to 1.004 at 2 GHz and 1.03 to 1.07 at 4 GHz, peaks at 2.6 to 4.1 in the band, where both ports are matched, and stays at 1.03 or more up to 20 GHz. The common-mode mu rises from 1.005 at 1 GHz to 1.6 and more above 12 GHz. The ideal-supply run gives the least K and mu at every corner, and the lead lowers the common-mode K in the band by 0.22 to 0.26.

.. list-table:: K and mu against frequency, the lesser of the two supply runs (``python3 -m critra.rf stability --table``, from the runs of ``make lna``)
   :header-rows: 1

   * - corner
     - GHz
     - K
     - mu
     - common-mode K
     - common-mode mu
   * - tt
     - 0.5
     - 1269.9
     - 1.0001
     - 5.042
     - 1.0018
   * - tt
     - 2
     - 74.064
     - 1.0027
     - 3.329
     - 1.0242
   * - tt
     - 5.8
     - 7.225
     - 3.1194
     - 1.878
     - 1.0713
   * - tt
     - 7.35
     - 5.680
     - 1.1600
     - 2.318
     - 1.1241
   * - tt
     - 10
     - 12.222
     - 1.0644
     - 12.175
     - 1.4210
   * - tt
     - 20
     - 18.462
     - 1.0380
     - 10.010
     - 1.6820
   * - slow_hot
     - 0.5
     - 1784.7
     - 1.0001
     - 4.720
     - 1.0023
   * - slow_hot
     - 2
     - 94.921
     - 1.0039
     - 3.278
     - 1.0300
   * - slow_hot
     - 5.8
     - 8.698
     - 2.6661
     - 1.901
     - 1.0832
   * - slow_hot
     - 7.35
     - 6.942
     - 1.1730
     - 2.389
     - 1.1452
   * - slow_hot
     - 10
     - 15.003
     - 1.0748
     - 12.581
     - 1.4702
   * - slow_hot
     - 20
     - 21.268
     - 1.0451
     - 10.243
     - 1.6863
   * - fast_cold
     - 0.5
     - 931.1
     - 1.0001
     - 5.770
     - 1.0014
   * - fast_cold
     - 2
     - 59.132
     - 1.0017
     - 3.610
     - 1.0195
   * - fast_cold
     - 5.8
     - 5.905
     - 2.6100
     - 1.972
     - 1.0650
   * - fast_cold
     - 7.35
     - 4.545
     - 1.1391
     - 2.379
     - 1.1100
   * - fast_cold
     - 10
     - 9.718
     - 1.0516
     - 12.350
     - 1.3691
   * - fast_cold
     - 20
     - 15.561
     - 1.0309
     - 10.155
     - 1.6695
   * - fast_hot
     - 0.5
     - 1727.1
     - 1.0001
     - 5.702
     - 1.0014
   * - fast_hot
     - 2
     - 93.442
     - 1.0025
     - 3.660
     - 1.0196
   * - fast_hot
     - 5.8
     - 8.428
     - 4.0950
     - 2.163
     - 1.0733
   * - fast_hot
     - 7.35
     - 6.520
     - 1.1863
     - 2.704
     - 1.1253
   * - fast_hot
     - 10
     - 13.489
     - 1.0634
     - 13.958
     - 1.3801
   * - fast_hot
     - 20
     - 18.938
     - 1.0353
     - 10.948
     - 1.6875

``make lna`` plots K and mu of both modes at the four corners and both supply runs into ``build/lna/stability.png``::

    python3 -m critra.rf stability --output build/lna/stability.png build/signoff/lna.sim.wide/spec/wide/{tt,slow_hot,fast_cold,fast_hot}

Common-mode damping and the supply bypass
-----------------------------------------

Rcs, Rcd, Cbyp and Rbyp kept the plan's first values through the sizing (20 ohm, 30 ohm, 28 pF and 5 ohm). ``design/lna/damping_study.py`` runs the wide bench itself at the four corners with one of them changed at a time, and reads gain and S11 from the ideal-supply run on the bench's 25 MHz grid. A changed Rcs also moves the reference's copy of the Rcs drop, so the current per side stays as sized.

.. list-table:: Damping study, worst corner of each figure (``PDK=ihp-sg13g2 build/venv/bin/python design/lna/damping_study.py``)
   :header-rows: 1

   * - variant (Rcs / Rcd / Rbyp in ohm, Cbyp in pF)
     - k_min
     - kcc_min
     - common-mode K alone
     - gain at slow_hot (dB)
     - S11 worst (dB)
   * - as sized (20.0 / 30.0 / 5.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 1.876 at 5.9 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - Rcd 2 ohm (20.0 / 2.0 / 5.0, 28.00)
     - 4.453
     - 1.0002 at 0.5 GHz
     - 5.144 at 6.925 GHz, fast_cold, ideal supply
     - 14.42
     - -12.38
   * - Rcd 10 ohm (20.0 / 10.0 / 5.0, 28.00)
     - 4.479
     - 1.0006 at 0.5 GHz
     - 3.448 at 6.175 GHz, tt, lead supply
     - 14.37
     - -12.45
   * - Rcd 20 ohm (20.0 / 20.0 / 5.0, 28.00)
     - 4.512
     - 1.0011 at 0.5 GHz
     - 2.405 at 6 GHz, tt, lead supply
     - 14.29
     - -12.53
   * - Rcs 10 ohm (10.0 / 30.0 / 5.0, 28.00)
     - 4.465
     - 1.0014 at 0.5 GHz
     - 1.631 at 5.675 GHz, tt, lead supply
     - 14.35
     - -12.62
   * - Rcs 30 ohm (30.0 / 30.0 / 5.0, 28.00)
     - 4.604
     - 1.0015 at 0.5 GHz
     - 2.096 at 6.05 GHz, tt, lead supply
     - 14.04
     - -12.55
   * - Rcs 40 ohm (40.0 / 30.0 / 5.0, 28.00)
     - 4.659
     - 1.0015 at 0.5 GHz
     - 2.296 at 6.175 GHz, tt, lead supply
     - 13.86
     - -12.41
   * - Rbyp 1 ohm (20.0 / 30.0 / 1.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 2.065 at 5.95 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - Rbyp 2 ohm (20.0 / 30.0 / 2.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 2.014 at 5.925 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - Rbyp 10 ohm (20.0 / 30.0 / 10.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 1.696 at 5.85 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - Rbyp 20 ohm (20.0 / 30.0 / 20.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 1.468 at 5.825 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - half Cbyp (20.0 / 30.0 / 5.0, 14.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 1.877 at 5.875 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - lead 3 nH (20.0 / 30.0 / 5.0, 28.00)
     - 4.544
     - 1.0014 at 0.5 GHz
     - 1.886 at 5.9 GHz, tt, lead supply
     - 14.22
     - -12.62
   * - no bypass (20.0 / 30.0 / 5.0, 0.01)
     - 4.544
     - 0.9288 at 6.275 GHz
     - 0.929 at 6.275 GHz, fast_cold, lead supply
     - 14.22
     - -12.62
   * - no bypass, Rcd 10 ohm (20.0 / 10.0 / 5.0, 0.01)
     - 4.479
     - 0.2500 at 4.775 GHz
     - 0.683 at 6.05 GHz, fast_cold, lead supply
     - 14.37
     - -12.45

The common mode is stable with every damping value tried, as long as the bypass is in place. Removing the bypass lets the 1 nH lead take the common mode below 1 (0.929 near 6.3 GHz at fast_cold), which is the failure of the review's finding 1, and a smaller Rcd makes it worse (0.25 at 10 ohm). With the bypass in place Rcd works the other way. It adds to the common-mode load at the drains, and the common-mode K in the band rises from 1.88 at 30 ohm to 5.1 at 2 ohm, with 0.2 dB more gain. Rcs raises the common-mode K by about 0.22 per 10 ohm and costs about 0.16 dB of gain per 10 ohm. Rbyp of 1 to 2 ohm gives the most common-mode K in the band, and above 5 ohm it falls, to 1.47 at 20 ohm. A 3 nH lead or half the bypass capacitance changes nothing that shows.

We keep the values as sized. Every stability row holds with margin at every corner, and the gain and match rows are unchanged. A lower Rcd would buy common-mode margin and up to 0.1 V of drain headroom (3.8 mA through 28 ohm less), but it leaves the common mode to the bypass alone, and it moves the drains' DC level and with it their capacitance, so it needs a new sizing run. It is the first lever for the 0.7 V mode.

What is missing
---------------

``signoff run signoff/lna.toml`` meets gain, S11, NF, K, mu and the common-mode kcc_min at every corner, power at the four locked corners, S12 at tt, K, kcc_min and S12 in 40 samples at tt, and the stretch rows low_voltage_gain, low_voltage_nf and s12_corners, all on the schematic. Every other row is missed or not measured:

.. list-table::
   :header-rows: 1

   * - row
     - status
     - reason
   * - s22 (stretch)
     - missed, -6.85 dB at slow_hot
     - The series Cout and the shunt Ld match the middle of the band only, and the tuning weighs S22 below gain.
   * - imbalance (stretch)
     - missed, 1.95 dB in 40 samples at tt
     - With inp driven alone half of the drive is common mode, and the pseudo-differential stage has no tail to reject it.
   * - low_voltage_s11 (stretch)
     - missed, -9.98 dB at fast_cold at 0.7 V
     - The bias was not set for 0.7 V (Design review, finding 19).
   * - power at the crossings
     - missed where ss transistors meet bcs passives
     - The reference's current is an n threshold across an rppd, which both raise, and the locked corners pair ss with wcs.
   * - sp_vs_ac
     - not measured
     - The spac bench is not built.
   * - iip3 (stretch)
     - not measured
     - The two-tone bench is not built.
   * - area (stretch)
     - not measured
     - There is no layout. The spiral floorplan alone takes 0.615 mm2 inside its ring, against a goal of 0.4 mm2 for the whole LNA.

The LNA is not laid out, so signoff's drc, lvs and pex of ``lna`` have nothing to judge, and no row is met on an extracted netlist. The verdict can therefore be no better than open. ``signoff/pending`` lists each of these with its key.

Running it again
----------------

The sizing takes about 20 minutes on three cores. Without ``--write`` it prints the bias and the sweep and changes no committed file. After it, the schematic must be written again::

    PDK=ihp-sg13g2 build/venv/bin/python design/lna/size.py --write
    PDK=ihp-sg13g2 build/venv/bin/python design/lna/schematic.py --netlist build/lna

``make lna`` netlists the schematic, extracts the core's wiring, prints the op and sp figures at tt and writes ``build/lna/lna.s4p`` and the plot ``build/lna/lna.png``. It then runs the noise and wide benches at every corner and plots them into ``build/lna/noise.png`` and ``build/lna/stability.png``, in about 30 s on eight cores. ``make lna-signoff`` runs ``signoff run signoff/lna.toml``. The figures at every corner come from ``signoff sim signoff/lna.toml sp --schematic --samples 0`` and the same for ``op``, after ``make lna-views``.
