# unfold-pass

unfold-pass generates the `unfold15t` library of SKY130 standard cells built from pass transistors and gate-diffusion-input stages. You give it a hand-written CDL schematic and a short recipe for each cell. It folds the devices, draws the cell on a 15-track template (5.10 um tall, 0.46 um site), writes Magic `.mag` text and drives Magic 8.3 in batch for DRC, extraction, LEF and GDS. The cells serve high-drive logic next to the I/O ring, so each one is sized for equal rise and fall delay rather than for area.

## Commands

You build the library and then run the tests and sign-off from the repository's root:

```
make
make check
```

`make` creates a Python environment in `.venv`, installs the package, builds every cell into `build/`, maps, places and routes the block, and then characterises the logic cells into the libraries of `build/lib/` (`make cells`, `make block` and `make lib` do each part alone). `make lib JOBS=4` runs at most four characterisation sessions at once; without `JOBS` you get one for each core that the characteriser may use. `make check` runs pytest and then `signoff run signoff/unfold.toml`, and prints the open items of `signoff/pending`.

The machine must have Magic, netgen, ngspice 45, KLayout, OpenROAD, Yosys, Icarus Verilog and the sign-off command `signoff` on the PATH, `PDK_ROOT` and `PDK` set to the sky130A kit, and `FLOW_HOME` set to OpenROAD-flow-scripts' `flow` folder, whose sky130hd KLayout technology gives the block's GDS layers. `.ci/run` installs Icarus Verilog where it is missing and checks the rest before it builds.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. Run it through `make check`, which puts the project's environment first on the PATH, because the planted faults rebuild a patched copy with `unfold-pass`. It reads `signoff/unfold.toml`, which includes the locked specification `signoff/unfold.limits.toml`, and judges DRC, abutment, LVS, extraction, LEF, originality, the benches and the planted faults. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The library is not released while that list holds a row.

`[library] cells` in `signoff/unfold.toml` names only the cells that `make` builds, because signoff judges a planted fault only in a check whose clean run has no error item. A cell joins that list in the change that draws it. Until then it stands in `signoff/pending` as `todo:cell:NAME`.

## Cells

| Cell | Function | Structure | Sites | Status |
|---|---|---|---|---|
| INV_8 | Y = !A | one inverter | 8 | drawn |
| MUX2_4 | X = S ? A1 : A0 | S inverter, two transmission gates, two-inverter buffer | 16 | drawn |
| XOR2_4 | X = A ^ B | A and B inverters, a second B inverter for one pass device, lvt pass network, cross-coupled p keepers, two-inverter buffer | 25 | drawn |
| GDIAND2_4 | X = A & B | B inverter and a second inverter that feeds the true GDI stage, true and complement GDI stages, cross-coupled p keepers, an n pull-down of the p-passed low, output inverter | 23 | drawn |
| MUX4_4 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | S0 and S1 inverters, two levels of transmission gates, two-inverter buffer | 29 | drawn |
| TAP | n tap to VPWR, p tap to VGND | | 1 | drawn |
| FILL1, FILL4 | row filler | rails, nwell band and implants, no device | 1, 4 | drawn |
| INV_4, BUF_8, XNOR2_4, GDIOR2_4, TIEHI, TIELO | second ring | | | `todo:cell:NAME` in `signoff/pending` |

Every row cell and TAP carries `SYMMETRY X Y` in its LEF, so that OpenROAD's detailed placer keeps it in a flipped (MX) row. The site keeps `SYMMETRY Y`.

## Results

| Cell | Area (um2) | Nearest kit cell (um2) | Wiring (fF) | tpLH (ps) | tpHL (ps) | tpLH / tpHL at tt | Worst settle (ns) |
|---|---|---|---|---|---|---|---|
| INV_8 | 18.77 | inv_8, 11.26 | 5.84 | 136.9 | 136.4 | 1.004 | 0.39 |
| MUX2_4 | 37.54 | mux2_4, 15.01 | 11.28 | 259 to 308 | 258 to 302 | 1.003 to 1.019 | 0.62 |
| MUX4_4 | 68.03 | mux4_4, 25.02 | 24.15 | 301 to 391 | 300 to 386 | 0.969 to 1.023 | 0.77 |
| XOR2_4 | 58.65 | xor2_4, 27.53 | 20.61 | 331 to 394 | 324 to 380 | 0.972 to 1.037 | 0.79 |
| GDIAND2_4 | 53.96 | and2_4, 8.76 | 16.49 | 288 to 357 | 276 to 349 | 1.022 to 1.043 | 0.72 |
| TAP | 2.35 | | 0.49 | | | | |
| FILL1 | 2.35 | | 0.51 | | | | |
| FILL4 | 9.38 | | 1.30 | | | | |

