Inductor datasheet
==================

The VCO has three spiral coils from the kit's ``inductor3`` PCell, each with a centre tap. The tank-1 coil resonates with the varactors and the MIM bank at f0 near 8 GHz. The tank-2 coil, fed by the pair's sources, and the buffer's load coil resonate at 3f0 near 24 GHz. The kit ships these PCells without a simulation model, and Magic cannot extract them, so DESTA carries its own lumped model (``models/inductors.lib``), calibrated against the field solver Palace, and its own extraction (``make pex``).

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
     - L at its frequency (nH)
   * - Tank 1
     - ``inductor_ct_w8_s2p1_d170_n2_ring``
     - 8
     - 2.1
     - 170
     - 2
     - 1.585 at 8 GHz
   * - Tank 2
     - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - 6
     - 2.1
     - 60
     - 2
     - 0.502 at 24 GHz
   * - Buffer load
     - ``inductor_ct_w4_s2p1_d112_n2_ring``
     - 4
     - 2.1
     - 112
     - 2
     - 1.485 at 24 GHz

L is the model's differential inductance from ``la`` to ``lb`` at tt with the coil's own capacitance, centre tap open. The field solver has not solved the buffer load, so its figures are the model's alone. Two turns of ``inductor3`` are used, because the primitive refuses odd turn counts (the kit PCell draws them with a TopMetal2 notch that fails TM2.b, and the kit's LVS deck then reads their space as 0). The tank-1 coil's outer diameter is 206 um and its mean diameter 188 um.

Each coil sits in a ptap ring that is cut once, 2 um wide, in the middle of its top side. A closed ring is a shorted turn: with the cut closed, the field solver reads the tank-1 coil's Q at 8 GHz 14.8 instead of 20.0 (table below). The ring is still one piece, so it ties the substrate all round.

Model
-----

The model is written by ``desta/analysis/inductor.py``. You regenerate the library with ``make models``, and a test fails if the committed file differs from a fresh one. Each subcircuit takes the PCell's own parameters.

.. code-block:: spice

   XL1 la lc lb vss inductor3 w=8u s=2.1u d=170u nr_r=2
   XL2 la lb vss inductor2 w=6u s=2.1u d=60u nr_r=2 shunt=0

The corner must define the global parameters ``rsh_tm1`` and ``rsh_tm2`` (ohm per square), and the temperature is read from ngspice's ``temper``. Both come from the locked limits of ``signoff/prims.limits.toml``. The tt sheet resistances equal those of the field solver's stackup (30.3 MS/m over 3 um of TopMetal2, 27.8 MS/m over 2 um of TopMetal1).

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

Both models are two equal halves about a middle node, which is the centre tap ``LC`` of ``inductor3`` and an internal node of ``inductor2``. Each half is R0/2 + jωL0/3 + (Rp/2 ∥ jωLp/2), and the two L0/3 are coupled by k = 0.5, so that ``LA`` to ``LB`` gives L0. The coupling factor is assumed, so the inductance from the centre tap to one end is not a figure of the model.

The physical part comes from the geometry that the PCell draws:

* L is the current-sheet expression for octagonal spirals from "Simple accurate expressions for planar spiral inductances" (Mohan, Hershenson, Boyd and Lee), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19, times a calibrated scale, plus a calibrated inductance per metre of the two feed leads.
* The series resistance starts from the centre-line length of each metal: the TopMetal2 turns, the TopMetal1 crossings and the TopMetal1 feeds. Each metal's sheet resistance is scaled by its temperature coefficient from the SG13G2 process specification, section 2.13 (3700 ppm/K for TopMetal1 and 3800 ppm/K for TopMetal2, from 27 °C), and by the skin effect of a slab fed on both faces, u (sinh 2u + sin 2u) / (cosh 2u - cos 2u) with u = t / 2δ. Each change of metal adds a TopVia2 array of about w by w, and eddy currents in the substrate add a loss that rises with f², with the square of the turn count and with the cube of the mean diameter. The vias and the substrate are not scaled with the corner.
* R0, Rp and L0 are fitted so that the branch gives exactly L at 8 GHz and the series resistance above at 8 GHz and 25 GHz, with Lp = 7.71 ps × Rp.
* The capacitance of the spiral's metal to substrate, csub, uses Magic's nominal coefficients from the kit's extraction rules (3.233 aF/um² and 31.175 aF/um for TopMetal2, 5.649 aF/um² and 37.383 aF/um for TopMetal1). A calibrated share of it sits at each end, and the rest at the middle node.
* Across the coil lie the underpass and the side walls of neighbouring turns, and a branch through the metal's oxide capacitance into the substrate, whose resistance τ / csub falls as the spiral grows.

