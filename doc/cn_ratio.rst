Replica sizing for neutralisation
=================================

The core cell ``lna_core`` holds the input pair M1a and M1b (``sg13_lv_nmos``, 32 fingers of 2.8 um at 0.13 um) and two replica capacitors. CNa has its joined drain and source on db and its gate on ga, and CNb mirrors it. Each replica is drawn with the finger geometry of M1 and its own finger count. Neutralisation holds when the replica equals the Cgd of M1, so the locked row ``cn_ratio`` asks for CN over Cgd between 0.9 and 1.1 at every corner, on the extracted netlist.

The study on this page was run on the earlier core, 32 fingers of 2.8 um with 16 replica fingers, at a gate voltage of 0.547 V, in the kit's plain form. The sizing has since set M1 to 20 fingers of 2.5 um with 10 replica fingers, and ``design/lna/core.sp`` now holds both gates at 0.634 V, which gives 1.9 mA per side at tt. There ``python3 design/lna/cn_study.py --fingers 10 10 --vg 0.5 0.634`` gives a ratio of 1.005 at every corner with one ``rfmode=1`` instance per finger (the LNA's form, the study's ``rf fingers`` row) and 0.996 to 1.035 in the three plain forms. On the extracted core, whose schematic now asks for the RF form, ``signoff run signoff/primitives.toml`` gives 0.968 to 0.981 over the four corners.

The replica works because both capacitors are overlap capacitance at the same bias. The gate of a replica sits at the LNA's gate voltage and its diffusion at the supply, exactly like the gate and drain of M1. Below its joined diffusion the replica has no channel, so it sees the overlap and outer fringe on both sides of every finger. M1 in saturation sees them on its drain side only, plus a small channel part. With the same finger width, 16 replica fingers balance 32 fingers of M1, and the ratio tracks oxide thickness, supply and temperature.

Testbench
---------

The testbench is ``design/lna/core.sp``. It biases the core as the LNA will, with both gates at 0.547 V, drains at the supply and sources at ground. At tt this gives M1 1.556 mA per side, about 3.1 mA for the pair (table below). An .ac analysis at 5.8 GHz puts a 1 V signal on one drain while every gate is held at AC ground. With the signal on da, the imaginary part of the current into gb over that into ga is CNb over Cgd of M1a, including any wiring the extraction adds between those nets.

The deck holds two copies of the core, one driven on da and one on db, so a single .ac run measures both sides. It prints ``cn_ratio`` once for each side, and signoff judges both values. We do not average the two sides because an asymmetric layout could then hide one failing side. It also prints ``id_ma`` (drain current of M1a), ``cgd_ff`` and ``cn_ff`` (the two capacitances on the da side) for the datasheet.

The run stops with an error and prints no ratio if M1 carries under 0.5 mA, if the analysis did not run at 5.8 GHz, or if any of the four capacitances is not positive. A failed .ac leaves one of these conditions behind.

The gate voltage is held at every corner rather than made to follow it, because the ratio hardly depends on it. From 0.484 V to 0.65 V the ratio moved by at most 0.007 at any corner in each of the three netlist forms of the finger study below (0.003 in the split form), so any gate voltage the bias mirror sets gives the same figure. The table gives two of the forms at 16 replica fingers.

.. list-table:: cn_ratio at 16 replica fingers over gate voltage, as written (``pre_layout=1``) / split
   :header-rows: 1

   * - vg (V)
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
     - id at tt (mA)
     - id at slow_hot (mA)
   * - 0.484
     - 1.018 / 1.000
     - 1.018 / 1.000
     - 1.017 / 1.000
     - 1.016 / 0.999
     - 0.737
     - 0.503
   * - 0.5
     - 1.017 / 1.000
     - 1.018 / 1.000
     - 1.017 / 1.000
     - 1.016 / 0.999
     - 0.908
     - 0.632
   * - 0.547
     - 1.016 / 1.000
     - 1.017 / 1.000
     - 1.015 / 0.999
     - 1.014 / 0.998
     - 1.556
     - 1.126
   * - 0.6
     - 1.014 / 0.999
     - 1.015 / 0.999
     - 1.013 / 0.998
     - 1.012 / 0.997
     - 2.606
     - 1.928
   * - 0.65
     - 1.012 / 0.998
     - 1.013 / 0.998
     - 1.011 / 0.997
     - 1.009 / 0.996
     - 3.961
     - 2.970

Below 0.484 V the testbench refuses to run at slow_hot, because M1 carries under 0.5 mA there. At 0.483 V only slow_hot refuses, and at 0.45 V tt refuses as well, while fast_cold (0.571 mA) and fast_hot (1.567 mA) still run. The table and these limits were printed by::

    python3 design/lna/cn_study.py --fingers 16 16 --vg 0.484 0.5 0.547 0.6 0.65
    python3 design/lna/cn_study.py --fingers 16 16 --vg 0.45 0.483

