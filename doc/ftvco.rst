Frequency-tripling VCO datasheet
================================

The VCO is an NMOS cross-coupled pair between two tanks, after Section II of "A 76.2–89.1 GHz Phase-Locked Loop With 15.6% Tuning Range in 90 nm CMOS for W-Band Applications". Tank 1 sits between the pair's drains and sets f0 near 8 GHz. It is a centre-tapped two-turn coil with a MOS varactor, a switched MIM bank and a fixed MIM on each side. Tank 2 sits between the pair's sources. It is a smaller centre-tapped coil with its tap on ``vss`` and a MIM capacitor Cs from each source to ``vss``, and it resonates near 3f0. The odd harmonics of the drain currents are differential, so the 3f0 current develops a voltage across tank 2, while f0 sees the low impedance of its coil.

The core is top-biased. A PMOS mirror feeds the tank-1 centre tap from ``vdd``, and a MIM capacitor holds the tap. The 50 uA drawn out of ``ibias`` flows through two diode-connected PMOS references in parallel, the tail's and that of a small bias mirror for the buffer, so each takes 25 uA. The tail copies its share at 1:110 (220 output fingers to 2), so the core runs at 2.75 mA, 55 times ``ibias``. The tail's output gate is fed from its reference gate through an RC low-pass (an ``Rppd`` and a MIM capacitor, with the tail's own gate capacitance), so the reference device's noise does not reach the tap. The transient benches start from the operating point, which sets the filtered node, so the tail needs no time to settle.

The 3f0 buffer is an NMOS differential pair on an NMOS tail mirror, with a centre-tapped load coil on its own supply ``vddb``. Its gates take the tank-2 voltage through MIM capacitors and sit at ``vddb`` through ``Rppd`` resistors. The bias mirror copies its 25 uA share of ``ibias`` at 1:2 into the tail mirror's reference, and the tail mirror copies that at 1:40, so the buffer runs at 2.0 mA. The load is de-Qed by an ``Rppd`` across each half, so it holds 3f0 over the whole band.

The layout and its own extraction are covered under Layout below. Every binding row is judged on the extracted netlist, with the varactors and the pair in the kit's RF model for the start-up margin (Sign-off after extraction).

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
     - Buffer supply, 1.2 V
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
     - Differential 3f0 output of the buffer, for a load of 50 fF a side
   * - ``t1p``, ``t1n``
     - output
     - Tank-1 nodes

Layout
------

.. image:: ftvco_layout.png
   :width: 300

``desta block ftvco`` writes the whole VCO as one top cell ``ftvco`` of 337.85 by 781.3 um (263,962 um2, over the 150,000 um2 stretch row), composed of the primitives' own cells, each placed once for its schematic instance and tagged with the instance name (GDS property 1). Only kit PCells lie under the primitives. The three coils stand in one column as the design file's ``[placement]`` puts them, and everything else lies in the two bands between them and in a column left of tank 2.

- The core band, 38.7 um tall between the tank-1 coil and tank 2, holds the PMOS tail mirror right under the tank-1 feed and the cross pair under the tail. The pair's drains leave at its two ends on Metal2 and climb to TopMetal1 columns that join the feed buses. Its sources leave on Metal3 and drop on TopMetal1 over Cs to the tank-2 feed, so each side's route is the mirror image of the other. Each tank-1 node's bank, bleed resistor, varactor and fixed MIM stand in a row on its side under one TopMetal1 run. The two varactors' control bars are stacked to TopMetal1 along their length and joined by an 8 um TopMetal2 strap over the band, which carries the varactors' differential current from one side to the other; the control pin's Metal4 line along the band's bottom only sets the DC level. The tail mirror, 1100 um of output at 220 fingers, is wider than the tank-1 coil, so the left-edge columns move left with it and the tank-1 ring's strap to ``vss`` lands on the ring's left side.
- The buffer band between tank 2 and the load holds the buffer pair right at the load's feed, its tail mirror above it, and each side's load resistor, gate resistor and coupling capacitor beside it. ``vddb`` comes from the load's centre tap on a TopMetal2 bar over the buffer.
- The left column holds the tap capacitor under the tap's TopMetal2 drop, the tail's filter capacitor and resistor, and the bias mirror.

Every MOS primitive and every resistor keeps its own guard ring. ``make check-guard`` runs the guard-ring check on the block too (``python -m desta.checks.guard --block build/ftvco/ftvco.json``). It finds each asked ring around the devices of the placed copy that carries the instance's name.

The kit's DRC deck misses the width-dependent metal spaces (M1.e, M1.f, M2.e to M5.f, TM2.bR) between two wide lines (README, Known issues), so ``make check-spacing`` checks them on the block as on every primitive. A pad on a mirror's 0.6 um ``ref`` or ``out`` track is 0.54 um high, so that its Metal3 keeps 0.24 um from the mirror's Metal3 slab, and the buffer's Metal4 gate lines run 0.24 um from the output stacks and the load resistors' pads on either side.

.. image:: ftvco_layout_core.png
   :width: 700

Pins
~~~~

The low-frequency ports are pins at the block's left edge, and the RF ports are pins on their own TopMetal1 routes, where a router reaches them from TopMetal2. The LEF's pins and obstructions are read from the same drawing, and signoff's lef check holds them to the GDS. ``desta block ftvco`` also writes ``ftvco.sym``, an xschem symbol with the ports in the subcircuit's order (inputs on the left, outputs on the right, supplies on top and ``vss`` at the bottom), committed as ``views/ftvco.sym``. Its instance netlists to the subcircuit's own node order in xschem's batch mode (``tests/test_symbol.py``), and a testbench must include ``ftvco.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - ``vdd``
     - Metal3
     - left edge
   * - ``vss``
     - Metal2
     - left edge, on the buffer band's rail
   * - ``ibias``, ``vtune``
     - Metal4
     - left edge
   * - ``sw``
     - Metal3
     - left edge
   * - ``vddb``
     - TopMetal1
     - left edge
   * - ``t1p``, ``t1n``
     - TopMetal1
     - on the tank-1 feed columns, under the coil
   * - ``out3p``, ``out3n``
     - TopMetal1
     - on the load's feed routes

Tank routes
~~~~~~~~~~~

The tank nets run on TopMetal1 at the width of their coil's track: 8 um for tank 1, 6 um from the pair's sources to tank 2, and 4 um for the load. The tank-1 route from the coil's ``la`` stub to the bank's top plate is 8.0 squares of TopMetal1 (three corners counted as 0.56 square each), which gives 144 mOhm at 18 mOhm per square, and its 665.8 um2 and 182.5 um of edge give 10.58 fF with Magic's TopMetal1 coefficients. Extracted alone by the project's extraction it reads 141 mOhm and 10.58 fF (``tests/test_ftvco_layout.py::test_tank1_route_by_hand``). The capacitance agrees exactly because Magic uses the same coefficients on the route alone, so the check holds the route's geometry and units; its coupling to the metal under it in the block is not part of the check. The two sides add 0.28 Ohm to the tank-1 coil's own 3.03 Ohm at 8 GHz and tt, about 9 %. With the design review's 19 mA peak of tank current the 8 um route carries 2.4 mA/um. The kit's electromigration limit for TopMetal1 was not compared: the process specification on this machine is a PDF that no tool here reads as text.

The other two routes are estimated from their drawn width and length in the same way, as squares of TopMetal1 along the current's path, each side:

.. list-table:: Tank routes, each side (TopMetal1, 18 mOhm per square)
   :header-rows: 1

   * - Route
     - Width (um)
     - Squares
     - Resistance (mOhm)
     - Both sides against the coil's own at tt
     - Current density
   * - Tank-1 coil to the bank's plate
     - 8
     - 8.0
     - 144 (141 extracted)
     - 0.28 against 3.03 Ohm at 8 GHz (9 %)
     - 2.4 mA/um peak of tank current
   * - Pair's source stack to the tank-2 feed, over Cs
     - 3 then 6
     - about 10
     - about 180
     - 0.36 against 3.23 Ohm at 24 GHz (11 %)
     - 0.33 mA/um of DC in the 3 um column
   * - Buffer's drain stack to the load's feed
     - 4
     - about 3.4
     - about 61
     - 0.12 against 7.61 Ohm at 24 GHz (2 %)
     - 0.25 mA/um of DC

The tail mirror's split gate is reached through a Metal4 pin in the widest gap between its output drains (the mirror primitive's ``gate`` pin), since the output track lies on the gate strap.

