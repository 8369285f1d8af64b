Primitive datasheet
===================

The primitives of the library are the VCO core's cross-coupled pair, the buffer's differential pair, the current mirrors of the tails and the charge pump, the tank-1 varactor and switched MIM bank, the fixed MIM capacitors, the bias resistor, the tank coils and the tie ring that encloses each of them. Each is drawn from kit PCells (``nmos``, ``pmos``, ``cmim``, ``rppd``, ``inductor2`` and ``inductor3`` of library SG13_dev) plus straps, vias and rings drawn directly, and each is listed in ``signoff/prims.toml`` at the sizes below.

Sizes that the kit cannot draw are refused by field name. Every MOS primitive refuses a finger wider than 10 um, a gate longer than 10 um and more than 100 gates in one device row, which are the kit's own limits for its ``nmos`` and ``pmos`` PCells. Every shape and every placed PCell lies on the kit's 5 nm drawing grid, and a row of contacts or vias is centred on that grid.

Cross pair
----------

The pair is a single row of two-finger ``sg13_lv_nmos`` units in ABBA order, with one dummy unit at each end. Each unit has its drain in the middle and its sources on the outside, so the drain capacitance is half that of an interleaved row. Device A's gates are contacted above the row and device B's below it. The Metal1 gate strap of each device lies under the Metal2 drain track of the other, so the cross-coupling is made by one via row along each strap. The sources go to two Metal3 tracks over the fingers, one for each device, because each feeds its own half of tank 2. The dummies' gates, sources and drains are tied to the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``da``
     - Metal2, below the row
     - Drain of A and gates of B
   * - ``db``
     - Metal2, above the row
     - Drain of B and gates of A
   * - ``sa``, ``sb``
     - Metal3, over the row
     - Sources of A and of B
   * - ``vss``
     - Metal1, the ring
     - Body, dummies

.. figure:: xpair_w24_l0p13_nf12_d1_ring.png

   The 24 um pair of the README's example, inside its ring. The picture is drawn by ``doc/layout_plots.py`` (``make plots``).

The finger width must be at least 1 um so that both source tracks and their vias fit over the fingers, and the finger count of each device must be a multiple of 4 so that the A and B units share one centroid.

Differential pair
-----------------

The differential pair is drawn as the cross pair without the crossing. One row of two-finger units in ABBA order gives both devices one centroid, and a dummy unit at each end gives the outer units the same surroundings as the inner ones. Each unit has its drain in the middle and its sources on the outside. All sources go to one Metal3 tail track over the fingers, so the tail current source is connected at a single port. Device A's gates are contacted above the row and device B's below it. Each gate strap runs out under the neighbouring drain track to its own Metal2 gate track at the outer edge, so every port can be reached from Metal3. The drain track that lies over a gate strap belongs to the other device, whose drain moves in phase with that gate in differential operation.

With ``polarity="nmos"`` the devices are ``sg13_lv_nmos`` and the body is ``vss`` through a ptap ring. With ``polarity="pmos"`` they are ``sg13_lv_pmos`` and an ntap ring ties one NWell under the whole cell to ``vdd``. A PMOS pair must have its ring, because nothing else ties its well.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``da``
     - Metal2, below the row
     - Drain of A
   * - ``db``
     - Metal2, above the row
     - Drain of B
   * - ``ga``
     - Metal2, top edge
     - Gates of A
   * - ``gb``
     - Metal2, bottom edge
     - Gates of B
   * - ``tail``
     - Metal3, over the row
     - Sources of A and B
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - Metal1, the ring
     - Body, dummies

.. figure:: dpair_w16_l0p13_nf8_d1_nmos_ring.png

   The VCO's buffer pair (16 um a side, 8 fingers of 2 um) inside its ring, drawn by ``doc/layout_plots.py``.

The finger width must be at least 0.66 um, so that each source landing meets the kit's least Metal2 area (0.144 um2). The finger count of each device must be a multiple of 4.

Varactor
--------

The varactor is one ``sg13_lv_nmos`` finger row whose sources and drains are strapped in Metal1 to the control port ``c`` below the row. The gate fingers are joined by a contacted poly bar and a Metal1 strap above the row (port ``g``). The body is ``vss`` through the ring.