``--vg`` runs the whole study once for each gate voltage by rewriting the testbench's ``.param vg`` line, and without it the study runs at the testbench's own 0.547 V. A corner that does not bias shows ``no bias`` in place of its ratio, and the study names it at the end and exits with status 1, so the second command fails by design.

A fixed gate keeps the testbench free of a bias circuit that is not designed yet. Note that the drain current at a fixed gate spreads more than the mirror will allow, so ``id_ma`` is not a power figure. The drain currents at 0.547 V below were printed by the finger study's command (``--fingers 12 20``).

.. list-table:: Drain current of M1 per side at 0.547 V
   :header-rows: 1

   * - corner
     - process, supply, temperature
     - id (mA)
   * - tt
     - tt, 1.2 V, 27 C
     - 1.556
   * - slow_hot
     - ss, 1.08 V, 85 C
     - 1.126
   * - fast_cold
     - ff, 1.32 V, -40 C
     - 1.954
   * - fast_hot
     - ff, 1.32 V, 85 C
     - 3.611

Finger count study
------------------

The table gives ``cn_ratio`` on the schematic netlist for 12 to 20 replica fingers in three forms. ``pre_layout=1`` is the schematic as written, where the model adds overlap for an unextracted device. ``pre_layout=0`` forces the extracted setting on every device. ``pre_layout=0 split`` also writes every finger as its own device (``ng=1``), as the extraction does. The split matters because the kit's fringe term ``cfrw`` is divided by ``ng``, so a device of 32 fingers carries the fringe of one finger while 32 single-finger devices carry it 32 times. Both sides gave the same value in every run.

================== == ========= ========= ========= =========
devices            CN tt        slow_hot  fast_cold fast_hot
================== == ========= ========= ========= =========
pre_layout=1       12 0.771     0.771     0.770     0.769
pre_layout=1       13 0.832     0.832     0.831     0.830
pre_layout=1       14 0.893     0.894     0.893     0.891
pre_layout=1       15 0.955     0.955     0.954     0.953
pre_layout=1       16 1.016     1.017     1.015     1.014
pre_layout=1       17 1.078     1.078     1.077     1.075
pre_layout=1       18 1.139     1.139     1.138     1.136
pre_layout=1       19 1.200     1.201     1.200     1.198
pre_layout=1       20 1.262     1.262     1.261     1.259
pre_layout=0       12 0.780     0.780     0.779     0.778
pre_layout=0       13 0.841     0.841     0.840     0.839
pre_layout=0       14 0.902     0.902     0.901     0.900
pre_layout=0       15 0.962     0.963     0.962     0.960
pre_layout=0       16 1.023     1.024     1.023     1.021
pre_layout=0       17 1.084     1.085     1.084     1.082
pre_layout=0       18 1.145     1.146     1.145     1.143
pre_layout=0       19 1.206     1.207     1.206     1.204
pre_layout=0       20 1.267     1.268     1.266     1.265
pre_layout=0 split 12 0.750     0.750     0.749     0.749
pre_layout=0 split 13 0.812     0.812     0.812     0.811
pre_layout=0 split 14 0.875     0.875     0.874     0.874
pre_layout=0 split 15 0.937     0.937     0.937     0.936
pre_layout=0 split 16 1.000     1.000     0.999     0.998
pre_layout=0 split 17 1.062     1.062     1.062     1.061
pre_layout=0 split 18 1.125     1.125     1.124     1.123
pre_layout=0 split 19 1.187     1.187     1.187     1.186
pre_layout=0 split 20 1.250     1.250     1.249     1.248
================== == ========= ========= ========= =========

Across corners the ratio moves by at most 0.003, so the replica tracks M1 as intended. The absolute capacitances move much more with the netlist form. At tt with 16 fingers, Cgd is 33.06 fF as written, 23.12 fF with ``pre_layout=0`` and 40.41 fF split (CN 33.59, 23.66 and 40.40 fF). The split form already carries 22 % more Cgd than the schematic as written, and the first extracted layout (below) 33 % more, which the input match has to allow for.

The table was made from the repository's root with::

    python3 design/lna/cn_study.py --fingers 12 20

It runs one ngspice process for each form, corner and count (108 in all, about 20 s), each in its own folder under ``build/cn_study/vg0.547`` with the kit's ``.spiceinit`` beside the deck, ``PDK=ihp-sg13g2`` and one thread. The decks are ``design/lna/core.sp`` with the corner's model sections and the core netlist written by ``LnaCore``.

Recommended count
-----------------