Views time
~~~~~~~~~~

Writing all views of the VCO (SPICE, GDS, LEF and description, without extraction) is timed against KLayout alone placing the same 263 uses of 17 kit PCell variants by ``tools/views_time.py``, which alternates the two and takes the least of five repeats of each. On 2026-12-21 (the code of commit c86d9ea, eight cores, other work running) the views took 0.359 s and KLayout alone 0.133 s, a ratio of 2.7 against the aim of at most 3. Four more runs gave 2.65 to 2.90, and runs on a quiet machine before the repeats alternated went up to 3.4, because KLayout alone gains more from a quiet machine. Most of the views' own time is the kit's PCells, the cut arrays of the guard rings and mirrors, and the LEF writer.

Extraction
~~~~~~~~~~

``desta block ftvco`` extracts the block with ``desta.extract`` into ``build/ftvco/pex/ftvco.spice`` (about 35 s), and ``signoff/ftvco.toml`` names that netlist as the cell's ``extracted``. Magic extracts the layout with each spiral cut to its stubs, first for the devices and capacitances, then with ``extresist`` for the wire resistance of every net. The spirals come back as the project's model with their metal capacitance, each inside a small subcircuit named after its instance, so that the ``edges`` bench's coupling lines (``l.xdut.xtank1.xl1.l1``) find them as in the schematic. Each MOS device's fingers are joined into one device of their total width and finger count on the first finger's wire pieces, as the schematic draws them, and Magic's resistor network (33,947 resistors) is reduced exactly to about 1,000 between the nodes that devices, labels and stubs hold. Metal that only capacitors touch, such as a resistor's body, is tied to ``vss`` through 1e15 Ohm.

The extracted netlist holds the devices, the wiring capacitance to substrate and between nets, the wire resistance of every net, and the spirals with their metal capacitance. It leaves out the coils' coupling to each other (the ``edges`` bench adds it as K elements), the inductance of the routes, the resistance along a primitive's straps between the fingers of one device, and the kit model's terms for single-finger devices. Joining the fingers was measured against the netlist that keeps every finger on its own wire piece (``python -m desta.extract build/ftvco ftvco --resistance``), with the start-up bench at tt on both (2026-12-21). With every device quasi-static the joined netlist gives a margin of 5.01 and a resonance of 6.92 GHz at vtune 0 with the switch on, the per-finger one 4.41 and 6.44 GHz. The kit's model gives a device of one finger more gate capacitance than the same finger inside a device of 24 (a varactor reads 322 fF as 24 single fingers against 276 fF as one device at tt), so the per-finger netlist resonates 7 % lower. With the varactors and the pair in the RF card, as the row judges the margin, both netlists hold single fingers, and they agree: 3.65 joined and 3.54 per finger, both at 6.45 GHz. The remaining 3 % is the resistance along the primitives' straps between the fingers, which the finger ties leave out. One start-up run of the per-finger netlist (571 devices, 7,092 resistors) took 285 s against 10 s joined on a loaded machine, and the joined netlist is the one that CI can run over 30 mismatch samples.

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
     - ``mim_w3_l3_x1_c1``
     - tank node to ``vss``
     - 14 fF
   * - Tank-2 coil
     - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - ``s1p``, ``vss``, ``s1n``
     - 0.51 nH at 24 GHz
   * - Cs, each side
     - ``mim_w4_l4_x1_c1``
     - source to ``vss``
     - 25 fF
   * - Tail mirror
     - ``mirror_pmos_split_w5_l0p5_r2_o220_d1_ring``
     - reference ``ibias``, output the tap, output gate ``tailg``
     - 10 um to 1100 um at 0.5 um, 1:110 of its 25 uA share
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
   * - Bias mirror
     - ``mirror_pmos_w5_l0p5_r2_o4_d1_ring``
     - reference ``ibias``, output ``bref``
     - 10 um to 20 um at 0.5 um, 1:2 of its 25 uA share
   * - Buffer tail mirror
     - ``mirror_nmos_w5_l0p5_r2_o80_d1_ring``
     - reference ``bref``, output ``btail``
     - 10 um to 400 um at 0.5 um, 1:40, 2.0 mA
   * - Buffer pair
     - ``dpair_w16_l0p13_nf8_d1_nmos_ring``
     - drains ``out3p``, ``out3n``, gates ``bgn``, ``bgp``, tail ``btail``
     - 16 um / 0.13 um a side, 2 um fingers
   * - Coupling capacitor, each side
     - ``mim_w10_l10_x1_c1``
     - tank-2 node to the buffer gate
     - 152 fF
   * - Gate bias resistor, each side
     - ``rppd_w0p5_l9p57_s1_ring``
     - ``vddb`` to the buffer gate
     - 5 kOhm
   * - Load coil
     - ``inductor_ct_w4_s2p1_d112_n2_ring``
     - ``out3p``, ``vddb``, ``out3n``
     - 1.48 nH at 24 GHz, Q 9.4 at tt and 8.0 at slow (model, L as the inductor datasheet defines it)
   * - Load resistor, each side
     - ``rppd_w4_l5p9_s1_ring``
     - output to ``vddb``
     - 400 Ohm

The bank's bottom plates have no DC path while the switch is off, so a 20 kOhm ``Rppd`` ties them to ``vss``. Without it a start-up transient would charge them through the switch's drain junction for microseconds.

Figures at each corner
----------------------