.. figure:: varactor_w60_l0p3_nf12_ring.png

   The 60 um varactor with its gate strap above and control strap below, drawn by ``doc/layout_plots.py``.

Inductor
--------

The inductor places the kit's ``inductor2`` or ``inductor3`` PCell from its track width ``w``, space ``s``, inner diameter ``d`` and turn count, and encloses it in a ptap ring outside the PCell's IND marker. The terminals are the PCell's own lead ends at the bottom edge of the marker. The model, the extraction and the figures of the coils are in the inductor datasheet.

The ring is cut once, 2 um wide, at the middle of its top side, far from the leads. A closed ring is a shorted turn around the spiral: the field solver put the tank-1 coil's Q at 8 GHz 26 % lower with the cut closed than with it open (inductor datasheet). The cut ring is still one piece of Metal1 and ptap, so it ties the substrate all round and ``vss`` stays one net. ``make check-guard`` accepts one cut of at most 2 um in the ring of an inductor, and no cut in the ring of any other primitive.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``la``, ``lb``
     - TopMetal1, lead ends
     - Ends of the spiral
   * - ``lc``
     - TopMetal2, lead end
     - Centre tap (``inductor3`` only)
   * - ``vss``
     - Metal1, the ring
     - Substrate under the spiral

Sizes that the PCell would draw differently or that the kit's decks cannot check are refused by field name. The PCell silently widens a diameter under its least value for the given ``w``, ``s`` and turns, so such a ``d`` is refused. Odd turn counts of ``inductor3`` are refused too, because the PCell draws them with a TopMetal2 notch under the TM2.b space rule and the kit's LVS deck reads their track space as 0. In ``signoff run`` drc and lvs (signoff 1.6c, 2026-12-20), three-turn coils of 2.5, 4, 5 and 6 um and a five-turn coil of 4 um failed both checks, while two turns of 2, 4, 6 and 8 um, four turns of 4 um and six turns of 3 um passed, as did ``inductor2`` at one to five turns.

.. figure:: inductor_ct_w8_s2p1_d170_n2_ring.png

   The tank-1 coil (two turns of 8 um, inner diameter 170 um) with its ring, drawn by ``doc/layout_plots.py`` with the fill blocks and the IND marker hidden.

Switched MIM bank
-----------------

The bank is a row of kit ``cmim`` PCells (model ``cap_cmim``) above one ``sg13_lv_nmos`` switch. The top plates of all units are joined on TopMetal1 by a rail above the row, which is the port ``top``. The bottom plates share one Metal5 plate that reaches down over the switch, where a stack of vias meets the Metal2 bus of the drains. The gate fingers are contacted below the switch row, and the sources go to a Metal1 strap above it, which is tied to the ring on both sides. With ``sw`` high, the units are grounded through the switch and add their capacitance to ``top``. With ``sw`` low, they are in series with the switch's drain capacitance, and only a small part of them remains.

With ``bottom="port"`` the bottom plates are a port of their own, pinned on Metal5 where the plate runs over the drain bus, 0.81 um clear of the MIM. The VCO ties a high-value ``Rppd`` from it to ``vss``, because with the switch off nothing else holds the plates' DC voltage, and a start-up transient would charge them through the drain junction for microseconds. The cell name then carries ``bp``. The default ``bottom="inner"`` draws the cell as before.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``top``
     - TopMetal1, rail above the units
     - Top plates (the first terminal of each ``cap_cmim``)
   * - ``bottom``
     - Metal5, over the drain bus (``bottom="port"`` only)
     - Bottom plates and switch drain
   * - ``sw``
     - Metal1, below the switch row
     - Switch gate, high to add the bank
   * - ``vss``
     - Metal1, the ring
     - Switch source and body

``CmimBank.capacitance`` is the nominal MIM capacitance of the bank with the switch on. It takes each unit's area and edge terms from the kit's PCell table (``cmim_caspec`` of 1.5 fF/um2 and ``cmim_cpspec`` of 0.04 fF/um), which are also the typical values of the ``cap_cmim`` model:

