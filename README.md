# orgtile first integrator

The first integrator of a third-order continuous-time delta-sigma modulator for
a MEMS-microphone ASIC, in SKY130 at 1.2 V. It is an active-RC stage with
R1 = Rdac = 49.10 kOhm, cap1 = 15.27 pF and a 6-tap FIR DAC, around an
inverter-based pseudo-differential OTA whose NMOS devices sit in deep n-well,
with common-mode feedback on their p-wells and a replica bias from 200 nA. Every
layout is drawn in Magic from hand-drawn leaf cells by Tcl tilers and signed off
after extraction over corners and mismatch.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, ngspice,
KLayout, tclsh, python3 with its venv module and the sign-off command
`signoff`, which judges what the project builds. Every target that runs Python
first makes a venv under build/venv from the pinned requirements.txt (numpy,
scipy) and puts it first on the PATH, so no step outside these commands is
needed.

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist into build/ and runs `signoff run signoff/integrator.toml` |
| `make test` | builds, then runs the tests (own checks and the sign-off run) and prints the open items |
| `make study` | device study at tt, ss and ff (doc/devices.md sections 1 to 7) |
| `make study-lvt` | low-threshold devices at the temperature and supply crossings (doc/devices.md section 11) |
| `make crossings` | the shortest benches of the OTA and the integrator at ten crossings of temperature and supply, outside CI (doc/crossings.md) |
| `make passives` | resistor segments, MiM tile and DAC driver figures (doc/devices.md sections 8 to 10) |
| `make arrays` | extracted resistor and cap1 arrays against their design values and kit device counts (doc/tilers.md section 4) |
| `make blocks` | OTA and integrator schematics and layouts from the tiler instances (doc/ota.md section 9, doc/integrator.md section 2) |
| `make model` | loop synthesis against the reference and the modulator bench constants (doc/loop.md) |
| `make ota` | OTA benches on the schematic at five corners, feedforward sweep, quarter-W copy and transistor count (doc/ota.md) |
| `make noise` | integrator noise at five corners and the static noise case with trrandom and with trnoise at tt (doc/benches.md sections 3 to 5) |
| `make modulator` | modulator bench on the schematic at tt with no source, with the extracted integrator's noise density, and with a 6.25 ns maximum step (doc/modulator.md) |
| `make modulator-full` | full form of the modulator bench twice at tt and once at ss_rchigh, against the short form, and the spectrum picture (about 2.5 hours on four cores; doc/modulator.md section 10) |
| `make modulator-levels` | short form at twelve levels at tt beside the Python loop, and the level picture (doc/modulator.md section 11) |
| `make modulator-overload` | overload and recovery case at tt (doc/modulator.md section 12) |
| `make views` | LEF abstract of the integrator into build/views (copy it to views/ after a layout change) |
| `make datasheet` | specification table of doc/datasheet.md from the last sign-off run |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that the
open items of signoff/pending remain, and nothing else fails. CI runs
`bash .ci/run`, which installs what the tests use and ends with
`N passed, N failed`.

## Layout of the repository

The folders are listed below.

| Folder | Content |
|---|---|
| leaves/ | leaf cells: Tcl drawing scripts, the .mag and .spice they write |
| tilers/ | Tcl tilers that build matched devices and rings from the leaves |
| blocks/ | block schematics and layout generators built on tiler instances (the OTA and the integrator) |
| benches/ | ngspice decks and their run scripts |
| checks/ | own checks that the sign-off command does not make |
| signoff/ | sign-off configuration, locked limits and the open items |
| doc/ | datasheets, device study and design review; doc/figures holds the pictures, their tables and plot.tcl |
| views/ | hand-over views: LEF abstract, Verilog-A model, xschem symbol and testbench, and their generators |
| model/ | loop synthesis in Python (numpy, scipy) |
| tests/ | test cases, fixtures and the test runner |
