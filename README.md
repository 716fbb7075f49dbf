# okanotch-sizer

okanotch-sizer sizes interference-rejecting wideband LNAs on IHP SG13G2. It is a Tcl package, `okanotch`, and the blocks that it sizes, which are laid out, extracted and signed off here. The front end is a common-gate stage whose triode transistor M1 runs at near-zero drain current, so the tool characterises sg13_lv_nmos in triode and weak inversion, predicts the 2.4 GHz and 5.6 GHz notches from Cgs, Cgd and the series inductors, and sizes the noise-cancelling pair for mismatch.

Every inductor is a TopMetal2 spiral drawn by the project's own Magic generator and simulated with the project's lumped model of the kit device inductor2. The sizer turns a target inductance into a spiral geometry, and FastCap2 gives a second estimate of the model's capacitances. The test cell spiral_test proves the spiral's path through layout, extraction and sign-off with five spirals. The tables of sg13_lv_nmos cover every cornerMOSlv corner for the drawn device, with its finger width and count, and the tool predicts the notch of each trap on a prediction bench and compares it with ngspice at tt, ss and ff. Four first-cut arrangements of the LNA's front end are written and simulated by the front-end study, and the sizer chooses one. Its gain stages stack the buffer on the noise-cancelling pair, fed from a copy of a constant-gm reference, and the sizer searches them from the plan's probe point. Its 5.6 GHz trap at the buffer's drain is loss-cancelled by a source follower whose sink the same reference mirrors, and the sizer chooses L2 with the stages, sizes the trap over the corners, the crossings and 30 mismatch samples and writes the block's sizes to design/uwb_lna.sizes.spice. The block's hand-written netlist, netlist/uwb_lna.spice, reads those sizes. The sizer's budgets, bias, stability, figures and kick transient of the sized block run it, and signoff judges it as the schematic of every row of uwb_lna. The LNA's layout, its cells and its views are on the pending list.

## Set-up

On a fresh machine with the EDA tools and the kit installed, and PDK_ROOT naming the folder that holds ihp-sg13g2, two commands set up the project.

```
apt-get update && apt-get install -y tcl tcllib make git
export PDK=ihp-sg13g2 && ${PYTHON_EXE:-python3} -m pip install FastCap2==2.1
```

The project needs these tools on PATH.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners |
| `magic` | the spiral generator and Magic's capacitance extraction |
| `klayout` and a Python with its `klayout` module and FastCap2 (`$PYTHON_EXE`, which make sets to python3 where it is unset) | the IND marks step and the field solver |
| `ngspice` 45 | every simulation, with the kit's OSDI models |
| `tclsh` 8.6 with tcllib | the tool and its tests |

The kit is ihp-sg13g2 0.3.0 under `$PDK_ROOT`.

## Use

| command | does |
|---|---|
| `make` | the main job: builds the spiral test cell and its own extraction, prints the model's L, Q and self-resonance of each of its spirals at tt, prints the predicted notches of both prediction benches beside ngspice at tt, ss and ff, sizes uwb_lna's front end, its stacked gain stages, L2 and the loss-cancelled 5.6 GHz trap into design/uwb_lna.sizes.spice with the predicted notches beside ngspice, prints the gain and noise budgets, bias and K of netlist/uwb_lna.spice, its figures beside the locked rows at tt, ss, ff and the crossings and its kick, and ends with signoff's verdict on uwb_lna's schematic |
| `make test` | everything CI runs: the layouts, the own extraction, every `signoff run`, the notch comparison, the paper's example, the front-end choice held to the committed sizes, and the tcltest suite, which ends with a line `N passed, N failed` |
| `make signoff` | `signoff run` on the spiral test cell and on uwb_lna's schematic |
| `make tables` | the full sg13_lv_nmos and sg13_lv_pmos tables in build/tables |
| `make compact-tables` | the compact tables committed under tables/ |
| `make benchmark` | the time of the full characterisation, and its points per core-second against a single-process loop |
| `make compare` | the predicted notches of trap_2g4 and trap_5g6 beside the S21 minima that ngspice finds |
| `make paper` | the capacitances that the paper's 0.18 um example implies, beside SG13G2's |
| `make study` | the four front-end candidates of uwb_lna, sized, written and simulated at tt, ss and ff |
| `make size` | the front-end choice, the gain stages' search, the L2 table, the loss-cancelled trap with its notch window and MIM-share bounds, the gain and noise budgets, the stages' bias, K at the corners and crossings, and design/uwb_lna.sizes.spice |
| `make figures` | the figures of netlist/uwb_lna.spice beside the locked rows at tt, ss, ff and the crossings, and its kick, without sizing again |
| `make fastcap` | the converged FastCap2 capacitances of the test cell's spirals, committed as tables/fastcap_spirals.csv (hours) |
| `tclsh sizer/okanotch inductor -l 2.8n -f 5.6g -srf 14g` | the spiral of best Q for a target inductance |

A design is signed off only when `signoff run` ends with the last line SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. That list holds every part of the specification that is not built or not met.

## Documents

| document | content |
|---|---|
| doc/okanotch.rst | the reference manual of the tool |
| doc/spiral.rst | the spiral generator and the test cell spiral_test |
| doc/inductor_model.rst | the lumped model of inductor2 |
| doc/extraction.rst | the own extraction of cells with inductors |
| doc/front_end_study.rst | the front-end candidates of uwb_lna, their testbenches and figures |
| doc/gain.rst | the stacked gain stages, the choice of L2, the loss-cancelled 5.6 GHz trap and its constant-gm reference, and the block's budgets |
| doc/design_review.rst | the findings of the design reviews, their fixes and what covers them |
