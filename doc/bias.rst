Gate bias of the input pair
===========================

M1a and M1b take their gate voltage from one diode-connected mirror device, drawn like a single finger of M1, through the rppd feed resistors XRfa and XRfb. The mirror device has its own rppd source resistor, sized to the mirror ratio times the resistance each side of M1 sees below its source (its half of the degeneration spiral and twice Rcs, because Rcs carries both sides). Its current comes from a reference whose spread over the locked corners is small, so the gm of M1 at slow_hot stays close to its value at fast_hot, where the power limit binds among the locked corners.

We started from the constant-gm reference of the plan and dropped it. Its current follows 1/R, and the resistor corners are tied to the transistor corners the wrong way round (wcs with ss at slow_hot, bcs with ff at fast_hot), so fast_hot carries about 1.5 times the current of slow_hot. The reference we use instead holds the gate-source voltage of one n device across an rppd resistor. A slow corner raises the threshold about as much as wcs raises the sheet resistance, so the current at slow_hot and fast_hot is nearly the same (16.4 and 16.3 uA). Where transistors and passives move apart, as with ss transistors and bcs passives, the two add, and the schematic misses the power limit there.

Two effects are left. M1 runs at about 1 V drain-source voltage against 0.6 V on the mirror device, and at 0.13 um its channel-length modulation lets it draw more than its ratio, more at 1.32 V and on fast corners. The trim device XMbt (an n device from vbias to VSS with its gate on VDD) takes a share of the mirror device's current that grows with supply and on fast corners, and so cancels most of it. It takes 19.5 uA at slow_hot and 57.6 uA at fast_cold, which is also why fast_cold carries the least current. At -40 C M1 has more gm per mA, so its gm is still on par with the other corners.

Circuit
-------

All devices are ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``rppd`` of the kit. The sizes are the ``[bias]`` table of the sizes file, and ``critra.bias.netlist`` writes the block.

.. list-table::
   :header-rows: 1

   * - instance
     - role
   * - XMbn1, XRbr
     - sense device and reference resistor, the resistor carries Vgs(XMbn1) / R
   * - XMbn2
     - amplifier that closes the loop, its gate is the drain of XMbn1 (bias_amp)
   * - XMbp1, XMbp2, XMbp4
     - p mirror of the loop, XMbp2 diode-connected on bias_p
   * - XMbc
     - n gate capacitance on bias_amp, the loop's dominant pole
   * - XMbp3
     - copies the loop current into the mirror device
   * - XMbm0, XRbm
     - mirror device and its source resistor, vbias on its gate and drain
   * - XMbt
     - supply trim, from vbias to VSS with its gate on VDD
   * - XMbs1, XMbs2, XMbs3
     - start-up: weak pull-up of bias_st, its pull-down on vbias, and the device that pulls bias_p low while bias_st is high
   * - XRfa, XRfb
     - feed resistors from vbias to ga and gb

The loop has a zero-current state. In it vbias is at VSS, so XMbs2 is off and XMbs1 pulls bias_st to VDD, which turns XMbs3 on. XMbs3 pulls bias_p down until the p mirror conducts. Once vbias rises XMbs2 pulls bias_st back to VSS and XMbs3 is off. XMbc must sit on bias_amp, the loop's high-impedance node. Without it the poles at bias_amp and at the p gates lie close together, the loop rings and the start-up check below fails (a run of about four minutes, so it is not among the tests).

Currents at the locked corners
------------------------------

The study deck holds the bias block and M1 at its working size (20 fingers of 2.5 um per side, one RF-form instance per finger with ``pre_layout=0``). The spirals' halves stand in as 1 ohm plain resistors, and Rcs (20 ohm) and Rcd (30 ohm) as rppd. The table is from ``python3 design/lna/bias_study.py --compare --every-corner``. gm is the sum over the fingers of one side, and bias is the supply current less both sides.

