Design review findings
======================

DESTA's central block is a frequency-tripling LC VCO in the IHP SG13G2 PDK, after Section II of
"A 76.2–89.1 GHz Phase-Locked Loop With 15.6% Tuning Range in 90 nm CMOS for W-Band Applications".
It runs at 1.2 V with f0 near 8 GHz and its output at 3f0 near 24 GHz, and a charge pump with a PFD sits beside it.

At present the primitive library is built (``CrossPair``, ``DiffPair``, ``Mirror``, ``Varactor``, ``CmimBank``,
``Rppd``, ``GuardRing`` and ``Inductor``), with the inductor model calibrated against the field solver, the own
extraction and the Re{Yin} study.
``signoff run signoff/prims.toml`` checks every primitive with drc, lvs, pex and lef, and ends with
``SIGNOFF PASS``. Its ``coil`` and ``varactor`` benches judge the two binding part rows of the VCO budget
(``coil_tank1_q`` and ``varactor_c_ratio``) at every corner on the extracted cells. Its ``pair`` bench
prints ``pair.vgs_v``, the Vgs of the extracted 48 um pair at 2.5 mA a side, and its ``cmim`` bench the
switched bank.
The VCO is laid out (VCO datasheet, Layout): ``signoff run signoff/ftvco.toml`` runs drc, lvs, lef and
pex on the ``ftvco`` cell and its ``tune``, ``startup`` and ``edges`` benches on the own extracted netlist at
every corner, with the varactors and the pair in the kit's RF card for the start-up margin. Every binding
row passes after extraction (VCO datasheet, Sign-off after extraction). The ``pnoise`` bench is not built yet, so some rows below name a
test that does not exist yet. Every part that is missing stands in ``signoff/pending`` with its reason.

First design review
-------------------

The findings are those of "Design review of the first plan". Their failing cases came from short
schematic-level runs with lumped inductors, so you should expect an extracted layout to do no better.

