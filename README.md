# arlfrontsizer

arlfrontsizer sizes and builds two SKY130 blocks at 1.5 V for a pad-detector
readout. The first is the amplifier channel, a symmetric current-conveyor
charge amplifier (FCICON) with a load resistor and leakage-current
compensation. The second is a 16-cell analog-memory column with its read
amplifier. A Tcl tool sweeps the kit's devices into lookup tables, sizes both
blocks for the least area at a given noise or offset, and writes the netlists
and Magic parameters. Magic Tcl draws the layouts.

The project is young. Today it holds the device tables with their reader and
Pelgrom fit, the sizer with its predictions and trade, and the amplifier
channel as the sizer writes it: the FCICON core (with source resistors,
low-voltage mirror inputs, its reference, the leakage loop and a power-on
preset) with its Magic layout and operating-point bench, and the channel's
netlist with R_L and the output capacitor. Benches of the channel on the
schematic measure the pulse, linearity, noise, Ri and Ro, the operating
point with mismatch, leakage, the leakage loop's gain and power-up. The
channel's own layout and the memory column are not built yet. The sign-off
configurations and the list of what is still open in `signoff/pending`
complete it. The design notes in `doc/` give the figures of each part.

## Commands

On a fresh machine with the tools below, these two commands do all the
set-up.

| Command | What it does |
|---|---|
| `make` | builds the device tables of the corners tt, ss and ff (about 15 minutes of one core, spread over up to three; `make tables-all` adds sf and fs for the crossings), runs the sizer's trade on the default specification with its short benches on the candidates' schematics (about 8 minutes), writes and checks the chosen design's netlists and draws its layouts, all under `build/` |
| `make test` | runs the tcltest suite, which ends with a line `N passed, N failed` |

`.ci/run` installs what is missing, runs both, and then runs
`signoff run` on `signoff/channel.toml` and `signoff/column.toml`.

## Tools

The project needs the SKY130A kit under `$PDK_ROOT`, tclsh with tcltest,
ngspice, Magic, Netgen, KLayout, gnuplot for `make plots` and `signoff`. `signoff` is the project's sign-off.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item on `signoff/pending`, with its reason.

## Specification

`signoff/channel.limits.toml` and `signoff/column.limits.toml` are copies of
the locked specification and are never edited here. `make spec` refreshes
them from the lock. The sizer reads its corners and test conditions from the
channel's copy, and `tclsh sizer/size.tcl --limits FILE` sizes for another
limits file.

## Layout of the repository

| Folder | Contents |
|---|---|
| `rtl/` | pointer, protection and read sequencer (Verilog) |
| `tables/` | ngspice sweep scripts and the table reader |
| `sizer/` | equations, optimiser, netlist and parameter writers, device rules |
| `design/` | netlists and parameter files, each naming its generator in line 1 |
| `layout/` | Magic Tcl generators |
| `benches/` | ngspice decks and post scripts |
| `views/` | LEF and Verilog-A model |
| `signoff/` | sign-off configurations, the copied limits and `pending` |
| `tests/` | tcltest suites, `tests/cases` (own inputs), `tests/fixtures` (taken from elsewhere) |
| `doc/` | design notes, the design review table and the datasheet |
