Re{Yin} study
=============

The VCO's cross pair has tank 2 (Ls and Cs on each side) between its sources. At 3f0 the tank
selects the third harmonic, and at f0 its inductive impedance is low, so the pair's negative
conductance must stay almost whole there. Section II of "A 76.2–89.1 GHz Phase-Locked Loop With
15.6% Tuning Range in 90 nm CMOS for W-Band Applications" gives that conductance as its equation (1)
for the half-circuit of its Fig. 3(a), and states the start-up rule as \|Re{Yin}\| above the tank-1
loss at f0. This study derives the admittance again, implements it in ``desta/analysis/yin.py``, and
checks it against the letter's example and against ngspice on one ``sg13_lv_nmos`` half-circuit.

Half-circuit
------------

One side of the pair is taken alone. Its drain is driven with a voltage v and its gate with -v,
as the other side of the pair drives it, and its source goes to ground through Ls in parallel with
Cs. The body is at ground, as in the ``CrossPair`` primitive. Yin is the drain current over v. The
admittance between the two drains of the whole pair is Yin / 2.

.. list-table:: Small-signal elements
   :header-rows: 1

   * - Symbol
     - Element
     - Where it acts
   * - gm, gmb, gds
     - Gate, body and drain transconductances
     - Channel current from drain to source
   * - Cgs
     - Gate to source, intrinsic and overlap
     - Between the gate and the tank-2 node
   * - Csb
     - Source to body, junction and intrinsic
     - From the tank-2 node to ground, beside Cs
   * - Cgd, Cdb
     - Gate to drain and drain to body
     - At the drain port only

Derivation
----------

Kirchhoff's current law at the source node, with the gate at -v and the drain at +v, gives the
source voltage, and the drain current follows from it. With G = gm + gmb + gds the result is

.. math::

   Y_{in} = \frac{N}{A + j\omega L_s G} + j\omega\,(2C_{gd} + C_{db})

   N = (g_{ds} - g_m)\left(1 - \omega^2 L_s (C_s + C_{sb})\right)
       - \omega^2 L_s C_{gs}\,(2 g_{ds} + g_{mb})

   A = 1 - \omega^2 L_s (C_s + C_{sb} + C_{gs})

N and A are real, so

.. math::

   \mathrm{Re}\{Y_{in}\} = \frac{N A}{A^2 + (\omega L_s G)^2}, \qquad
   \mathrm{Im}\{Y_{in}\} = -\frac{N \omega L_s G}{A^2 + (\omega L_s G)^2} + \omega\,(2C_{gd} + C_{db})

Without tank 2 the source is at ground and Yin is gds - gm plus the drain capacitance. With gds,
gmb, Csb, Cgd and Cdb at zero, the letter's elements alone give

.. math::

   Y_{in} = \frac{-g_m \left(1 - \omega^2 L_s C_s\right)}{1 - \omega^2 L_s (C_s + C_{gs}) + j\omega L_s g_m}

Re{Yin} therefore crosses zero exactly where A = 0, that is where Ls resonates with
Cs + Csb + Cgs, and where N = 0. The second zero lies where Ls resonates with Cs + Csb, moved up
slightly by gmb and gds. Between the two zeros Re{Yin} is positive. Below the lower one tank 2 is
inductive and takes little of the negative conductance.

Where the printed equation differs
----------------------------------

.. list-table::
   :header-rows: 1

   * - Term
     - Printed
     - Derived here
   * - ω1, ω2
     - 1 / (2π √(Ls Cs)) and 1 / (2π √(Ls Cgs)), which are frequencies in Hz
     - 1 / √(Ls Cs) and 1 / √(Ls Cgs), in rad/s
   * - Second denominator term
     - (jωLs gm)², which is negative
     - (ωLs gm)², the squared magnitude of the imaginary part
   * - Prefactor
     - -2gm
     - -gm for the port above

