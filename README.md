# roltile

roltile is a Python library on `klayout.db` that draws matched analog layout on SKY130 (sky130A) for 3.3 V SAR front ends. It draws its own devices and assembles them into blocks: an 8-bit charge-redistribution capacitor DAC (`cdac8`), a comparator and the tile that joins them. Every block is signed off on its extracted netlist over the corners of the specification.

This release holds the devices, the whole 8-bit array (`cdac8`) with its placer, router and layout checker, its linearity, transfer, settling, sampling (`reset`) and switch-timing (`switching`) benches on the extracted netlist, driven as a SAR drives the array, the gradient gate, and the transfer relations of the array as code, with the study that reproduces the reference bench. `signoff run signoff/cdac8.toml` ends in `SIGNOFF PASS`. The crossed corners of the array, the comparator and the tile are not done yet, and every open item is listed in `signoff/pending`.

## Set-up

On a fresh machine with the EDA tools and the sky130A PDK under `$PDK_ROOT`:

    python3 -m pip install -e ".[test]"
    make check

`make` builds every GDS into `build/gds/` and every schematic into `build/cells/`. `make studies` runs the reference-bench study in full, with 500 mismatch samples, and redraws its plot, which needs `python3 -m pip install -e ".[studies]"`. The other studies are run by the commands that their reports name. `make check` builds the GDS, compares the committed schematics and generated decks with their sources, runs the tests, the layout checker and the gradient gate on the built arrays (`make gradient`) and the 40-sample form of the mismatch study, runs `signoff run` on every configuration with the seconds of every bench run, runs the second calculations of the array's figures and prints `signoff/pending`. `make bench` prints the time to build the array's GDS and its schematic and the time of its sign-off run. `make cells` rewrites `cells/` after a design table has changed. CI runs `.ci/run`, which installs what it uses and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | sign-off of every block: the PDK's KLayout DRC, Magic's full DRC, Magic extraction with Netgen LVS, and the benches in `benches/` on the extracted netlists |
| ngspice, Magic, Netgen | run by `signoff`, and ngspice by the studies |
| Python 3.11 with `klayout` and `numpy` | the generators and the model code |
| matplotlib | the studies' plots and the placement map, outside `make check` |
| pytest | the tests |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is printed at the end of `make check`.

## Layout

| Folder | Contents |
|---|---|
| `roltile/` | rule values (`tech.py`), device generators (`devices/`), the common-centroid placer and row-order baseline (`place/`), the track router and shielded track (`route/`), the capacitor array (`primitives/`), cell and block generators (`blocks/`), schematic writers (`netlist/`), the layout checker (`check/`), transfer relations, endpoint DNL and INL, sampling statistics, the bench figures of the array and the gradient gate (`model/`), bench run times (`runtimes.py`), model loading and kit parameters (`kit.py`) |
| `designs/` | design tables, one a block |
| `cells/` | schematics generated from the design tables, each naming its generator in its first line |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists, their generators and the array's post script |
| `signoff/` | sign-off configurations, the copied locked limits and the pending list |
| `studies/` | studies with their decks, scripts and reports |
| `doc/` | datasheets, the placement map and its script, and the design-review table |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
