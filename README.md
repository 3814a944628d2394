# fanlight-sizer

fanlight-sizer sizes the front end of a ring-down readout for piezoelectric beam resonators in IHP SG13G2 with the
3.3 V devices. It reads the drive and gain settings and the locked specification, and it writes the layout, netlists
and abstract of each block, which are then signed off after extraction. The first block is the switchable feedback
bank of the capacitive-feedback integrator. The integrator itself, its sizer and the gm-C band-pass follow.

## Use

    make          # the main job on the default inputs, into build/
    make test     # the flow, the tests, the kit's KLayout LVS and both sign-off runs

`make bench-tables` times a fresh build of all tables with `make -j`. `make views` copies the netlists, LEF and
resonator include from build/ to the committed netlist/ and lef/ after a change to a
generator. Nothing else writes there, so a stale committed view is caught by sign-off.

| target | writes |
| --- | --- |
| tables | build/gmid/PROCESS_TEMP.npz, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at tt, ss, ff, sf and fs and 0, 27 and 85 C |
| resonator | build/benches/resonator.inc from inputs/resonator.toml |
| gds | build/gds/cells/*.gds and build/gds/feedback_bank.gds, with the placement map in build/gds/feedback_bank.map |
| netlist | build/netlist/feedback_bank.spice (simulation view) and .cdl (view for the kit's KLayout LVS) |
| lef | build/lef/feedback_bank.lef |
| klvs | the kit's run_lvs.py on each block, failing unless its summary says `Status PASS` |
| views | netlist/ and lef/ from build/ |

## Tools and packages

The Python package is `fanlight` under src/. It uses numpy, scipy, jinja2 and the klayout module, and its tests use
pytest. `.ci/run` installs them into .venv from PyPI. The flow also needs ngspice, KLayout, Magic and netgen, the
IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and Python with the klayout module for the kit's LVS script
(`$PYTHON_EXE`).

Sign-off is done by `signoff`, a command that this project needs and does not contain. `signoff run
signoff/frontend.toml` judges the front end and `signoff run signoff/bandpass.toml` the band-pass. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which is the one list of what is unmet or not built yet.

## Layout

| path | content |
| --- | --- |
| inputs/ | resonator.toml with the resonator model, settings.toml with the drive, the feedback settings, the bench load and vref |
| src/fanlight/ | the input readers, the gm/ID tables with their lookup and mismatch coefficients, the bank plan, cell generators, tiler, LEF writer, netlister and the KLayout LVS runner |
| benches/ | ngspice testbenches, run by signoff on the extracted netlists |
| netlist/, lef/, benches/resonator.inc | generated views, committed |
| signoff/ | configurations, the locked limits (copies of the shared lock) and the pending list |
| tests/ | tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for planted bugs |
| doc/ | descriptions of the bank, the tables and the blocks to come, and the design review record |
