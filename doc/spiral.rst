Spiral generator
================

Every inductor of the project is a symmetric octagonal spiral drawn in Magic by layout/spiral.tcl, which the kit's KLayout LVS deck reads as the device inductor2. The test cell spiral_test holds every geometry that the generator must be shown to draw, and signoff's drc and lvs judge it.

Design
------

A spiral of nr_r turns has one TopMetal2 ring per turn. Ring k, counted from the inside, has its inner edges at d/2 + k(w + s) from the centre and is w wide. Its diagonal sides lie at 45 degrees, with their width and space rounded up to the 5 nm grid, so that no diagonal is narrower than w or closer than s to its neighbour. Neighbouring rings swap sides at crossovers, alternately on the top and bottom side, starting with the outer pair on the top. At each crossover a TopMetal2 bridge joins the outer ring's left half to the inner ring's right half, and a TopMetal1 underpass, with a TopVia2 array at each end, joins the other two halves. Both leads leave the outer ring downwards, LA on the left and LB on the right, s apart (rounded up to 10 nm), and end 2 um outside the marker.

The IND marker is an octagon 30 um beyond the outer ring, as the kit's PCell draws it. The same octagon carries PWell:block, as in the kit's PCell. Magic writes the marker with its type inductor as 27/0, together with NoRCX and the fill blocks.

.. list-table::
   :header-rows: 1

   * - Layer
     - Drawn by
     - Content
   * - TopMetal2 (134/0)
     - Magic
     - rings, bridges and leads
   * - TopMetal1 (126/0), TopVia2 (133/0)
     - Magic
     - underpasses and their via arrays
   * - IND (27/0), NoRCX, fill blocks
     - Magic, type inductor
     - marker octagon
   * - PWell:block (46/21)
     - Magic, type pblock
     - marker octagon
   * - IND pin (27/2)
     - layout/marks.py
     - each lead, 1 um either side of the marker edge
   * - IND text (27/25)
     - layout/marks.py
     - LA and LB on the pins
   * - TEXT (63/0)
     - layout/marks.py
     - inductor2 at the marker centre

Magic has no layer for the last three. The generator labels each lead on TopMetal2 as IND_LA or IND_LB where it crosses the marker edge, and marks.py turns the labels into pins and texts and removes them.

The deck counts the TopMetal2 pieces inside the marker as nr_r, takes w and s as the least TopMetal2 width and space there, and d as the core's width less 2 nr_r w and 2 (nr_r - 1) s. Every bridge closes one piece and every underpass separates two, so a spiral of nr_r turns has nr_r pieces, and its outer ring sets the width.

Operation
---------

The geometry is a dict in um with exactly the keys w, s, d and nr_r. spiral::draw paints the spiral in Magic's edit cell with its centre at the origin, and returns the marker radius and the leads' ends.

.. list-table::
   :header-rows: 1

   * - Command or procedure
     - Result
   * - make layout
     - build/gds/spiral_test.gds, through build/gds/spiral_test_magic.gds
   * - okanotch::layout::spiral GEOMETRY ?NAME?
     - a lone spiral, build/layout/spiral/NAME/NAME.gds
   * - okanotch::layout::least_diameter W S NR_R
     - the least d that the generator draws

layout/spiral_test.tcl reads the geometry of every spiral from the inductor2 instances of netlist/spiral_test.spice, so the schematic is the only place where a geometry is written. Instance XNAME is drawn with its leads on the ports NAMEA and NAMEB. Each lead goes down through a TopVia2 array to a TopMetal1 stub that carries the port label. A ptap below each spiral sits on one Metal1 bar labelled VSS, so the pwell around the marker, and with it each spiral's substrate terminal, is VSS.

Test cell
---------

.. list-table::
   :header-rows: 1

   * - Instance
     - w, s, d (um), nr_r
     - Outer diameter (um)
     - Reason
   * - XL1
     - 5, 4, 111.2, 5
     - 193.2
     - the first cut of the 2.4 GHz trap inductor, 6 nH
   * - XL2
     - 8, 2.1, 110, 2
     - 146.2
     - a 1 nH spiral
   * - XLSMALL
     - 2, 2, 10.47, 1
     - 14.5
     - the smallest geometry that the generator accepts
   * - XLWIDE
     - 8, 2.1, 193.6, 3
     - 250.0
     - the largest outer diameter that the plan allows
   * - XLNOTCH
     - 18, 2, 134, 3
     - 250.0
     - sized by ``okanotch inductor -l 2.8n -f 5.6g -srf 14g`` for the best Q at 5.6 GHz with a self-resonance of at least 14 GHz

The testbench benches/spiral_test_zin.spice drives LA of each spiral with LB and the substrate grounded, which gives the input impedance of Y11 with the far port shorted. It prints L at 2.4 GHz (LNOTCH at 5.6 GHz), Q at 2.4 and 5.6 GHz and the first zero of the reactance. It runs .ac rather than .sp, because ngspice 45's .sp took 1.4 s for six ports and 94 s for eight ports at 1000 points. signoff/spiral_test.toml holds the rows. ``okanotch spiral``, the main job, prints the model's figures for every spiral of the schematic at 27 °C.

Limits
------

The generator refuses a geometry rather than change it.

.. list-table::
   :header-rows: 1

   * - Value
     - Refused when
   * - keys
     - one is missing or unknown
   * - w, s, d
     - not a number, zero or negative
   * - w
     - under 2.0 um (TM2.a, which also covers TM1.a and a TopVia2 with its enclosures), or off the 5 nm grid
   * - s
     - under 2.0 um (TM2.b, which also covers TM1.b), or off the 5 nm grid
   * - d
     - off the 10 nm grid, or under the least inner diameter
   * - nr_r
     - not a whole number of at least 1

The least inner diameter is the smallest d at which every cut of a ring lies on the straight part of its side and every via landing lies inside its ring. It depends on w and s, and on nr_r only between one turn and more.

.. list-table::
   :header-rows: 1

   * - w (um)
     - s (um)
     - least d, nr_r = 1 (um)
     - least d, nr_r >= 2 (um)
   * - 2
     - 2
     - 10.47
     - 21.31
   * - 2
     - 2.1
     - 10.71
     - 21.74
   * - 6
     - 2.1
     - 22.01
     - 46.71

The figures come from okanotch::layout::least_diameter. The kit's PCell raises a smaller d to its own minimum without a word, so a geometry that both draw needs d at or above both minima.

LVS
---

signoff's lvs hands a cell with an inductor to the kit's KLayout deck, which reads each spiral as an inductor2 with its w, s, d and nr_r and compares them with the schematic. spiral_test passes it with all five spirals (``signoff run signoff/spiral_test.toml``). Each lead carries the deck's IND text, LA or LB, on the IND pin, and the port label on the TopMetal1 stub in the top cell. The project runs no LVS of its own and does not read the deck's output.
