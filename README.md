# vireo-sizer

vireo-sizer takes a continuous-time delta-sigma modulator from its noise
transfer function to a sized, laid-out and signed-off first integrator on
sky130A. It synthesises the NTF, converts the loop to continuous time with
excess-loop-delay compensation, scales the states, maps the loop to R and C
with a thermal-noise budget and a coefficient trim, and builds the first
integrator: its two-stage Miller opamp as a schematic, a Magic layout and a
set of ngspice testbenches, and the integrator cell around it as a schematic.

## 1. Set-up

On a fresh machine, from the project root:

    make
    make test

`make` builds the virtual environment in .venv, installs vireo-sizer into it
(editable, so it runs the code under src/) and runs every built stage on the
default spec, the receiver case (specs/receiver.toml). `make test` runs the
unit tests, builds every netlist and layout from source and the reduced gm/ID
tables, runs the sign-off and prints the pending list. The sign-off extracts
the opamp with wire resistance, and the CI budget document gives the
measured time of each step on two cores. `make crossings` runs every bench
at the two crossing corners as well, and the common-mode step and power-down
entry benches, which no row reads, at every corner. It takes far longer and
is not part of CI.

The `vireo-sizer` command of Section 3 is .venv/bin/vireo-sizer, which
`. .venv/bin/activate` puts on PATH. It can be run from any folder. The
project root is found from the package's own location (VIREO_ROOT overrides
it), and the outputs are written under build/ in the project root (VIREO_BUILD
names another folder, which the tests use).

## 2. Tools

The project needs the tools below on PATH, and sky130A under `$PDK_ROOT`.

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification table over corners, planted faults |
| ngspice 45 | testbenches |
| Magic 8.3 | layout, extraction |
| Netgen | LVS, called by signoff |
| KLayout | DRC deck, called by signoff |
| OpenVAF | the Verilog-A macro model (not built yet) |

Only a run of `signoff run signoff/integrator.toml` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in signoff/pending, which lists what is unmet or not built yet.

The Python packages are numpy, scipy, jinja2 and pytest, pinned in
requirements.txt and installed from PyPI.

`make test` also runs tests/misses, whose tests fail on this machine for a
reason the project cannot mend (tests/misses/README.md lists them). Their
result is printed and does not fail the run.

## 3. Stages

Each stage reads the previous stage's output and writes its own under build/.
A command checks the whole spec before any stage runs, and it writes its
outputs under temporary names that are renamed into place only when the
command succeeds. A failed command prints one line naming the file at fault,
exits with status 2 and leaves build/ as it was. `run` renames nothing until
every stage has succeeded.

The commands and their outputs are listed below.

