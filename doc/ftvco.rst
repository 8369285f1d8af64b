Frequency-tripling VCO datasheet
================================

The VCO is an NMOS cross-coupled pair between two tanks, after Section II of "A 76.2–89.1 GHz Phase-Locked Loop With 15.6% Tuning Range in 90 nm CMOS for W-Band Applications". Tank 1 sits between the pair's drains and sets f0 near 8 GHz. It is a centre-tapped two-turn coil with a MOS varactor, a switched MIM bank and a fixed MIM on each side. Tank 2 sits between the pair's sources. It is a smaller centre-tapped coil with its tap on ``vss`` and a MIM capacitor Cs from each source to ``vss``, and it resonates near 3f0. The odd harmonics of the drain currents are differential, so the 3f0 current develops a voltage across tank 2, while f0 sees the low impedance of its coil.

The core is top-biased. A PMOS mirror feeds the tank-1 centre tap from ``vdd``, and a MIM capacitor holds the tap. The mirror copies the 50 uA drawn out of ``ibias`` at 1:40, so the core runs at 2.0 mA. The mirror's output gate is fed from its reference gate through an RC low-pass (an ``Rppd`` and a MIM capacitor, with the tail's own gate capacitance), so the reference device's noise does not reach the tap. The transient benches start from the operating point, which sets the filtered node, so the tail needs no time to settle.

This page covers the core at schematic level. The 3f0 buffer is the next step, so ``vddb``, ``out3p`` and ``out3n`` are not connected yet, and the layout follows after it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - Core supply, 1.2 V
   * - ``vddb``
     - supply
     - Buffer supply, 1.2 V (not connected yet)
   * - ``vss``
     - ground
     - Common ground and substrate
   * - ``vtune``
     - input
     - Varactor control, 0 to 1.2 V
   * - ``sw``
     - input
     - Bank switch, high adds capacitance
   * - ``ibias``
     - input
     - Reference current, 50 uA out of the pin
   * - ``out3p``, ``out3n``
     - output
     - Differential 3f0 output of the buffer (not connected yet)
   * - ``t1p``, ``t1n``
     - output
     - Tank-1 nodes

Schematic
---------

``desta block ftvco --spec spec/ftvco.toml`` writes the netlist from the design file. Each part is a primitive of ``signoff/prims.toml`` at the size below, and the block instantiates its subcircuit.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Nets
     - Value
   * - Cross pair
     - ``xpair_w64_l0p13_nf32_d1_ring``
     - drains ``t1p``, ``t1n``, sources ``s1p``, ``s1n``
     - 64 um / 0.13 um a side, 2 um fingers
   * - Tank-1 coil
     - ``inductor_ct_w8_s2p1_d170_n2_ring``
     - ``t1p``, tap, ``t1n``
     - 1.59 nH at 8 GHz, Q 16.5 at tt and 12.4 at slow
   * - Varactor, each side
     - ``varactor_w120_l0p25_nf24_ring``
     - gate on the tank node, control on ``vtune``
     - 120 um / 0.25 um, 332 fF inverted and 143 fF at 1.2 V (tt)
   * - Switched bank, each side
     - ``cmim_w3p6_l3p6_x4_sw60_swl0p13_nf16_bp_ring``
     - top on the tank node, switch on ``sw``
     - 80 fF of MIM, 60 um switch
   * - Bleed resistor, each side
     - ``rppd_w0p5_l9p57_s4_ring``
     - bank bottom plates to ``vss``
     - 20 kOhm
   * - Fixed MIM, each side
     - ``mim_w6_l6_x1_c1``
     - tank node to ``vss``
     - 55 fF
   * - Tank-2 coil
     - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - ``s1p``, ``vss``, ``s1n``
     - 0.51 nH at 24 GHz
   * - Cs, each side
     - ``mim_w9p2_l9p2_x1_c1``
     - source to ``vss``
     - 128 fF
   * - Tail mirror
     - ``mirror_pmos_split_w5_l0p5_r2_o80_d1_ring``
     - reference ``ibias``, output the tap, output gate ``tailg``
     - 10 um to 400 um at 0.5 um, 1:40
   * - Filter resistor
     - ``rppd_w0p5_l21p78_s50_ring``
     - ``ibias`` to ``tailg``
     - 560 kOhm in 50 segments
   * - Filter capacitor
     - ``mim_w27_l27_x4_c2``
     - ``tailg`` to ``vdd``
     - 4.39 pF
   * - Tap capacitor
     - ``mim_w25_l25_x1_c1``
     - tap to ``vss``
     - 0.94 pF

The bank's bottom plates have no DC path while the switch is off, so a 20 kOhm ``Rppd`` ties them to ``vss``. Without it a start-up transient would charge them through the switch's drain junction for microseconds. Cs is set for tank 2 near 3f0 at the low end of the band and will be resized with the buffer.

Figures at each corner
----------------------

