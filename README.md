# Cupring

Cupring characterises the sky130 GPIO pad (sky130_fd_io__top_gpiov2) and the hd
inverter sky130_fd_sc_hd__inv_2 with ngspice 45 and writes NLDM Liberty that
OpenSTA and Yosys read. Both cells are characterised on the kit's SPICE
netlists, the pad on a prepared copy (doc/pad_netlist.rst), and the pad's arcs
are compared with the kit's own tables before they are written
(doc/pad_at_tt.rst). These netlists hold no junction or wiring capacitance, so
the written pin capacitances lie below the kit's (PAD 611 fF against 1117 fF,
doc/pad_at_tt.rst section 5). The pad's back-annotated netlist
(doc/pad_netlist_study.rst) is a study outside `make lib` (doc/pad_at_tt.rst
section 8). A CELL.inst may name a sub-netlist for an arc, which the flow proves
against the whole cell first (doc/subnetlists.rst). It is one C++17 program,
`cupring`, with an embedded Tcl 8.6 interpreter that runs flow scripts from
flows/. The configuration (config/configure.tcl and one CELL.inst a cell)
follows the scheme of
"SiliconSmart Basics: Understanding the Basic Files and Commands (Part 1)",
sections "Global Settings" and "Pin type definitions": `set_config_opt` and
`define_parameters default` set active_pvts, run_list_maxsize and
simulator_cmd, `import_driver` names the hd buffer of the active driver modes,
a grid parameter may name an operating condition (`explicit_points_load(ss)`),
and a pin type's driver_mode is pwl, active, active_waveform, custom or
custom_perslew, hyphenated names accepted (doc/driver_modes.rst).

## 1 Set-up and use

Both commands below do the whole set-up on a fresh Debian machine (the
packages of scripts/install-deps.sh, the CMake build) before they run.

| command | what it does |
|---|---|
| `make lib` | main job: characterises the CI sample at tt on those netlists, and writes build/lib/tt/CELL.lib and the CSM table files build/models/tt/CELL.ARC.csm.json (doc/csm.rst) |
| `make test` | runs `make lib`, then every test under ctest (GoogleTest, and the written Liberty through OpenSTA and Yosys) |

CI runs `bash .ci/run`, which calls `make test`, prints signoff/pending and runs
`signoff run signoff/cupring.toml` whole. signoff/cupring-trial.toml is not run
in CI: it times signoff on build/trial/lib, which also holds the arcs that miss
the kit bound. Both include the cell description signoff/cells.toml.

`cupring flows/signoff_loads.tcl` reads signoff's report after a `signoff run`
and, for each failed arcs item of a table that drives PAD, runs the flow's own
deck at the load signoff placed, printing the pending row of that item.

The extracted-pad study runs outside CI (doc/pad_netlist_study.rst):
`cupring flows/extract.tcl` matches the kit layout of the pad against a
schematic made from the kit netlist and config/sky130_fd_io__top_gpiov2.differences,
and writes the C-only extraction prepared and reduced;
`cupring flows/annotate.tcl` writes the prepared netlist back-annotated from that
extraction; `cupring flows/study.tcl plain|extracted|annotated` compares the
sample grids of a netlist with the kit, `cupring flows/study_compare.tcl
NETLIST REFERENCE` gives the worst difference of two such runs, and
`cupring flows/study_subnet.tcl plain|annotated|extracted` runs the output path
alone, a segment-gate ramp and one pad's loop edges. The driver-mode study
(doc/driver_modes.rst) runs `cupring flows/study.tcl custom|active|active_waveform`
against the plain run, and `cupring flows/driver_floor.tcl CELL INST` prints the
floor of each active driver. `cupring flows/study_csm.tcl CELL INST` extracts the
CSM arcs of a study description, such as PAD to IN on the whole pad or the
merged-gate candidate of OUT to PAD on the output path
(config/study/sky130_fd_io__top_gpiov2.merged_gate_opath.inst), and writes a model
that its fit checks refuse under build/study for the study only (doc/csm.rst).
`ngspice -b decks/study/inverter_edge.sp` and `decks/study/pad_out_edge.sp` are
the transistor-level edges that the solver's figures are set against
(doc/solver.rst, doc/budget.rst).

The transient solver (doc/solver.rst) plays CSM table files with resistors,
capacitors and piecewise-linear sources from a flow script (`solve_circuit`,
`csm_model`); `cupring flows/solve_edge.tcl MODEL SENSE LOAD SLEW HOLD` plays
one rising and one falling ramp through a table file into a capacitor.
`cupring flows/study_structure.tcl MODEL ?LISTING?` plays a table file of OUT to
PAD at the corners of the tt sample grid, behind an RC latency stage fitted to
the latch latencies that `ngspice -b decks/study_latency.sp` prints
(doc/csm.rst, section 6).

## 2 Tools the project needs

The project needs these tools of the machine besides the Debian packages:
ngspice 45, OpenSTA (`sta`), Yosys, the sky130A PDK under `$PDK_ROOT`
(default /opt/pdk), and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. Items that are
not met yet stand in signoff/pending with their reason.

## 3 Layout

The source tree is laid out as follows.

| path | content |
|---|---|
| src/ | C++ sources, one folder per stage (config, netlist, waveform, deck, spice, csm, solver, writer) and app/ for the program |
| decks/ | SPICE deck templates |
| config/ | configure.tcl, CELL.inst files, the cell list |
| flows/ | Tcl flow scripts run by `cupring` |
| sta/ | OpenSTA and Yosys scripts |
| signoff/ | cupring.toml and the pending list |
| lib/ | committed Liberty samples, equal to the fresh ones by signoff's `rebuilt` check |
| doc/ | design review table, budget and short reports |
| tests/ | GoogleTest sources, tests/cases (own inputs), tests/fixtures (taken from elsewhere), tests/faults (planted bugs) |

`bash scripts/budget.sh` times each CI step from a clean build (doc/budget.rst).
Runs are cached under build/runs/ by the SHA-256 of the rendered deck, the
content of every file it includes and the ngspice version.