Taken literally, the 2π puts both zeros 2π too low (10.70 and 13.54 GHz for the letter's example),
and the squared imaginary term makes the denominator vanish where A² = (ωLs gm)², so the printed
form has two poles (10.22 and 11.21 GHz) and the wrong sign between them. With both repaired, the
printed form is exactly twice the derived one, which a test confirms. The copy of the letter has no
figures, so its port cannot be read from Fig. 3(a). Here the prefactor follows from the port
defined above, and the ngspice bench agrees with it (at 1 GHz and tt, -17.230 mS against the hand
form's -17.234 mS). ``printed_re_yin`` keeps
equation (1) as printed, so that you can plot both forms side by side.

Letter's example
----------------

The letter uses Ls = 70 pH, Cs = 50 fF and Cgs = 30 fF. It states no gm, so this study takes
gm = 20 mS, with gds, gmb, Csb, Cgd and Cdb at zero. The hand calculation below is worked from the
special case above.

.. list-table::
   :header-rows: 1

   * - Point
     - Hand calculation
     - Hand value
     - Code
   * - Lower zero
     - Ls with Cs + Cgs = 80 fF
     - 67.26 GHz
     - 67.255 GHz
   * - Upper zero
     - Ls with Cs = 50 fF
     - 85.07 GHz
     - 85.072 GHz
   * - 76 GHz, between the zeros
     - ω²LsCs = 0.7981, A = -0.2770, ωLs gm = 0.6685
     - +2.136 mS
     - +2.1358 mS
   * - 27 GHz, the fundamental
     - ω²LsCs = 0.1007, A = 0.8388, ωLs gm = 0.2375
     - -19.850 mS
     - -19.850 mS, against -20 mS without tank 2

At the fundamental tank 2 takes 0.75 % of the negative conductance, which is the letter's "only
slightly less negative".

.. figure:: yin_letter.png

   Re{Yin} of the letter's example. Left, the derived form with and without tank 2. Right,
   equation (1) as printed beside the derived form times two.

Planned tank 2 of the VCO
-------------------------

The tank-2 coil as built is the ``inductor3`` spiral with w = 6 um, s = 2.1 um, d = 60 um and two
turns, whose model, calibrated against the field solver, gives 0.454 nH from end to end without its
own capacitance (inductor datasheet). In the differential mode the centre tap
is a virtual ground, and each half carries half the differential inductance with the mutual
coupling of the two halves included. The half-circuit therefore takes Ls = 226.9 pH, a little under
the plan's "about 0.25 nH a side".

Cs is all the capacitance from one source to ground outside the transistor. It is chosen so that
Ls resonates at 24 GHz with Cs and the device's own source capacitance, Cgs + Csb at tt and 2.5 mA.
Cgs counts because at 3f0 the gate sits on a tank-1 node, which the tank-1 capacitance holds close to
AC ground. This gives Cs = 141 fF. The extracted tank-2 coil already holds about 13 fF at each end,
and the model's own capacitances across the coil add a little more, so the MIM capacitor would be
under 128 fF. When the VCO is sized, tank 2 is to be centred on 3f0 at
the slow corner's low band end (finding R4), so Cs will move. You then rerun the study with
``python -m desta.analysis.yin --cs VALUE``.

With these values the lower zero sits at 24.0 GHz and the upper one near 27.8 GHz. The design
review placed them near 21.7 and 27 GHz with a tank 2 that it does not state in full.

.. figure:: yin_vco.png

   Re{Yin} of the half-circuit with the planned tank 2 at tt: the hand form, ngspice, the hand form
   without gmb and Csb, and the pair without tank 2.

At 8 GHz tank 2 takes 4 % of the negative conductance (-16.55 mS against -17.25 mS without it,
ngspice -16.31 mS). At 24 GHz Re{Yin} is close to zero (hand form +0.006 mS, ngspice +0.165 mS),
so the pair neither feeds nor damps the third harmonic much.

Half-circuit bench
------------------

``benches/yin_half.sp`` holds one 48 um / 0.13 um ``sg13_lv_nmos`` (24 fingers) with tank 2 in its
source. A diode-connected replica at 2.5 mA sets the DC level of drain and gate, and voltage-controlled
sources copy it to both, so that the drain is driven with +1 and the gate with -1 in the AC run. Ls and
Cs are ideal, as in the letter's analysis. The deck prints the operating point, and writes Yin from
1 to 40 GHz in 391 points. ``desta/analysis/yin.py`` sets Ls and Cs in its ``.param`` line, adds the
kit's MOS corner from ``signoff/prims.limits.toml`` under the title, and loads the kit's PSP models
with one thread. The deck is not a ``signoff`` bench, because signoff renumbers devices and the
operating-point names would then not reach the device.

The kit's PSP model reports the derivatives of its intrinsic charges (``cgs``, ``cgd``, ``csb``,
``cdb``) apart from the overlap (``cgsol``, ``cgdol``) and junction (``cjs``, ``cjd``) capacitances,
and its ``cgg`` is the intrinsic sum alone. Cgs is therefore ``cgs + cgsol``, Csb is ``cjs + csb``,
Cgd is ``cgd + cgdol`` and Cdb is ``cjd + cdb``. A value that ngspice does not report, that the deck
does not print, or that is garbled, stops the run with an error. No value falls back to a default.

.. list-table:: Operating point at 2.5 mA
   :header-rows: 1

   * - Corner
     - gm (mS)
     - gmb (mS)
     - gds (mS)
     - Cgs (fF)
     - Csb (fF)
     - Cgd (fF)
     - Cdb (fF)
   * - tt
     - 18.167
     - 2.287
     - 0.922
     - 40.10
     - 12.85
     - 20.22
     - 9.54
   * - slow
     - 15.476
     - 1.956
     - 0.887
     - 38.32
     - 14.74
     - 19.23
     - 10.48
   * - fast
     - 19.595
     - 2.469
     - 0.913
     - 42.46
     - 11.60
     - 21.27
     - 8.80

Re{Yin} crosses zero inside the band, so a relative bound cannot hold near the zeros. The hand
form must stay within 0.1 gm of ngspice from 1 to 40 GHz, and its zero crossings must agree in
count and, one by one, within 3 %. The same 0.1 gm bound is applied to Im{Yin}.

.. list-table:: Hand form against ngspice, planned tank 2
   :header-rows: 1

   * - Corner
     - Largest Re difference (gm)
     - Zeros, hand (GHz)
     - Zeros, ngspice (GHz)
     - Largest Im difference (gm)
   * - tt
     - 0.047
     - 23.99, 27.82
     - 23.76, 27.77
     - 0.023
   * - slow
     - 0.053
     - 23.99, 27.66
     - 23.78, 27.59
     - 0.033
   * - fast
     - 0.045
     - 23.92, 27.96
     - 23.67, 27.92
     - 0.022

The hand form needs the device's source capacitance. Leaving terms out at tt gives the following.

.. list-table:: Terms left out, tt
   :header-rows: 1

   * - Hand form
     - Largest Re difference (gm)
     - Zeros, hand (GHz)
     - Result
   * - Every term
     - 0.047
     - 23.99, 27.82
     - passes
   * - Without gmb
     - 0.094 (0.101 at slow)
     - 23.99, 27.32
     - passes narrowly at tt, fails at slow
   * - Without Csb
     - 0.103
     - 24.83, 29.15
     - fails both bounds
   * - Cgs without its overlap
     - 0.062
     - 25.43, 27.34
     - lower zero 7.0 % off
   * - gm, gds and Cgs only
     - 0.136
     - 24.83, 28.58
     - fails both bounds
   * - gm and Cgs only
     - 0.182
     - 24.83, 28.14
     - fails both bounds

The form with gm, gds and Cgs alone is the case of finding R8. At 24 GHz it reads -0.77 mS where
ngspice reads +0.165 mS.

Start-up rule
-------------

``startup_margin(re_yin, g_loss)`` returns -Re{Yin} / G at f0, and ``starts`` asks for a margin
above 1. The letter compares \|Re{Yin}\|, but a positive Re{Yin} adds loss, so the sign is kept. G is
the tank-1 loss at the same port as Yin. For a tank with a differential parallel resistance Rp this
is 2 / Rp, twice the conductance between the two drains. As an example, the tank-1 coil alone (model
Q of 16.6 at 8 GHz at tt, 1.585 nH) has Rp = Q ωL = 1321 Ω, or 1.514 mS at this port. With the hand
form's -16.55 mS at 8 GHz, the margin is 10.9. The VCO's own margin also counts the varactors and the
switch, and is measured by its ``startup`` bench.

Tests and runs
--------------

``tests/test_yin.py`` runs in ``make test``, in about two seconds. It holds:

- the letter's example against the hand values above, with each zero placed 4 % away, the sign
  between the zeros flipped, and the fundamental's sign and size turned round, all of which must fail,
- the repaired equation (1) against the derived form, and the printed form's zeros and poles,
- the closed form against a direct solution of the source node at 20 seeded points,
- the start-up rule either side of a margin of 1, with a positive Re{Yin} and a missing loss,
- the comparison just inside and just past 0.1 gm and 3 %, with the worst point in both orders,
- ``test_bench_matches_hand_form`` at tt, slow and fast, with a hand value 0.11 gm off and zero
  crossings 4 % away that must fail, and the forms without Csb, without the overlap, and with gm,
  gds and Cgs only, which must fail too,
- a model parameter that ngspice lacks, a value that the deck does not print, a garbled or missing
  value, a missing sweep and an unknown corner, all of which must fail.

You redraw both figures with ``make study``, which installs matplotlib and runs ``doc/yin_plots.py``.
The script reruns the tt bench and prints the figures quoted above. ``python -m desta.analysis.yin
--corner tt --corner slow --corner fast`` prints the operating point and the comparison at each
corner.