The figures come from ``signoff run signoff/prims.toml`` and ``signoff run signoff/ftvco.toml`` (signoff 1.6c, run on 2026-12-20 on the schematic). The band is the continuous band of both switch states, and the peak is the largest differential tank-1 voltage of the four settings. The margin is the worst of the four settings without mismatch, from the ``startup_margin_corners`` row, and over 30 mismatch samples at tt the ``startup_margin`` row reads 4.98 to 5.10.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 low (GHz)
     - f0 high (GHz)
     - Tuning range (%)
     - Start-up margin
     - Tap (V)
     - Peak tank voltage (V)
   * - tt
     - 7.299
     - 8.855
     - 19.26
     - 5.05
     - 0.575
     - 1.345
   * - slow
     - 7.378
     - 8.904
     - 18.74
     - 3.27
     - 0.581
     - 1.195
   * - fast
     - 7.223
     - 8.811
     - 19.80
     - 6.65
     - 0.555
     - 1.410

.. list-table:: f0 of each setting (GHz), same runs
   :header-rows: 1

   * - Corner
     - vtune 0, switch on
     - vtune 1.2 V, switch on
     - vtune 0, switch off
     - vtune 1.2 V, switch off
   * - tt
     - 7.299
     - 8.384
     - 7.571
     - 8.855
   * - slow
     - 7.378
     - 8.383
     - 7.692
     - 8.904
   * - fast
     - 7.223
     - 8.400
     - 7.456
     - 8.811

Every aim of the schematic step is met. The tuning range is at least 18.7 % against an aim of 15.6 %. The band's low end is 7.38 GHz or lower (aim 7.6 GHz) and its high end 8.81 GHz or higher (aim 8.4 GHz). The margin at slow is 3.27 (aim 3). The lowest setting, vtune 0 with the switch on, has the least margin at every corner, because it has the most capacitance and the bank's switch loss.

Layout wiring adds capacitance to the tank nodes. ``python -m desta.analysis.band`` (run on 2026-12-20) repeats the tune bench with a capacitor added from each tank node to ``vss``:

.. list-table::
   :header-rows: 1

   * - Wiring a side (fF)
     - Highest f0 low, slow (GHz)
     - Lowest f0 high, fast (GHz)
     - Least tuning range, slow (%)
   * - 0
     - 7.378
     - 8.811
     - 18.74
   * - 25
     - 7.248
     - 8.585
     - 17.84
   * - 50
     - 7.124
     - 8.377
     - 17.05
   * - 75
     - 7.005
     - 8.184
     - 16.34

The design therefore allows for 50 fF of wiring a side before the band's top falls to 8.4 GHz at fast, and for about 100 fF before it reaches the 8.0 GHz limit. The 55 fF fixed MIM can give back most of that allowance if the extracted wiring is larger.

Tail current
------------

The tail ratio trades the start-up margin at slow against the device stress at fast, where the core runs voltage-limited. The ratio is chosen from the peak tank-1 voltage at fast, at the band's high end, with 10 % more ``ibias`` than nominal, against the 1.65 V device rating and an aim of 1.5 V. The tank-1 differential voltage is the gate-drain voltage of each pair device. ``python -m desta.analysis.tail`` (run on 2026-12-20) gives:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Core current (mA)
     - Peak tank voltage, fast, 55 uA (V)
     - Start-up margin, slow
   * - 1:36
     - 1.80
     - 1.404
     - 3.07
   * - 1:40 (design)
     - 2.00
     - 1.462
     - 3.27
   * - 1:44
     - 2.20
     - 1.515
     - 3.46

1:44 passes 1.5 V, and 1:36 leaves less margin, so the design takes 1:40. The stress at the drains and in the varactors is judged by the ``edges`` bench of the next step.

Tail noise filter
-----------------

The low-pass between the reference gate and the tail's output gate has its corner at 45.1 kHz at tt, from a 560 kOhm ``Rppd``, the 4.39 pF MIM and the tail's own gate capacitance (AC run of the same study). The resistor's own noise is the largest part of what remains at the tap. At a fixed capacitor it falls as the square root of the resistance, so the resistor was raised from the 270 kOhm of a 100 kHz corner, which read 4.4 nV/√Hz from the tail at the tap, 4.0 of it from the resistor, in a run of ``desta.analysis.tail`` on an earlier varactor size.

A ``.noise`` run at tt, at the operating point with vtune 0.6 V and the switch on, gives the noise voltage at the tap at 1 MHz. The tail's part is the root of the summed squares of the tail mirror's and the filter resistor's contributions. Without the filter, both tail gates sit on ``ibias``. The tap's tuning gain is measured by two tune transients with ``ibias`` 5 % under and over nominal at the same setting: f0 moves from 8.1446 to 8.0753 GHz while the mean tap voltage moves from 0.5625 to 0.5860 V, so the gain is -2.96 GHz/V, more than twice the 1.3 GHz/V that the plan assumed. The tap moves the varactors' gate bias, the pair's bias and the swing together, and the measured gain holds all three. The phase noise that each tap noise implies is L(1 MHz) = 10 log((K S)^2 / (2 f^2)), with K the tuning gain, S the tail's noise density and f the 1 MHz offset.