.. math::

   C = n \left( 1.5\,\mathrm{fF/\mu m^2} \cdot w l + 0.04\,\mathrm{fF/\mu m} \cdot 2 (w + l) \right)

The PCell's own figure adds 0.01 um to w and l, but the model does not, so that correction is left out. Neither the switch nor the wiring is counted. The tank-1 bank of four units of 3.6 um by 3.6 um gives 4 × (19.44 + 0.576) = 80.06 fF. The cap corners scale the area term by 1.1 (slow) and 0.9 (fast).

Sizes that the kit cannot draw are refused by field name. Each side of a unit must be at least 1.14 um (MIM.a) and at most 1 mm, on the 5 nm grid. A unit must hold at least 1.3 um2 (MIM.f) and at most 8 pF, the PCell's largest value, which is reached before the 5625 um2 of MIM.g. All units together must hold at most 174800 um2 of MIM. That is the kit's recommended total for a chip (MIM.gR), but the deck reports it on a cell alone too. The switch fingers must be at least 0.3 um on the 10 nm grid, and its length at least 0.13 um. A unit narrower than 2.4 um gets a single column of Vmim cuts from the PCell, whose TopMetal1 plate is then narrower than TM1.a, so the bank widens that plate to 1.64 um and spaces the units for TM1.b.

.. figure:: cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring.png

   The 80 fF bank with its 30 um switch of eight fingers, drawn by ``doc/layout_plots.py``.

Beside the units, the Metal5 plate keeps to the height of the bus. A switch row with long gates can be far wider than the units, and a plate as wide as the row would leave Metal5 outside the MIM wider than the 30 um that Slt.c allows without a slit.

Fixed MIM
---------

The fixed MIM is an array of kit ``cmim`` PCells (model ``cap_cmim``) in parallel, for the VCO's fixed tank capacitance, the source capacitors, the tap filter and the RC filter of the tail. A MIM has no substrate terminal, so the cell has no ring and no ``guard`` field, and signoff checks it alone. Each subcircuit line names the top plate first (``XC1 top bottom cap_cmim w=20u l=20u``), as the LVS of signoff expects.