Every figure here is judged on the extracted netlist (Layout, Extraction). The rows come from ``signoff run signoff/ftvco.toml`` (signoff 1.6c, run on 2026-12-24 on the design of this datasheet), and the figures of each setting and band end from ``python -m desta.analysis.rf_shift --tune-corner slow,fast,tt --edges-corner slow,fast,tt`` of the same day, whose quasi-static column runs the same decks as signoff and reads the same values. The RF columns have the varactors and the pair in the kit's RF card (Start-up). The band is the continuous band of both switch states, and the peak is the largest differential tank-1 voltage of the four settings. The margin is the worst of the four settings without mismatch, from the ``startup_margin_corners`` row. Over 30 mismatch samples at tt the ``startup_margin`` row reads 3.58 to 3.69, and the quasi-static margin beside it 4.96 to 5.07.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 low (GHz), as judged / RF
     - f0 high (GHz), as judged / RF
     - Tuning range (%), as judged / RF
     - Start-up margin, RF (as judged) / quasi-static
     - Tap (V)
     - Peak tank voltage (V), as judged / RF
   * - tt
     - 7.399 / 6.962
     - 8.985 / 8.406
     - 19.36 / 18.79
     - 3.65 / 5.01
     - 0.631
     - 1.415 / 1.265
   * - slow
     - 7.445 / 7.005
     - 9.025 / 8.491
     - 19.19 / 19.18
     - 2.55 / 3.39
     - 0.640
     - 1.312 / 1.162
   * - fast
     - 7.327 / 6.870
     - 8.934 / 8.314
     - 19.77 / 19.03
     - 4.44 / 6.33
     - 0.610
     - 1.449 / 1.298

.. list-table:: f0 of each setting (GHz), as judged / RF, same runs
   :header-rows: 1

   * - Corner
     - vtune 0, switch on
     - vtune 1.2 V, switch on
     - vtune 0, switch off
     - vtune 1.2 V, switch off
   * - tt
     - 7.399 / 6.962
     - 8.478 / 7.998
     - 7.711 / 7.221
     - 8.985 / 8.406
   * - slow
     - 7.445 / 7.005
     - 8.466 / 8.033
     - 7.801 / 7.307
     - 9.025 / 8.491
   * - fast
     - 7.327 / 6.870
     - 8.489 / 7.961
     - 7.594 / 7.088
     - 8.934 / 8.314

The edges bench (below) gives the 3f0 figures at the band's two ends, vtune 0 with the switch on (low) and vtune 1.2 V with the switch off (high), with the coils' coupling at the sign that lowers rejection. The core current row is judged at 1.2 V at every corner and reads 2.87 to 2.90 mA, of which 0.1 mA is ``ibias`` and the bias mirror's output. The other figures are at the corner's supply.

.. list-table:: Edges bench, as judged / RF, same runs
   :header-rows: 1

   * - Corner
     - Rejection low, high (dB)
     - 3f0 swing low, high (mVpp)
     - Stress low, high (V)
   * - tt
     - 33.68, 24.91 / 29.67, 25.67
     - 619, 295 / 396, 343
     - 1.284, 1.434 / 1.215, 1.304
   * - slow
     - 29.87, 21.39 / 24.86, 22.00
     - 378, 195 / 200, 210
     - 1.170, 1.340 / 1.160, 1.213
   * - fast
     - 35.75, 27.06 / 31.58, 27.80
     - 764, 361 / 508, 437
     - 1.326, 1.468 / 1.270, 1.336

Over 30 mismatch samples at tt the ``f0_rejection`` row reads 24.78 to 25.03 dB. The least rejection is 21.39 dB at slow (22.00 with the RF card), the least 3f0 swing 195 mVpp at slow at the band's top (200 with the RF card, at its bottom), and the largest stress 1.468 V at fast (1.336 with the RF card). At fast the pair's Vgs is the largest voltage, because its gate swings with the other drain while its source sits near ground. The quasi-static model leaves out the channel loss, so the tank swings harder there, and its stress is the larger of the two.

Layout wiring adds capacitance to the tank nodes. Before the layout, ``python -m desta.analysis.band`` (run on 2026-12-21 on the schematic of that step, with the tail at 2.0 mA and a 55 fF fixed MIM) repeated the tune bench with a capacitor added from each tank node to ``vss``:

.. list-table::
   :header-rows: 1

   * - Wiring a side (fF)
     - Highest f0 low, slow (GHz)
     - Lowest f0 high, fast (GHz)
     - Least tuning range, slow (%)
   * - 0
     - 7.362
     - 8.813
     - 18.98
   * - 25
     - 7.233
     - 8.584
     - 18.04
   * - 50
     - 7.109
     - 8.374
     - 17.21
   * - 75
     - 6.992
     - 8.180
     - 16.49

That design allowed for 50 fF of wiring a side before the band's top fell under 8.4 GHz at fast. Extraction put 130 fF of wiring on each tank node, and the RF card a further 5 to 7 % of f0, so the fixed MIM went from 55 fF to 14 fF (Sign-off after extraction).

3f0 buffer
----------

The buffer pair's gates take the tank-2 voltage through 152 fF of MIM, several times their own capacitance, and sit at ``vddb`` through 5 kOhm. The coupling corner, about 0.2 GHz, lies far below f0. With its gates at the supply, the pair's sources sit one Vgs under ``vddb``, so the tail mirror's output keeps 0.35 V at slow and 0.49 V at fast at the operating point (``tests/test_ftvco.py``). The plan's sketch biased the gates at 0.55 V, where the tail node sat below ground. The drains sit at ``vddb`` through the load coil's centre tap, so each pair device has about 0.8 V of Vds at rest, and output swings of a few hundred mVpp keep it in saturation.

The tail mirror copies its reference at 1:40, but both it and the bias mirror see more drain voltage at their outputs than at their diodes, so the buffer draws 2.0 mA at slow, 2.1 mA at tt and 2.3 mA at fast.

Sign-off after extraction
-------------------------

