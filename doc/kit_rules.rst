Kit rule measurements
=====================

``flow/kit_rules.py`` measures two groups of IHP SG13G2 rules on a drawn GDS
with the project's own code, beside the kit's KLayout deck. It reads the file,
flattens the top cell you name, and measures the latch-up rule LU.b and the
wide-metal spacing rules. The definitions below come from the kit's "SG13G2
Layout Rules" (IHP, Rev. 0.4), cited by section.

Running it
----------

Run it on the comparator with ``make kit_rules``, or on any cell with::

    python3 flow/kit_rules.py build/layout/comparator.gds comparator

The script prints its progress, the layers that hold no shapes, and then one
line per figure. It exits with 2 when the file is missing, is no GDSII stream
or cannot be read to its end, when the top cell is not in it, or when the top
cell refers to a cell that the file does not define. With
``--strict`` it also exits with 1 when a rule is broken, which the make target
uses.

In CI, ``make test`` runs ``make kit_rules`` after the sign-off and fails on
any broken rule. It is not a bench of ``signoff``, because signoff takes a
command bench only when it reads the netlist of its cell, and this script
reads the GDS. On the comparator of CI run 0f41013 it measured no violation,
with every N+ part within 2.85 um of a tie.

Substrate ties (LU.b)
---------------------

Every part of an N+ active area in PWell must lie within 20 um of a substrate
tie (section 7.2.2). The derived layers are those of section 4.2:

* PWell is everything that is neither NWell (31/0) nor PWell:block (46/21),
  plus PWell drawing (46/0).
* nSD is everything that is neither pSD (14/0) nor nSD:block (7/21), plus nSD
  drawing (7/0).
* N+ active is Activ (1/0) and nSD, here taken inside PWell.
* A substrate tie is Activ and pSD inside PWell.

The script counts a tie only where it holds a Cont (6/0), because an
uncontacted P+ area ties nothing. This is stricter than section 4.2.

Distances are Euclidean. Each tie is cut into convex pieces and grown by a
disc drawn as chords that sag less than half a database unit, so a ring keeps
its hole. Any N+ part left outside the 20 um reach is a violation. The
farthest N+ point is then found by bisection on the reach to one database
unit, rounded up. Note that the kit deck flags an N+ area only when no part
of it comes near a tie, while this script flags the parts that are too far.

Wide-metal spacing
------------------

A line counts as wide where it is wider than the rule's width, which is found
by shrinking the layer by half that width and growing it back. The space is
measured perpendicular to facing edges, and the parallel run is the length
over which the two edges overlap in projection. A pair breaks the rule when
the run is longer than the rule's run and the space is below the rule's space.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Width above (um)
     - Run above (um)
     - Space (um)
     - Section
   * - M1.e
     - Metal1 (8/0)
     - 0.3
     - 1.0
     - 0.22
     - 5.16
   * - M1.f
     - Metal1
     - 10.0
     - 10.0
     - 0.60
     - 5.16
   * - Mn.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.39
     - 1.0
     - 0.24
     - 5.17
   * - Mn.f
     - Metal2 to Metal5
     - 10.0
     - 10.0
     - 0.60
     - 5.17
   * - TM2.bR
     - TopMetal2 (134/0), outside IND (27/0)
     - 5.0
     - 50.0
     - 5.00
     - 5.25

Two wide lines facing each other are measured as well as a narrow line beside
a wide one. The kit deck checks all metal against the wide parts in one
shielded check, and there the metal edge lying on each wide edge shields it,
so it passes two wide lines that are too close (two 11 um Metal3 lines 0.59 um
apart, for example). The script measures narrow metal against wide parts and
wide parts among themselves in two checks, which avoids this.

Results
-------

Each figure is printed as ``kit_rules.NAME = VALUE``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lu_b_violations``
     - N+ parts beyond 20 um of every tie
   * - ``lu_b_worst_um``
     - distance of the farthest N+ point from a tie, ``inf`` when N+ active
       is drawn but no tie is, 0 when there is no N+ active in PWell
   * - ``RULE_violations``
     - places where RULE is broken, for ``m1_e``, ``m1_f``, ``m2_e`` to
       ``m5_f`` and ``tm2_br``
   * - ``RULE_min_space_um``
     - smallest space beside a wide line over a qualifying run, looked for up
       to twice the rule's space. When nothing is that close, the limit of the
       search is printed and the progress line says so.
   * - ``metal_spacing_violations``
     - sum of the spacing violations
   * - ``empty_layers``
     - number of read layers that hold no shapes

An empty layer is still measured, and its rules report no violations. The
progress output names every empty layer with its GDS number, so a layer that
was written on the wrong number shows up there.
