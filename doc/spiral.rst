.. -----------------------------------------------------------------------------
.. spiral.rst               Datasheet of the tank spiral primitive
.. -----------------------------------------------------------------------------

===========
Tank spiral
===========

1 Design
========

The spiral is a symmetric octagonal coil on TopMetal2 with both leads on one
side, drawn entirely by ``gaitrip/primitives/spiral.py``. Turns above one
cross in pairs, alternately at the top and the bottom of the coil. At each
crossing one path stays on TopMetal2 in a 45° band and the other drops to a
TopMetal1 underpass through TopVia2 arrays in square pads. Everything of the
device lies inside an octagonal IND marker whose edge is 20 µm from the outer
turn. The marker also carries the PWell block, the fill blocks of every metal
and the text ``inductor2``, so the kit's KLayout LVS deck extracts the coil as
an ``inductor2`` and measures its w, s, d and nr_r from the drawing.

The signed-off cell ``spiral`` holds the coil, two TopMetal2 lead stubs that
leave the marker at its bottom and a p+ substrate ring tied to VSS around the
marker. Its ports are given in the table below.

=====  ======================================================
Port   Description
=====  ======================================================
LA     left lead, TopMetal2 stub below the ring
LB     right lead, TopMetal2 stub below the ring
VSS    substrate ring (Metal1) and the substrate under the coil
=====  ======================================================

The default is the tank candidate of the tripler, chosen by the model as the
single turn of least area that gives 350 to 450 pH at 30 GHz. A single turn of
100 µm inner diameter gives only 256 pH, and the two-turn coils that fit
400 pH need their underpass on the innermost turn, which with 5 µm tracks
already gives 570 pH at the smallest inner diameter and a Q of 9.3. The second
signed-off size, ``spiral2``, is such a two-turn coil, kept to prove the
underpass drawing in DRC and LVS. The two sizes are given in the table below.

=======  =====  ======  ======  =======  ==========
Cell     Turns  w (µm)  s (µm)  d (µm)   Outer (µm)
=======  =====  ======  ======  =======  ==========
spiral   1      10      2       140      160
spiral2  2      5       2       56       80
=======  =====  ======  ======  =======  ==========

2 Model
=======

The kit has no inductor model, so the project supplies the SPICE subcircuit
``inductor2`` (ports LA, LB and the substrate, parameters w, s, d and nr_r in
metres as the deck writes them). It is rendered by ``make models`` from
``templates/inductor2.spice.j2`` into ``build/models/inductor2.spice`` and
included in every configuration. It is a lumped pi model whose values are
derived from the geometry, and ``gaitrip/inductor.py`` holds the same formulas
in Python. The elements are listed in the table below.

==============  ================================================================
Element         Derived from
==============  ================================================================
L (series)      current-sheet expression for an octagon, C1 to C4 of 1.07, 2.29,
                0 and 0.19
R (series)      TopMetal2 at 11 mΩ/sq over the centre-line length of the turns
                and both leads, with the skin depth at 30 GHz on one face of a
                3 µm track, plus TopMetal1 underpasses at 18 mΩ/sq and 1.1 Ω per
                TopVia2
TC of R         3800 ppm/K on the resistivity, of which half acts on a track
                much thicker than the skin depth
Cox (per port)  half of the oxide capacitance of the whole track, area and edge
                (Sakurai and Tamaru), TopMetal2 11.23 µm above the substrate in
                oxide of εr 4.1
Rsi, Csi        substrate under the track's footprint to a depth of half the
                outer diameter, 50 Ω·cm and εr 11.9
Cs (LA to LB)   the overlap of each underpass with the band it crosses
==============  ================================================================

The stack heights and sheet resistances come from the kit's parasitic ITF and
EM cross-section. The kit's installed files state no substrate resistivity,
so the 50 Ω·cm is an assumption of the model. No field solver was run, and the
model has not been compared with measurement.

The model is compared with a hand calculation in ``tests/test_inductor.py``:
the series inductance against the modified Wheeler expression (K1 2.25, K2
3.55) and the DC resistance against the sheet resistance times the squares of
the centre line. The same file holds the Python model and the subcircuit's AC
impedance in ngspice equal within 1 % in L and Q at three geometries.

The kit's LVS deck knows the coil by its markers and takes the count of its
TopMetal2 pieces as the turns, so a coil whose underpass lost its TopVia2 still
extracts as the same ``inductor2``. ``make check-coil``
(``gaitrip/checks/coil.py``) walks every coil inside its marker instead. The
TopMetal2 and TopMetal1 pieces, joined through TopVia2, must form one path
from the LA pin to the LB pin, with one TopMetal2 piece for each turn and one
underpass fewer. The ``[[fault]] underpass_vias_dropped`` of
``signoff/primitives.toml`` plants such a coil in ``spiral2`` and must make the
check fail.

3 Extraction
============

Magic extracts no inductor, so the spiral is signed off with the project's own
extraction (``gaitrip/extraction.py``), named as ``extracted`` in its
``[[cell]]``. The metal of every coil is cut out of a flat copy of the layout
inside its IND marker, the wire that meets each port just outside the marker
is labelled, Magic extracts the rest with resistance and capacitance, and each
coil goes back in as an ``inductor2`` instance on the labelled nets. Magic
splits a net into resistors only between device terminals, so a net that
holds nothing but coil ports and cell ports (as in the spiral cells) keeps no
wire resistance, and a coil port is joined to the node that carries the net's
name.

signoff matches this netlist to the schematic, and then asks it to hold half
of the wiring capacitance that Magic finds in the whole layout. Magic counts
the coil's metal as wiring, while the coil's capacitance is inside the model,
so the item stays open with a ``tool:`` reason on ``signoff/pending`` and the
``spiral_q`` row cannot run there. ``make check-spiral`` stands in for the row.
It runs the spiral bench on the project's extraction at the three corners of
the locked specification.

4 Figures
=========

The figures of the default cell are given in the table below. Q and L come
from ``make check-spiral``, and the capacitances from ``signoff run
signoff/primitives.toml``, both run by ``make`` at commit 2be904c.

=================================================  ===================
Figure                                             Value
=================================================  ===================
Q at 30 GHz, tt / slow / fast                      14.94 / 13.62 / 16.82
L at 30 GHz, tt                                    410.4 pH
Wiring capacitance of the project's netlist        2.823 fF
Wiring capacitance that Magic finds (coil too)     18.9 fF
Oxide capacitance of the turns and leads (model)   60.7 fF
Area                                               44 539 µm²
=================================================  ===================

The extracted cell reads about 9 pH more than the model alone, because the
stubs' capacitance at LA adds to the reactance.

.. include:: spiral_table.rst