.. list-table::
   :header-rows: 1
   :widths: 7 37 7 26 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The pair's Vgs was taken as 0.6 V. A 24 um / 0.13 um device at 2.5 mA needs 0.81 V at tt and
       0.85 V at slow, which puts the centre tap near 0.88 V and leaves the PMOS tail 0.25 V at 1.14 V.
       A 100:1 mirror there gives 4.5 mA, and no cascode fits.
     - high
     - The pair is 48 um / 0.13 um (0.72 V at slow, 0.40 V left for the PMOS), fed by a simple PMOS
       mirror of about 1000 um / 0.5 um.
     - ``pair.vgs_v`` in ``signoff run signoff/prims.toml`` prints the pair's Vgs at each corner.
       The VCO takes a 64 um pair at 1 mA a side, and the ``startup`` bench of ``signoff run
       signoff/ftvco.toml`` prints ``tap_v`` as 0.575 V at tt, 0.581 V at slow and 0.555 V at fast.
       ``tests/test_ftvco.py::test_operating_point_at_slow`` holds the 1:40 tail to its ratio with
       more than 0.4 V across it at slow.
   * - R2
     - At slow, vtune 0 and switch on (f0 6.86 GHz), the coil's series resistance is 1.81 times its tt
       value (14.5 against 11 mΩ/sq, and 3800 ppm/K over 98 K). A Q of 10 at tt falls to 4.7, and the
       start-up margin is 1.43, or 1.62 at 8 mA.
     - high
     - Tank-1 model Q of 15 to 20 at 8 GHz at tt. The loss budget counts the varactors and the switch,
       and the margin is budgeted at slow and the lowest f0.
     - ``spec:startup_margin_corners`` in CI, whose schematic item reads 3.27 at slow, vtune 0 and
       switch on, the worst of the four settings (``signoff run signoff/ftvco.toml``). After
       extraction the row reads 1.26 at slow and stands in ``signoff/pending``: the varactors'
       differential current crosses the 0.6 um Metal4 ``vtune`` line (VCO datasheet, Figures after
       extraction). The tank-1 coil model, calibrated against the field solver, reads Q 16.6 at tt, inside the
       field solver's bracket of 14.8 to 20.0, and the ``coil`` bench of ``signoff run
       signoff/prims.toml`` reads 16.5 at tt and 12.4 at slow on the extracted coil with its metal
       capacitance (inductor datasheet).
   * - R3
     - The core is voltage-limited. With the 24 um pair the drain peaks at 1.98 V (tt) to 2.09 V (fast)
       and the gate-drain voltage at 2.04 to 2.16 V, against the kit's 1.65 V gate rating at 125 °C and
       2.0 V minimum drain breakdown. Signoff does not check device voltages.
     - high
     - A binding ``device_stress`` row (at most 1.65 V), the peaks printed by the ``edges`` bench, and a
       lower tap from the wider pair.
     - ``spec:device_stress`` on the schematic at every corner: 1.411 V at most, at fast, on the pair's
       Vgs (``edges`` bench, 2026-12-21).
   * - R4
     - At slow, vtune 0 and switch on, Q_tt = 10 gives 9.9 dB of f0 rejection and 81 mVpp of 3f0 at the
       buffer output. Retuning Cs or the buffer load does not recover it, and the mismatch run covers
       only tt.
     - high
     - The Q target of R2, with tank 2 and the buffer load centred on 3f0 at the slow corner's low
       band end.
     - ``spec:f0_rejection``, ``f0_rejection_corners`` and ``spec:swing_3f0`` on the schematic: at slow
       27.31 dB and 261 mVpp, the least of every corner, at the low band end, with the coils' coupling
       (``edges`` bench, 2026-12-21).
   * - R5
     - Magic reads a spiral as plain TopMetal2 (3.233 aF/um², 31.175 aF/um), about 124 fF for the
       tank-1 spiral. A netlist of the terminal stubs alone holds 5 fF of it (4 %), under the half that
       signoff asks for.
     - high
     - The own extraction writes each spiral's metal capacitance to vss from Magic's coefficients, and
       the model's shunt capacitance is dropped there (``shunt=0``).
     - pex in ``signoff run signoff/prims.toml`` on both lone tank coils, whose own netlists hold
       131.3 and 57.4 fF. Signoff's Magic run on the whole tank-1 layout finds 37.85 fF, the area term
       alone, so the 124 fF above was an estimate with the edge term that Magic leaves out. The
       ``spiral_cap_dropped`` fault of the same run drops the spiral capacitors and is caught by the
       hand-calculation test of the extraction. pex of the VCO in ``signoff run
       signoff/ftvco.toml`` passes on the project's own netlist with wire resistance (1429 fF).
   * - R6
     - Halving the pair keeps about 0.65 of the margin at slow. With the corrected design (48 um, Q 15)
       the halved pair still gives 2.24 at slow and more elsewhere, so the fault is not caught.
     - medium
     - The pair is cut to a quarter (1.45 at slow). The cut is chosen from the measured worst-corner
       margin, and the design is not weakened to make it fail.
     - The ``width_cut`` ``[[fault]]`` of ``signoff/ftvco.toml``, in CI. The tail holds the core
       current, so gm falls only about as the square root of the width, and a quarter of the 64 um
       pair still reads 3.32 at tt and 2.07 at slow. The fault cuts the pair to a sixteenth (1.51 at
       tt, 0.80 at slow), because the row's mismatch samples run at tt. Since the layout it is
       judged on the extracted ``startup_margin_corners`` row, which already fails without it, so it
       stands in ``signoff/pending`` until that row is met.
   * - R7
     - With the core on, the admittance already holds the tank. At tt, Re Yon is -3.81 mS and Goff
       1.46 mS, so the margin is (1.46 + 3.81) / 1.46 = 3.60, while the plain ratio reads 2.60.
     - medium
     - The margin is (Goff - Re Yon) / Goff. An ideal tank with a negative conductance of three times
       its loss must read exactly 3.
     - ``tests/test_startup.py``: an ideal tank with a negative conductance of three times its loss
       reads 3 and one of twice reads 2, within 0.1 %, through the whole command.
   * - R8
     - With the design's tank 2, Re{Yin} crosses zero near 21.7 and 27 GHz. At 24 GHz ngspice gives
       +0.14 mS and the hand form -0.66 mS, and adding gds alone takes the error past 10 % at 143 of
       391 points, so a relative bound cannot hold.
     - medium
     - The difference must stay within 0.1 gm from 1 to 40 GHz and the zero crossings must agree within
       3 %, with gds in the hand form. The study found that gmb, Csb and the overlap part of Cgs are
       needed too, since gm, gds and Cgs alone miss at 0.134 gm.
     - ``tests/test_yin.py::test_bench_matches_hand_form`` at tt, slow and fast, on the half-circuit
       bench ``benches/yin_half.sp`` (Re{Yin} study).
   * - R9
     - With Iup = 104 uA, Idn = 100 uA and a 200 ps reset time, the net charge at -10 ps is -0.20 fC,
       under half of 1.0 fC. The row then reads 20 ps although the PFD has no dead zone.
     - medium
     - The row reads the charge gain between neighbouring phase errors. The design keeps t_on under
       150 ps at slow and the mismatch charge under 0.4 fC.
     - ``spec:dead_zone`` at every corner. Not built yet: the ``pfd`` bench of the charge pump.
   * - R10
     - Adding fixed MIM until the band is 16 % wide takes about 280 fF and gives 6.71 to 7.91 GHz at tt,
       and a band top of 7.68 GHz at slow.
     - medium
     - The varactor width sets the band width, and fixed MIM only centres it.
     - ``spec:band_low`` and ``spec:band_high``, whose schematic items read 7.38 GHz at slow and
       8.81 GHz at fast with a range of 18.7 % or more. The varactor (120 um at 0.25 um) sets the
       width, and 55 fF of fixed MIM a side centres the band.