Every figure comes from the extracted layout, and every logic cell is extracted with wire resistance (`parasitics = "rc"`). Areas and wiring capacitance are those of `signoff run signoff/unfold.toml` (checks `lvs` and `pex`). The delays cover every arc of a cell into its rated load (160 fF for INV_8, 80 fF for the others) with a 100 ps input ramp at tt, 25 C and 1.8 V, printed by `signoff sim signoff/unfold.toml skew_NAME --corner tt_025C_1v80`. The worst settle time is the slowest over every levels step at tt, ss and the skewed corners, each at -40 C and 100 C, from the same `signoff run`. It falls at ss and -40 C for every cell but INV_8, whose worst is at sf and -40 C. Every cell meets the locked skew, level, settle and static current rows. The stretch rows (0.97 to 1.03 at every corner) are missed by all five logic cells. Over the four configured corners, each at its own temperature, the worst is at fs, 100 C and 1.60 V (INV_8 0.724, MUX2_4 0.914 to 1.070, MUX4_4 0.877 to 1.069, XOR2_4 0.878 to 1.084, GDIAND2_4 0.917 to 1.107). At -40 C the balance moves further from 1, and the stretch rows fail there as well. Kit areas are those of sky130_fd_sc_hd on its 9-track row.

Each levels bench drives the cell's inputs from ideal sources, which never stall. GDIAND2_4's bench also walks the same steps with each input driven by a `sky130_fd_sc_hd__inv_1`, the kit's weakest ordinary output. Its `fanout_GDIAND2_4` bench steps B up and down on three cells whose B net a `sky130_fd_sc_hd__buf_2` drives, with A held high, as the block wires its `rotate` input, and the rows `level_`, `settle_` and `static_fanout_GDIAND2_4` of `signoff/unfold.toml` hold it to the limits of the levels rows. With a kit driver the static current is what the cell's supply gives and what the driver feeds into a pin. GDIAND2_4 takes B through two inverters before its true GDI stage, so each input drives gates only and no driver has to overpower one of the cell's keepers. Its B arcs are about 70 ps slower than its A arcs, because the keeper XMP5 lets go of GDI_B only once B has passed both inverters.

Wire resistance slows every cell by about a fifth and moves its balance, so the balance is judged on the extraction with resistance. Both extractions at tt of the four cells' layouts before the negotiating router, from `signoff sim` on `signoff/unfold.toml` and on a copy without `parasitics = "rc"`:

| Cell | tpLH / tpHL, capacitance only | tpLH / tpHL, with resistance | tpLH (ps), capacitance only | tpLH (ps), with resistance |
|---|---|---|---|---|
| INV_8 | 0.945 | 1.004 | 112.0 | 136.9 |
| MUX2_4 | 1.006 to 1.030 | 0.997 to 1.019 | 226 to 270 | 260 to 311 |
| XOR2_4 | 0.982 to 1.037 | 0.971 to 1.039 | 283 to 344 | 327 to 395 |
| GDIAND2_4 | 0.961 to 0.996 | 1.000 to 1.029 | 243 to 252 | 282 to 293 |

INV_8 and XOR2_4 were resized on the extraction with resistance. INV_8's n fingers went from 0.83 to 0.77 um, which took it from 1.052 to 1.004. XOR2_4 read 0.930 to 1.103: its B arcs were slow on the falling edge of B, which opens the pass devices only through the B inverter. The pass device of SUM_B from A is now gated by a second inverter of B (B2), and the B inverter's p device is 2.27 um, which brings its arcs to 0.971 to 1.039 at the cost of about 40 ps on the B arcs and one site.

## Block

The block is an 8-bit barrel shifter by a 3-bit amount with the parity of its result (`block/rtl/shifter.sv`). A radix-4 stage of 4-way selects shifts by the amount's low two bits and a stage of 2-way selects by the third. A `rotate` input chooses a rotate or a zero-filling shift, and an `odd` input chooses which count of ones sets `parity`, so the block uses every logic cell and its RTL holds no constant.

