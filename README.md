# awatile

awatile is a Python library that turns the SKY130 device generators of Magic into reusable layout primitives, and a 10-bit, 1 MS/s, 3.3 V fully differential asynchronous SAR ADC built from them. Every layout and netlist is rebuilt from source. Magic draws each kit device with the PDK's own generator, and `klayout.db` places and wires the devices into one composite cell for each generator script.

The library comes first. Its primitives are the common-centroid array of `cap_mim_m3_1` units with a dummy ring, which is also the capacitor DAC of the converter, interdigitated and common-centroid transistor pairs and mirrors, guard rings with their ring check, shielded routes, and 3.3 V logic cells in 5 V devices with the clock-gated SAR register study that compares two registers built from them. Each has a test cell in `signoff/primitives.toml`. The converter's first block, `sample_dac`, holds both capacitor arrays with their bootstrapped input switches, switches to VCM and top-plate switches, and is signed off in `signoff/sar_adc.toml` with its sampler SFDR and bootstrap stress benches (`doc/sample_dac.rst`). Its switches to the references, and the blocks of the converter that are not built yet, are listed in `signoff/pending`.

## Commands

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make` | makes the Python environment, derives and proves the DAC weights, writes every schematic that is generated, and builds every layout from source into `build/` |
| `make test` | does the same where it is not done yet, then runs the unit tests and both sign-off configurations whole, each of them even when one before it fails, and fails if any of them failed |

Both commands make the virtual environment `.venv` with `/usr/bin/python3` (the variable `BASE_PYTHON` names another interpreter) when it is missing or older than `requirements.txt` or `pyproject.toml`, install the pinned packages into it and install `awatile` into it as an editable package. `.ci/run` installs the Debian packages that this needs (`make` and `python3-venv`), checks that the tools below are on `PATH`, runs `make test` and prints `signoff/pending`.

The library alone installs with `pip install .` from the repository root, which gives the package `awatile` and its dependency on KLayout's Python module. The getting started document (`doc/getting_started.rst`) gives one short script for each primitive, each calling one function that returns the finished cell, and the document on signing off a cell (`doc/own_cell.rst`) gives a minimal sign-off configuration for a cell of one's own. The converter's scripts, benches and studies are not part of the package and run from the checkout.

## Tools

The flow needs Magic, Netgen, ngspice and KLayout's Python module, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/primitives.toml` signs off the library's test cells and `signoff run signoff/sar_adc.toml` signs off the converter. `signoff/register_study.toml` holds the full form of the clock-gated register study, which runs outside CI. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the design is not signed off yet.

## Repository

| folder | content |
|---|---|
| `awatile/` | the library: batch Magic runs, placement and wiring, the capacitor array, transistor pairs and mirrors, guard rings and the ring check, shielded routes, logic cells |
| `primitives/` | generators of the library's test cells |
| `sar_adc/` | the converter: weights and the generators of its cells |
| `schematic/` | schematics of record, and the generator of the capacitor array netlists |
| `benches/` | the project's own benches that sign-off runs |
| `studies/` | measurements that support a limit or a design choice |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, with the inputs the project wrote in `tests/cases/` |
| `doc/` | reference documents, the review table and the measurements |