We recommend 16 replica fingers, the present value in the sizes file. It gives 0.998 to 1.000 in the split form that the extraction will simulate and 1.014 to 1.024 in the other two. One finger moves the ratio by about 0.062, so 15 or 17 would leave only 0.02 to 0.04 of margin on one side. With 16 fingers, the extracted wiring can add about 4 fF (10 % of Cgd) between a drain and the opposite gate, or between a drain and its own gate, before the row fails.

The drawn layout of the core (``make cells``) was extracted by Magic inside ``signoff run signoff/primitives.toml`` and run through the same testbench at every corner, which printed the values below. They come from that run on the present layout, and agree to the third decimal with the run made before the replica stubs could sit exactly 0.6 um (``CLEAR``) from the pair's stubs. The extracted netlist writes every finger as its own device with ``pre_layout=0``, as the split form assumed, and adds wiring of 3.43 fF from da to ga and 2.42 fF from da to gb (3.17 fF from db to gb and 2.63 fF from db to ga). The wiring lowers the ratio slightly and makes the two sides differ by 0.01.

.. list-table:: cn_ratio on the extracted layout, 16 replica fingers
   :header-rows: 1

   * - corner
     - signal on da
     - signal on db
   * - tt
     - 0.977
     - 0.987
   * - slow_hot
     - 0.977
     - 0.987
   * - fast_cold
     - 0.976
     - 0.987
   * - fast_hot
     - 0.975
     - 0.986

Adding this wiring to the split form's capacitances for 17 fingers gives about 1.034 and 1.045, further from 1 than 16 leaves the two sides, so 16 stays the recommended count for this layout. That figure is an estimate, because a longer replica row brings its own wiring.

Hand estimate
-------------

``critra/overlap.py`` gives the same ratio from the kit's PSP parameters (card ``sg13g2_lv_nmos_psp``, with the corner factor of ``toxovo``). For one finger of width W on one side,

.. math::

   C = \frac{\varepsilon_0 \varepsilon_{ox}}{t_{ovo}} \, L_{ov} \, (W - 2\,w_{ot} + d_{wq}) \, f_{dep} + c_{frw} \, \frac{W + d_{wq}}{1\,\mu m}

The overlap region depletes when the gate is below the drain. The model puts its flat band at zero volts, so with the body factor of the overlap doping ``novo``, the overlap falls to ``f_dep = 1/sqrt(1 + 4|Vgd|/gamma^2)`` of its oxide value, 0.811 at the bias point (Vgd = -0.653 V at tt). The estimate of ``cn_ratio`` is twice the replica's fingers times C over M1's fingers times C, with ``cfrw`` taken at each device's ``ng``. It leaves out the channel part of Cgd.

.. list-table:: Kit values at tt
   :header-rows: 1

   * - parameter
     - value
   * - toxovo
     - 2.2404 nm (times 1.04 at ss and 0.96 at ff)
   * - epsroxo
     - 3.9, so 15.41 fF/um2
   * - lov
     - 29.4 nm with ``pre_layout=1``, 20.4 nm with 0
   * - overlap per side, unbiased
     - 0.454 fF/um and 0.315 fF/um
   * - cfrw
     - 2e-16 F over ``ng``, per um of finger width
   * - novo
     - 3.57e25 m-3
   * - wot, dwq
     - -10 nm and -10 nm

The hand values below were printed by ``python3 -m critra.overlap`` with ``--pre-layout 1``, ``--pre-layout 0`` and ``--pre-layout 0 --split``, and the simulated ones by the finger study's command. The kit values above are the inputs the same commands print (``--process ss`` and ``--process ff`` for the corner factor of ``toxovo``).

.. list-table:: Hand estimate against the testbench, tt, 16 replica fingers
   :header-rows: 1

   * - devices
     - Cgd hand / simulated (fF)
     - CN hand / simulated (fF)
     - cn_ratio hand / simulated
   * - pre_layout=1
     - 33.65 / 33.06
     - 34.20 / 33.59
     - 1.017 / 1.016
   * - pre_layout=0
     - 23.52 / 23.12
     - 24.08 / 23.66
     - 1.024 / 1.023
   * - pre_layout=0 split
     - 40.82 / 40.41
     - 40.82 / 40.40
     - 1.000 / 1.000

The hand values lie within 2 % of the simulation. ``tests/test_overlap.py`` holds Cgd, CN and the ratio each to 10 % of a fresh simulation at 8, 16 and 24 replica fingers, for all three forms. At 16 fingers the ratio is close to 1, where a ratio taken upside down or Cgd and CN swapped would still agree, so the 8 and 24 finger cases are there to catch those. They put the ratio near 0.5 and 1.5 (0.525, 0.536 and 0.500 at 8 fingers and 1.507, 1.511 and 1.499 at 24 at tt, printed by ``python3 design/lna/cn_study.py --fingers 8 8`` and ``--fingers 24 24``). To print the estimate and the inputs it read::

    python3 -m critra.overlap --pre-layout 0 --split