| Port | Direction | Function |
|---|---|---|
| `data[7:0]` | input | the word to shift |
| `amount[2:0]` | input | shift left by 0 to 7 bits |
| `rotate` | input | 1 rotates, 0 shifts in zeros |
| `odd` | input | 1 sets `parity` for an odd count of ones in `result`, 0 for an even count |
| `result[7:0]` | output | the shifted word |
| `parity` | output | the parity flag |

`make block` runs five steps into `build/block/`:

1. Yosys (`block/map.tcl`) reads the RTL with `read_slang`, keeping the eight 4-way selects of the shift amount's low two bits (`four_way_select`) as blackboxes, and puts each onto a MUX4_4 with `block/techmap.v` before synthesis, because ABC and `muxcover` form no 4:1 mux from the shifter. It maps the rest with `abc -g AND,XOR,MUX` and puts the gates onto GDIAND2_4, XOR2_4, MUX2_4 and INV_8. ABC runs its default script without `dc2`, which broke the multiplexers into AND gates. The script fails when another cell type or a constant remains, or when one of the five logic cells is missing.
2. OpenROAD (`flow/block.tcl`) floorplans on `unfold15t` rows with the hd platform's tracks, places TAP with `tapcell -distance 14`, builds a power grid of met1 follow-pins 0.62 um wide with met4 and met5 straps, places the cells, fills the gaps with FILL4 and FILL1, and routes on met1 to met5. It has no resizer and no clock tree, because the library has no buffer yet. The site, rail width, tap cell, tap distance and fillers come from the rule table (`python -m unfold_pass.template`). It stops when detailed routing leaves a violation.
3. Yosys (`block/prove.tcl`) proves the mapped netlist, read with the cells' Verilog models, equal to the RTL with `equiv_make`, `equiv_simple` and `equiv_induct`. An unproven output stops the build.
4. `flow/merge_gds.py` reads the routed DEF with KLayout and the sky130hd technology's layer map, and fills each placed cell from its finished GDS, to write `6_final.gds` with the block as its top cell `shifter`. It stops, naming the file, on a DEF it cannot read, a cell outside the library or a missing cell GDS. The file carries no dates, so the same sources give the same bytes.
5. Icarus Verilog (`block/simulate.sh`, `block/shifter_tb.v`) runs the routed netlist that OpenROAD writes, with the cells' models, against the RTL through all 8192 input vectors. It prints each mismatch and stops on any, and on a run of fewer vectors.

Signoff's `routed` check judges `6_final.odb` and `6_final.gds`. The `make block` of a clean-clone `.ci/run` at commit 38a05cd on this machine (8 cores, with no other run at the time) gave:

| Figure | Value |
|---|---|
| Logic cells | 8 MUX4_4, 8 MUX2_4, 8 XOR2_4, 7 GDIAND2_4, 1 INV_8 |
| Taps and fillers | 28 TAP, 218 FILL4, 75 FILL1 |
| Core area | 3997.58 um2 |
| Utilisation | 44.4% with taps, 42.8% logic cells alone |
| Wire length | 2013 um, on met1 to met3 |
| Vias | 313 |
| Global and detailed routing | 0 violations, 19.4 s |
| `make block` | 22 s in all, 59 s of CPU in place and route |
| Signoff `routed` | 461 devices match in lvs; no violation in Magic's or KLayout's DRC |
| Equivalence proof | 28 of 28 equivalence cells proven (9 outputs and 19 inner bits), 0.1 s |
| Gate-level simulation | 8192 vectors, 0 mismatches, 0.4 s |

## Characterisation

`make lib` characterises the five logic cells at the two CI corners, tt_025C_1v80 and ss_100C_1v60, and writes `build/lib/unfold15t__CORNER.lib` for each. It runs four steps:

1. `signoff extract signoff/unfold.toml` writes each cell's netlist with wire resistance to `build/extracted/`. The characteriser simulates exactly this netlist.
2. `python -m unfold_pass.characterise` runs one ngspice 45 session for each cell and corner, one thread each, with the kit's combined models and the header that signoff writes. A pool of workers, one for each core that the process may use (or `JOBS`), runs the sessions in `build/char/CORNER/CELL/`. Each session loops over its table points with `alter`, and stops the cell with its name on a missing or garbled netlist, an ngspice error or a failed measure. A cell with no input, such as a tie cell, gets one session of leakage alone.
3. `python -m unfold_pass.liberty` writes one library for each corner, with TAP, FILL1 and FILL4 as cells of area and supply pins only, and a cell with no input as its leakage and its outputs' functions ("1" or "0") with no arc. It writes `NAME.lib.partial`, checks that OpenSTA and Yosys read it without a complaint, and only then moves it to `NAME.lib`.
4. `python -m unfold_pass.specify` rewrites each model in `build/verilog/` with a `specify` block, read from the typical library at the rated load and a 100 ps ramp. It checks every model against the library before it writes any, and leaves a model with no input as it is.

