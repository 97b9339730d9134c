# finrx

finrx is a Tcl library of layout primitives for the IHP SG13G2 BiCMOS process, and the optical-receiver blocks that are drawn from them. Each primitive is a Tcl procedure that runs inside Magic with the kit's technology file. It draws one parameterised device group, labels its ports on metal and writes a reference SPICE netlist of the same circuit, so every cell can be checked for DRC and LVS and extracted as soon as it is drawn. The first block is a pseudo-differential shunt-feedback transimpedance amplifier for a 150 fF photodiode on a 1.5 V supply.

The library now holds `finrx::hbt_pair`, an interdigitated pair of kit npn13G2 transistors with dummies, `finrx::guard_ring`, a closed ring of contacted substrate tap that the pair can draw around itself, `finrx::rppd_array`, a row of rppd segments in series or in parallel with dummies, `finrx::cmim_array`, an array of cap_cmim units with an optional ring of dummies, open where the top plate leaves, and `finrx::hv_mirror`, a current mirror of sg13_hv nmos or pmos units with integer output ratios, dummies and a ring of its bulk. A parent, such as a block, is drawn with `finrx::parent` and places the built GDS of its cells read-only with `finrx::place_built`, in a Magic session that draws no primitive, so that every cell keeps the layers that were signed off. The sweep's parents are the three guard rings, each around one npn13G2 so that LVS judges its tie to VSS, `pair_load_u2`, a ringed pair with an rppd load on each collector, and `pair_load_u2_mirrored`, the same cell drawn mirrored with every use placed sideways. Checks of drawn cells stand beside signoff, because signoff does not make them: the order of the units of the pairs and mirrors read back from their wiring, the currents in the wiring against the kit's ratings, the closure of the guard ring around every npn13G2 and the reach of its contacts, read through mirrored and turned uses and every metal up to TopMetal2, the dummies of the arrays, which LVS drops, and pSD and EXTBlock over every rppd resistor of every built GDS. The extracted values of the resistor and capacitor arrays are held against hand values from the kit's process specification, and the extracted mirrors' current ratios against the ratios of their calls. The release 0.1 library has no open row left, and `signoff run signoff/primitives.toml --release` passes. The user guide of the primitives is `doc/primitives.rst`.

The TIA's schematic, `blocks/tia/tia.spice`, instantiates only primitive cells drawn by `make` at the sizes that `scripts/size_tia.tcl` chose from its targets, and its layout, `blocks/tia/tia.tcl`, places the same cells from their built GDS and wires them, in the same Magic session as the other parents. `signoff run signoff/tia.toml` holds the layout to DRC and LVS against that schematic, extracts its R and C, and holds the extracted netlist, with the photodiode dark, to every row of the specification at the three corners, with the op, AC, noise, step, offset, supply-rejection and S-parameter benches of `benches/` and the behavioural photodiode of `models/photodiode.sp`. The TIA has a dummy input, DIN, at its right edge, the mirror image of IN at its left, whose capacitor is sized so that DIN carries with its wiring what IN carries with the 150 fF photodiode. DIN must be loaded exactly like IN, so a pad and its ESD devices at IN need their twins at DIN. The esd bench places the kit's ESD diodes at IN alone and at both inputs, the inputs bench counts each input's capacitance to VSS in the extracted netlist, and goals of the project's own hold the supply rejection at typical to 60 dB and the inputs' balance within 1 fF. The noise row reads the input-referred noise current, the output noise density over the transimpedance at each frequency, integrated to 2 GHz. Rows of the project's own hold the transimpedance against the height of a small step, the bandwidth against the step's rise time, and the integrated noise against a transient driven by a trnoise source at each resistor segment and transistor, each at every corner. The trnoise bench writes its deck for the netlist of each run, so it runs on the extracted TIA as well as on the schematic. `signoff run signoff/tia.toml --release` ends `SIGNOFF PASS`, and release 0.2 holds no open row. `make crossings` runs the op, AC, noise and currents benches on the extracted netlist at six crossings of the process, resistor, supply and temperature corners as well as the three corners. Its user guide is `doc/tia.rst`.

## Tools

| Tool | Version | Used for |
|---|---|---|
| Magic | 8.3 | Drawing the cells, with the kit's technology file |
| ngspice | 45 | Benches, and the wire check of `make check` |
| KLayout | 0.30 | DRC and LVS decks of the kit, through signoff |
| netgen | 1.5 | LVS matching, through signoff |
| tclsh | 8.6, with tcllib | Scripts |
| gnuplot | 6, from Debian's gnuplot-nox | The TIA's plots in the user guide |
| Python | 3, with KLayout's `klayout` module 0.30.8 or newer | The EXTBlock step of the rppd arrays and the pictures of the user guide |
| signoff | 1.6 | The project's sign-off |
| IHP SG13G2 kit | | `$PDK_ROOT/ihp-sg13g2` |

You must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. The kit's npn13G2 cell is read from its `sg13g2_pr.gds` at build time and is never copied into this repository.