.. list-table::
   :header-rows: 1

   * - Tail
     - Tap noise in all (nV/√Hz)
     - Tap noise from the tail (nV/√Hz)
     - Implied f0 phase noise (dBc/Hz)
   * - With the filter
     - 4.09
     - 3.21
     - -103.5
   * - Without the filter
     - 9.95
     - 9.61
     - -93.9

The filter takes 9.5 dB off the tail's contribution. What remains comes from the resistor and from the output device's own noise, which no filter at its gate can remove. The figure is a small-signal estimate at the operating point, where the tap sees the common-mode impedance of a pair that is not switching. On its own it would miss the -110 dBc/Hz stretch row, so the ``pnoise`` bench of a later step must show the oscillator's own figure.

Start-up
--------

The ``startup`` bench measures the differential admittance between ``t1p`` and ``t1n`` at the operating point, at the four settings. With the core on, Re Yon is read at the resonance of Yon, where its imaginary part crosses zero upward. Goff is read at the same frequency with ``ibias`` at zero, the tap held by a source at its core-on voltage, and the pair alone turned off, so that the varactors and the switch keep their running loss. The margin is (Goff - Re Yon) / Goff, the worst of the four settings, and the tap voltage is printed as ``tap_v``.

The bench runs in signoff's command form (``python -m desta.measure.startup``), because a deck cannot turn off the pair alone. The command flattens the netlist that signoff gives it, finds the pair's devices by their nets (drain on one tank node, gate on the other), and moves only their gates to ground in the off run. Both runs keep the same devices in the same order, so that the kit's mismatch draws land on the same devices. A test holds this Goff to a run with the pair removed, within 2 %, where a shift of every NMOS threshold would move it by up to 67 %. Signoff runs the locked row's 30 mismatch samples at tt only, so ``signoff/ftvco.toml`` adds the row ``startup_margin_corners``, which holds the same figure at every corner.

The kit's MOS model is quasi-static and leaves out the channel's distributed resistance, which is most of a varactor's loss at 8 GHz. The kit also has an RF model of the same device, which is simulated finger by finger (``rfmode=1``). ``python -m desta.analysis.margin`` (run on 2026-12-20) repeats the bench with the varactors in that model:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, quasi-static varactors (as signed off)
     - Goff (mS)
     - Margin, RF-model varactors
     - Goff (mS)
   * - tt
     - 5.05
     - 0.99
     - 3.41
     - 1.48
   * - slow
     - 3.27
     - 1.34
     - 2.36
     - 1.86
   * - fast
     - 6.65
     - 0.82
     - 4.20
     - 1.30

With the RF model the margin at slow is 2.36, still over the limit of 2. The varactor's gate length sets this loss, since the channel's resistance and its capacitance both grow with the length. A shorter gate raises the Q, but the 0.2 um varactor that was tried first read a capacitance ratio of 1.89 at slow on the extracted cell (``signoff run signoff/prims.toml``, 2026-12-20), under the ``varactor_c_ratio`` row's 2. The VCO therefore takes 0.25 um, whose extracted ratio is 2.24 at slow (primitive datasheet).

The width-cut fault of ``signoff/ftvco.toml`` cuts the pair to a sixteenth of its width and must fail ``startup_margin``. The tail holds the core current, so gm falls only about as the square root of the width, and a quarter still reads 3.32 at tt and 2.07 at slow. The sixteenth reads 1.51 at tt and 0.80 at slow (``python -m desta.analysis.margin --core 4u,4``), and signoff's run of the fault read 1.50 to 1.53 over the 30 samples at tt. Until the layout exists the fault is judged on the schematic item ``startup_margin/schematic``.

Tune bench
----------

The ``tune`` bench runs four transients, vtune 0 and 1.2 V with the switch on and off, each for 12 ns with a 1 ps step and one thread. Each starts from the operating point with a differential current of 2 mA into ``t1p`` for 100 ps. A large ``.ic`` step would drive about 0.2 A through the coil in the operating point, because signoff applies ``.ic`` without ``uic``, and overshoot the drains. A second ``tran`` after ``alter`` starts from a broken operating point in ngspice, so the deck resets the circuit and sets both sources again before each run.

The post script ``python -m desta.measure.tune`` reads f0 from interpolated rising zero crossings of ``t1p`` - ``t1n`` in two adjacent windows of 16 whole cycles at the end of each run. A crossing counts only after the signal has fallen under a quarter of its amplitude, so ripple at zero is not read as a cycle. A run whose two windows differ by more than 1 % in f0 or amplitude fails as not settled. The switch-on and switch-off bands count together only where they overlap, and otherwise the one with the larger tuning range alone. Its tests check a synthetic waveform with a third harmonic within 0.05 % and an ideal tank through the deck within 0.5 % of 1/(2π√(LC)).