`make views` first rebuilds whatever is stale among the cells, the libraries and the specify step, then copies the LEFs into `lef/`, the libraries into `lib/` and the models into `verilog/` once every one of them exists. Signoff compares all three with a fresh build.

| Setting | Value |
|---|---|
| Tables | 7 input slews from 0.01 to 1.5 ns by 7 loads from 0.5 fF to about four times the rated load, both geometric |
| Thresholds | delay at 50% of the supply, slew from 20% to 80%, a straight input ramp whose full swing takes slew / 0.6 |
| Arcs | from the recipe's function; an input whose sense depends on the others (XOR2_4's inputs, MUX2_4's S) gets one arc for each sense, split by `when` |
| Side states | every state that an arc's `when` allows is probed at the table's corners and centre, and the rest of the table is run for the slowest, whose probes give those five points; states within 1% of each other count as one |
| Time step | a tenth of the slower of the input ramp and the load's part of the settling time, between 2 and 4 ps: halving it at the table's corners moved no delay by more than 0.18% and no slew by more than 0.91%, where the characteriser refuses 0.5% and 2% (`step_check.json` in each run folder) |
| Windows | each edge's input ramp, then 0.7 ns and 0.8 ns for each rated load of output capacitance to settle; an output not within 1% of its rail at the window's end stops the cell, and doubling the settling time at the table's corners moved no delay by more than 0.05% (`step_check.json`) |
| Solver | ngspice's KLU, about 1.6 times as fast as its default on these netlists, with figures within 0.05% of it |
| Energy | the integral of voltage times current over the supply and every held input's source, less their leakage and the load's C V squared on the rising output edge; the switching input's source is left out, because the cell that drives it pays for that pin's charge, which the input net's switching power books from the pin capacitance |
| Pin capacitance | charge over swing at the pin, with the output at its rated load, in the side state whose tables the library keeps (the larger of two such states where the pin has an arc for each sense). Other states of the other inputs charge more or less, MUX2_4's S and MUX4_4's S0 the most |
| Leakage | every input state, from the supply and the input sources |

Signoff's `liberty` check passes at both corners, and its `arcs` check re-simulates the tables within its bounds, apart from two energy items where signoff counts the supplies alone: MUX2_4's at ss, where the held input A1 gives 32.5 of the library's 112.4 fJ, and MUX4_4's at tt, where the held A1 and A3 give 106.8 of its 224.3 fJ (both listed in `signoff/pending`).

A second simulation holds the energy to what a block really spends. `tests/test_energy.py` builds and extracts INV_8 and MUX2_4, drives each from INV_8 cells for four cycles at 100 MHz into 0.5 fF at tt (`tests/cases/energy/`), and sums the cell's supply, the held inputs' drivers and the switching driver's Q V on its net. It compares that with what the library books: the internal energy at the simulated slews, the input net's C_pin V squared, the load's C V squared and leakage.

| Bench | Real (fJ a cycle) | Booked (fJ a cycle) | Difference |
|---|---|---|---|
| INV_8 driven by INV_8 | 119.29 | 119.36 | +0.1% |
| MUX2_4, S toggling, A0 = 1, A1 = 0 | 149.17 | 149.34 | +0.1% |
| MUX2_4, S toggling, A0 = 0, A1 = 1 | 164.37 | 173.25 | +5.4% |

The last bench misses the test's 5% (`miss:energy:MUX2_4_held_A1`). Its internal energy agrees within 1.0%, but Liberty gives S one pin capacitance, 8.86 fF from the state A0 = 1, A1 = 0, where this state charges 6.55 fF. With the earlier definition, which kept the switching source's energy beyond Q V / 2, the INV_8 bench read 139.73 fJ (+17.1%).