``signoff run signoff/ftvco.toml`` judges all eight binding rows on the extracted netlist (with its wire resistance) at tt, slow and fast, and the two rows with samples over 30 mismatch samples at tt. Every row passes (signoff 1.6c, 2026-12-24, on the design of this datasheet). The start-up margin is judged with the varactors and the pair in the kit's RF card. The ``tune`` and ``edges`` decks run on signoff's netlist in the quasi-static model, so ``python -m desta.analysis.rf_shift`` (``make rf-shift``, same day) runs them once more with the same RF rewrite at every corner. The design must hold in both, and it does. The aims ask for each row 20 % past its limit at its worst corner and sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Signed off, worst
     - RF card, worst
     - Aim
   * - ``tuning_range``
     - at least 12 %
     - 19.19 % at slow
     - 18.79 % at tt
     - 14.4 %, met
   * - ``startup_margin``, 30 samples at tt
     - at least 2
     - 3.58 (RF card; quasi-static 4.96)
     - as signed off
     - 2.4, met
   * - ``startup_margin_corners``
     - at least 2
     - 2.55 at slow (RF card; quasi-static 3.39)
     - as signed off
     - 2.4, met
   * - ``f0_rejection``, 30 samples at tt
     - at least 15 dB
     - 24.78 dB
     - 25.67 dB without mismatch
     - 18 dB, met
   * - ``f0_rejection_corners``
     - at least 15 dB
     - 21.39 dB at slow
     - 22.00 dB at slow
     - 18 dB, met
   * - ``swing_3f0``
     - at least 100 mVpp
     - 195 mVpp at slow
     - 200 mVpp at slow
     - 120 mVpp, met
   * - ``core_current``
     - at most 8 mA
     - 2.90 mA at slow, 1.2 V
     - 2.97 mA at fast, 1.26 V
     - none
   * - ``device_stress``
     - at most 1.65 V
     - 1.468 V at fast
     - 1.336 V at fast
     - 1.37 V, met with the RF card only
   * - ``band_low``
     - at most 8 GHz
     - 7.445 GHz at slow
     - 7.005 GHz at slow
     - 7.77 GHz, met
   * - ``band_high``
     - at least 8 GHz
     - 8.934 GHz at fast
     - 8.314 GHz at fast
     - 8.24 GHz, met

The stress aim is missed by the quasi-static figure, which leaves the channel loss out and lets the tank swing harder, and met by the RF card's. The lever is the tail current: 20 output fingers fewer take about 0.06 V off the stress at fast and 0.14 off the margin at slow, which leaves the margin at its aim of 2.4 and the quasi-static stress still over 1.37 V. A smaller varactor raises the margin by about 7 % (Attempts) and would let the current come down further.

The locked rows draw their 30 mismatch samples at tt only. ``signoff sim signoff/ftvco.toml startup --corner C --samples 30`` and the same for ``edges`` (2026-12-24, extracted netlist, outside the sign-off) draw them at slow and fast as well:

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up margin, RF card, 30 samples
     - Rejection (dB), 30 samples
   * - tt (signed off)
     - 3.58 to 3.69
     - 24.78 to 25.03
   * - slow
     - 2.50 to 2.59
     - 21.27 to 21.49
   * - fast
     - 4.36 to 4.49
     - 26.94 to 27.19

No sample fails a limit, and the least sample at slow keeps both aims (2.4 and 18 dB). At every corner the least margin is sample 19 and the least rejection sample 17.

