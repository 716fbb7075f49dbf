Own extraction
==============

Magic cannot extract the kit device inductor2, so signoff takes the project's own netlist as the extracted view of every cell that holds a spiral. `make extract` writes it with `sizer/okanotch extract CELL` into build/extracted/CELL.spice, from the cell's schematic in netlist/ and the inductor model in models/inductor2.spice.

Netlist
-------

The own netlist is the schematic with two changes to every inductor2 instance.

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
   * - the inductor2 instance, with sub=0
     - its two leads and its substrate terminal
     - the model's series branch and Cs, at the schematic's w, s, d and nr_r
   * - C\ *name*\ _oxa, C\ *name*\ _oxb
     - each lead and its substrate node
     - the model's Cox of one lead
   * - R\ *name*\ _suba, R\ *name*\ _subb
     - each substrate node and the substrate terminal
     - the model's Rsub of one lead
   * - C\ *name*\ _suba, C\ *name*\ _subb
     - each substrate node and the substrate terminal
     - the model's Csub of one lead

The values are the model's own expressions, evaluated by ngspice once for each instance and written as numbers, so that signoff counts the capacitors as wiring. With sub=0 the model leaves its own substrate branches out, and the spiral's coupling to the substrate is counted once, with its loss. An instance with sub=0 and these elements gives the same two-port as the schematic instance with the default sub=1, which tests/extraction.test shows by simulation.

Magic finds the spiral metal's capacitance to the substrate as lossless wiring. The own netlist holds the same coupling through the model's lossy branch instead, and signoff requires it to hold at least half of the capacitance that Magic finds in the whole cell.

Limits
------

The own netlist holds no wiring outside the IND markers. In spiral_test that wiring is the label pads at the marker edges and the VSS strap to the substrate taps. The trap cells will need more, because their leads and ground returns set the notch. Their own extraction must add the wiring resistance and the calculated inductance of the leads, which is listed as okanotch:trap_leads.