The figures below are read from `lib/unfold15t__tt_025C_1v80.lib` at the rated load and a 100 ps ramp, the worst over each cell's arcs, and the kit's from `sky130_fd_sc_hd__tt_025C_1v80.lib` at the same point with the same interpolation. Energy is rise plus fall of the worst arc, and the held inputs' share of it comes from that arc's run at the rated point in `build/char/tt_025C_1v80/CELL/results.txt`. The CPU time is that of one `make lib` for both corners on this machine, with eight sessions at once and other work sharing the machine.

| Cell | tpLH (ps) | tpHL (ps) | Kit cell tpLH / tpHL (ps) | Energy (fJ) | From held inputs (fJ) | Kit cell energy (fJ) | Pin capacitance (fF) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| INV_8 | 136.6 | 136.2 | inv_8: 222.8 / 115.8 | 49.5 | 0 | 37.7 | A 24.6 | 34 |
| MUX2_4 | 306.6 | 300.0 | mux2_4: 377.2 / 435.6 | 145.6 | 42.6 | 64.3 | A0 11.0, A1 11.3, S 8.9 | 165 |
| MUX4_4 | 390.4 | 384.9 | mux4_4: 598.5 / 823.2 | 229.2 | 109.3 | not read | A0 19.5, A1 19.7, A2 18.2, A3 17.9, S0 10.3, S1 8.4 | 1198 |
| XOR2_4 | 393.1 | 378.7 | xor2_4: 518.7 / 286.2 | 183.4 | 0 | 62.0 | A 11.6, B 7.5 | 234 |
| GDIAND2_4 | 355.2 | 346.8 | and2_4: 302.3 / 265.0 | 154.3 | 0 | 57.2 | A 4.3, B 4.2 | 106 |

The kit's energies follow its own convention, which books the load differently, so only the order of size compares. The muxes draw a share of their energy from their held data inputs, which feed pass devices: at this point MUX2_4's S arc takes 42.6 fJ of its 145.6 fJ from A1, and MUX4_4's S0 arc 109.3 fJ of its 229.2 fJ from A1 and A3, since both of its first-level nodes switch. GDIAND2_4's inputs drive gates only, so its held input gives none. The kit's mux4_4 energy was not read, because the Liberty reader used here stops on its power tables.

## Building one cell

```
unfold-pass build INV_8
```

The command reads `cells/INV_8/INV_8.cdl` and `cells/INV_8/recipe.toml`, folds the devices, orders the columns with the Euler placer, draws the devices and routes the nets, and writes:

| File | Contents |
|---|---|
| `build/run/INV_8.written/` | the `.mag` text as the generator wrote it, with its frame |
| `build/run/INV_8/` | Magic's run folder: script, log, `.ext` files, LVS netlist, netlist with parasitics and Magic's GDS |
| `build/mag/INV_8.mag` | the cell as Magic saved it |
| `build/lef/INV_8.lef` | the LEF abstract |
| `build/gds/INV_8.gds` | the finished GDS with the template's implants, which sign-off judges |
| `build/verilog/INV_8.v` | the Verilog model, from the recipe's `function` |

It prints the count of Magic's `drc(full)` check and keeps it in `build/run/INV_8/drc_full.txt`. A lone cell shows Magic's tap rules (nwell.4, LU.2 and LU.3), because taps are separate cells.

`--cells FOLDER` reads the schematics from another folder (`tests/cases/repairs`, say) and `--build FOLDER` writes into another build folder. `make` builds a cell again only when its schematic, its recipe, the rule table or the generator's sources are newer than its GDS.

The build removes the cell's three views before it starts and moves the new ones in from the run folder only after every step has passed, so a build that fails or is stopped leaves no view of that cell. A second build of the same cell while one runs is refused (the lock is `build/run/INV_8.lock`). A cell name may hold letters, digits and underscores only.

The build stops with a message when:

- the schematic or recipe asks for something that the template cannot draw (see "What a schematic may hold"),
- Magic moves a label or gives two ports one index,
- a port of the cell has no shapes of its own,
- the ports of the cell's `.ext` file or LEF differ from the schematic's, in name or order,
- Magic does not reach the end of its script, in which case the message gives the last error lines of `build/run/INV_8/magic.log`.

`make views` copies the built LEF files into `lef/` and the models into `verilog/`, where sign-off compares them with a fresh build.

## Function and Verilog model

