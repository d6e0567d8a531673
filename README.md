# hydrant-mux

hydrant sizes the CMOS switches of a sensor front end's analog multiplexer on SKY130 (1.2 V supply, 2 pF hold capacitor) from the kit's models. It builds lookup tables of the kit's devices at every corner of the specification with ngspice, predicts the switch's Ron and pedestal from them, writes the xschem schematics, LVS netlists and sign-off benches from a sizing file, and draws the layout with klayout.db from its own primitives. The sizing is hand-written until the solver exists. The first block is `mux4`, a 4:1 channel group of bootstrapped switches, which is taken through DRC, LVS and RC extraction. Each channel has a boosted dummy (form S): the dummy DN's gate is lifted from its own capacitor CB2 after the main switch has closed, under a timer of current-starved delays. While a channel holds, CB2's bottom plate is reset to vss whenever another channel of the group is enabled or the input `rel` is high, so that the held dummy's gate falls back to about VDD. `rel` is driven when a channel of another group drives out, and is held low in a lone `mux4`. Today `mux4` and its cells (`channel`, `booster`, `dummy_booster`, `timer`, `driver`, `switch`) pass DRC and LVS, and its Ron rows, its pedestal rows at 0.6 V and over the input range and the pedestal prediction's row are met after extraction at every corner once every channel of the group has been used since power-up; in the uses before that the pedestal spread fails its row at fs_hot and ff_hot. The pedestal is read 40 ns after the enable falls, once the dummy's lift has ended. What is not built or not met yet is listed in `signoff/pending`.

## Use

On a new machine, from the project's root:

    make         # lookup tables, study tables, schematics, netlists, GDS and the sign-off netlist
    make test    # unit tests, the booster, Ron and safe-operating-area checks of the extracted cells

`make` builds the lookup tables (`build/lut/CORNER.npz`, one ngspice run per corner of the specification, as many at once as there are cores), the tables of the candidate study (`doc/study.rst`), and the schematics, netlists, sign-off benches and GDS of `design/mux4.sizing.toml`. `make characterise` runs the Ron bench of the extracted switch at every corner and writes its agreement with the tool's prediction to `runs/ron_agreement.csv`. `make test` also runs the project's own safe-operating-area check of the extracted `mux4` at every corner, with its listed misses marked as expected failures, and `make soa` runs that check alone and writes `build/soa/report.txt`.

The controller must hold every enable low while vdd rises and for 50 ns after vdd is valid, after which a channel that was enabled during the rise tracks again at all 11 corners (`runs/power-up.txt` of commit dff3abb and `runs/power-up-other-corners.txt` of commit d83e74b, from `python3 -m hydrant.power_up`). Between one channel's enable falling and another's rising the controller must keep an off time of 50 ns, so that the held channel's dummy lift has ended before the new channel releases it (`doc/study.rst`, section 10.9). Each use must keep its enable high for at least 60 ns, the shortest on-time at which the pedestal rows hold and the sample settles within 0.1 mV at every corner (the same two runs, `doc/study.rst`, section 10.8). Every figure is measured with the inputs driven from ideal voltage sources. The booster draws a current pulse from the input as the channel turns off, so a source resistance of 100 ohm already makes the pedestal at 0.6 V fail its row, and the 60 ns settling holds only for a stiff source. Every figure holds at a supply of 1.2 V. No supply tolerance is characterised, and at sf_cold a 60 ns use no longer settles at 1.18 V.

`make` needs Python 3.11 or later, ngspice, xschem, and the sky130A kit under `$PDK_ROOT`. Where `python3` lacks klayout, numpy or pytest, `make` creates a venv in `build/venv`, installs the project's packages there (`pip install ".[test]"`), and puts it first on the PATH of every command that it runs, the sign-off's command benches included. `make test` also needs `signoff extract` for the extracted cells. `make signoff` runs the sign-off with that PATH.

CI (`.ci/run`) runs `make`, `make test` and `make signoff` on a clean clone and prints the time of each. `runs/ci-budget.md` holds the measured time of every stage against the budget of 60 minutes on two cores. Its last two-core run, of commit 16518b0 on a quiet host, took 99.2 minutes of wall time and 154.8 CPU-minutes, over the budget (section 1 of the budget and hydrant:ci:budget in `signoff/pending`).

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `make signoff`, which runs `signoff run signoff/mux4.toml` with the PATH above, runs the kit's DRC, Magic and netgen LVS, Magic extraction and the benches at every corner of the specification, `signoff/mux4.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its reason.

The benches are `ron` and `pedestal` (decks in `benches/`, written by `hydrant bench`) and the tool's own `ron_model` and `ped_model`, which hold its Ron and pedestal predictions to the same transients. The planted faults pmos_cut, no_dummies_mid and no_dummies_spread (patches in `tests/faults/`) rebuild a copy from a damaged sizing and must fail their rows. `hydrant pedestal` prints the predicted pedestal of a channel device by device, for example:

    python3 -m hydrant.cli pedestal --corner tt --vin 0.6 --netlist build/pex/mux4.spice

## Sign-off netlist

`mux4` is signed off on the netlist that `make pex` writes (`build/pex/mux4.spice`). It takes Magic's netlist with wiring resistance from `signoff extract` and joins the pieces of vss into one node with `hydrant pex`. In Magic's netlist vss holds the substrate, a 4.4 kohm/sq sheet under every device, so each NMOS bulk and each ground contact is a node of its own: 340 nodes joined by 6314 resistors in `mux4`, which ngspice factors several times slower than the rest of the circuit. Every device, every other net's resistance and every capacitance stay as Magic extracted them, and `signoff` still checks the netlist against the schematic. What is left out is the resistance of the substrate and of the ground wiring: in Magic's netlist the NMOS bulks lie 91 to 456 ohm from the vss port, and at ff_cold CB2's bulk bounces by up to 30.5 mV and MN's by 7.4 mV at the switching edges (design review, section 11). Joining vss moves Ron by at most 0.2 ohm, the pedestal at 0.6 V by at most 16 uV and the spread by up to 55 uV downwards (`runs/form-s-signoff.md`, section 3). `make test` runs the pedestal bench at sf_cold on both netlists and fails when joining vss moves ped_mid by more than 0.05 mV or ped_spread by more than 0.1 mV. Magic's netlist stays in `build/pex/magic/mux4.spice` for runs outside CI.

## Layout

| Folder | Content |
|---|---|
| hydrant/ | the tool, with its layout primitives in hydrant/layout/ |
| design/ | the hand-written sizing of the channel |
| xschem/, netlist/ | generated schematics, symbols and LVS netlists of the cells |
| benches/ | generated sign-off benches |
| signoff/ | sign-off configuration, the locked specification and the open items |
| tests/ | unit tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the project's table of the design review and the candidate study |
| runs/ | short reports of sign-off and characterisation runs |
