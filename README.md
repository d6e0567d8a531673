# hydrant-mux

hydrant sizes the CMOS switches of a sensor front end's analog multiplexer on SKY130 (1.2 V supply, 2 pF hold capacitor) from the kit's models. It builds lookup tables of the kit's devices at every corner of the specification with ngspice, predicts the switch's Ron from them, and writes the sizing, the xschem schematics and LVS netlists, and draws the layout with klayout.db from its own primitives. The first block is `mux4`, a 4:1 channel group, which is taken through DRC, LVS and RC extraction. Today the switch core cell `switch` is built and signed off for DRC, LVS and extraction. The rest of `mux4` is listed in `signoff/pending`.

## Use

On a new machine, from the project's root:

    make         # lookup tables, study tables, schematics, netlists and GDS
    make test    # unit tests, the Ron probe and the Ron bench of the extracted switch

`make` builds the lookup tables (`build/lut/CORNER.npz`, one ngspice run per corner of the specification, as many at once as there are cores), the tables of the candidate study (`doc/study.rst`), and the schematics, netlists and GDS of `design/mux4.sizing.toml`. `make characterise` runs the Ron bench of the extracted switch at every corner and writes its agreement with the tool's prediction to `runs/ron_agreement.csv`.

`make` needs Python 3.11 or later with klayout and numpy (`pip install .`), ngspice, xschem, and the sky130A kit under `$PDK_ROOT`. `make test` also needs pytest (`pip install ".[test]"`) and `signoff extract` for the extracted switch.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `make signoff` (or `signoff run signoff/mux4.toml`) runs the kit's DRC, Magic and netgen LVS, Magic extraction and the benches at every corner of the specification, `signoff/mux4.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

## Layout

| Folder | Content |
|---|---|
| hydrant/ | the tool, with its layout primitives in hydrant/layout/ |
| design/ | the sizing of the switch core |
| xschem/, netlist/ | generated schematic, symbol and LVS netlist of `switch` |
| signoff/ | sign-off configuration, the locked specification and the open items |
| tests/ | unit tests, and test inputs in tests/cases/ |
| doc/ | the project's table of the design review and the candidate study |
| runs/ | short reports of sign-off and characterisation runs |