`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

## Building and testing

```
make        # draws every cell of sweeps/, then every parent of sweeps/parents/ in a second Magic, into build/gds and build/netlist
make check  # reads every built cell back: drawn order of the units, currents in the wiring, the arrays' dummies, pSD and EXTBlock over every rppd resistor
make ring-check  # reads every built cell with a guard ring and every parent, the TIA among them, back: the ring is closed around every npn13G2 and every point of it lies within 0.845 um of a contact
make characterise  # extracted resistance and capacitance of the built arrays and current ratios of the built mirrors against hand values
make pictures  # draws the cells of the user guide from their built GDS with KLayout, into doc/pictures (about 1 s)
make picture-check  # draws the same pictures into build/pictures and compares each with the committed one pixel by pixel (about 2 s)
make test   # builds, runs the tests in tests/, make picture-check, make check, make ring-check, make characterise, make crossings, make photodiode-noise, signoff run on every configuration in signoff/, then make tia-plot-check
make areas  # writes doc/areas.rst, the areas of the last signoff run of signoff/primitives.toml; run it after signoff
make photodiode-noise  # the photodiode model's shot noise at 20 uA against 2qI, from .noise and from a trnoise record (about 4 s)
make tia-plots  # draws doc/pictures/tia_response.png, tia_step.png and tia_noise_methods.png from the bench output of the last signoff run of signoff/tia.toml
make tia-plot-check  # draws the same three plots into build/pictures and compares tia_response.png and tia_step.png with the committed ones pixel by pixel, each channel within 48 levels or within the range of the committed pixels one pixel away, all but 100 pixels
make tia-figures  # writes doc/tia_figures.rst, the figures of the last signoff run of signoff/tia.toml beside those of the last make tia-schematic; run it after both
make sizes  # writes blocks/tia/sizes.tcl from the Makefile's TIA_TARGETS with scripts/size_tia.tcl, then make tia-cells
make tia-cells  # writes doc/tia_cells.rst, the user guide's table of the TIA's cells, from blocks/tia/sizes.tcl
make crossings  # runs the TIA's op, ac, noise and currents benches on its extracted netlist at the crossings of benches/crossings.toml and the three corners, and fails where a row is missed, such as a device that carries more than its cell was drawn for, or where signoff ran on the schematic instead (about 40 s on two cores)
make tia-schematic  # every bench of the TIA on its schematic at the three corners with signoff sim, for make tia-figures (about 1.5 minutes, most of it the trnoise bench)
make pending  # prints the open list, signoff/pending
```

The pictures in `doc/pictures` are committed, and only `make pictures` and `make tia-plots` write them. `make test` draws every picture into `build/pictures` instead and compares each with the committed one pixel by pixel. It fails and names the picture when the pixels or the sizes differ, or when either file is missing or cannot be read. A change to a drawn cell or to the TIA's figures therefore fails the test until you redraw the picture with its target and commit it with the change. The PNG files' bytes are not compared, because KLayout's modules write equal pixels into files of different bytes. ngspice 45 seeds trnoise from its process id whatever seed the deck sets, so the trnoise records, the noise cross-check's figure and `tia_noise_methods.png` differ from run to run. `make test` draws that picture into `build/pictures` but does not compare it. The other two plots come from the extracted TIA, and Magic numbers the nodes of the extracted netlist anew on every run, which moves the simulated curves by parts in a million. Their antialiased pixels change by a few levels, and where a curve crosses another curve or the grid, now and then by a whole colour. A pixel of these two plots therefore passes when each channel lies within 48 levels of the committed pixel, or within 48 levels of the range of the committed pixels up to one pixel away while the committed pixel lies likewise within the range of the drawn ones, and up to 100 pixels may do neither. Curves moved by a quarter of a pixel leave 4 such pixels, and curves moved by two pixels more than a thousand. `make areas` and `make tia-figures` run no signoff themselves and are not part of `make test`, because their tables name the date and commit of the run. `blocks/tia/sizes.tcl` and `doc/tia_cells.rst` are generated and committed, and tests hold each equal to what its generator writes.

CI runs `.ci/run`, which checks the tools, installs the Debian packages that are missing and KLayout's Python module from PyPI if the Python in use lacks it or lacks a call that the project makes, calls `make test` and then prints the open list with `make pending`. It fails if `git status --porcelain` then lists any file, and prints that list, because a test run must leave the clone as it found it. Set `FINRX_PYTHON` to choose the Python; otherwise `PYTHON_EXE` or `python3` is used. The project needs KLayout's Python module 0.30.8 or newer, with `klayout.db` and `klayout.lay`. Debian's module for the system's Python 3, the version of the installed klayout program, serves, and so does the PyPI module, and the test `picture-program-module` draws a picture with the klayout program's own module where it is installed. In a run of `scripts/picture.py` under each module on 2026-12-21 (commit 552c4e1 with the fix), the Debian module 0.30.8 and the PyPI module 0.30.12 drew guard_ring_7x7 in equal pixels into PNG files of different bytes. The test `compare-other-module` compares two pictures of one small ring in `tests/cases`, one drawn by each module, and expects their pixels equal.

## Using the library

In Magic, started with the kit's `ihp-sg13g2.magicrc`:

```
lappend auto_path /path/to/finrx/lib
package require finrx
set finrx::build_dir build
finrx::hbt_pair my_pair -units 4 -ring 1
```

This draws the cell `my_pair`, four units a side inside a guard ring, and writes `build/gds/my_pair.gds` and `build/netlist/my_pair.spice`.

## Repository

| Folder | Contents |
|---|---|
| lib/finrx/ | The Tcl package, one file a primitive, the common helpers and the checks of drawn cells |
| sweeps/ | The size sweep of release 0.1, one file a primitive, and in sweeps/parents/ the parents placed from its built cells |
| blocks/tia/ | The TIA's cells, their generated sizes, its hand-written schematic and its layout |
| models/ | The behavioural photodiode, which only the benches use |
| benches/ | ngspice decks with their control scripts |
| scripts/ | Build, check, sizing and table scripts |
| signoff/ | Configurations, the locked limits and the open list |
| tests/ | tcltest files; tests/cases/ for inputs written here, tests/fixtures/ for files from elsewhere, tests/faults/ for the planted faults |
| doc/ | User guide with its pictures and areas table, and design review table |
