Extraction of spiral cells
==========================

Magic cannot extract the kit's spiral inductors, so ``desta.extract`` writes the extracted netlist of every cell that holds one. It flattens the layout, cuts each spiral down to its terminal stubs and lets Magic extract the rest. Each spiral then goes back into the netlist as a model device from ``models/inductors.lib`` with ``shunt=0``, on the nets of its stubs. The netlist keeps the schematic's port order, so you can give it to signoff as a cell's ``extracted`` netlist.

You run it on a folder that holds ``CELL.gds`` and the schematic ``CELL.spice``::

   python -m desta.extract build/prims -o build/pex                 # every cell with a spiral
   python -m desta.extract build/ftvco ftvco -o build/ftvco/pex --resistance --join-fingers

From Python, ``extract(gds, cell, schematic, output, work, ground="vss", resistance=False, joined=False)`` does the same for one cell and returns a summary of what the netlist holds. ``desta block ftvco`` runs it on the VCO with resistance and joined fingers.

What the netlist holds
----------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Written as
   * - Devices
     - Magic's extraction of the flat layout
     - The kit's devices, MOS with ``pre_layout=0``
   * - Wiring capacitance
     - Magic, to substrate and between nets
     - ``Cw`` capacitors
   * - Wire resistance (``--resistance``)
     - Magic's ``extresist``, reduced
     - ``Rw`` resistors
   * - Spirals
     - The kit PCell's parameters
     - Model devices with ``shunt=0``
   * - Spiral metal to substrate
     - Magic's coefficients on the drawn spiral metal, stubs left out
     - ``CL1a`` and ``CL1b`` at the end terminals, the calibrated end shares

Every label in the top cell names its net, a port as well as an inner net (a text on the metal's datatype 25 that is not a port), so a bench can probe ``v(xdut.s1p)``. Without resistance, two different labels on one net are refused, because one node cannot carry both names.

A spiral whose PCell sits in a primitive placed with GDS property 1 (the schematic instance name, such as ``Xtank1``) is written as an instance of that name of a small subcircuit ``CELL_xtank1``, which holds the model device as ``XL1``. The model's inner inductors then keep their schematic path, and a bench's ``K1 l.xdut.xtank1.xl1.l1 l.xdut.xtank2.xl1.l1 0.005`` finds them in the extracted netlist too. A spiral placed directly in the top cell, as in a primitive's own extraction, stays ``XL1`` with its capacitors ``CL1a`` and ``CL1b``.

Wire resistance
---------------

At 8 and 24 GHz the resistance of the tank's routes is loss, so ``--resistance`` adds it. After the plain run, a second Magic run extracts the same flat layout with ``extresist`` (threshold 0, tolerance 1e-6, simplification off, because Magic's own simplification stalls on via arrays). Magic starts a net without a transistor at a port and crashes on a net with two, so exactly one label of each net is made a port. That is the spiral stub where the net has one, else a schematic port, else an inner net. Magic gives the other labels a node of their own only in some places, so a label without one joins the nearest node of its net, and the run prints a note. A label more than 5 um from every node of its net fails. The capacitors come from the plain extraction, because ``extresist`` counts coupling twice. The whole capacitance of a net sits at one node, the one at the label that became its port, or else its first device terminal.

Magic writes thousands of small resistors for a via array or a guard ring. They are reduced to the nodes that matter (device terminals, spiral stubs, labels and capacitor nodes) by exact star-mesh elimination, fewest neighbours first. A node with more than 16 neighbours is kept, so that the reduction stays fast. The header of the netlist gives both counts.

With ``--join-fingers`` the fingers of each MOS device (same model, length and nets, with drain and source taken either way round) become one device of their total width and finger count, on the first finger's wire pieces, as the schematic draws them. Each other finger's drain, gate and source pieces are tied to the first finger's through 1 mOhm, so every finger's own wiring still carries its share of the current in parallel with the others. Without the ties the whole device's current ran through the first finger's wiring, which read 14 to 21 Ohm from the tank-1 coil's feed to a pair drain against 5.5 to 6.2 Ohm with them. The network is then reduced again to the nodes that the joined devices hold. The ties leave out the resistance along the primitive's straps between the fingers, and the joined device leaves out the kit model's terms for single-finger devices; the VCO datasheet gives the difference that this makes. Metal that only capacitors touch, such as the body of a resistor, is tied to ground through 1e15 ohm, so that the operating point has a DC path.

The piece of a net at its label keeps the net's name, and the other pieces are numbered ``NET__1``, ``NET__2`` and so on. Ports keep their names, so the netlist still fits the schematic's instance line.

What it leaves out
------------------

* Coupling between the coils. The edges bench adds it as K elements between the coils' inner inductors.
* Substrate loss under the spirals beyond the model's own substrate branch.
* Inductance of the routes. Only their resistance and capacitance are extracted.
* The spread of a net's capacitance along its resistance, which sits at one node of each net.
* Resistance of a net with neither a label nor a transistor's source or drain, such as an unlabelled gate net, which stays one node.
* With ``--join-fingers``, the resistance along a primitive's straps between the fingers of one device.

Hand check
----------

``tests/test_extract.py::test_rc_wire_by_hand`` extracts, with resistance, the case layout that ``tests/cases/extract_rc/make_case.py`` writes into a scratch folder. The case holds an NMOS pair, the smallest centre-tapped spiral and a TopMetal1 wire 2 um wide and 200 um long, with its labels ``wa`` and ``wb`` 198 um apart. The sheet resistance is the nominal ``resist`` rule of metal6 in the kit's Magic extraction rules, 18 mohm per square, and the capacitance uses Magic's nominal area and perimeter coefficients of TopMetal1. The test requires agreement within 20 %.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand calculation
     - Extracted
   * - R between ``wa`` and ``wb``
     - 0.018 ohm/sq x 198 um / 2 um = 1.782 ohm
     - 1.782 ohm
   * - C of the wire to ``vss``
     - 400 um² x 5.649 aF/um² + 404 um x 37.383 aF/um = 17.362 fF
     - 17.362 fF

The figures agree exactly because Magic works from the same rules, so the test catches a wrong unit, a lost resistor or a capacitance counted twice. In that run Magic wrote 1407 resistors for the case, and 109 were left after the reduction. The resistance extraction of the case, both Magic runs included, took 2.4 s.