The calibration constants are fitted by ``python -m desta.analysis.coil_fit`` to the field solver's table (below) and stand in ``CALIBRATION`` of ``desta/analysis/inductor.py`` and in each subcircuit as parameters. A test fails if a fresh fit of the committed table gives other values.

.. include:: em/calibration.rst

The instance parameter ``shunt`` (default 1) keeps the end shares of csub, and ``shunt=0`` drops them for extracted netlists, which carry them as wiring capacitance. The middle share, the underpass, the side walls and the substrate branch stay in the model in both cases.

Field-solver study
------------------

``make em`` runs the study of ``spec/em.toml`` with Palace, outside CI. For each run, ``desta/analysis/em.py`` writes the coil's GDS as the primitive draws it, ring included, and adds a lumped port of 50 Ω on GDS layer 201 (202 for a second coil), datatype 0. The port is a rectangle in the plane of the pins' metal (TopMetal1 for every coil here), from the inner edge of the ``la`` pin to that of ``lb`` across the gap between them, and as tall as the pins. The centre tap is left open. ``gds2palace`` builds the model from the kit's stackup ``SG13G2_FEM_200um.xml`` (200 um of chip, absorbing boundaries 50 um of dielectric and 50 um of air beyond the drawing, via arrays merged, second-order elements), and Palace solves it in the run's own folder under ``build/em`` with a fixed mesh, one thread per rank. L, R and Q are read from the port's impedance. The results are written to ``tests/cases/em/points.csv`` and ``pairs.csv``, which name the run that made them.