.. list-table:: per side and in all
   :header-rows: 1

   * - corner
     - side (mA)
     - gm (mS)
     - reference (uA)
     - mirror device (uA)
     - trim (uA)
     - bias (uA)
     - supply (mA)
     - power (mW)
   * - tt
     - 1.888
     - 15.49
     - 16.7
     - 87.1
     - 34.6
     - 172.7
     - 3.949
     - 4.738
   * - slow_hot
     - 2.018
     - 14.89
     - 16.4
     - 97.4
     - 19.5
     - 166.6
     - 4.202
     - 4.538
   * - fast_cold
     - 1.579
     - 14.80
     - 17.3
     - 69.1
     - 57.6
     - 179.9
     - 3.338
     - 4.406
   * - fast_hot
     - 1.959
     - 14.86
     - 16.3
     - 85.1
     - 35.1
     - 169.9
     - 4.088
     - 5.397

The supply current at fast_hot is 4.088 mA against the 4.55 mA that 6 mW allows at 1.32 V, so 10.2 % is kept for Monte Carlo and extraction. The gm of M1 spans 14.80 to 15.49 mS over the four corners (ratio 1.046). M1 carries about 22 times the current of its one-finger mirror device rather than 20 times, because of the different drain voltage.

The same run also compares other schemes with the same mirror device and feed resistors, each sized by its resistor length to the same supply current at fast_hot (4.088 mA):

.. list-table:: current (mA) and gm (mS) per side
   :header-rows: 1

   * - scheme
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
     - gm spread
   * - this reference
     - 1.888 / 15.49
     - 2.018 / 14.89
     - 1.579 / 14.80
     - 1.959 / 14.86
     - 1.046
   * - without the trim
     - 1.944 / 15.79
     - 1.813 / 13.96
     - 2.072 / 17.72
     - 1.982 / 14.98
     - 1.269
   * - constant-gm reference
     - 1.366 / 12.48
     - 1.289 / 11.26
     - 1.353 / 13.33
     - 1.989 / 15.01
     - 1.333
   * - resistor-fed mirror
     - 1.404 / 12.72
     - 1.020 / 9.65
     - 1.847 / 16.44
     - 2.001 / 15.07
     - 1.704

Without the trim the highest power moves to fast_cold (5.65 mW, 4.28 mA). The constant-gm reference is a beta multiplier near weak inversion (10 um by 1 um fingers, four against 32, and the same p devices), the lowest spread we found for that scheme. At the same current per side at tt (1.888 mA) it draws 7.47 mW at fast_hot and the resistor-fed mirror 7.25 mW. The run prints both comparisons.

Start-up
--------

The check runs at ss, -40 C and 1.08 V with typical resistors. It first finds the .op, which must carry at least 0.5 mA per side, and then runs two 5 us transients. In the first VDD ramps from 0 V over 1 us. In the second VDD is at 1.08 V and every node of the block starts where no device conducts (bias_p at VDD, all others at VSS), which the run must begin from with under 1 % of the .op's supply current. Each transient has reached the operating point when both side currents and the supply current stay within 1 % of the .op from 2.5 us to the end and vbias ends within 2 mV of it.

Both runs reach it. The ramp holds from 0.95 us, right at the top of the ramp, and the zero-state run from 0.15 us. With ``--every-corner`` the check also passes at the four locked corners, all within 1 us. With XMbs1 to XMbs3 left out the zero-state run stays at zero current, which the tests hold.

What is not covered
-------------------

- Monte Carlo and mismatch are not run. The trim device is small (0.3 um by 1.1 um) and takes 45 % of XMbp3's current at fast_cold, so its mismatch counts there.
- The loop's stability is seen only through the start-up transients. There is no loop-gain analysis in the study.
- vbias has no bypass capacitor, so the noise of the mirror device and the feed resistors reaches the gates only through XRfa and XRfb. The noise bench simulates the whole cell, so its NF holds that noise, but no run splits it out.
- The study deck has no extraction and no spiral models, only their DC resistance.