Second review of the plan
-------------------------

"Cases from a second review of the plan" (issue 7) adds five cases found by reading the plan and
the specification. None of the parts they concern exists yet, so the numbers below were checked by
calculation, and only case 3 has a short simulation, of the varactor primitive alone. Every case holds for the plan as written, and
each stands in ``signoff/pending`` as a ``case`` row of its part with the rule below. The VCO now
covers cases 2, 3 and 5, and their rows are gone from the list. The part column says what shows each.

.. list-table::
   :header-rows: 1
   :widths: 16 44 12 28

   * - Case
     - Calculation
     - Part
     - Rule for the part
   * - Case 1. Period jitter hides flicker noise
     - White FM noise at -112 dBc/Hz plus 1/f FM noise with a 10 MHz corner gives
       -112 + 10 log 11 = -101.6 dBc/Hz at 1 MHz. Integrated up to f0/2 = 4 GHz, the flicker part adds
       only 10 MHz × ln 4000 / 4 GHz = 2.1 % to the period jitter, so the bench reads -111.9 dBc/Hz
       and passes the -110 dBc/Hz stretch row, which the oscillator misses by 8.4 dB.
       White buffer noise on out3 also spoils ``gap_db``.
     - ``pnoise`` bench of the VCO, not built yet.
     - The noise sources include 1/f terms, the zero crossings are recorded over several microseconds
       at least, and both figures are read from the phase spectrum at 1 MHz offset. Period jitter is
       not converted to phase noise.
   * - Case 2. Coil coupling eats the f0 rejection
     - Tank 1 at 1.5 V peak across 1.6 nH (80.4 Ω at 8 GHz) carries 18.7 mA peak. The current-sheet
       expression puts its three turns at about 110 um mean diameter. Beside a two-turn 0.5 nH buffer
       coil of 74 um, 140 um away, the dipole formula gives M = 9.9 pH (k = 0.011) and 18.6 mVpp of f0,
       or 21 mVpp at the output after the load's 9/8 step-up at f0. In phase with the 24 mVpp that the
       budget already holds (240 mVpp at 20 dB), rejection is 14.6 to 15.0 dB against the binding
       15 dB. The case holds narrowly and depends strongly on spacing, since M is 4.2 pH at 180 um.
       The tank-1 coil as built has two turns of 8 um at 188 um mean diameter, because the kit's
       odd-turn ``inductor3`` fails drc and lvs, so M must be recomputed for it.

       Recomputed for the coils as built (``desta.analysis.coupling``, Neumann's formula over the drawn
       tracks), the tank-1 coil cannot sit 140 um from the 0.56 nH study load coil, because their tracks
       would overlap. At 180 um M is -18.9 pH (k -0.021, the dipole form gives -11.4 pH), at 250 um
       -5.3 pH (k -0.0059) and at 300 um -2.9 pH (k -0.0032), so the case holds more strongly for the
       larger coil. The design places the load coil, 0.97 nH, 550 um from tank 1 with tank 2 between
       them, where M is -0.98 pH (k -0.0008). The ``edges`` bench holds the three mutual inductances
       with the signs that lower rejection, and reads 27.31 dB at slow, 1.65 dB under the same bench
       without coupling (VCO datasheet).
     - Coil placement in ``spec/ftvco.toml``, ``desta.analysis.coupling`` and the ``edges`` bench. The
       layout draws the coils where the design file places them, and
       ``tests/test_ftvco_layout.py::test_coil_centres_as_placed`` holds their centres to it.
     - The rejection bench holds the mutual inductances of the placed coils with the worst sign. Coil
       spacing and orientation are chosen from that before the layout is drawn.
   * - Case 3. Goff leaves out the varactor loss
     - Per side at slow, the coil loses 3.1 mS, the inverted varactors 1.0 mS, and the pair gives
       -7.6 mS, so Re Yon is -3.5 mS. With ``ibias`` at zero the tap falls under threshold and the
       varactor channel goes, so Goff is 3.1 mS and the bench reads (3.1 + 3.5) / 3.1 = 2.13. The ratio
       that the row means is 7.6 / 4.1 = 1.85, under the binding 2.

       The ``varactor`` bench of ``signoff/prims.toml`` shows the mechanism on the extracted 60 um
       varactor at slow and 8 GHz. With the gate at the 0.73 V tap and the control at 0 V it gives
       200 fF and 0.069 mS, and with the gate at 0 V, as with ``ibias`` at zero, 82 fF and 0.011 mS.
       The off state therefore loses most of the varactor's loss and 60 % of its capacitance. The kit's
       quasi-static model leaves out the channel's distributed resistance, so its 0.069 mS is well
       under the 1.0 mS that the case assumes. A channel of about 4.6 Ω in series with 200 fF alone
       would give about 0.46 mS.
     - ``startup`` bench of the VCO. Goff holds the varactors and the switch at their running bias:
       the tap is held at its core-on voltage, and only the pair's gates are moved to ground, in the
       command's own flattened netlist. A test holds this Goff within 2 % of a run with the pair
       removed. The kit's quasi-static model still leaves out the channel resistance, so the VCO
       datasheet repeats the bench with the varactors in the kit's RF model, which reads 2.36 at slow
       against 3.27.
     - Goff is taken with the varactors and the switch at their on-state voltages. ``ibias`` is zero,
       the tap is held at its voltage with the core on, and the pair alone is turned off. The ideal
       RLC test cannot show this, because its loss does not depend on bias.
   * - Case 4. Pump currents drift apart at the rails
     - At 125 °C kT/q is 34.3 mV, so a device needs about 4 kT/q = 137 mV to saturate even in weak
       inversion. With the output at 0.9 V at slow, the PMOS mirror, cascode and switch share
       1.14 - 0.9 = 0.24 V, while mirror and cascode alone need 0.27 V. Iup falls while Idn holds, and
       the 2 % ``mismatch`` stretch row is missed. At 0.3 V the NMOS stack leaves only 26 mV for its
       switch.
     - Charge pump, not built yet.
     - A replica branch is held at the output voltage, and an amplifier drives the PMOS mirror gate
       until Iup equals Idn. Its input stage works over the whole 0.3 to 0.9 V range.
   * - Case 5. Tail noise modulates the varactors
     - The reference PMOS (about 10 um / 0.5 um at 50 uA, gm 0.4 mS) has 2.1 to 2.6 pA/√Hz of thermal
       noise at tt (γ from 2/3 to 1), and 2.3 pA/√Hz becomes 0.23 nA/√Hz after the 1:100 mirror. Across
       the pair's 17 Ω common-mode resistance that is 3.9 nV/√Hz on the tap. At 1.27 GHz/V (19 % of
       8 GHz over 1.2 V) this is 4.96 Hz/√Hz of frequency noise, or -109.1 dBc/Hz at 1 MHz (-109.9 to
       -108.1 over the γ range) against the -110 dBc/Hz stretch row, before flicker and tank noise.
       A tap capacitor would need 9.4 nF to reach 17 Ω at 1 MHz.
     - Tail mirror of the VCO, with its output gate on a port of its own. A 560 kOhm ``Rppd`` and
       4.39 pF of MIM put the corner at 45 kHz. A ``.noise`` run at tt reads 9.61 nV/√Hz of tail
       noise at the tap at 1 MHz without the filter and 3.21 nV/√Hz with it. Through the tap's
       measured tuning gain of -2.96 GHz/V, more than twice the case's 1.27 GHz/V, these give -93.9
       and -103.5 dBc/Hz (VCO datasheet).
     - An RC low-pass with its corner well below 1 MHz sits between the reference gate and the tail
       gate (a 100 kHz corner takes 20 dB off at 1 MHz). The transient benches preset the filtered
       node.

