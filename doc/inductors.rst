Inductor datasheet
==================

The VCO has two spiral coils from the kit's ``inductor3`` PCell, both with a centre tap. The tank-1 coil resonates with the varactors and the MIM bank at f0 near 8 GHz, and the tank-2 coil, fed by the pair's sources, resonates at 3f0 near 24 GHz. The kit ships these PCells without a simulation model, and Magic cannot extract them, so DESTA carries its own lumped model (``models/inductors.lib``) and its own extraction (``make pex``).

Coils of the VCO
----------------

.. list-table::
   :header-rows: 1

   * - Coil
     - Cell
     - w (um)
     - s (um)
     - d (um)
     - Turns
     - L (nH)
   * - Tank 1
     - ``inductor_ct_w8_s2p1_d170_n2_ring``
     - 8
     - 2.1
     - 170
     - 2
     - 1.604
   * - Tank 2
     - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - 6
     - 2.1
     - 60
     - 2
     - 0.497

L is the differential inductance from ``la`` to ``lb`` given by the model. The plan asked for tank 1 as three turns of TopMetal2 about 6 um wide. The primitive refuses odd turn counts of ``inductor3``, because the kit PCell draws them with a TopMetal2 notch that fails TM2.b and the kit's LVS deck then reads their space as 0 (see the primitive datasheet). Two turns need an inner diameter of 170 um for 1.6 nH, and 8 um of track keeps the series resistance low enough that the model's Q reaches its cap of 20 at tt. The outer diameter is 206 um and the mean diameter 188 um, against the 110 um that case 2 of the second design review assumed, so the coupling between this coil and the buffer coil must be recomputed from the placed coils.

Model
-----

The model is written by ``desta/analysis/inductor.py``. You regenerate the library with ``make models``, and a test fails if the committed file differs from a fresh one. Each subcircuit takes the PCell's own parameters.

.. code-block:: spice

   XL1 la lc lb vss inductor3 w=8u s=2.1u d=170u nr_r=2
   XL2 la lb vss inductor2 w=6u s=2.1u d=60u nr_r=2 shunt=0

The corner must define the global parameters ``rsh_tm1`` and ``rsh_tm2`` (ohm per square), and the temperature is read from ngspice's ``temper``. Both come from the locked limits of ``signoff/prims.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - ``rsh_tm1`` (mΩ/sq)
     - ``rsh_tm2`` (mΩ/sq)
   * - tt
     - 27
     - 18
     - 11
   * - slow
     - 125
     - 21
     - 14.5
   * - fast
     - -40
     - 15
     - 7.5

The inductance is the current-sheet expression for octagonal spirals from "Simple accurate expressions for planar spiral inductances" (Mohan, Hershenson, Boyd and Lee), with the octagon coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19, and with the inner and outer diameters that the PCell draws. At the PCell's default geometry (w = 2 um, s = 2.1 um, d = 25.84 um, two turns) it gives 213.9 pH, 3.4 % under the PCell's own estimate of 221.5 pH.

The series resistance starts from the centre-line length of each metal, which follows the PCell's drawing: the TopMetal2 turns, the TopMetal1 crossings and the TopMetal1 feeds to the terminals. The centre-tap lead carries no differential current and is left out. Each metal's sheet resistance is scaled by its temperature coefficient from the SG13G2 process specification, section 2.13 (3700 ppm/K for TopMetal1 and 3800 ppm/K for TopMetal2, from 27 °C), and by a skin-effect factor u / (1 - exp(-u)) with u = t / (2δ), since the current flows on both faces of a metal t thick (2 um for TopMetal1, 3 um for TopMetal2). At slow the TopMetal2 resistance is 1.809 times that at tt, as finding R2 of the design review expects.

The model has no substrate loss, and no field solver is installed to find it. Its resistance is therefore raised wherever the Q of the metal alone would exceed 20 up to 25 GHz. The series branch is R0 + jωL0 + (Rp ∥ jωLp) with Lp = 7.71 ps × Rp. R0, Rp and L0 are fitted so that the branch gives exactly L at 8 GHz and the resistance of the metal, or ωL / 20 where that is larger, at 8 GHz and at 25 GHz. With that time constant a Q that is capped at both points peaks at 8 GHz, so it never exceeds 20 (to 1 ppm) from 1 to 25 GHz and reads 19.8 at 24 GHz. At 24 GHz the branch reads 3 to 4 % under L.

The capacitance of the spiral to substrate is that of its TopMetal1 and TopMetal2, area and edge, with Magic's nominal coefficients from the kit's extraction rules (3.233 aF/um² and 31.175 aF/um for TopMetal2, 5.649 aF/um² and 37.383 aF/um for TopMetal1). Half of it sits at each end. The instance parameter ``shunt`` (default 1) keeps it, and ``shunt=0`` drops it for extracted netlists, which carry the same capacitance as wiring. In ``inductor3`` each half of the series branch carries L0 / 3, and the two halves are coupled by k = 0.5, so that LA to LB gives L0. The coupling factor is assumed, not computed, so the inductance from the centre tap to one end is not a figure of the model.

Series branch at each corner
----------------------------

The table is printed by ``python -m desta.analysis.inductor --table --model inductor3 --w 8u --s 2.1u --d 170u --turns 2 --model inductor3 --w 6u --s 2.1u --d 60u --turns 2``, run on 2026-12-20. R is the series resistance of the branch and Q its reactance over R, with the capacitance to substrate left out.