The recipe states a cell's function once, as `function = "X = S ? A1 : A0"`. An expression holds the cell's input pins, the constants 0 and 1, `!` or `~`, `&`, `^`, `|` and `? :`, which bind in that order as in Verilog, and parentheses. A cell with more outputs gives each one its own assignment, separated by `;`. The build refuses, with the recipe's file and line, a function that cannot be parsed, names a pin that is not an input, leaves an output or an input out, or assigns an output twice.

The build writes the model `build/verilog/NAME.v` from it: one module with the schematic's ports in their order, the supplies as inputs that the model does not use, and one `assign` for each output. TAP, FILL1 and FILL4 get empty modules with their supply ports. A recipe without `function` gives no model, and the build says so. Whether the transistors compute the function is judged by signoff's `logic` check on the extracted netlist, at every configured corner.

## Placing a netlist

```
unfold-pass place tests/cases/placement/mux2_tg/mux2_tg.cdl
```

The command folds the devices of any CDL file, with the `recipe.toml` beside it or none, and prints the column order of the n and p rows from the Euler placer and the exact placer with the number of diffusion breaks of each. Without a recipe, n and p fingers on one gate are partners. The exact placer takes cells of up to 14 columns. A build uses the placer that the recipe names with `placer = "exact"` or `"euler"`, and the Euler placer by default. MUX4_4 names the exact placer, because the Euler placer leaves it 15 breaks, whose routing stays congested at the router's pass limit, where the exact placer leaves 14.

Both placers give the same placement whatever Python's hash seed, because the Euler placer builds each row's graph and each component anew in the netlist's own order.

`make study` runs both placers on the library's cells and the 20 netlists of `tests/cases/placement/`, writes `doc/placement_study.rst` and prints the share of cells where the Euler placer reaches the exact score. It fails when that share is under 80% or when the `miss:placer:NAME` rows of `signoff/pending` do not list exactly the cells that miss. CI does not run it. The last run placed 24 cells (the four logic cells of the library and the study set), and the Euler placer matched the exact score on 23 (96%). The miss is `mux4_tg`, with 14 breaks against 13.

## What a schematic may hold

The reader refuses, with the file and line, a schematic or recipe that the template cannot draw as written:

| Refused | Why |
|---|---|
| a logic cell without all four supplies VGND, VNB, VPB and VPWR | the template draws exactly these rails and bodies |
| a port name other than letters, digits and underscores, or one starting with a digit | port names go into Magic's script and the LEF |
| a signal port that no drain, gate or source touches | Magic drops such a port from the LEF |
| a channel length other than 0.15 um | every gate is drawn 0.15 um long |
| an n device whose body is not VNB, or a p device whose body is not VPB | bodies are the wells that the taps tie |
| a device, or a whole row, that needs more than 57 columns | a cell must fit between two taps 28 um apart |
| two spellings of one net that differ only in case (`y` and `Y`) | SPICE names ignore case, and the layout would draw two nets |
| a body net (VNB or VPB) on a drain, gate or source | the bodies are tied through the wells and taps only |
| a `w` that does not split into `nf` fingers on the 0.01 um grid | `w` is the whole device's width, drawn as `nf` fingers of `w / nf` |
| an output pin that no drain or source reaches | an output must be driven |
| a p device named in `restoring` | only n devices take the restoring flavour |
| a `rated_load_ff` that is not a finite positive number | |
| a `rated_load_ff` of 0.5 fF or less | the characterisation table's first load is 0.5 fF |
| a `placer` other than `euler` or `exact` | |
| a file that is not UTF-8 text | |

The drawing refuses a cell drawn wider than the 27.14 um (59 sites) that fits between two taps, and gives both widths, because diffusion breaks widen a cell beyond its column count. A cell name that starts with `unfold15t_frame_`, in any case, is refused too, because the generator writes its frames under those names.

A net name keeps the schematic's spelling in the pins, the LEF and the fault patches. A gate or diffusion on VGND or VPWR away from its own rail (the gate of a tie cell, a p device that passes VGND) is routed to the rail. Where no shape of that supply already reaches its rail, the route ends on the grid row next to the rail and an mcon ties it there.

The rule table's loader refuses a zero length (except the track origins), and a Magic type in `devices.magic` that is not a transistor type which the writer draws.

## Template

Every number of the template is kept in `templates/unfold15t.toml`. The site is defined in `lef/unfold15t.tlef`.