Review of the VCO step plan
---------------------------

"Review of the VCO step plan" checked the plan's VCO section again after the primitives were built,
with schematic-level runs on the project's primitives and inductor model. This table restates its four
findings and names what covers each.

.. list-table::
   :header-rows: 1
   :widths: 7 37 7 26 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The listed 10:1000 tail gives 4.5 mA from 50 uA, with a 2.23 V pair peak at tt and 2.68 V at
       fast, against the 1.65 V rating. At 2 mA the fast high end already reads 1.625 V.
     - high
     - The ratio is chosen from the peak tank voltage at fast and the band's high end with 10 % more
       ``ibias``.
     - ``python -m desta.analysis.tail`` (2026-12-21): at 1:40 (2.0 mA) the peak is 1.451 V there and
       the margin at slow 3.28. 1:44 reads 1.511 V. The ``tune`` bench prints ``peak_tank_v`` at every
       corner (1.398 V at fast, nominal ``ibias``), and ``spec:device_stress`` in the ``edges`` bench
       reads 1.411 V at fast.
   * - S2
     - A large ``.ic`` kick drives about 0.23 A through the coil in the operating point and raises the
       pair's peak to 1.708 V and the switch's Vds to 1.781 V in the measurement window. The off
       bank's bottom plate holds its charge for microseconds.
     - high
     - A gentle start, a DC path for the bottom plates, and a run that fails when two adjacent windows
       differ by more than 1 %.
     - The ``tune`` and ``edges`` benches start each run with 2 mA for 100 ps, and a 20 kOhm ``Rppd``
       ties each bank's bottom plates to ``vss``. ``tests/test_tune.py`` fails windows 1.1 % apart in f0
       or amplitude, a growing and a decaying envelope, and passes 0.9 %. ``tests/test_edges.py`` does
       the same for the output's f0 and 3f0 amplitudes.
   * - S3
     - A trnoise transient of 3 us costs about 47 minutes at schematic level and 3.3 hours extracted,
       past a signoff run's 30 minutes and CI's 60.
     - high
     - Phase noise in CI from the impulse sensitivity function with white and 1/f densities from
       ``.noise``, checked by a trnoise run of at least 3 us outside CI.
     - Not built yet. The rule stands in the ``unbuilt:ftvco:bench:pnoise`` row of
       ``signoff/pending``.
   * - S4
     - A deck can shift only every NMOS, which moves the varactors and the switch with the pair. At
       slow, a true margin of 3.03 read 3.64, and a true 1.80 would read 2.04.
     - medium
     - The ``startup`` bench rewrites only the pair's instances, found by their nets, in signoff's
       command form.
     - ``python -m desta.measure.startup`` as the ``startup`` bench. ``tests/test_startup.py`` finds
       exactly the pair in the hierarchical schematic and in a flat netlist with pieces, holds Goff
       within 2 % of a run with the pair removed at tt and slow, and shows that a shift of every NMOS
       moves Goff by more than 10 %.

