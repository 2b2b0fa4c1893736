# vireo-sizer

vireo-sizer takes a continuous-time delta-sigma modulator from its noise
transfer function to a sized, laid-out and signed-off first integrator on
sky130A. It synthesises the NTF, converts the loop to continuous time with
excess-loop-delay compensation, scales the states, maps the first integrator
to R and C, and builds the two-stage Miller opamp of that integrator as a
schematic, a Magic layout and a set of ngspice testbenches.

## 1. Set-up

On a fresh machine, from the project root:

    make
    make test

`make` builds the virtual environment in .venv, installs vireo-sizer into it
(editable, so it runs the code under src/) and runs every built stage on the
default spec, the receiver case (specs/receiver.toml). `make test` runs the
unit tests, builds every netlist and layout from source, runs the sign-off and
prints the pending list. `make crossings` runs every bench at the crossing
corners as well, with wire resistance in the extraction. It takes far longer
and is not part of CI.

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
| `vireo-sizer render` | build/netlist/opamp.spice from design/opamp.toml |
| `vireo-sizer layout` | build/gds/opamp.gds through Magic, from the same description |
| `vireo-sizer benches SPEC` | build/bench/*.sp, the testbenches for a spec |
| `vireo-sizer ntf SPEC` | build/ntf.json, NTF poles and zeros |
| `vireo-sizer loop SPEC` | build/loop.json, CT coefficients, pulse-response check, scaling |
| `vireo-sizer snr SPEC` | build/snr.json, peak SNDR in range and over the stable sweep, MSA (`make sndr-16k` for 16384 points) |
| `vireo-sizer run SPEC` | every stage above, the modulator stages first |

The Makefile runs the same commands as
`PYTHONPATH=src .venv/bin/python -m vireo_sizer`, so that a copy of the
project builds from its own sources into its own build/.

The opamp's devices, sizes and connections live in one description,
design/opamp.toml, which both the schematic renderer and the layout generator
read. Its first cut comes from the hand calculation in
doc/opamp_hand_calculation.rst.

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
| `r1_ohm`, `c1_f`, `r2_ohm`, `cff_f` | [network] | positive |

The [network] section stands in for the network stage, which is not built
yet. `benches` and `run` refuse a spec without it, while `ntf`, `loop` and
`snr` do not read it. specs/paper.toml has none, so it runs those three
stages only.

## 5. Documents

The method, the design and its verification are described in the documents
below.

| file | contents |
| --- | --- |
| doc/opamp_hand_calculation.rst | the opamp's sizes, the reasons for them, and the measured figures |
| doc/modulator.rst | NTF synthesis, DT simulation, SNDR function, CT conversion and scaling |
| doc/design_review.rst | review findings, fixes, and the test or run that covers each |
| doc/ci_budget.rst | measured time of each CI step |
| doc/benches.rst | the operating-point check of every bench, the logic-level row, the power-down entry bench and the fault-draw survivors |
| doc/crossings.rst | the crossing corners, the figures before and after their mend, and the attempts |
| doc/extraction.rst | the shift of each row with wire resistance in the extraction |