| Item | Value |
|---|---|
| Cell height | 5.10 um, 15 tracks of 0.34 um |
| Rails | met1, 0.62 um wide, centred on the top and bottom edges |
| Rail contacts | mcon from 0.10 to 0.27 um inside the edge, at the end of an li1 stub |
| Row line | y = 2.04 um, where the nwell starts |
| n band | y = 0.30 to 1.25 um (lvt fingers from 0.37 um) |
| Gate contact rows | n at y = 1.53 um, p at y = 2.21 um |
| p band | y = 2.53 to 4.80 um |
| Implants | NSDM from the bottom edge to the row line, PSDM from 2.40 um to the top edge, added after Magic |
| Tap implants | NSDM strip 0 to 0.38 um, PSDM 0.38 to 2.02 um, NSDM 2.42 to 4.72 um, PSDM strip 4.72 to 5.10 um |

## Drawing and routing

Columns sit one gate pitch (0.46 um) apart. A diffusion break in either row puts three pitches between the two gates, so that the diffusions keep 0.27 um (difftap.3). Two neighbouring gate contacts of different nets on one contact row are put two pitches apart, so that their poly pads keep 0.21 um (poly.2). Every other step keeps the contact columns on the routing grid's even columns. Neighbouring gates of one net on one contact row share a poly bar and one contact.

The router works on a grid of 0.23 um in x, starting at x = 0.26 um over the diffusion contacts, and 0.34 um in y on the li1 tracks. It routes on li1 and straps crossings on met1. A grid point near the fixed li1 of one net belongs to that net, and a point near two nets is blocked.

The nets negotiate for the grid as in PathFinder. Each pass routes every net again, shortest span first, and a net may enter a point that other nets' routes close, at a price. A step costs its base (li1 1, met1 2, a via 4) plus the point's history, and that sum again for each net sharing the point times the present factor. The present factor starts at 2 and grows 1.2 times a pass, to at most 100. Each pass adds 1 to the history of every shared point and keeps 95% of the history, so that a point fought over stays dear without closing for good. Routing ends when no point is shared, and fails after 400 passes with the cell, the nets and a point that they still share. The same netlist gives the same routes whatever the order of its nets or Python's hash seed. Each signal pin first reserves a point of its own li1 over a track crossing, with the point below it, because the pin's landing reaches a unit under the grid's square. No met1 may take that crossing or the grid points on either side of it, because the block router puts a via there whose met1 pad reaches 0.145 um each way. Where a pin then finds no crossing clear of other nets, the cell is routed again, and the pin may take a crossing one row above its own li1, or a point below that only its own li1 crowds. Gaps under the spacing inside one net are closed after routing, on li1 and on met1. The in-cell met1 stays 0.07 um inside the cell's sides and clear of the rails.

| Cell | Columns | Breaks | Grid | Passes | Vias | Routing time (s) |
|---|---|---|---|---|---|---|
| INV_8 | 6 | 0 | 15 x 15 | 1 | 2 | 0.008 |
| MUX2_4 | 7 | 6 | 31 x 15 | 4 | 12 | 0.054 |
| MUX4_4 | 12 | 14 | 57 x 15 | 272 | 33 | 6.691 |
| XOR2_4 | 13 | 9 | 49 x 15 | 7 | 20 | 0.146 |
| GDIAND2_4 | 9 | 11 | 45 x 15 | 5 | 20 | 0.131 |

The times were taken in one Python session calling the drawing of each library cell on this machine. The router that routed one net at a time needed 0, 0 and 82 rip-ups for INV_8, MUX2_4 and XOR2_4, and gave up on four of the 12 study netlists with a recipe. The negotiating router routes `xor2_cpl` in 45 passes. `mux2_tg`, `mux4_tg` and `xnor2_cpl` still end their 400 passes with two nets sharing a point, and are listed as misses. Without the met1 kept off the pins' landings, `mux2_tg` and `xnor2_cpl` routed in 15 and 44 passes, but OpenROAD found no access point for MUX4_4's S1 in the block.

## Tests

`make test` runs pytest. The tests drive Magic, ngspice, Yosys, Icarus Verilog, OpenSTA, KLayout's Python module and `signoff` itself (on scratch configurations of the repair cases and the fillers), and fail where one is missing. None of them needs `make` to have run first. The clean-clone run of `.ci/run` at commit 38a05cd gave 738 passed and 4 expected failures, which are the `miss:router` and `miss:energy` rows of `signoff/pending`.