Field-solver check of the spiral model
--------------------------------------

"Inductor model against a field solver" (issue 10) found, in a first Palace run of the tank-1 coil,
that the project's own spiral model overstated L by about 10 % and Q by 10 to 20 %, which would move
f0 up by about 9 %. The study of ``spec/em.toml`` (``make em``, inductor datasheet) solved nine coils
at 2, 8, 16 and 24 GHz with both of Palace's metal models, and the model was recalibrated on it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Cause and fix
     - Test or run
   * - L was 8 to 13 % over the field solver's (tank 1: 1.604 nH against 1.441 nH at 2 GHz), and
       the self-resonance too low (22.3 GHz against about 24.5 GHz).
     - Mohan's current sheet at the drawn diameters overstates these spirals, and all the metal's
       capacitance sat at the ends. The model now scales the current sheet, adds the feed leads,
       puts a fitted share of the metal capacitance at each end and the rest at the middle, and adds
       the side walls of neighbouring turns across the coil.
     - ``test_inductance_within_5_percent`` in ``tests/test_inductor_em.py``, every coil at 8 and
       24 GHz; two points near self-resonance are listed misses.
   * - The model's metal loss was wrong in shape and then hidden. Its skin factor u / (1 - exp(-u))
       put the tank-1 coil's resistance at 4.03 Ω at 8 GHz, where a slab fed on both faces gives
       2.59 Ω, and a cap held Q at 20, so no corner showed the error.
     - The skin factor is the exact one of a slab, the TopVia2 arrays add their resistance, and the
       substrate adds an eddy loss and a lossy path across the coil, each fitted to the bracket of
       Palace's two metal models. The cap is gone.
     - ``test_skin_factor_against_hand_values`` and ``test_q_inside_the_bracket``; the ``coil``
       bench of ``signoff run signoff/prims.toml`` reads the extracted tank-1 coil's Q at 8 GHz as
       16.5 at tt, 12.4 at slow and 20.2 at fast (run on 2026-12-20).
   * - The coil's closed tie ring is a shorted turn. With it, the tank-1 coil's Q at 8 GHz was 14.8
       (surface metal), and 20.0 without it.
     - Each coil's ring is cut once, 2 um wide, at the middle of its top side. It stays one piece,
       so ``vss`` is one net and the substrate is tied all round. ``make check-guard`` accepts one
       cut of at most 2 um in an inductor's ring and none elsewhere.
     - The ring runs of the study (closed, cut, none), ``tests/test_check_guard.py`` and
       ``test_ring_cut_once_with_vss_on_metal1``.

