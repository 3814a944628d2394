# fanlight-sizer

fanlight-sizer sizes the front end of a ring-down readout for piezoelectric beam resonators in IHP SG13G2 with the
3.3 V devices. It reads the drive and gain settings and the locked specification, and it writes the layout, netlists
and abstract of each block, which are then signed off after extraction. The first block is the switchable feedback
bank of the capacitive-feedback integrator. The integrator is sized over the locked corners and held on the
schematic until its layout exists. The gm-C band-pass follows.

## Use

    make          # the main job on the default inputs, into build/
    make test     # the flow, the tests, the kit's KLayout LVS, check-calibration, both sign-off runs and compare

Both commands set up .venv from pyproject.toml when it is missing or older than pyproject.toml, and stop with the
name of the Debian package or the path to set when ngspice, KLayout, Magic, netgen, the kit or a Python with the
klayout module is missing. Independent targets run in parallel, one job per core unless `JOBS=N` is given.

`make bench-tables` times a fresh build of all tables with `make -j`, `make bench-lookup` times the vector
path of the lookup against its single-point path, and `make bench-size` runs the sizer as a whole process into a
folder of its own and prints its wall and CPU time and peak memory (`RUNS=N` for more runs). `make views` copies
the netlists, LEF and the two generated bench includes from build/ to the committed netlist/, lef/ and benches/
after a change to a generator. Nothing else writes there, so a stale committed view is caught by sign-off.

| target | writes |
| --- | --- |
| tables | build/gmid/PROCESS_TEMP.npz, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at tt, ss, ff, sf and fs and 0, 27 and 85 C |
| resonator | build/benches/resonator.inc from inputs/resonator.toml |
| size | build/sizing/integrator.json (sizes, predictions, margins), its report integrator.report, and build/benches/integrator.inc (the bias of the benches) |
| gds | build/gds/cells/BLOCK_CELL.gds for each leaf cell and build/gds/BLOCK.gds, with the block's report (the bank's placement map) in build/gds/BLOCK.map |
| netlist | build/netlist/BLOCK.spice (simulation view) and BLOCK.cdl (view for the kit's KLayout LVS) |
| lef | build/lef/BLOCK.lef |
| klvs | the kit's run_lvs.py on each laid-out block, failing unless its summary says `Status PASS` |
| calibrate | inputs/parasitics.toml, the extracted bank's capacitances from the bank bench; `check-calibration` fails when a fresh extraction has moved one by more than 2 % |
| compare | nothing; lists every prediction of the sizer beside signoff's last measurement and fails on one without a measurement or outside its tolerance, except a miss listed in signoff/compare_misses.toml with its row of signoff/pending, and fails on a listed miss that is back inside |
| crossings | doc/crossings.rst, the shortest benches at every crossing of process, CAP corner, supply, temperature and ibias, outside CI |
| views | netlist/, lef/, benches/resonator.inc and benches/integrator.inc from build/ |

The blocks are listed in src/fanlight/names.py, which the Makefile reads, with the table corners. Every rule takes
the block's name from its target, so `make build/gds/feedback_bank.gds` builds one block.

## Tools and packages

The Python package is `fanlight` under src/. It uses numpy, scipy, jinja2 and the klayout module, and its tests use
pytest. The Makefile installs them into .venv from PyPI. The flow also needs ngspice, KLayout, Magic and netgen, the
IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and Python with the klayout module for the kit's LVS script
(`$PYTHON_EXE`).

Sign-off is done by `signoff`, a command that this project needs and does not contain. `signoff run
signoff/frontend.toml` judges the front end and `signoff run signoff/bandpass.toml` the band-pass. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which is the one list of what is unmet or not built yet.

## Layout

| path | content |
| --- | --- |
| inputs/ | resonator.toml with the resonator model, settings.toml with the drive, the feedback settings, the bench load, vref, the wire of the ibias port to vss (bias_port_ff) and the reset switch's regulated gate level (reset_gate_v), and parasitics.toml, the extracted bank's capacitances written by make calibrate |
| src/fanlight/ | the input readers, the kit's facts and rules, the ngspice runner, the gm/ID tables with their lookup and mismatch coefficients, one package per block (feedback_bank/ with its plan, leaf cells, layout, netlist and templates; integrator/ with its model, sizer, sizes, netlist and templates), the shared layout code (layers, drawing, guard ring, LEF writer), the small-signal network shared by the sizers, the netlister, calibration, the comparison of predictions, the crossings runner with its deck builder and the KLayout LVS runner |
| benches/ | ngspice testbenches and integrator_fixture.inc, the stimulus of the integrator benches, which is not generated. signoff runs them on the extracted netlists, or on the schematic for a block without layout (the integrator) |
| netlist/, lef/, benches/resonator.inc, benches/integrator.inc | generated views, committed |
| signoff/ | configurations, the locked limits (copies of the shared lock) and the pending list |
| tests/ | tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for planted bugs |
| doc/ | descriptions of the feedback bank (feedback_bank.rst), the integrator (integrator.rst), the gm/ID tables (gmid.rst) and the band-pass to come (bandpass.rst), the crossings report that make crossings writes (crossings.rst) and the design review record (design_review.rst) |

## Adding a block

A block is a package under src/fanlight/ named in `BLOCKS` in src/fanlight/names.py. Its netlist module gives
`views(settings, sizes_path=None)`, the spice and cdl texts rendered from its templates/ folder, and refuses a sizes
file it does not take (or, for a sized block, the lack of one). A block with a layout.py and a cells package is laid
out, gets its GDS, LEF and KLayout LVS from the same pattern rules as the bank, and lists its leaf cells as the
modules of its cells package. A block with a sizer.py is sized: `make size` runs `python -m fanlight.BLOCK.sizer
--out build/sizing/BLOCK.json --bench build/benches/BLOCK.inc`, the netlister is given that sizes file, and the
shortest benches that `BENCHES` in src/fanlight/crossings.py names for it run at every ibias scale in `make
crossings`. A sizer builds its small-signal model on src/fanlight/network.py with its own node list. Its benches and
limit rows go into the signoff configuration, and whatever is not built yet goes into signoff/pending.
