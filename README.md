# bowbuffer-sizer

bowbuffer-sizer turns a buffer specification into a sized, laid-out and signed-off OTA on IHP SG13G2 at 1.2 V, with sg13_lv_nmos and sg13_lv_pmos devices. The first part is the nano-power unity-gain buffer that holds the trim references of a wake-up receiver's offset-calibration ladder, described in Section III of "A Fully-Integrated Backscatter Modulation System with High Image Rejection and Near Zero Power Wake-up Receiver Offset Cancellation".

## Set-up

On a fresh machine of the chip kind, from the repository's root:

    bash tools/setup.sh
    make test

The first command installs the Debian packages that may be missing and the Python environment in .venv. The second builds the device tables, runs the unit tests and the prediction test, sizes every design point again, rebuilds every netlist, bench and layout from its design point, and runs the sign-off on each configuration. `make` alone builds the tables where they are missing and signs off the designs, without the unit tests and the prediction test.

The tools come with the machine image and are not installed by the project: ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`.

## Sign-off

The project signs its blocks off with `signoff`, the machine's sign-off command. `signoff run signoff/NAME.toml` judges a design on what was just built, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints at the end of every run. The specifications and limits are locked copies, and signoff compares them with the lock itself.

## Commands

| Command | What it does |
|---|---|
| `python3 -m bowbuffer_sizer tables SPEC [SPEC ...]` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of the specifications into build/tables, with their noise (`make tables`) |
| `python3 -m bowbuffer_sizer size SPEC --topology miller` | sizes the Miller buffer from the tables and writes designs/CELL.json with its predictions (`make designs`) |
| `python3 -m bowbuffer_sizer size SPEC --topology folded` | sizes the folded cascode with its class-A output stage, and with `folded_bare` the single stage alone (`make bare`) |
| `python3 -m bowbuffer_sizer predictions DESIGN` | simulates a design point's schematic and compares it with its predictions |
| `python3 -m bowbuffer_sizer crossings SPEC --out FILE` | writes every corner of a specification at the other crossings of the res and cap corners as signoff [[corner]] entries (signoff/trim_2p_crossings.toml, `make designs`) |
| `python3 -m bowbuffer_sizer prediction-test SPEC --topology miller` | sizes afresh and runs that comparison, for miller and folded (`make predictions`) |
| `python3 -m bowbuffer_sizer bench DESIGN BENCH [--corner NAME]` | runs one bench on a design's schematic at every corner of its specification and prints each figure with its least and greatest corner |
| `python3 -m bowbuffer_sizer extraction-loss DESIGN VALUES_CSV [--tables build/tables] [--jobs N]` | reads every ugb and phase-margin row of a values.csv that `signoff` left, predicts each with the Miller sizer at the same corner, passives and input, and prints the most and least loss, (predicted − measured) / predicted for ugb and predicted − measured in degrees for phase margin |
| `python3 -m bowbuffer_sizer offset-shares DESIGN [--samples 200] [--jobs 1]` | divides the schematic's offset variance at tt between the input pair, the load mirror and the rest, from mismatch runs with each group at ten times its gate area, into build/offset_shares/report.md |
| `python3 -m bowbuffer_sizer attempt SPEC NAME [--jobs N]` | searches the Miller buffer with one of its ranges widened, over every count within the iq row, and writes the trade-off per mirror or m6 length into build/attempts/NAME.json ("The Miller sizer", section "What the topology cannot reach") |
| `python3 -m bowbuffer_sizer knee SPEC --corner NAME --lengths L1,L2` | prints VGS − VDSsat of a diode-connected sg13_lv_nmos at each length, 0.3 µm wide and carrying 50 nA unless `--width` and `--current` say otherwise |
| `python3 -m bowbuffer_sizer plots` | draws gm/ID, gm/gds and fT of both devices from the tables into doc/tables (`make plots`) |
| `python3 -m bowbuffer_sizer netlist DESIGN` | writes cells/CELL.spice from a design point |
| `python3 -m bowbuffer_sizer benches DESIGN` | writes the bench decks benches/CELL_*.sp |
| `python3 -m bowbuffer_sizer layout DESIGN` | draws build/gds/CELL.gds with KLayout and the kit's SG13_dev PCells |
| `python3 -m bowbuffer_sizer build DESIGN` | all three |

A design point is a JSON file in designs/, written by the sizer, which "The Miller sizer" and "The folded-cascode buffer" describe. The netlist, the benches and the layout are pure functions of it. Every command reads its specification through the specification reader, whether the file is named on the command line or by a design point, so a specification that the reader refuses writes nothing, and the command exits 2. A row that the sizer cannot meet is marked in the design point and printed, and the command exits 0 so that sign-off can still print the miss. A design point with a missing field, a size that is not positive or off the 10 nm grid, an unknown device, or a cell that is not a plain SPICE name (a letter, then letters, digits and underscores) is refused with a message, and nothing is written. `size` names the cell after the specification file, so it refuses a file whose name is not such a name before it sizes.

`predictions` and `prediction-test` exit 0 when every comparison holds and 1 when one lies outside its tolerance, with the line "prediction test failed: N of M comparisons outside their tolerance". A run that cannot size or simulate exits 2 with "prediction test could not run" and its reason on stderr.

`extraction-loss` takes a Miller design point alone, the one the values were signed off on, and needs both a ugb and a phase-margin row in the file. Every row must name the extracted netlist, layout, in its netlist column, because the loss is measured against extraction and a schematic run would read as a smaller loss. A file it cannot read, a line without five fields, a row of another netlist, a place it cannot parse, a corner the specification lacks, a row in another unit than kHz or deg, or a value that is not a number stops it with one line on stderr and exit 2. A place is a corner of the specification, or one of its crossings named CORNER_res_R_cap_C, then optionally ` vcm=V`, the input the run was held at. Without a crossing it reads the corner's own res and cap, and without vcm= the corner's vcm.

## Layout of the repository

| Path | Content |
|---|---|
| bowbuffer_sizer/ | the Python package |
| bowbuffer_sizer/layout/ | the KLayout generator, the placement that it shares with the sizer's area estimate, and the closed forms of the kit's cells |
| specs/ | locked buffer specifications |
| designs/ | design points |
| cells/, benches/ | generated netlists and bench decks, committed |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest cases, tests/cases (written here) and tests/fixtures (taken from elsewhere) |
| doc/ | design notes, the review table, and the device tables' description and figures |