The two metal models of Palace differ by about 25 % in the tank-1 coil's Q at 8 GHz (14.8 with the
metal meshed as volume, 20.0 with surface impedance), so Q is known only to that bracket. The model
sits inside it at 16.6, and the start-up budget carries the slow corner's 12.4.

Random-size probe of the primitive library
------------------------------------------

A review drew primitives of random legal sizes (seed 20261220) and ran them through ``signoff run``
with drc, lvs, pex and lef. Both findings are closed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Cause and fix
     - Test or run
   * - ``rppd_w0p5_l1p695_s1_ring`` failed drc with 80 ``cont_drw_Offgrid`` errors.
     - Contact and via rows were centred with a floor division, so the ring's contacts started
       2.5 nm off the 5 nm grid where the cell's height is an odd number of grid steps. The rows now
       start on the grid, and the drawing refuses any box or placement off it. The same change mended
       two switched banks whose switch row drew off the grid (a gate bar widened by an odd number of
       nanometres, and a bank centred on an odd switch middle), which a further draw found.
     - The cell and both banks are listed in ``signoff/prims.toml``; ``tests/test_draw.py``.
   * - Cells with ``guard="none"`` failed alone: a varactor's ``vss`` had no label on a drawn shape
       (pex), and pairs and banks failed lvs (untied substrate) and drc (LU.b).
     - A cell without its own tie is complete only inside a block whose ring ties it, so it is
       checked inside that block and not alone. ``desta prim`` refuses ``guard none``, and says so in
       its help. The varactor, resistor and inductor refuse ``none`` outright, because their ring is
       their only ``vss`` metal. The NMOS pairs, mirror and bank keep it for blocks, with ``vss`` on
       drawn metal and a subcircuit and description that say the cell is checked inside a block.
       A lone guard ring holds no device for lvs to match, so ``desta prim`` does not write it either.
     - ``tests/test_cli.py`` (refusals), the ``guard`` tests of each primitive.

Three more draws of this kind (seeds 7, 31 and 32, the last two over finger widths and gate lengths
up to 10 um and coils up to 300 um across) built 90 cells that all passed drc, lvs, pex and lef. A cross
pair with 24 um fingers and 12 um gates failed drc on M1.f. Such sizes are past the kit's own limits
for its MOS PCells, so every MOS primitive now refuses a finger wider than 10 um, a gate longer than
10 um and more than 100 gates in one device row.