| command | writes |
| --- | --- |
| `vireo-sizer ntf SPEC` | build/ntf.json, NTF poles and zeros |
| `vireo-sizer loop SPEC` | build/loop.json, CT coefficients, pulse-response check, scaling |
| `vireo-sizer snr SPEC` | build/snr.json, peak SNDR in range and over the stable sweep, MSA (`make sndr-16k` for 16384 points) |
| `vireo-sizer network SPEC` | build/network.json, R and C of every integrator, noise shares, the first state's scale k, the trim table and switches |
| `vireo-sizer render` | build/netlist/opamp.spice and build/netlist/integrator.spice, the latter sized from build/network.json |
| `vireo-sizer layout` | build/gds/opamp.gds through Magic, from the opamp's description |
| `vireo-sizer benches SPEC` | build/bench/*.sp, the testbenches, loaded by the network of build/network.json |
| `vireo-sizer run SPEC` | every stage above, in the order ntf, loop, snr, network, render, layout, benches |
| `vireo-sizer lut` | build/lut/TABLE-KEY.npz, gm/ID tables of nfet_01v8 (fingers of 2, 5 and 10 um) and pfet_01v8 (2 and 5 um), one per process and temperature of the corners of signoff/integrator.toml (six tables; `--crossings` adds the crossings' corners), checked against ngspice (`--grid full`, the default, or `--grid reduced`) |
| `vireo-sizer size --evaluate DESCRIPTION` | the opamp's rows modelled from the tables at the ten CI corners, beside the last sign-off's values (build/signoff/integrator/spec/values.csv) and, with `--schematic-values`, a schematic run's; `--report` adds ngspice's operating point of build/netlist/opamp.spice beside the tables, and `--calibration FILE` writes each row's model error and extraction shift |

`run` does not build the tables. CI builds the reduced grid, which is the full
grid at every second VDS point (`make test`, about 2 minutes on two cores),
and after the sign-off prints `size --evaluate` of the committed opamp against
it. `make lut` builds the full grid. A table is swept again only when its
process, temperature, grid, finger geometry or a kit model file it reads has
changed. The sizing search (`vireo-sizer size SPEC`) is not built yet.

The Makefile runs the same commands as
`PYTHONPATH=src .venv/bin/python -m vireo_sizer`, so that a copy of the
project builds from its own sources into its own build/.

Each cell has a folder under cells/ holding its device description, its
schematic template and its testbench templates (CELL_tb-BENCH.sp.j2, rendered
to build/bench/BENCH.sp). The opamp's devices, sizes and connections live in
cells/opamp/opamp.toml, which both the schematic renderer and the layout
generator read. Its first cut comes from the hand calculation in
doc/opamp_hand_calculation.rst. The integrator's description,
cells/integrator/integrator.toml, holds the opamp as a subcell and takes the
sizes of R1, C1, its trim bank and switches from the network stage, which
reads the opamp's measured noise, input capacitance and GBW from
cells/opamp/figures.toml (measure them again after a change of the opamp or
the network, then run the network stage). The stages
name their outputs through one registry (src/vireo_sizer/outputs.py).

The loop bench runs as a command of the sign-off, `python -m
vireo_sizer.tempco loop build/bench/loop.sp`, which gives the opamp's own
res_xhigh_po strips the kit's temperature coefficients that ngspice 45 drops
(Testbench checks and the power-down entry, Section 7).

## 4. Spec

A spec is a TOML file that names the kit and holds the sections below. Every
key of a section is required, and an unknown key or section is refused by
name. A number may be an integer or a finite float, but not a boolean or a
string.

| key | section | rule |
| --- | --- | --- |
| `kit` | top level | sky130A, installed under `$PDK_ROOT` |
| `order` | [modulator] | integer, 1 to 8 |
| `osr` | [modulator] | above 1, equal to fs_hz / (2 band_hz), and 2048 / osr a whole number |
| `h_inf` | [modulator] | above 1, and the loop stage must find a stable amplitude |
| `levels` | [modulator] | integer, at least 2 |
| `fs_hz`, `band_hz` | [modulator] | positive, with band_hz below fs_hz / 2 |
| `eld_clocks` | [modulator] | 1 |
| `dac` | [modulator] | "nrz" |
| `vdd_v`, `vdd_min_v`, `vcm_v` | [supply] | positive, vdd_min_v at most vdd_v, vcm_v below vdd_min_v |
| `sndr_db`, `margin_db` | [noise] | positive, and 0 or more: thermal noise stays margin_db under the SNDR row |
| `temperature_c` | [noise] | -55 to 150, the temperature of the budget |
| `r1_share`, `dac_share`, `opamp_share`, `second_share` | [noise] | between 0 and 1, adding up to 1 |
| `dac_gm_id` | [noise] | above 0 and at most 30 /V, the DAC's unit devices |
| `dac_reference_hz` | [noise] | positive, the corner of the DAC reference's filter |
| `r2_ohm` | [loop_filter] | positive, the second integrator's input resistor, which loads the first opamp |
| `c3_f`, `c4_f` | [loop_filter] | positive, the third and fourth integrators' capacitors |
| `summing_gbw_hz`, `summing_unity_hz` | [loop_filter] | positive: the summing opamp's GBW, and the feedback factor times GBW that the loop needs of it |
| `dac_output_ff` | [loop_filter] | 0 or more, the DAC's output capacitance on each virtual ground |
| `summing_input_ff` | [loop_filter] | 0 or more, the summing opamp's input capacitance |

`network` and `run` refuse a spec without [noise] and [loop_filter], while
`ntf`, `loop` and `snr` do not read them. `benches` needs the network stage's
record made from the same spec.

## 5. Documents

The method, the design and its verification are described in the documents
below.

| file | contents |
| --- | --- |
| doc/opamp_hand_calculation.rst | the opamp's sizes, the reasons for them, and the measured figures |
| doc/modulator.rst | NTF synthesis, DT simulation, SNDR function, CT conversion and scaling |
| doc/design_review.rst | review findings, fixes, and the test or run that covers each |
| doc/ci_budget.rst | measured time of each CI step |
| doc/benches.rst | the operating-point check of every bench, the logic-level row, the power-down entry bench, the fault-draw survivors with the bank-level and logic-delay rows, and the wake-up window |
| doc/crossings.rst | the crossing corners, the figures before and after their mend, and the attempts |
| doc/extraction.rst | each row with wire resistance against capacitance only, the solver of each deck and the DC solutions |
| doc/network.rst | the network mapping, the noise shares, k and both feedback factors, the trim table, the integrator bench and the load rule |
| doc/lut.rst | the gm/ID tables, their finger geometry, lookup and check against ngspice, and their cost |
| doc/sizing.rst | the opamp's row models, their calibration against the schematic and the extraction, each row's model allowance, and the opamp's operating point |
