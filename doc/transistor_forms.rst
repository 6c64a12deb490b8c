Transistor forms and the core's wiring
======================================

The kit's ``sg13_lv_nmos`` can be written in three ways, and at 5.8 GHz they give quite different gates. The plain form (``rfmode=0``) has no gate resistance. The RF form (``rfmode=1``) adds gate and substrate resistance and non-quasi-static charge, but its fixed gate resistance ``rgo`` is added once per instance, whatever ``ng`` is. The finger form writes one ``rfmode=1`` instance per finger, as xschem writes an instance array, so each finger carries its own ``rgo``::

    XM1a[0] da ga sa VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
    XM1a[1] da ga sa VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
    ...

The finger form is the one closest to the drawn device, and the LNA's M1 and replicas are written that way with ``pre_layout=0``.

Gate impedance of M1
--------------------

The table gives the gate impedance of one M1 (32 fingers of 2.8 um, L = 0.13 um, from the sizes file) at 5.8 GHz and tt, with the drain at 1.2 V and AC ground and the source at ground. Each form has its own gate voltage for 1.45 mA, found by a dc sweep of the gate in 5 mV steps with linear interpolation. All three forms land on the same 0.5404 V and 1.451 mA.

.. list-table:: Gate impedance at 5.8 GHz, tt, 1.45 mA
   :header-rows: 1

   * - form
     - ``pre_layout=0`` (ohm)
     - ``pre_layout=1`` (ohm)
   * - plain, one device, ``ng=32``
     - 1.12 - j400.1
     - 1.12 - j274.4
   * - RF, one device, ``ng=32``
     - 42.35 - j386.8
     - 42.82 - j252.9
   * - fingers, 32 devices, ``ng=1``
     - 4.34 - j288.2
     - 3.99 - j195.0

The single RF instance sits about 38 ohm above the finger form, close to ``rgo`` (40 ohm, card ``sg13g2_lv_nmos_psp_rf``, ``rgo = rfmode * 40.0``) less the 1.25 ohm that 32 fingers in parallel leave of it. The plain form has neither, so it flatters both the input loss and the noise. ``pre_layout=1`` adds about 48 % to the gate capacitance in the finger form, which the extraction replaces with drawn wiring (below).

The finger form is held against a hand sum. One finger alone at 1.45/32 mA gives 139.0 - j9222 ohm, and 32 of them in parallel give 4.344 - j288.20 ohm, the same as the finger form's own run. The figures were printed by::

    python3 design/lna/forms.py

which runs 14 ngspice decks (a sweep and an .ac run for each entry) in ``build/forms/tt`` in about 4 s. ``tests/test_transistor_form.py`` runs the same measurement and holds the finger form to the hand sum within 1 % in each part, and the RF form's real part above the finger form's by at least 0.75 ``rgo``, so that the two forms cannot be swapped unnoticed.

Wiring include
--------------

With ``pre_layout=0`` the schematic has no stand-in for the wiring, so the schematic's benches take the extracted core's wiring capacitance from an include of their own. It is written by::

    python3 design/lna/wiring.py

which builds ``lna_core`` if its GDS is missing or no longer follows the sizes file, runs ``signoff extract signoff/primitives.toml lna_core`` and writes ``build/lna/core_wiring.spice``. Every wiring capacitor of the extraction is placed between the same nets of the LNA instance ``xdut``, reached by flattened names, and a capacitor to the core's VSS goes to node 0::

    Cwiring_Cw7 xdut.da xdut.ga 3.4272f
    Cwiring_Cw2 0 xdut.ga 7.41775f

The nets come from the core's ports, and the LNA's schematic names its nets after them. The script refuses an extraction it cannot parse, a capacitor on a net that is not a port of the core (an inner node would have no name in the LNA), any element that is neither a device nor a capacitor, and a core without a capacitor. The extracted netlist never takes this include.

Signoff's extraction writes every finger as its own ``sg13_lv_nmos`` with ``w=2.8u l=0.13u``, Magic's junction areas and ``pre_layout=0``. It adds ``rfmode=1`` to a finger when its gate net carries an ``rfmode=1`` device in the schematic. The core's own schematic (``build/cells/lna_core.spice``) now marks its four devices ``rfmode=1``, so ``signoff/primitives.toml`` simulates the core's extracted fingers in the RF form, as the LNA's benches do. The figures on this page were taken before that change, when the core was 32 fingers of 2.8 um and its extraction ran in the plain form.

The table compares the gate capacitance of each side at 5.8 GHz and tt at the bias above. The extracted row is signoff's extraction of the drawn core against the core's schematic in the finger form (``tests/cases/core_rf.toml``), so both sides hold the same devices and only the wiring can differ.

.. list-table:: Gate capacitance per side, tt, 0.5404 V, 1.451 mA per side
   :header-rows: 1

   * - netlist
     - ga (fF)
     - gb (fF)
   * - extracted, finger form
     - 144.93
     - 144.65
   * - schematic, finger form, ``pre_layout=0``, with the include
     - 144.93
     - 144.65
   * - schematic, finger form, ``pre_layout=0``
     - 125.72
     - 125.72
   * - schematic, finger form, ``pre_layout=1``
     - 188.14
     - 188.14

The include brings the schematic onto the extraction, while the schematic alone lies 13 % below it and ``pre_layout=1`` 30 % above. ``tests/test_core_wiring.py`` holds the first pair within 2 % and both others outside it, and prints the table with ``pytest -s``. It also prints the extraction as ``signoff/primitives.toml`` simulates it (plain form, one device a finger), 164.8 fF on ga. It is higher because the plain and RF model cards differ in their fringe and width terms (``cfrw`` and ``dwq``).