Sign-off after extraction
-------------------------

The VCO's binding rows were brought to pass on the extracted netlist at every corner and over the
locked mismatch samples, with the varactors' and the pair's channel loss in the start-up margin. The
findings of that step, in the order they were found:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Cause and fix
     - Test or run
   * - The start-up margin fell from 5.02 to 1.51 after extraction.
     - The varactors' differential current ran from one control bar to the other through the 0.6 um
       Metal4 ``vtune`` line, about 25 Ohm. An 8 um TopMetal2 strap now joins the two bars over the core
       band, and they see 1.9 Ohm between them, most of it inside the varactor cells.
     - ``tests/test_ftvco_layout.py::test_vtune_strap_by_hand``; datasheet, Attempts.
   * - In the kit's RF card the old design stopped oscillating at vtune 0 at slow.
     - The varactors' channel loss (Q 14 at 8 GHz against 137 quasi-static). The start-up command now
       judges the margin with the varactors and the pair in the RF card and prints the quasi-static one
       beside it; the tail current was raised from 2.0 to 2.75 mA.
     - ``tests/test_startup.py`` (rewrite, counts and the Q against a second deck); ``python -m
       desta.analysis.rf_shift``.
   * - The RF card's figure depends on how the fingers are grouped: Q 1.4 for one device of 24 fingers,
       8.7 for groups of three, 14.4 finger by finger.
     - The card's charge length and width terms depend on the finger count. The command takes single
       fingers, and the datasheet tabulates the groupings.
     - ``tests/test_startup.py::test_varactor_q_from_rewrite``.
   * - Joining a device's fingers sent its whole current through one finger's wiring, 14 to 21 Ohm from
       the tank-1 feed to a pair drain.
     - ``join_fingers`` tied only the first finger's pieces to the device. Every finger's pieces are
       now tied to the first's through 1 mOhm, and the same path reads 5.5 to 6.2 Ohm.
     - ``tests/test_extract.py::test_fingers_keep_their_own_paths``; the series resistances of
       ``doc/ftvco_layout_cost.rst``.
   * - Tank 2 sat near 19 GHz after extraction, under the 3f0 band.
     - About 113 fF of wiring on each source, 40 % of it inside the pair cell (source to drain and
       source to source). Cs went from 112 fF to 25 fF.
     - Datasheet, Attempts; the cs fault (four 4 um units) still fails ``f0_rejection_corners``.
   * - A tail of 240 output fingers shorted ``vdd`` to ``vss`` in the layout, where ``--no-pex``
       builds saw nothing.
     - The tank-1 ring's Metal2 strap to ``vss`` crossed a tail wider than the coil. The left-edge
       columns now move left with the tail, and the strap lands on the ring's left side.
     - ``tests/test_ftvco_layout.py::test_wide_tail_keeps_its_nets``.
   * - An extracted tune transient took 2.27 times the schematic's CPU time, over the aim of 2.
     - The same time points and iterations, but ten times the time to factor and solve the matrix.
       ``signoff/ftvco.toml`` selects KLU, which gives 1.55 with the same f0; ngspice's noise analysis
       does not run on KLU, so a noise deck selects its default solver.
     - VCO datasheet, Extracted transient time; ``tests/test_vco_studies.py`` (tail noise).

   * - The datasheets gave the load coil's series branch at 24 GHz (0.95 nH, Q 18.6) and named the
       study's 70 um coil as the VCO's load.
     - Now 1.48 nH and Q 9.4 at tt, with the coil's own capacitance.
     - ``inductor.differential`` of the model.
   * - A review's own DRC found Metal2 and Metal3 lines 0.21 to 0.22 um apart beside lines wider than
       0.39 um (M2.e, M3.e) in the differential pair, the cascode mirrors, the cross pairs and the VCO,
       which ``signoff run`` passed.
     - The kit's deck misses these rules between two wide lines (README, Known issues). The pairs'
       and cascodes' tracks and the VCO's pads beside the mirrors' slabs now keep 0.24 um, and
       ``make check-spacing`` checks the rules with shielding off.
     - ``tests/test_check_spacing.py``; the ``wide_space_cut`` faults of both configurations.