.. list-table:: Tank-1 coil
   :header-rows: 1

   * - Corner
     - R dc (Ω)
     - L 8 GHz (nH)
     - R 8 GHz (Ω)
     - Q 8 GHz
     - L 24 GHz (nH)
     - R 24 GHz (Ω)
     - Q 24 GHz
   * - tt
     - 1.983
     - 1.604
     - 4.031
     - 20.00
     - 1.544
     - 11.76
     - 19.80
   * - slow
     - 3.521
     - 1.604
     - 5.677
     - 14.20
     - 1.556
     - 11.92
     - 19.68
   * - fast
     - 1.043
     - 1.604
     - 4.031
     - 20.00
     - 1.544
     - 11.76
     - 19.80

.. list-table:: Tank-2 coil
   :header-rows: 1

   * - Corner
     - R dc (Ω)
     - L 8 GHz (nH)
     - R 8 GHz (Ω)
     - Q 8 GHz
     - L 24 GHz (nH)
     - R 24 GHz (Ω)
     - Q 24 GHz
   * - tt
     - 1.219
     - 0.497
     - 2.195
     - 11.38
     - 0.485
     - 3.738
     - 19.58
   * - slow
     - 2.128
     - 0.497
     - 3.368
     - 7.42
     - 0.488
     - 4.492
     - 16.39
   * - fast
     - 0.661
     - 0.497
     - 1.416
     - 17.65
     - 0.480
     - 3.662
     - 19.76

The tank-1 coil is capped at tt and fast, so only the slow corner shows the metal's own loss at f0. Its Q of 14.2 there is the figure that the start-up budget of finding R2 must carry.

.. figure:: inductor_lq.png

   L and Q of both coils from 1 to 30 GHz at every corner, for the series branch alone and with half the capacitance to substrate at each end (``shunt=1``), drawn by ``doc/inductor_plots.py`` (``make study``). The grey lines mark f0, 3f0 and the Q cap. The fast curves of tank 1 lie under the tt curves, because both are capped.

With its own metal capacitance, the tank-1 coil self-resonates near 22.3 GHz (1.604 nH with 31.7 fF across it), just under 3f0. At 3f0 the tank-1 coil is therefore capacitive, and tank 1 must be judged there with this capacitance in place, as the extracted VCO will have it.

Extracted coils
---------------

The ``coil`` bench of ``signoff/prims.toml`` drives each extracted coil with a current between its ends, with the centre tap open, and reads L and Q at the coil's own frequency. These figures include the spiral's capacitance to substrate, which raises the apparent L and lowers Q as the coil nears its self-resonance. They come from ``signoff sim signoff/prims.toml coil --corner CORNER``, run on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank 1, L at 8 GHz (nH)
     - Tank 1, Q at 8 GHz
     - Tank 2, L at 24 GHz (nH)
     - Tank 2, Q at 24 GHz
   * - tt
     - 1.848
     - 17.35
     - 0.575
     - 16.49
   * - slow
     - 1.847
     - 12.31
     - 0.580
     - 13.79
   * - fast
     - 1.848
     - 17.35
     - 0.568
     - 16.68

As a hand check, the extracted tank-1 coil holds 65.6 fF at each end, or 32.8 fF across it. At 8 GHz ω²LC is 0.133, and L / (1 - ω²LC) gives 1.850 nH and Q × (1 - ω²LC) gives 17.3 at tt, as the bench reads. For tank 2, 28.7 fF at each end gives ω²LC = 0.158 at 24 GHz and 0.576 nH.

Extraction
----------

``make pex`` runs ``python -m desta.extract build/prims -o build/pex`` on every built cell that holds a kit inductor. It finds each inductor PCell in the layout, cuts its spiral down to the terminal stubs, and extracts the rest of the layout with Magic. The inductor is then placed on the stub nets with ``shunt=0``, and the metal of the spiral, stubs left out, is written as two capacitors of half its capacitance from the end terminals to ``vss``, with the coefficients that the model uses. The netlist keeps the schematic's port order, so it can stand as the cell's ``extracted`` netlist in ``signoff/prims.toml``. MOS devices get ``pre_layout=0``, so that the kit model does not add its own estimate of the junction and wiring parasitics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Magic, stubs and ring (fF)
     - Spiral metal (fF)
     - Magic, whole cell (fF)
   * - ``inductor_ct_w8_s2p1_d170_n2_ring``
     - 2.48
     - 128.83
     - 37.85
   * - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - 1.99
     - 55.43
     - 13.62

The last column is what Magic finds on the whole layout with the spiral left in, read from the fault run of ``spiral_cap_dropped`` in ``signoff run signoff/prims.toml`` on 2026-12-20. It is the area term alone (about 10,040 um² of TopMetal2 and 1,070 um² of TopMetal1 in tank 1 give 38.5 fF), because Magic applies no edge term to the spiral. The own extraction keeps the edge term, which is two thirds of the spiral's capacitance, so it holds 3.5 times what Magic finds on tank 1. Finding R5 of the design review, which put Magic's reading at about 124 fF, assumed the edge term.

Tests and runs
--------------

``make test`` runs the model's checks in ``tests/test_inductor_model.py``: Mohan's L against the PCell's estimate (5 % allowed, because the estimate comes from another method), ngspice AC runs of the library against the Python values within 2 % at 8 and 24 GHz, the slow-to-tt resistance ratio, a sheet resistance just either side of the Q cap, the capped Q from 1 to 25 GHz, the centre-line lengths against the metal that the PCell draws, and failures on a missing or garbled corner, a negative size and an unknown model. In ``signoff run signoff/prims.toml`` both coils pass drc, lvs on the kit's KLayout deck, pex and lef.