The units stand in rows and columns. The columns are spaced as the units of the switched bank (MIM.b, the TopMetal1 space and MIM.e), and the rows 0.6 um apart (MIM.b). The top plates of each column are joined by one TopMetal1 strap, and the straps end on a TopMetal1 rail above the top row, which is the port ``top``. Every bottom plate lies on one Metal5 plate that encloses each unit by 0.6 um (MIM.c). Below the bottom row the plate carries a strip 1 um high for the port ``bottom``. The strip is 0.81 um clear of the MIM, so that a router can land Via4 on it (MIM.i in Magic's rules).

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``top``
     - TopMetal1, rail above the units
     - Top plates (the first terminal of each ``cap_cmim``)
   * - ``bottom``
     - Metal5, strip below the bottom row
     - Bottom plates

Unless you give ``columns``, the primitive takes the number of columns that gives the array the shortest longest side, counting each unit as its MIM plus 0.6 um, and the more columns on a tie. Square units therefore form a near-square array. Four 20 um units (2.41 pF) stand in two rows of two, 41.8 um by 44.65 um, where a single row would be 83 um long. When the count does not fill the array, the empty places are left at the right end of the bottom row, under no strap. An empty place in a higher row would put a strap and the bottom plate outside any MIM there, which Slt.c refuses for units over about 30 um.

``Mim.capacitance`` is n times the unit capacitance of the switched bank, with the same area and edge terms of the kit. The four 25 um units give 4 × (937.5 + 4.0) = 3766 fF, and ngspice reads the same on the schematic with the kit's ``cap_typ`` library. Magic's extraction of one 20 um unit adds 5.8 fF from ``bottom`` and 3.1 fF from ``top`` to the substrate, so connect ``bottom`` to the node that tolerates that load, for instance ground or a supply.

A unit is refused by field name as in the switched bank: each side from 1.14 um to 1 mm on the 5 nm grid, at least 1.3 um2, at most 8 pF, and at most 174800 um2 of MIM in all units (MIM.gR). The count must be from 1 to 64, which keeps the sign-off of one cell within minutes, and ``columns`` from 1 to the count.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Capacitance (fF)
     - Size (um)
   * - ``mim_w20_l20_x1_c1``
     - 1 of 20 um by 20 um
     - 603.2
     - 21.2 by 24.05
   * - ``mim_w10_l10_x1_c1``
     - 1 of 10 um by 10 um
     - 151.6
     - 11.2 by 14.05
   * - ``mim_w8_l8_x2_c2``
     - 2 of 8 um by 8 um in one row
     - 194.6
     - 18.4 by 12.05
   * - ``mim_w25_l25_x4_c2``
     - 4 of 25 um by 25 um in two rows
     - 3766.0
     - 51.8 by 54.65

The 20 um unit is the size of the fixed tank capacitance and the source capacitors (about 0.6 pF), and the four 25 um units are the largest that the tail's RC filter may need. All four cells pass drc, lvs, pex and lef in ``signoff run signoff/prims.toml``.

.. figure:: mim_w25_l25_x4_c2.png

   The four 25 um units in two rows of two, with the ``top`` rail above and the ``bottom`` strip below, drawn by ``doc/layout_plots.py``.

Resistor
--------

The resistor is a chain of kit ``rppd`` PCells (unsalicided p+ poly), each a straight segment without bends. The segments stand side by side, 0.82 um apart so that their SalBlock keeps the 0.42 um space of Sal.b, and Metal1 straps join them in series at alternate ends, the first pair at the top. The kit's rppd device has a third terminal, the substrate under its body. The primitive brings it out as ``vss``, as the MOS primitives do with their body, because the kit's model hangs the body capacitance on that terminal and Magic extracts it for every segment. ``vss`` is the ring's Metal1. The ring is the cell's only ``vss`` metal, so ``guard="none"`` is refused, as it is for the varactor and the inductor.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``a``
     - Metal1, bottom head of the first segment
     - One end
   * - ``b``
     - Metal1, free head of the last segment (top for an odd count, bottom for an even one)
     - Other end
   * - ``vss``
     - Metal1, the ring
     - Substrate under every segment

You give either a target resistance ``r`` with the width ``w``, or ``w``, ``l`` and ``segments`` (one segment when you leave it out). With ``r``, the primitive takes the fewest segments that are no longer than 10 um, unless you give ``segments``, and computes their length from the kit's model. For N segments the resistance is N (260 ohm × l / (w + 12 nm) + 2 × 35 ohm um / w) at tt. The first term is the body at 260 ohm/sq, and the second the two contact ends. The model widens the body by 6 nm in its subcircuit and by another 6 nm through the ``xw`` of its r3_cmc card. The PCell's own label counts only the first, so it reads about 0.6 % above the simulation at 1 um.

The length is rounded to the nearest point of the kit's 5 nm grid, which moves each segment by at most 2.5 nm. The resistance is therefore within N × 260 ohm × 2.5 nm / (w + 12 nm) of the target. Every segment is at least one square and 0.5 um long, so that is always under 0.5 %.

A width under the kit's 0.5 um or off the 10 nm grid, a segment under one square (l below w) or over the kit's 1 mm, fewer than one or more than 100 segments, and both or neither of ``r`` and ``l`` are refused by field name. A target that would need segments under one square, more than 100 segments of 10 um or a segment over 1 mm is refused as ``r``.

The VCO's 5 kOhm bias resistor is listed in ``signoff/prims.toml``:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cell
     - ``rppd_w1_l9p46_s2_ring``
   * - Segments
     - 2 of 1 um by 9.46 um
   * - Resistance at tt, computed
     - 5000.87 ohm
   * - Resistance at tt, ngspice operating point
     - 5000.89 ohm
   * - Resistance with the bcs and wcs libraries, 27 °C
     - 4514.8 and 5487.0 ohm

Current mirror
--------------

The mirror is one row of kit MOS units, ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with finger width ``w`` and length ``l``. In the simple mirror each unit holds two fingers with the drain in the middle and the sources at the ends. The reference device is diode-connected, so its gates and drain are the port ``ref``, and the output device shares those gates and drives ``out``. The output width over the reference width is exactly ``output`` over ``reference``, both counted in fingers.

The cascode mirror is the low-voltage cascode. Each unit holds four fingers in one diffusion, in the order mirror, cascode, drain, cascode, mirror. The mirror devices' gates are tied to ``ref``, which is the drain of the reference cascode, and every cascode gate goes to ``casc``. For an NMOS mirror you bias ``casc`` near one gate-source voltage plus one saturation voltage above ``vss``, and for a PMOS mirror as far below ``vdd``, so that the mirror devices stay saturated. The node between the mirror and the cascode device of each branch (``xr`` and ``xo`` in the netlist) is joined across the row by a Metal3 track.

With ``gates="split"`` the output gates go to their own port ``gate``, and the reference stays diode-connected on ``ref``. You feed ``gate`` from ``ref`` through a low-pass outside the cell, such as an rppd and a MIM capacitor with a corner near 100 kHz in the VCO tail, so that the noise of the reference device does not reach the output current. Split gates are drawn for the simple mirror only, and a cascode with ``gates="split"`` is refused.

Reference units are spread evenly through the output units, and the order is symmetric about the middle of the row, so both devices share one centroid. A single reference unit sits in the middle. The unit counts ``reference/2`` and ``output/2`` therefore must not both be odd. Dummy units at both ends have their gates, sources and drains tied to the supply.

The mirror gates are contacted below the row on a Metal1 strap that lies under the Metal2 ``ref`` track, and one via row between them makes the diode connection. The ``out`` track is Metal2 above the row, above the ``casc`` strap in a cascode. In a split mirror only the reference gates are contacted on the lower strap, and the output gates are contacted above the row on a Metal1 strap under the ``out`` track, which is the ``gate`` pin. The sources go to a Metal3 track over the row, which reaches the dummies and through them the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Net
   * - ``ref``
     - Metal2, below the row
     - Reference drain and the mirror gates, or the reference gates alone with split gates
   * - ``out``
     - Metal2, above the row
     - Output drain
   * - ``casc``
     - Metal1, above the row
     - Cascode gates (cascode only)
   * - ``gate``
     - Metal1, above the row
     - Output gates (``gates="split"`` only)
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - Metal1, the ring
     - Sources, body, dummies

With ``guard="ring"`` an NMOS mirror is enclosed by a ptap ring on ``vss``. A PMOS mirror is enclosed by an ntap ring on ``vdd``, with one NWell over the ring and everything inside it. A PMOS mirror must have its ring, because the ring is its only well tie. An NMOS mirror without a ring has its ``vss`` pin on the Metal3 source track, and the level above must place a substrate tie within 20 um of every device (rule LU.b).

A finger must be at least 0.66 um wide in a simple mirror, so that each source landing meets the Metal2 least area, and at least 1.53 um in a cascode, so that three Metal3 tracks with their vias fit over the row one wide-line space (0.24 um, M3.e) apart. Both finger counts must be even and at least 2.

.. figure:: mirror_nmos_casc_w4_l1_r4_o4_d1_ring.png

   The NMOS cascode mirror of the charge pump (4 um fingers, 1 um long, 4 to 4 fingers) in ORRO order with a dummy unit at each end, drawn by ``doc/layout_plots.py``.

The listed mirrors pass drc, lvs, pex and lef in ``signoff run signoff/prims.toml`` (signoff 1.6c, run on 2026-12-24). The first PMOS mirror is the plan's 1:100 tail. The VCO's tail is the PMOS mirror with split gates at 1:40, which gives the core 2.0 mA from the 50 uA ``ibias`` (VCO datasheet). The buffer tail copies a 50 uA branch at 1:40 to the buffer's 2 mA, at the same 5 uA per um of width as the core tail. The cascodes are the charge pump's 100 uA current sources, and the NMOS mirror with split gates is a small example.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - ``mirror_pmos_w5_l0p5_r2_o200_d1_ring``
     - VCO core tail, 10 um to 1000 um
     - 236.7 by 9.04
     - 2139.8
     - 394.1
   * - ``mirror_nmos_w5_l0p5_r2_o80_d1_ring``
     - Buffer tail, 10 um to 400 um
     - 99.84 by 8.62
     - 860.6
     - 158.3
   * - ``mirror_pmos_casc_w10_l1_r4_o4_d1_ring``
     - Charge pump, PMOS, 40 um to 40 um
     - 39.07 by 14.31
     - 559.1
     - 77.8
   * - ``mirror_nmos_casc_w4_l1_r4_o4_d1_ring``
     - Charge pump, NMOS, 16 um to 16 um
     - 38.41 by 7.89
     - 303.1
     - 46.9
   * - ``mirror_pmos_split_w5_l0p5_r2_o80_d1_ring``
     - VCO core tail, split gates, 10 um to 400 um
     - 100.5 by 9.52
     - 956.8
     - 174.8
   * - ``mirror_nmos_split_w5_l0p5_r2_o8_d1_ring``
     - NMOS, split gates, 10 um to 40 um
     - 18.12 by 9.10
     - 164.9
     - 21.0

Sign-off
--------

``signoff run signoff/prims.toml`` ends with ``SIGNOFF PASS`` (signoff 1.6c, run on 2026-12-24 in CI, the 38 cells of ``spec/prims.toml`` built by ``make``). Every cell passes drc, lvs, pex and lef, and the five planted faults are caught. The two binding part rows of the VCO budget hold at every corner on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
   * - ``coil_tank1_q``
     - ``coil.tank1_q8``
     - at least 8
     - 16.54
     - 12.36
     - 20.15
   * - ``varactor_c_ratio``
     - ``varactor.c_ratio``
     - at least 2
     - 2.33
     - 2.24
     - 2.44

The coil's Q is that of the model calibrated against the field solver Palace. At tt it lies inside the field solver's bracket for the coil as drawn, 14.8 with the metal meshed as volume and 20.0 with surface impedance (inductor datasheet).

Figures
-------

The figures below come from ``signoff run signoff/prims.toml`` (signoff 1.6c), and the pair's Vgs from ``signoff sim signoff/prims.toml pair --corner CORNER`` on the extracted 48 um pair, both run on 2026-12-24. The wiring capacitance is Magic's extraction without the devices, and for the coils the own extraction's, which adds the end shares of the spiral metal's capacitance to Magic's stubs (the rest stays in the coil model).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - ``xpair_w24_l0p13_nf12_d1_ring``
     - 23.27 by 5.62
     - 130.8
     - 41.0
   * - ``xpair_w48_l0p13_nf24_d1_ring``
     - 41.63 by 5.62
     - 234.0
     - 81.2
   * - ``dpair_w16_l0p13_nf8_d1_nmos_ring``
     - 17.15 by 7.30
     - 125.2
     - 30.4
   * - ``varactor_w60_l0p3_nf12_ring``
     - 10.52 by 8.29
     - 87.2
     - 7.3
   * - ``xpair_w64_l0p13_nf32_d1_ring``
     - 53.87 by 5.62
     - 302.7
     - 108.0
   * - ``varactor_w120_l0p25_nf24_ring``
     - 17.48 by 8.29
     - 144.9
     - 12.4
   * - ``cmim_w3p6_l3p6_x4_sw60_swl0p13_nf16_bp_ring``
     - 19.46 by 14.61
     - 284.3
     - 19.8
   * - ``inductor_ct_w8_s2p1_d170_n2_ring``
     - 268.3 by 269.3
     - 72253
     - 66.6
   * - ``inductor_ct_w6_s2p1_d60_n2_ring``
     - 150.3 by 151.3
     - 22740
     - 29.6
   * - ``cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring``
     - 19.46 by 14.61
     - 284.3
     - 12.9
   * - ``mim_w20_l20_x1_c1``
     - 21.2 by 24.05
     - 509.9
     - 10.9
   * - ``mim_w10_l10_x1_c1``
     - 11.2 by 14.05
     - 157.4
     - 5.3
   * - ``mim_w8_l8_x2_c2``
     - 18.4 by 12.05
     - 221.7
     - 7.2
   * - ``mim_w25_l25_x4_c2``
     - 51.8 by 54.65
     - 2830.9
     - 41.3
   * - ``rppd_w1_l9p46_s2_ring``
     - 5.28 by 12.74
     - 67.3
     - 4.5
   * - ``rppd_w0p5_l9p57_s4_ring``
     - 6.92 by 12.85
     - 88.9
     - 6.2
   * - ``rppd_w0p5_l21p78_s50_ring``
     - 67.64 by 25.06
     - 1695.1
     - 141.2
   * - ``mim_w9p2_l9p2_x1_c1``
     - 10.4 by 13.25
     - 137.8
     - 4.7
   * - ``mim_w25_l25_x1_c1``
     - 26.2 by 29.05
     - 761.1
     - 14.5
   * - ``mim_w27_l27_x4_c2``
     - 56.3 by 58.65
     - 3302.0
     - 48.4

The ``pair`` bench forces 2.5 mA into each drain of the 48 um pair. With both drains at one voltage, each side is diode-connected through the other, so the drain voltage is the Vgs that sets the tank-1 centre tap.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs at 2.5 mA (V)
   * - tt
     - 0.700
   * - slow
     - 0.723
   * - fast
     - 0.672

At the slow corner this leaves the PMOS tail 1.14 - 0.72 = 0.42 V, as the design review's finding R1 expects.

The ``varactor`` bench drives three copies of the VCO's varactor (120 um, 0.25 um, 24 fingers) at 8 GHz: with the gate at the 0.57 V tap and the control at 0 V (channel inverted), with the gate at 0 V (the tap collapsed, as with ``ibias`` at zero), and with the gate at 0.57 V and the control at 1.2 V (the low end of the capacitance). The figures come from ``signoff run signoff/prims.toml``, run on 2026-12-20 on the extracted cell. Until the VCO was sized the bench drove the 60 um varactor of 0.3 um at a 0.73 V tap, which read a ratio of 2.69 at slow. The VCO's shorter gate gives a higher Q in the kit's RF model, and a 0.2 um gate was tried first but read 1.89 at slow on the extracted cell, under the row's 2, so the VCO takes 0.25 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - C inverted (fF)
     - G inverted (mS)
     - C at vtune 1.2 V (fF)
     - Ratio
     - C, gate at 0 V (fF)
     - G, gate at 0 V (mS)
   * - tt
     - 332.3
     - 0.114
     - 142.5
     - 2.33
     - 156.1
     - 0.023
   * - slow
     - 314.3
     - 0.102
     - 140.4
     - 2.24
     - 153.7
     - 0.023
   * - fast
     - 353.6
     - 0.129
     - 144.9
     - 2.44
     - 159.3
     - 0.024

Note that the kit's MOS model is quasi-static, so the loss of the inverted channel's distributed resistance is not in these conductances. Budget the varactor loss of the tank from the channel resistance, not from this bench.

The ``cmim`` bench drives two copies of the 80 fF bank at 8 GHz with the top plate at the 0.73 V tap, one with ``sw`` at the supply and one with ``sw`` at 0 V. It reads the series capacitance and Q of each from the impedance at ``top``. The figures come from ``signoff sim signoff/prims.toml cmim --corner CORNER`` on the extracted bank, run on 2026-12-20. On the schematic at tt the switched-on bank reads 79.86 fF, within 0.3 % of the hand figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - C, switch on (fF)
     - Q, switch on
     - C, switch off (fF)
     - Ratio
   * - tt
     - 83.07
     - 11.8
     - 23.10
     - 3.60
   * - slow
     - 90.53
     - 7.9
     - 23.98
     - 3.78
   * - fast
     - 75.39
     - 15.5
     - 22.36
     - 3.37

The bank therefore switches about 60 fF per side at tt, not 80 fF, because the switch's drain and the bottom plate's wiring keep 23 fF in the off state. With the switch on, its resistance of about 20 ohm sets the Q. As a shunt conductance ωC/Q, the bank adds 0.35 mS to each side of tank 1 at tt and 0.58 mS at slow, so budget it with the coil and varactor losses.
