Frequency-tripling VCO datasheet
================================

The VCO is an NMOS cross-coupled pair between two tanks, after Section II of "A 76.2–89.1 GHz Phase-Locked Loop With 15.6% Tuning Range in 90 nm CMOS for W-Band Applications". Tank 1 sits between the pair's drains and sets f0 near 8 GHz. It is a centre-tapped two-turn coil with a MOS varactor, a switched MIM bank and a fixed MIM on each side. Tank 2 sits between the pair's sources. It is a smaller centre-tapped coil with its tap on ``vss`` and a MIM capacitor Cs from each source to ``vss``, and it resonates near 3f0. The odd harmonics of the drain currents are differential, so the 3f0 current develops a voltage across tank 2, while f0 sees the low impedance of its coil.

The core is top-biased. A PMOS mirror feeds the tank-1 centre tap from ``vdd``, and a MIM capacitor holds the tap. The 50 uA drawn out of ``ibias`` flows through two diode-connected PMOS references in parallel, the tail's and that of a small bias mirror for the buffer, so each takes 25 uA. The tail copies its share at 1:80 (160 output fingers to 2), so the core runs at 2.0 mA, 40 times ``ibias``. The tail's output gate is fed from its reference gate through an RC low-pass (an ``Rppd`` and a MIM capacitor, with the tail's own gate capacitance), so the reference device's noise does not reach the tap. The transient benches start from the operating point, which sets the filtered node, so the tail needs no time to settle.

The 3f0 buffer is an NMOS differential pair on an NMOS tail mirror, with a centre-tapped load coil on its own supply ``vddb``. Its gates take the tank-2 voltage through MIM capacitors and sit at ``vddb`` through ``Rppd`` resistors. The bias mirror copies its 25 uA share of ``ibias`` at 1:2 into the tail mirror's reference, and the tail mirror copies that at 1:40, so the buffer runs at 2.0 mA. The load is de-Qed by an ``Rppd`` across each half, so it holds 3f0 over the whole band.

The layout, its own extraction and the figures after extraction are covered under Layout and Figures after extraction below. The extracted rows are measured there once; meeting them is the next step.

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

``desta block ftvco`` writes the whole VCO as one top cell ``ftvco`` of 304.15 by 781.3 um (237,630 um2, over the 150,000 um2 stretch row), composed of the primitives' own cells, each placed once for its schematic instance and tagged with the instance name (GDS property 1). Only kit PCells lie under the primitives. The three coils stand in one column as the design file's ``[placement]`` puts them, and everything else lies in the two bands between them and in a column left of tank 2.

- The core band, 38.7 um tall between the tank-1 coil and tank 2, holds the PMOS tail mirror right under the tank-1 feed and the cross pair under the tail. The pair's drains leave at its two ends on Metal2 and climb to TopMetal1 columns that join the feed buses. Its sources leave on Metal3 and drop on TopMetal1 over Cs to the tank-2 feed, so each side's route is the mirror image of the other. Each tank-1 node's bank, bleed resistor, varactor and fixed MIM stand in a row on its side under one TopMetal1 run.
- The buffer band between tank 2 and the load holds the buffer pair right at the load's feed, its tail mirror above it, and each side's load resistor, gate resistor and coupling capacitor beside it. ``vddb`` comes from the load's centre tap on a TopMetal2 bar over the buffer.
- The left column holds the tap capacitor under the tap's TopMetal2 drop, the tail's filter capacitor and resistor, and the bias mirror.

Every MOS primitive and every resistor keeps its own guard ring. ``make check-guard`` runs the guard-ring check on the block too (``python -m desta.checks.guard --block build/ftvco/ftvco.json``). It finds each asked ring around the devices of the placed copy that carries the instance's name.

.. image:: ftvco_layout_core.png
   :width: 700

Pins
~~~~

The low-frequency ports are pins at the block's left edge, and the RF ports are pins on their own TopMetal1 routes, where a router reaches them from TopMetal2. The LEF's pins and obstructions are read from the same drawing, and signoff's lef check holds them to the GDS.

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

The extracted netlist holds the devices, the wiring capacitance to substrate and between nets, the wire resistance of every net, and the spirals with their metal capacitance. It leaves out the coils' coupling to each other (the ``edges`` bench adds it as K elements), the inductance of the routes, the resistance between the fingers of one device inside its primitive, and the kit model's per-finger edge terms. Joining the fingers was measured against the netlist that keeps every finger on its own wire piece, with the start-up bench at tt, vtune 0 and the switch on (``signoff sim signoff/ftvco.toml startup --corner tt --samples 0``, 2026-12-21). The joined netlist gives a margin of 1.54 and a resonance of 7.02 GHz, the per-finger one 1.79 and 6.54 GHz. The kit's model gives every finger its own edge capacitance, so the per-finger netlist holds more varactor and pair capacitance and resonates 7 % lower. One start-up run of the per-finger netlist (517 devices, 6,477 resistors) takes about 130 s against 18 s joined, and the joined netlist is the one that CI can run over 30 mismatch samples. The next step must meet the band with this difference in hand.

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
     - ``mim_w8p6_l8p6_x1_c1``
     - source to ``vss``
     - 112 fF
   * - Tail mirror
     - ``mirror_pmos_split_w5_l0p5_r2_o160_d1_ring``
     - reference ``ibias``, output the tap, output gate ``tailg``
     - 10 um to 800 um at 0.5 um, 1:80 of its 25 uA share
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
     - 0.95 nH at 24 GHz, Q 18.6 at tt and 15.2 at slow (model)
   * - Load resistor, each side
     - ``rppd_w4_l5p9_s1_ring``
     - output to ``vddb``
     - 400 Ohm

The bank's bottom plates have no DC path while the switch is off, so a 20 kOhm ``Rppd`` ties them to ``vss``. Without it a start-up transient would charge them through the switch's drain junction for microseconds.

Figures at each corner
----------------------

The figures come from ``signoff run signoff/prims.toml`` and ``signoff run signoff/ftvco.toml`` (signoff 1.6c, run on 2026-12-21 on the schematic). The band is the continuous band of both switch states, and the peak is the largest differential tank-1 voltage of the four settings. The margin is the worst of the four settings without mismatch, from the ``startup_margin_corners`` row, and over 30 mismatch samples at tt the ``startup_margin`` row reads 5.02 to 5.13.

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
     - 7.279
     - 8.856
     - 19.56
     - 5.07
     - 0.576
     - 1.336
   * - slow
     - 7.362
     - 8.906
     - 18.98
     - 3.28
     - 0.582
     - 1.194
   * - fast
     - 7.200
     - 8.813
     - 20.15
     - 6.69
     - 0.556
     - 1.398

.. list-table:: f0 of each setting (GHz), same runs
   :header-rows: 1

   * - Corner
     - vtune 0, switch on
     - vtune 1.2 V, switch on
     - vtune 0, switch off
     - vtune 1.2 V, switch off
   * - tt
     - 7.279
     - 8.379
     - 7.548
     - 8.856
   * - slow
     - 7.362
     - 8.377
     - 7.675
     - 8.906
   * - fast
     - 7.200
     - 8.395
     - 7.430
     - 8.813

The edges bench (below) gives the 3f0 figures at the band's two ends, vtune 0 with the switch on (low) and vtune 1.2 V with the switch off (high), with the coils' coupling at the sign that lowers rejection. The core current is judged at 1.2 V at every corner, and the other figures at the corner's supply.

.. list-table:: Edges bench, same runs
   :header-rows: 1

   * - Corner
     - Rejection low / high (dB)
     - 3f0 swing low / high (mVpp)
     - Core current at 1.2 V, low / high (mA)
     - Stress low / high (V)
   * - tt
     - 31.55 / 30.02
     - 466 / 575
     - 2.148 / 2.109
     - 1.296 / 1.352
   * - slow
     - 27.31 / 27.53
     - 261 / 394
     - 2.178 / 2.138
     - 1.172 / 1.253
   * - fast
     - 33.69 / 30.55
     - 605 / 653
     - 2.125 / 2.090
     - 1.384 / 1.411

Over 30 mismatch samples at tt the ``f0_rejection`` row reads 29.96 to 30.10 dB. Every aim of the schematic step is met. The least rejection is 27.31 dB at slow (aim 20 dB), the least 3f0 swing 261 mVpp at slow (aim 200 mVpp), and the largest stress 1.411 V at fast (aim 1.5 V). The core draws 2.18 mA at most, and 0.1 mA of it is ``ibias`` and the bias mirror's output. At fast the pair's Vgs is the largest voltage, because its gate swings with the other drain while its source sits near ground. At slow the bank switch's Vgd and the varactor are largest, since the tank swings less there.

The core current is the least that the start-up margin allows. At slow the margin is 3.28 at 2.0 mA, and the tail study below shows it falls to 3.08 at 1.8 mA, while the varactors' channel loss, which the signed-off margin leaves out, already takes it to 2.38 (start-up section). The buffer draws its 2 mA from ``vddb``, outside the core current.

Layout wiring adds capacitance to the tank nodes. ``python -m desta.analysis.band`` (run on 2026-12-21) repeats the tune bench with a capacitor added from each tank node to ``vss``:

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

The design therefore allows for 50 fF of wiring a side before the band's top falls under 8.4 GHz at fast, and for about 100 fF before it reaches the 8.0 GHz limit. The 55 fF fixed MIM can give back most of that allowance if the extracted wiring is larger.

3f0 buffer
----------

The buffer pair's gates take the tank-2 voltage through 152 fF of MIM, several times their own capacitance, and sit at ``vddb`` through 5 kOhm. The coupling corner, about 0.2 GHz, lies far below f0. With its gates at the supply, the pair's sources sit one Vgs under ``vddb``, so the tail mirror's output keeps 0.35 V at slow and 0.49 V at fast at the operating point (``tests/test_ftvco.py``). The plan's sketch biased the gates at 0.55 V, where the tail node sat below ground. The drains sit at ``vddb`` through the load coil's centre tap, so each pair device has about 0.8 V of Vds at rest, and output swings of a few hundred mVpp keep it in saturation.

The tail mirror copies its reference at 1:40, but both it and the bias mirror see more drain voltage at their outputs than at their diodes, so the buffer draws 2.0 mA at slow, 2.1 mA at tt and 2.3 mA at fast.

Figures after extraction
------------------------

These are the rows measured once on the extracted netlist, from ``signoff run signoff/ftvco.toml`` (signoff 1.6c, run on 2026-12-21 on commit ffa333b, with the extraction described under Layout). The schematic figures are those of the tables above. The band, tuning range, core current and stress rows pass after extraction; start-up margin, rejection and 3f0 swing do not, and stand in ``signoff/pending`` with these figures. Meeting them is the next step.

.. list-table:: Schematic to extracted, each corner without mismatch
   :header-rows: 1

   * - Corner
     - f0 low (GHz)
     - f0 high (GHz)
     - Tuning range (%)
     - Start-up margin
     - Rejection low / high (dB)
     - 3f0 swing low / high (mVpp)
   * - tt
     - 7.279 to 7.291
     - 8.856 to 8.696
     - 19.56 to 17.57
     - 5.07 to 1.54
     - 31.55 / 30.02 to 2.52 / 12.31
     - 466 / 575 to 11.9 / 58.3
   * - slow
     - 7.362 to 7.193
     - 8.906 to 8.699
     - 18.98 to 18.95
     - 3.28 to 1.26
     - 27.31 / 27.53 to 0.03 / 7.61
     - 261 / 394 to 6.5 / 30.2
   * - fast
     - 7.200 to 7.304
     - 8.813 to 8.672
     - 20.15 to 17.12
     - 6.69 to 1.68
     - 33.69 / 30.55 to 7.17 / 15.12
     - 605 / 653 to 22.6 / 83.4

Over 30 mismatch samples at tt the start-up margin reads 1.51 to 1.57 and the rejection 1.15 to 3.95 dB after extraction. The core current reads 1.94 to 1.96 mA at 1.2 V and the largest stress 1.273 V at fast, both within their rows.

Two shifts dominate. The start-up margin falls because the varactors' differential current flows from one side's control bar to the other's through the 0.6 um Metal4 ``vtune`` line along the core band, about 25 Ohm by its drawn width and length. Extracting the same layout with ``vtune`` as one node gives a margin of 3.13 at tt instead of 1.54, and a loss conductance of 1.20 mS instead of 2.40 mS (``signoff sim ... startup --corner tt --samples 0``, 2026-12-21). The ``vss`` rail and the bank's bottom plates cost little in the same test (1.58 and 1.56). Tank 2 leaves 3f0 because the source routes and the TopMetal2 lanes around tank 2 to the coupling capacitors load the sources, so the rejection and the 3f0 swing collapse at every corner. The fixes belong to the next step: a wide, short connection between the two varactors' control bars, and coupling capacitors and Cs sized with the extracted wiring.

The band stays inside its rows: f0's low end reads 7.19 to 7.30 GHz and the high end 8.67 to 8.70 GHz after extraction, against the 8.0 and 8.0 GHz limits.

Tank 2 and the load over the band
---------------------------------

The 3f0 band runs from 21.6 GHz (3 x 7.20 GHz at fast) to 26.7 GHz (3 x 8.91 GHz at slow), 21 % wide. Tank 2 and the load must both hold 3f0 over all of it. Tank 2 is loaded by the pair's sources and has a low Q, so it is broad, and Cs of 112 fF centres it in the band. The load coil (0.95 nH at 24 GHz, two turns of 4 um at 112 um inner diameter) resonates with the pair's drains, its own metal and the 50 fF output load without a capacitor of its own, and 400 Ohm from each output to ``vddb`` lowers its Q from 18.6 to about 4 at tt.

The plan's sketch found rejection weakest at the band's high end. In this design the two ends come out within 0.3 dB of each other at slow, and the low end, where the 3f0 swing is least, decides both rows there. In runs of the edges bench during sizing, which are not kept, a larger Cs pulled tank 2 down and cost rejection at both ends, and a 70 um load coil left the load's resonance above 30 GHz and the swing at slow under 100 mVpp. The runs of ``python -m desta.analysis.rejection --corners tt,slow`` (2026-12-21) step vtune over the band in both switch states, with the coils' coupling at the bench's signs:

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

The Cs fault of ``signoff/ftvco.toml`` scales Cs by 4, which pulls tank 2 far under 3f0. Signoff's run of it read 13.30 to 13.53 dB over the 30 samples at tt (2026-12-21), under the 15 dB limit. Until the layout exists the fault is judged on the schematic item ``f0_rejection/schematic``. Signoff runs the locked ``f0_rejection`` row's samples at tt only, so ``signoff/ftvco.toml`` adds the row ``f0_rejection_corners``, which holds the same figure at every corner.

Tail current
------------

The tail ratio trades the start-up margin at slow against the device stress at fast, where the core runs voltage-limited. The ratio is chosen from the peak tank-1 voltage at fast, at the band's high end, with 10 % more ``ibias`` than nominal, against the 1.65 V device rating and an aim of 1.5 V. The tank-1 differential voltage is the gate-drain voltage of each pair device. The ratio is the core current over ``ibias``, the tail's output fingers over the fingers of both references that share ``ibias``. ``python -m desta.analysis.tail`` (run on 2026-12-21) gives:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Core current (mA)
     - Peak tank voltage, fast, 55 uA (V)
     - Start-up margin, slow
   * - 1:36
     - 1.80
     - 1.392
     - 3.08
   * - 1:40 (design)
     - 2.00
     - 1.451
     - 3.28
   * - 1:44
     - 2.20
     - 1.511
     - 3.48

1:44 passes 1.5 V, and 1:36 leaves less margin, so the design takes 1:40. The stress at every device is judged by the ``edges`` bench, which reads 1.411 V at fast with nominal ``ibias``.

Tail noise filter
-----------------

The low-pass between the reference gate and the tail's output gate has its corner at 35.2 kHz at tt, from a 560 kOhm ``Rppd``, the 4.39 pF MIM and the gate capacitance of the tail's 800 um output device (AC run of the same study). The resistor's own noise is the largest part of what remains at the tap. At a fixed capacitor it falls as the square root of the resistance, so the resistor was raised from the 270 kOhm of a 100 kHz corner, which read 4.4 nV/√Hz from the tail at the tap, 4.0 of it from the resistor, in a run of ``desta.analysis.tail`` on an earlier varactor size.

A ``.noise`` run at tt, at the operating point with vtune 0.6 V and the switch on, gives the noise voltage at the tap at 1 MHz. The tail's part is the root of the summed squares of the tail mirror's and the filter resistor's contributions. Without the filter, both tail gates sit on ``ibias``. The tap's tuning gain is measured by two tune transients with ``ibias`` 5 % under and over nominal at the same setting: f0 moves from 8.1204 to 8.0503 GHz while the mean tap voltage moves from 0.5659 to 0.5890 V, so the gain is -3.03 GHz/V, more than twice the 1.3 GHz/V that the plan assumed. The tap moves the varactors' gate bias, the pair's bias and the swing together, and the measured gain holds all three. The phase noise that each tap noise implies is L(1 MHz) = 10 log((K S)^2 / (2 f^2)), with K the tuning gain, S the tail's noise density and f the 1 MHz offset.

.. list-table::
   :header-rows: 1

   * - Tail
     - Tap noise in all (nV/√Hz)
     - Tap noise from the tail (nV/√Hz)
     - Implied f0 phase noise (dBc/Hz)
   * - With the filter
     - 4.14
     - 3.31
     - -103.0
   * - Without the filter
     - 9.63
     - 9.28
     - -94.0

The filter takes 9.0 dB off the tail's contribution. The tail's part counts the tail mirror, the filter resistor and the bias mirror, whose reference shares ``ibias`` with the tail's. What remains comes from the resistor and from the output device's own noise, which no filter at its gate can remove. The figure is a small-signal estimate at the operating point, where the tap sees the common-mode impedance of a pair that is not switching. On its own it would miss the -110 dBc/Hz stretch row, so the ``pnoise`` bench of a later step must show the oscillator's own figure.

Start-up
--------

The ``startup`` bench measures the differential admittance between ``t1p`` and ``t1n`` at the operating point, at the four settings. With the core on, Re Yon is read at the resonance of Yon, where its imaginary part crosses zero upward. Goff is read at the same frequency with ``ibias`` at zero, the tap held by a source at its core-on voltage, and the pair alone turned off, so that the varactors and the switch keep their running loss. The margin is (Goff - Re Yon) / Goff, the worst of the four settings, and the tap voltage is printed as ``tap_v``.

The bench runs in signoff's command form (``python -m desta.measure.startup``), because a deck cannot turn off the pair alone. The command flattens the netlist that signoff gives it, finds the pair's devices by their nets (drain or source on one tank node, gate on the other, and on the extracted netlist on any piece of those nets), and moves only their gates to ground in the off run. Both runs keep the same devices in the same order, so that the kit's mismatch draws land on the same devices. A test holds this Goff to a run with the pair removed, within 2 %, where a shift of every NMOS threshold would move it by up to 67 %. Signoff runs the locked row's 30 mismatch samples at tt only, so ``signoff/ftvco.toml`` adds the row ``startup_margin_corners``, which holds the same figure at every corner.

The kit's MOS model is quasi-static and leaves out the channel's distributed resistance, which is most of a varactor's loss at 8 GHz. The kit also has an RF model of the same device, which is simulated finger by finger (``rfmode=1``). ``python -m desta.analysis.margin`` (run on 2026-12-21) repeats the bench with the varactors in that model:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, quasi-static varactors (as signed off)
     - Goff (mS)
     - Margin, RF-model varactors
     - Goff (mS)
   * - tt
     - 5.07
     - 0.99
     - 3.42
     - 1.47
   * - slow
     - 3.28
     - 1.34
     - 2.38
     - 1.86
   * - fast
     - 6.69
     - 0.82
     - 4.22
     - 1.30

With the RF model the margin at slow is 2.38, still over the limit of 2. The varactor's gate length sets this loss, since the channel's resistance and its capacitance both grow with the length. A shorter gate raises the Q, but the 0.2 um varactor that was tried first read a capacitance ratio of 1.89 at slow on the extracted cell (``signoff run signoff/prims.toml``, 2026-12-20), under the ``varactor_c_ratio`` row's 2. The VCO therefore takes 0.25 um, whose extracted ratio is 2.24 at slow (primitive datasheet).

The width-cut fault of ``signoff/ftvco.toml`` cuts the pair to a sixteenth of its width and must fail ``startup_margin``. The tail holds the core current, so gm falls only about as the square root of the width, and a quarter still reads 3.32 at tt and 2.07 at slow. The sixteenth reads 1.51 at tt and 0.80 at slow (``python -m desta.analysis.margin --core 4u,4``), and signoff's run of the fault read 1.50 to 1.54 over the 30 samples at tt (2026-12-21). Until the layout exists the fault is judged on the schematic item ``startup_margin/schematic``.

Tune bench
----------

The ``tune`` bench runs four transients, vtune 0 and 1.2 V with the switch on and off, each for 12 ns with a 1 ps step and one thread. Each starts from the operating point with a differential current of 2 mA into ``t1p`` for 100 ps. A large ``.ic`` step would drive about 0.2 A through the coil in the operating point, because signoff applies ``.ic`` without ``uic``, and overshoot the drains. A second ``tran`` after ``alter`` starts from a broken operating point in ngspice, so the deck resets the circuit and sets both sources again before each run.

The post script ``python -m desta.measure.tune`` reads f0 from interpolated rising zero crossings of ``t1p`` - ``t1n`` in two adjacent windows of 16 whole cycles at the end of each run. A crossing counts only after the signal has fallen under a quarter of its amplitude, so ripple at zero is not read as a cycle. A run whose two windows differ by more than 1 % in f0 or amplitude fails as not settled. The switch-on and switch-off bands count together only where they overlap, and otherwise the one with the larger tuning range alone. Its tests check a synthetic waveform with a third harmonic within 0.05 % and an ideal tank through the deck within 0.5 % of 1/(2π√(LC)).