RF card against the judged figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shift of every figure at the worst corner of its row, from the quasi-static run (as signoff judges it) to the RF card (``python -m desta.analysis.rf_shift --tune-corner slow,fast,tt --edges-corner slow,fast,tt``, 2026-12-24, without mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Quasi-static
     - RF card
     - Shift
   * - f0 low (GHz)
     - slow
     - 7.445
     - 7.005
     - -5.9 %
   * - f0 high (GHz)
     - fast
     - 8.934
     - 8.314
     - -6.9 %
   * - Tuning range (%)
     - slow / tt
     - 19.19 / 19.36
     - 19.18 / 18.79
     - -0.05 % / -3.0 %
   * - Start-up margin
     - slow
     - 3.39
     - 2.55
     - -25 %
   * - Rejection (dB)
     - slow
     - 21.39
     - 22.00
     - +0.60 dB
   * - 3f0 swing (mVpp)
     - slow
     - 194.7
     - 200.1
     - +2.8 %
   * - Core current (mA)
     - slow, 1.14 V
     - 2.881
     - 2.916
     - +1.2 %
   * - Stress (V)
     - fast
     - 1.468
     - 1.336
     - -9.0 %
   * - Peak tank voltage (V)
     - fast
     - 1.449
     - 1.298
     - -10.4 %

The RF card's larger gate capacitance (Start-up) lowers f0 by 6 to 7 % at every setting, and its channel loss lowers the tank's swing by 9 to 18 %. The 3f0 figures move little at the band's top, where the varactors are nearly depleted, and fall at its bottom: at slow the low end's swing drops from 378 to 200 mVpp and becomes the worst. No row fails with the RF card, so ``signoff/pending`` holds no RF row.

Attempts
~~~~~~~~

Each step changed one thing, for a reason that the step before had measured. The figures are from runs of the ``startup``, ``edges`` and ``tune`` benches on the extracted netlist of each step, with the varactors and the pair in the kit's RF card as the start-up command puts them, at each corner without mismatch (2026-12-21, during sizing; the run folders are not kept). Margin and 3f0 figures are at slow, where they are least, and the stress at fast, where it is largest.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Step
     - Margin
     - Rejection (dB)
     - 3f0 swing (mVpp)
     - Stress (V)
     - Note
   * - Start: layout of the previous step
     - 0.94
     - 0.03 (quasi-static)
     - 6.5 (quasi-static)
     - 1.273 (quasi-static)
     - the RF card stops the oscillation at vtune 0 at slow
   * - 1. ``vtune`` strap of TopMetal2 between the varactors' control bars
     - 1.52
     - 5.6
     - 12.0
     - 1.275
     - quasi-static margin 1.26 to 2.06
   * - 2. Cs 8.6 to 4 um
     - 1.53
     - 6.6
     - 13.0
     - 1.275
     - tank 2 from 19.0 to 22.4 GHz at tt (small signal)
   * - 3. Tail output 160 to 200 fingers (2.0 to 2.5 mA)
     - 1.79
     - 15.4
     - 47.8
     - 1.274
     - wider tails shorted ``vdd`` to ``vss`` (below)
   * - 4. Extraction: each finger keeps its own path
     - 2.89
     - 26.5
     - 284
     - 1.505
     - at 280 fingers; 2.08, 21.3 dB and 109 mVpp before
   * - 5. Tail output 160, 200, 240, 280 fingers
     - 2.06, 2.37, 2.65, 2.89
     - 14.7, 22.4, 25.4, 26.5
     - 46, 132, 214, 284
     - 1.273, 1.284, 1.403, 1.505
     - with Cs 4 um
   * - 6. Fixed MIM 6 to 3 um, tail output 220 fingers, 2.75 mA (the design)
     - 2.55
     - 21.8
     - 201
     - 1.334
     - band at fast 6.87 to 8.31 GHz; at 240 fingers, 2.69 and 1.392 V

Step 1 takes the varactors' differential current off the 0.6 um Metal4 line, about 25 Ohm, onto an 8 um TopMetal2 strap; the control bars now see 1.9 Ohm between them, most of it inside the varactor cells. Step 2 pulls tank 2 back to 3f0: after extraction each source carries about 113 fF of wiring, 40 % of it the pair cell's own coupling from its source to its drain and to the other source, so Cs gives back 87 fF of its 112 fF. The 3f0 figures stayed low because the tank swung too little at slow, and steps 3 and 5 raise the tail current. At 240 fingers the layout failed: the tail mirror grew wider than the tank-1 coil, and the tank-1 ring's Metal2 strap to ``vss`` crossed it. The left-edge columns now move left with a wide tail, and the strap lands on the ring's left side when it lies left of the coil (``tests/test_ftvco_layout.py``).

Step 4 is a correction of the extraction, not of the design. Joining a device's fingers on the first finger's pieces sent the whole device's current through that finger's own wiring: 14 to 21 Ohm from the tank-1 coil's feed to a pair drain and 12 to 13 Ohm to a source. Each finger's pieces are now tied to the first finger's (``desta/extract.py``, ``join_fingers``), so the fingers' paths carry their shares in parallel, and the same pair reads 5.5 to 6.2 Ohm and 3.0 to 3.1 Ohm. The ties leave out the resistance along the straps between the fingers, which the per-finger netlist keeps (Extraction).

Step 6 raises the band. With the RF card and the larger current the band's top read 7.98 GHz at fast, under the 8 GHz row, so the fixed MIM went from 55 fF to 14 fF. The tail takes 220 fingers, where the margin (2.55) and the stress (1.334 V) both keep their aims, 2.4 and 1.37 V. A varactor cut from 120 to 96 um was also tried at steps 1 and 4: it raised the margin by 7 % (1.52 to 1.63, and 2.08 to 2.23), but the tail current gave more for less of the tuning range, and it was not taken.

Where the layout costs
~~~~~~~~~~~~~~~~~~~~~~

``python doc/layout_cost.py --build build/ftvco`` (``make layout-cost``, run on 2026-12-24) runs the benches at each corner without mismatch on the schematic netlist and on the extracted one, and writes the tables to ``doc/ftvco_layout_cost.rst``, with the series resistance to every device on the tank nets. In short, schematic to extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 low (GHz)
     - f0 high (GHz)
     - Tuning range (%)
     - Margin, RF card
     - Rejection (dB)
     - 3f0 swing (mVpp)
   * - tt
     - 7.438 to 7.399
     - 9.309 to 8.985
     - 22.34 to 19.36
     - 4.09 to 3.65
     - 28.04 to 24.91
     - 560 to 295
   * - slow
     - 7.518 to 7.445
     - 9.398 to 9.025
     - 22.23 to 19.19
     - 2.79 to 2.55
     - 26.45 to 21.39
     - 347 to 195
   * - fast
     - 7.350 to 7.327
     - 9.213 to 8.934
     - 22.49 to 19.77
     - 5.07 to 4.44
     - 28.30 to 27.06
     - 679 to 361

.. list-table:: Extracted wiring on the tank nets
   :header-rows: 1

   * - Net
     - Wiring C (fF), to vss / to other nets
     - Largest other net (fF)
     - Series R from the coil's feed (Ohm)
   * - ``t1p``
     - 131.0 (64.1 / 66.9)
     - ``s1p``, 24.7
     - pair gate 6.19, pair drain 5.48, varactor gate 1.31, fixed MIM 0.26, bank 0.13 to 0.16
   * - ``t1n``
     - 128.0 (63.2 / 64.8)
     - ``s1n``, 24.7
     - pair gate 6.22, pair drain 5.53, varactor gate 1.31, fixed MIM 0.26, bank 0.13 to 0.16
   * - ``s1p``
     - 111.6 (51.0 / 60.6)
     - ``t1p``, 24.7
     - coupling MIM 4.67, pair source 3.06, Cs 0.05
   * - ``s1n``
     - 111.1 (49.6 / 61.5)
     - ``t1n``, 24.7
     - coupling MIM 4.67, pair source 3.10, Cs 0.05

The tank-1 nodes' wiring lowers the band's top by 3 to 4 %. Each tank node couples about 25 fF to the source on its side: that coupling, the pair cell's own source-to-source coupling (21 fF) and the source routes make up most of the sources' 111 fF, which set Cs. The pair's drains and gates see 5.5 to 6.2 Ohm through the pair cell's straps, the largest series resistance on the tank, and the varactors' gates 1.3 Ohm.

Extracted transient time
~~~~~~~~~~~~~~~~~~~~~~~~

One tune transient (tt, vtune 0 with the switch on, 12 ns at a 1 ps step, one thread) was timed alone on each netlist, one after the other, on a quiet machine (``timed`` of ``doc/layout_cost.py``, 2026-12-24, load average under 1 on eight cores). The table gives the last of three rounds, whose ratios read 2.27 to 2.28 with the default solver and 1.49 to 1.71 with KLU:

.. list-table::
   :header-rows: 1

   * - Solver
     - Schematic, CPU (s)
     - Extracted, CPU (s)
     - Ratio
     - Extracted factor and solve (s)
   * - ngspice's default (SPARSE)
     - 6.8
     - 15.5
     - 2.28
     - 8.5
   * - KLU
     - 6.7
     - 10.4
     - 1.55
     - 4.5

With the default solver the extracted run is past the aim of 2. Both netlists take the same 12,020 time points and nearly the same Newton iterations, so the time goes to each iteration. The extracted netlist holds ten times the elements (1,176 resistors and 587 capacitors against 34 and 34) and 1.5 times the equations, and its matrix grows from 6,294 entries to 10,535 with fill-in, so factoring and solving it takes 8.5 s against the schematic's 0.8 s, while loading the devices takes 5.9 s against 5.3 s. KLU, a sparse solver made for circuit matrices, halves the factor and solve time and brings the ratio to 1.55, with f0 the same to five digits (7.3987 GHz). ``signoff/ftvco.toml`` therefore asks for it (``options = "noopiter klu"``), and every bench of the VCO runs with it. ``doc/ftvco_layout_cost.rst`` gives the counts of its own run with KLU, made while CI ran on two other cores, which read 8.8 s and 15.2 s (1.72).

CI on two cores
~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of commit 5247246 with an empty HOME, held to two cores by ``taskset -c 0,1`` (2026-12-21, other work on the remaining cores), took 38 minutes 53 seconds and ended with both configurations at ``SIGNOFF PASS``. Of that, the build took about 2 minutes and the tests 6. The VCO's drc, lvs and pex took 2 minutes, its spec rows 22, and its faults 4; the primitives took 8. The largest part is still the 30 extracted ``edges`` samples of ``f0_rejection`` and the 30 ``startup`` samples, which now run two measurements each, the RF card and the quasi-static model. KLU keeps the whole run under the 43 minutes of the last run before this step (commit 022a98c).

Tank 2 and the load over the band
---------------------------------

The 3f0 band runs from 22.0 GHz (3 x 7.33 GHz at fast) to 27.1 GHz (3 x 9.02 GHz at slow), 21 % wide, as signoff judges it, and from 20.6 to 25.5 GHz with the RF card. Tank 2 and the load must both hold 3f0 over all of it. Tank 2 is loaded by the pair's sources and has a low Q, so it is broad. On the schematic Cs of 112 fF centred it in the band; after extraction the pair's own wiring and the source routes add about as much, and Cs of 25 fF centres it (Sign-off after extraction). The load coil (1.48 nH at 24 GHz, two turns of 4 um at 112 um inner diameter) resonates with the pair's drains, the wiring to them and the 50 fF output load without a capacitor of its own. The 400 Ohm from each output to ``vddb`` put 800 Ohm across the coil, which lowers its Q at 24 GHz from 9.4 to 2.6 at tt by the same reading of the model.

The plan's sketch found rejection weakest at the band's high end. After extraction this design agrees: at slow the high end reads 21.39 dB and 195 mVpp against 29.87 dB and 378 mVpp at the low end (Figures at each corner). On the schematic of the step before extraction (Cs 112 fF, tail at 2.0 mA), the study below, the two ends came out within 0.3 dB of each other at slow. In runs of the edges bench during sizing, which are not kept, a larger Cs pulled tank 2 down and cost rejection at both ends, and a 70 um load coil left the load's resonance above 30 GHz and the swing at slow under 100 mVpp. The runs of ``python -m desta.analysis.rejection --corners tt,slow`` (2026-12-21, on that schematic) step vtune over the band in both switch states, with the coils' coupling at the bench's signs:

.. image:: ftvco_rejection.png
   :alt: f0 rejection and 3f0 swing against vtune at tt and slow, both switch states

.. list-table:: Rejection (dB) and 3f0 swing (mVpp) against vtune at tt
   :header-rows: 1

   * - vtune (V)
     - Rejection, switch on
     - Swing, switch on
     - Rejection, switch off
     - Swing, switch off
   * - 0
     - 31.55
     - 466
     - 32.29
     - 529
   * - 0.2
     - 31.17
     - 468
     - 31.07
     - 480
   * - 0.4
     - 32.42
     - 573
     - 31.89
     - 555
   * - 0.6
     - 33.09
     - 666
     - 32.15
     - 627
   * - 0.8
     - 32.48
     - 657
     - 30.64
     - 604
   * - 1
     - 32.29
     - 647
     - 30.21
     - 582
   * - 1.2
     - 32.17
     - 642
     - 30.02
     - 575

.. list-table:: Rejection (dB) and 3f0 swing (mVpp) against vtune at slow
   :header-rows: 1

   * - vtune (V)
     - Rejection, switch on
     - Swing, switch on
     - Rejection, switch off
     - Swing, switch off
   * - 0
     - 27.31
     - 261
     - 29.04
     - 342
   * - 0.2
     - 27.60
     - 291
     - 28.14
     - 329
   * - 0.4
     - 29.32
     - 385
     - 29.11
     - 395
   * - 0.6
     - 29.64
     - 427
     - 29.05
     - 434
   * - 0.8
     - 29.20
     - 413
     - 27.91
     - 404
   * - 1
     - 29.10
     - 411
     - 27.70
     - 398
   * - 1.2
     - 29.00
     - 408
     - 27.53
     - 394

The band's ends are the worst points at slow. At tt the lowest rejection in the sweep (30.02 dB) is also at an end, while the swing is least at the low end.

Coil placement and coupling
---------------------------

The three coils couple magnetically, and no netlist holds that. ``desta.analysis.coupling`` computes the mutual inductance of every pair of coils from their drawn current paths, as the design file's ``[placement]`` table places them. It reads the kit PCell's shapes of each coil, takes the centre line of every TopMetal2 and TopMetal1 track from LA to LB, and sums Neumann's formula over the straight segments. The centre-tap lead carries no differential current and is left out. Tank 2 and the load are turned by 180 degrees, so that their feeds face the pair and the buffer between them.

.. list-table:: Placement (spec/ftvco.toml)
   :header-rows: 1

   * - Coil
     - Centre (um)
     - Turn
     - Cell with ring, placed (um)
   * - Tank 1
     - 0, 0
     - 0
     - -134 to 134 by -135 to 134
   * - Tank 2
     - 0, -250
     - 180
     - -75 to 75 by -325 to -174
   * - Load
     - 0, -550
     - 180
     - -97 to 97 by -647 to -452

.. list-table:: Coupling as placed (python -m desta.analysis.coupling, 2026-12-21)
   :header-rows: 1

   * - Pair
     - M (pH)
     - Dipole form (pH)
     - k
   * - Tank 1, tank 2
     - -5.61
     - -3.78
     - -0.0070
   * - Tank 1, load
     - -0.98
     - -0.91
     - -0.0008
   * - Tank 2, load
     - -0.99
     - -0.93
     - -0.0015

The ``edges`` bench adds each mutual inductance as four K elements between the series inductors of the two coil models, and ``python -m desta.analysis.coupling --write benches/edges.sp`` writes them. The sign of each pair is chosen by running all eight combinations (``python -m desta.analysis.rejection --signs``, 2026-12-21). All three positive gives the lowest rejection at every corner, because the f0 that tank 1 induces in the load then adds to the f0 that leaks through tank 2 and the buffer. The bench therefore uses all three positive, the opposite of the geometric sign. The layout can still choose the better sign by mirroring a coil.

.. list-table:: Rejection low / high band end (dB) with each combination of signs
   :header-rows: 1

   * - Signs (tank 1 and tank 2, tank 1 and load, tank 2 and load)
     - tt
     - slow
     - fast
   * - no coupling
     - 33.55 / 31.81
     - 28.96 / 29.14
     - 35.97 / 32.32
   * - + + + (bench)
     - 31.55 / 30.02
     - 27.31 / 27.53
     - 33.69 / 30.55
   * - + + -
     - 31.55 / 30.04
     - 27.32 / 27.57
     - 33.70 / 30.57
   * - + - +
     - 34.66 / 31.76
     - 30.23 / 29.73
     - 36.69 / 31.84
   * - - + +
     - 32.31 / 31.56
     - 27.75 / 28.38
     - 34.87 / 32.52
   * - - - -
     - 35.97 / 34.07
     - 30.80 / 31.08
     - 38.96 / 34.50

At the worst corner, slow, the coupling costs 1.65 dB of rejection (28.96 to 27.31 dB), inside the plan's budget of 2 dB, and 1.79 dB at tt and 1.77 dB at fast. Most of it comes from the tank-1 coil into the load. Its k of -0.0008 at 550 um induces about 1.8 mVpp of f0 in the load coil (18 mA of tank current at 8 GHz), against 9 to 14 mVpp of f0 at the output at slow without coupling, which leaks through tank 2 and the buffer. At 400 um the same pair couples 2.6 times as strongly. Tank 2 sits 250 um from tank 1 because the pair joins them, and its coupling of -0.007 costs about 0.4 dB.

The computation is checked against closed forms in ``tests/test_coupling.py``: two coaxial loops against Maxwell's formula with elliptic integrals and two parallel wires against the textbook formula agree within 0.002 %, and the drawn coils at 2 mm and 4 mm agree with the dipole form within 0.3 % and 0.07 %. The two-coil field-solver run of the inductor study (tank 1 beside the study's w 4 um, d 70 um load coil, 300 um apart) reads -5.56 pH at 8 GHz, against -2.86 pH from the filaments, so that test misses its 10 % and stands as a listed miss. The same pair solved in a box of 600 um margin and 600 um of air reads -2.90 pH at 1 GHz and -3.24 pH at 8 GHz (Palace 0.18.1, run outside the study's tables on 2026-12-21), so the study's box of 50 um margin nearly doubles M, and the filament figure lies within 1.6 % of the large box. The study's pair is to be run again in the larger box. The filaments leave out the substrate-tie rings, which lowered M by 9 % in the small box.

Edges bench
-----------

The ``edges`` bench (``benches/edges.sp``) runs two transients, vtune 0 with the switch on and vtune 1.2 V with the switch off, each for 9 ns with a 1 ps step and one thread, with 50 fF on each output and the coils' K elements. It starts each run as the tune bench does, with 2 mA into ``t1p`` for 100 ps. In the runs that set this length, at each corner without mismatch, the two windows of 16 cycles at the end agreed within 0.2 %.

The post script ``python -m desta.measure.edges`` takes the two windows of whole f0 cycles from the crossings of ``t1p`` - ``t1n``, as the tune bench does, and fails a run whose tank has not settled. It takes a DFT of ``out3p`` - ``out3n`` at exactly f0 and 3f0 over each window by the trapezoidal rule on the simulator's own time points, and fails the run when the f0 or 3f0 amplitude differs by more than 1 % between the windows. Rejection is 20 log of the 3f0 amplitude over the f0 amplitude in the later window, and the swing is twice the 3f0 amplitude. The core current is the time mean of the current out of ``vdd`` over the later window. The stress is the largest \|Vgs\|, \|Vgd\| or \|Vds\| of every thin-oxide device, or \|Vg - Vsd\| of a varactor (drain and source on one net), over both windows, from the node voltages that the bench writes. The devices come from the netlist that signoff gives the bench, so a device on a net that the bench does not write fails the run. The script also checks that each record ran at the setting it is read as. Each figure is the worst of the two ends.

Its tests read a synthetic two-tone waveform within 0.5 %, refuse a window that is not a whole number of cycles, catch a factor of 2 between amplitude and peak-to-peak, and read a stress waveform where each of the four kinds of voltage is the largest in turn. ``tests/test_edges_bench.py`` runs the bench itself on a stand-in block of known tones, current and device voltages, and reads every figure within 0.1 dB, 0.5 % and 10 mV of the hand values.

The Cs fault of ``signoff/ftvco.toml`` scales Cs by 9 (four 6 um units in a row for one 4 um unit), which pulls tank 2 far under 3f0. Signoff's run of it on the extracted netlist read 10.01 dB at slow, and two of the three corners under the 15 dB limit (2026-12-24). Cs at its schematic size of 112 fF, 4.5 times the design's, still read 15.02 dB at slow in a run of the edges bench during sizing, so after the redesign the rejection is far less sensitive to Cs than before. Signoff runs the locked ``f0_rejection`` row's samples at tt only, so ``signoff/ftvco.toml`` adds the row ``f0_rejection_corners``, which holds the same figure at every corner.

Tail current
------------

The tail ratio trades the start-up margin at slow against the device stress at fast, where the core runs voltage-limited. The ratio is the core current over ``ibias``, the tail's output fingers over the fingers of both references that share ``ibias``. On the schematic, ``python -m desta.analysis.tail`` (run on 2026-12-21) gives the peak tank-1 voltage at fast, at the band's high end, with 10 % more ``ibias`` than nominal, and the margin at slow with the varactors and the pair in the RF card:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Core current (mA)
     - Peak tank voltage, fast, 55 uA (V)
     - Start-up margin, slow, RF card
   * - 1:50
     - 2.50
     - 1.754
     - 2.63
   * - 1:55 (design)
     - 2.75
     - 1.826
     - 2.79
   * - 1:60
     - 3.00
     - 1.916
     - 2.94

The schematic leaves out both the wiring's loss and the channels', so its tank swings far harder than the extracted one, and these peaks exceed the 1.65 V rating. The ratio was therefore chosen after extraction (Sign-off after extraction, Attempts): 1:55 keeps the margin at slow at 2.55 and the stress at fast at 1.336 V with the RF card, and 1.468 V in the quasi-static run that signoff judges. With 10 % more ``ibias`` the extracted tank peaks at 1.515 V quasi-static and 1.359 V with the RF card at fast, both under the rating (``desta.analysis.tail.stress`` on the extracted netlist, 2026-12-24).

Tail noise filter
-----------------

The low-pass between the reference gate and the tail's output gate has its corner at 29.9 kHz at tt, from a 560 kOhm ``Rppd``, the 4.39 pF MIM and the gate capacitance of the tail's 1100 um output device (AC run of the same study). The resistor's own noise is the largest part of what remains at the tap. At a fixed capacitor it falls as the square root of the resistance, so the resistor was raised from the 270 kOhm of a 100 kHz corner, which read 4.4 nV/√Hz from the tail at the tap, 4.0 of it from the resistor, in a run of ``desta.analysis.tail`` on an earlier varactor size.

A ``.noise`` run at tt, at the operating point with vtune 0.6 V and the switch on, gives the noise voltage at the tap at 1 MHz. The tail's part is the root of the summed squares of the tail mirror's and the filter resistor's contributions. Without the filter, both tail gates sit on ``ibias``. The tap's tuning gain is measured by two tune transients with ``ibias`` 5 % under and over nominal at the same setting: f0 moves from 8.2549 to 8.1700 GHz while the mean tap voltage moves from 0.6316 to 0.6597 V, so the gain is -3.02 GHz/V, more than twice the 1.3 GHz/V that the plan assumed. The tap moves the varactors' gate bias, the pair's bias and the swing together, and the measured gain holds all three. The phase noise that each tap noise implies is L(1 MHz) = 10 log((K S)^2 / (2 f^2)), with K the tuning gain, S the tail's noise density and f the 1 MHz offset.

.. list-table::
   :header-rows: 1

   * - Tail
     - Tap noise in all (nV/√Hz)
     - Tap noise from the tail (nV/√Hz)
     - Implied f0 phase noise (dBc/Hz)
   * - With the filter
     - 3.98
     - 3.13
     - -103.5
   * - Without the filter
     - 10.60
     - 10.28
     - -93.2

The filter takes 10.3 dB off the tail's contribution. The tail's part counts the tail mirror, the filter resistor and the bias mirror, whose reference shares ``ibias`` with the tail's. What remains comes from the resistor and from the output device's own noise, which no filter at its gate can remove. The figure is a small-signal estimate at the operating point, where the tap sees the common-mode impedance of a pair that is not switching. On its own it would miss the -110 dBc/Hz stretch row, so the ``pnoise`` bench of a later step must show the oscillator's own figure.

Start-up
--------

The ``startup`` bench measures the differential admittance between ``t1p`` and ``t1n`` at the operating point, at the four settings. With the core on, Re Yon is read at the resonance of Yon, where its imaginary part crosses zero upward. Goff is read at the same frequency with ``ibias`` at zero, the tap held by a source at its core-on voltage, and the pair alone turned off, so that the varactors and the switch keep their running loss. The margin is (Goff - Re Yon) / Goff, the worst of the four settings, and the tap voltage is printed as ``tap_v``.

The bench runs in signoff's command form (``python -m desta.measure.startup``), because a deck cannot turn off the pair alone. The command flattens the netlist that signoff gives it, finds the pair's devices by their nets (drain or source on one tank node, gate on the other, and on the extracted netlist on any piece of those nets), and moves only their gates to ground in the off run. Both runs keep the same devices in the same order, so that the kit's mismatch draws land on the same devices. A test holds this Goff to a run with the pair removed, within 2 %, where a shift of every NMOS threshold would move it by up to 67 %. Signoff runs the locked row's 30 mismatch samples at tt only, so ``signoff/ftvco.toml`` adds the row ``startup_margin_corners``, which holds the same figure at every corner.

The kit's MOS model is quasi-static and leaves out the channel's distributed resistance, which is most of a varactor's loss at 8 GHz. The kit also has an RF card of the same device (``rfmode=1``, the non-quasi-static ``sg13g2_lv_nmos_psp_rf``). The command therefore measures each sample twice. In the first run the varactors and the pair are rewritten into the RF card, and its worst margin is the ``margin`` that the rows judge. The second run keeps every device quasi-static, and its worst margin is printed beside it as ``margin_qs``. The varactors are found by their nets (gate on ``t1p`` or ``t1n``, drain and source on ``vtune``, on any piece of those nets), and each tank node must hold the design file's fingers and width, 24 fingers and 120 um, or the command fails. Each device goes in finger by finger (``w`` over ``ng``, ``ng=1``, ``m`` times ``ng``). Where extraction gives a device's source area (the pair), its junction areas and perimeters are shared out so that their totals stay. Where the source area is zero (the varactors, whose drain and source are one net) the kit computes them for each finger, which moves only the junction capacitance on ``vtune``. The kit draws its mismatch separately in each model branch, so at one seed the rewritten devices of the RF run carry other draws, of the same spread, than in the quasi-static run, and ``margin`` and ``margin_qs`` of one sample are not the same sample for the pair and the varactors.

The RF card depends strongly on how the fingers are grouped, so the grouping is part of the figure. One varactor at tt, 8 GHz, with 0.57 V on the gate and the control at 0 V reads:

.. list-table::
   :header-rows: 1

   * - Model and grouping
     - C (fF)
     - Q
   * - Quasi-static, one device of 24 fingers
     - 334
     - 137
   * - RF card, one device of 24 fingers
     - 226
     - 1.4
   * - RF card, 12 devices of 2 fingers
     - 399
     - 9.7
   * - RF card, 8 devices of 3 fingers
     - 341
     - 8.7
   * - RF card, 24 devices of 1 finger (as judged)
     - 407
     - 14.4

The card's charge length grows by 40 nm for a device of fewer than three fingers (its ``dlq`` term), and its charge width grows by 0.48 um in the RF card (``dwq``). The command takes the single-finger grouping, which gives the highest Q of the RF groupings and reads 22 % more capacitance than the quasi-static model. The table bounds what another grouping would do to the loss. The pair's 2 um fingers read 133 fF of gate capacitance in the RF card against 89 fF quasi-static. ``tests/test_startup.py::test_varactor_q_from_rewrite`` holds the Q of the rewritten card from the flattened schematic to a deck that instantiates the 24 fingers directly: both read 406.5 fF and Q 14.42, and the test fails when ``rfmode`` is left out (Q 120.7) or the fingers stay one device (Q 1.40).

``python -m desta.analysis.margin`` runs the bench with every device quasi-static, with the varactors in the RF card, and with the pair too. It was run on the design file's schematic on 2026-12-21 and, with ``--netlist build/ftvco/pex/ftvco.spice``, on the extracted netlist on 2026-12-24. The worst setting is vtune 0 with the switch on everywhere:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic: quasi-static / RF varactors / RF varactors and pair
     - Extracted: quasi-static / RF varactors / RF varactors and pair
     - Extracted Goff, quasi-static / RF (mS)
   * - tt
     - 6.28 / 4.22 / 4.09
     - 5.01 / 3.77 / 3.65
     - 1.20 / 1.61
   * - slow
     - 4.08 / 2.93 / 2.79
     - 3.39 / 2.66 / 2.55
     - 1.55 / 2.00
   * - fast
     - 8.23 / 5.18 / 5.07
     - 6.33 / 4.56 / 4.44
     - 1.03 / 1.44

The varactors' channel loss takes a quarter of the margin. The pair in the RF card takes 3 % more at tt and 4 % at slow after extraction, over the 2 % at which it is taken in, so the judged figure has both. The RF card also lowers the small-signal resonance by 5 to 8 %, because of its larger capacitance. The varactor's gate length sets its loss, since the channel's resistance and its capacitance both grow with the length. A shorter gate raises the Q, but the 0.2 um varactor that was tried first read a capacitance ratio of 1.89 at slow on the extracted cell (``signoff run signoff/prims.toml``, 2026-12-20), under the ``varactor_c_ratio`` row's 2. The VCO therefore keeps 0.25 um, whose extracted ratio is 2.24 at slow (primitive datasheet).

The width-cut fault of ``signoff/ftvco.toml`` cuts the pair to a sixteenth of its width (4 um, 4 fingers a side) and must fail ``startup_margin_corners``. The tail holds the core current, so gm falls only about as the square root of the width. Signoff's run of it on the extracted netlist read 0.46 at slow and at most 1.01 at the other corners, with the RF card (2026-12-24). The layout follows the pair's size, so the faulted design still draws and the fault is caught by the figure and not by the build.

Tune bench
----------

The ``tune`` bench runs four transients, vtune 0 and 1.2 V with the switch on and off, each for 12 ns with a 1 ps step and one thread. Each starts from the operating point with a differential current of 2 mA into ``t1p`` for 100 ps. A large ``.ic`` step would drive about 0.2 A through the coil in the operating point, because signoff applies ``.ic`` without ``uic``, and overshoot the drains. A second ``tran`` after ``alter`` starts from a broken operating point in ngspice, so the deck resets the circuit and sets both sources again before each run.

The post script ``python -m desta.measure.tune`` reads f0 from interpolated rising zero crossings of ``t1p`` - ``t1n`` in two adjacent windows of 16 whole cycles at the end of each run. A crossing counts only after the signal has fallen under a quarter of its amplitude, so ripple at zero is not read as a cycle. A run whose two windows differ by more than 1 % in f0 or amplitude fails as not settled. The switch-on and switch-off bands count together only where they overlap, and otherwise the one with the larger tuning range alone. Its tests check a synthetic waveform with a third harmonic within 0.05 % and an ideal tank through the deck within 0.5 % of 1/(2π√(LC)).
