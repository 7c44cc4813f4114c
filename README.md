# roltile

roltile is a Python library on `klayout.db` that draws matched analog layout on SKY130 (sky130A) for 3.3 V SAR front ends. It draws its own devices and assembles them into blocks: an 8-bit charge-redistribution capacitor DAC (`cdac8`), a comparator and the tile that joins them. Every block is signed off on its extracted netlist over the corners of the specification.

Release 1 (version 1.0.0) holds the devices, the whole 8-bit array (`cdac8`) with its placer, router and layout checker, its linearity, transfer, settling, sampling (`reset`) and switch-timing (`switching`) benches on the extracted netlist, driven as a SAR drives the array, the gradient gate, and the transfer relations of the array as code, with the studies behind them. The array is signed off at the five corners of the specification and at four crossed corners of the project's own, and its datasheet is `doc/cdac8.md`. CI runs `signoff run signoff/cdac8.toml --release`, which must end in `SIGNOFF PASS` with nothing of `cdac8` open. The comparator and the tile are not done yet, and every open item is listed in `signoff/pending`. `CHANGELOG.md` lists what each release holds.

Release 2 holds the library's differential pair, current mirror and guard ring, the comparator's ten cells drawn with them, and the comparator itself (`comparator`): the preamplifier with its reset switch on `prst` and a double-tail latch, with its `offset`, `decision`, `kickback`, `preamp` and `inputcap` benches on the extracted block. The block and its cells are signed off by `signoff run signoff/comparator.toml`, with the locked offset row met at every corner. The noise study, the crossed corners and the tile remain open, and `signoff/pending` lists them. The primitives and the first three cells are described in `doc/primitives.md`, and the comparator's datasheet is `doc/comparator.md`. The comparator's figures come from one sign-off run, and `python3 doc/comparator_figures.py` prints its tables from `build/signoff/comparator`.

## Release 1

The figures of release 1 come from one sign-off run of the array. To make them again on a machine set up as below:

    make gds
    signoff run signoff/cdac8.toml --release
    python3 doc/cdac8_figures.py --markdown

The run leaves its figures in `build/signoff/cdac8/spec/values.csv` and each bench's logs beside it. `doc/cdac8_figures.py` redraws the datasheet's pictures from them and prints the table of figures at every corner. `python3 -m roltile.runtimes build/signoff/cdac8/spec` prints the seconds of every bench run.

## Set-up

On a fresh machine with the EDA tools and the sky130A PDK under `$PDK_ROOT`:

    python3 -m pip install -e ".[test]"
    make check

`make` builds every GDS into `build/gds/` and every schematic into `build/cells/`. `make studies` runs the reference-bench study in full, with 500 mismatch samples, and redraws its plot, which needs `python3 -m pip install -e ".[studies]"`. It also runs the study of the stress at the ends of the diffusion. The other studies are run by the commands that their reports name. `doc/cdac8_figures.py`, `doc/placement.py` and `doc/primitives_figures.py` need the same extra; `doc/comparator_figures.py` does not. `make check` builds the GDS, compares the committed schematics and generated decks with their sources, runs the tests, the layout checker on the built array and on the comparator and its cells, the gradient gate on the built arrays (`make gradient`) and the 40-sample form of the mismatch study, runs `signoff run` on every configuration, with `--release` on the released ones, and prints the seconds of every bench run, runs the second calculations of the array's figures, of the comparator's groups and of the comparator, and prints `signoff/pending`. `make bench` prints the time to build the array's GDS and its schematic and the time of its sign-off run. `make cells` rewrites `cells/` after a design table has changed. CI runs `.ci/run`, which installs what it uses and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | sign-off of every block: the PDK's KLayout DRC, Magic's full DRC, Magic extraction with Netgen LVS, and the benches in `benches/` on the extracted netlists |
| ngspice, Magic, Netgen | run by `signoff`, and ngspice by the studies |
| Python 3.11 with `klayout` and `numpy` | the generators and the model code |
| matplotlib | the studies' plots, the placement map and the datasheet's pictures, outside `make check` |
| pytest | the tests |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is printed at the end of `make check`.

## Layout

| Folder | Contents |
|---|---|
| `roltile/` | rule values (`tech.py`), device generators (`devices/`), the common-centroid placer and row-order baseline (`place/`), the track router and shielded track (`route/`), the capacitor array, differential pair, current mirror and guard ring (`primitives/`), cell and block generators (`blocks/`), schematic writers (`netlist/`), the layout checker (`check/`), transfer relations, endpoint DNL and INL, sampling statistics, the bench figures of the array and the gradient gate (`model/`), bench run times (`runtimes.py`), model loading and kit parameters (`kit.py`) |
| `designs/` | design tables, one a block |
| `cells/` | schematics generated from the design tables, each naming its generator in its first line |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists, their generators and the array's post script |
| `signoff/` | sign-off configurations, the copied locked limits and the pending list |
| `studies/` | studies with their decks, scripts and reports |
| `doc/` | datasheets, their pictures and the scripts that draw them, and the design-review table |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