Palace offers two models of metal loss. The surface model puts a surface impedance on each face of a metal and reads Q high, and the volume model meshes the metal and reads Q low (as section 3 of gds2palace's "Stackup and Conductor Model Study: L6n2 Inductor vs. Measurement" found against a measured SG13G2 coil), so the study gives each point with both (5 um mesh for surface metal, 3 um for volume metal) and treats them as a bracket. Their L agrees within 3 % below self-resonance, and L is judged against the surface model's.

.. include:: em/run.rst

.. include:: em/geometries.rst

The two tank coils are the VCO's. The study's ``load`` (``inductor_ct_w4_s2p1_d70_n2_ring``) is a 3f0 load coil of the study alone, smaller than the VCO's. The kit's defaults (w = 2 um, d = 25.84 um, two turns) give the PCell's own 221.5 pH estimate, and the rest spread width, space, diameter and turn count, so that the fit is not tuned on the coils it must predict.

Mesh and model box
~~~~~~~~~~~~~~~~~~

.. include:: em/convergence.rst

L at 8 GHz moves by 0.4 % from a 10 um to a 2 um mesh, so the study's meshes hold L. Q still rises as the mesh is refined, by 3.4 % from 5 um to 2 um with surface metal and by 2.9 % from 3 um to 2 um with volume metal, so both ends of the bracket stand about 3 % low. At 24 GHz the tank-1 coil lies just under its self-resonance (24.5 GHz in the sweep), where the mesh moves L by 20 % and Q by a factor of two.

.. include:: em/box.rst

The study's box is too small for a coil of this size. With 400 um of dielectric and 800 um of air around it, the tank-1 coil's L at 8 GHz rises by 2.6 % and its Q by 12 %, because the absorbing boundary 50 um away takes energy from the coil's field. The model is fitted to the study's box, so it carries the same bias: its L is about 2.6 % and its Q about 12 % under what a converged box gives, the side that the start-up budget can afford. Two ``miss:tests`` rows keep this open until the study is run again in the larger box, which takes about twice the time. The TopVia2 arrays of these coils are not merged at the study's 1 um merge distance, so each via is meshed with its own resistance, and the fill-factor correction of merged vias changes no figure.

Tie ring
~~~~~~~~

.. include:: em/rings.rst

With its cut closed, the ring carries the current that the spiral induces in it, and the tank-1 coil's Q at 8 GHz falls from 20.0 to 14.8 while its resistance rises from 3.97 Ω to 5.30 Ω. The cut ring reads as no ring at all (19.3) to within what the different meshes of the two runs give, and its L lies 1 % over that of the run without a ring.

Model against the field solver
------------------------------

.. figure:: inductor_em.png

   Model at tt against the field solver at 8 and 24 GHz, drawn by ``doc/inductor_plots.py`` (``make study``): the error in L, and Q with the bracket of the two metal models.

.. include:: em/comparison.rst

The fit takes the points of the study's coils below 1.5 times their low-frequency L, at 2, 8, 16 and 24 GHz, and matches L first, then Q to the middle of the bracket with a threefold weight outside it. L lies within 5 % at 13 of the 15 judged points. The two misses lie near self-resonance, the four-turn coil at 8 GHz (-10.9 %) and the tank-1 coil at 24 GHz (-23.6 %). Q lies inside the bracket at 8 of the 15 points. Of the other seven, four are under it, on the safe side, by 0.6 to 10 %, and three are over it: the 12 um coil at 8 GHz by 3.5 %, the one-turn loop at 24 GHz by 18 %, and the tank-1 coil at 24 GHz by 5 % at a Q of 1.4. Each miss stands in ``signoff/pending`` with its figure. The two tank coils and the study's 70 um load coil meet L within 0.5 % at their own frequencies, and their Q lies inside the bracket for tank 1 and tank 2 and 0.6 % under it for the 70 um coil.

.. figure:: inductor_lq.png

   L and Q of the tank coils from 1 to 30 GHz: the model at every corner and the field solver at tt (both metal models, and the 1 to 30 GHz sweep of tank 1 with surface metal), drawn by ``doc/inductor_plots.py``.

Q of the tank coils and the study's load coil
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: em/design.rst

The design uses the model at each corner. The field solver ran at tt only, so the slow and fast figures come from the corners' sheet resistances and temperatures alone, with the vias and the substrate held at their tt values. At slow the tank-1 coil's Q at 8 GHz falls to 12.4, the figure that the start-up budget carries.

Coupling reference
~~~~~~~~~~~~~~~~~~

.. include:: em/coupling.rst

The two coils lie side by side with their leads on the same side, and the centre spacing is that of the two octagons' centres along x. M is the mean of Im Z12 and Im Z21 over ω, and its sign follows the two ports' directions. ``desta.analysis.coupling`` computes the mutual inductance of placed coils from their drawn tracks by Neumann's formula, and its test holds it to this figure within 10 %. It reads -2.86 pH, so the test stands as a listed miss. The figure is the study box's more than the coils'. The same pair solved in a box of 600 um margin and 600 um of air, outside the study's tables (Palace 0.18.1, 2026-12-21), reads -2.90 pH at 1 GHz and -3.24 pH at 8 GHz, so the absorbing boundary 50 um from the coils nearly doubles M. The pair is to be run again in that larger box in the study's next whole run.

Cost of the runs
~~~~~~~~~~~~~~~~

.. include:: em/costs.rst

Extracted coils
---------------

The ``coil`` bench of ``signoff/prims.toml`` drives each extracted coil with a current between its ends, with the centre tap open, and reads L and Q at the coil's own frequency. The figures include the end shares of the spiral's capacitance that the extraction writes, and come from ``signoff run signoff/prims.toml``, run on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank 1, L at 8 GHz (nH)
     - Tank 1, Q at 8 GHz
     - Tank 2, L at 24 GHz (nH)
     - Tank 2, Q at 24 GHz
   * - tt
     - 1.589
     - 16.54
     - 0.505
     - 16.52
   * - slow
     - 1.588
     - 12.36
     - 0.505
     - 13.59
   * - fast
     - 1.590
     - 20.15
     - 0.508
     - 20.73

They lie within 0.7 % of the schematic model's figures at tt, because the extraction writes the end shares from the drawn metal rather than from the model's centre-line lengths.

Extraction
----------

``make pex`` runs ``python -m desta.extract build/prims -o build/pex`` on every built cell that holds a kit inductor. It finds each inductor PCell in the layout, cuts its spiral down to the terminal stubs, and extracts the rest of the layout with Magic. The inductor is then placed on the stub nets with ``shunt=0``, and the end shares of the spiral metal's capacitance, from Magic's coefficients on the drawn metal (stubs left out), are written as capacitors from the end terminals to ``vss``. The middle share stays inside the model. The netlist keeps the schematic's port order, so it can stand as the cell's ``extracted`` netlist in ``signoff/prims.toml``. MOS devices get ``pre_layout=0``, so that the kit model does not add its own estimate of the junction and wiring parasitics.

Tests and runs
--------------

``make test`` runs the model's checks in ``tests/test_inductor_model.py`` and ``tests/test_inductor_em.py``: Mohan's L against the PCell's estimate, ngspice AC runs of the library against the Python values within 2 % at 8 and 24 GHz with and without ``shunt``, the slab skin factor against hand values, the slow-to-tt resistance ratio, the centre-line lengths against the metal that the PCell draws, the model against every point of the field-solver table at 8 and 24 GHz below self-resonance (L within 5 %, Q inside the bracket), a fresh fit of the calibration, and failures on a missing or garbled corner or table. A point that misses stands in ``signoff/pending`` as a ``miss:tests`` row with its error. ``tests/test_em_study.py`` checks the study's reading of Palace's output and of the study file without running Palace.
