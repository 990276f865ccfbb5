# dhatura-sizer

dhatura-sizer sizes the blocks of a 5 GHz receiver front end on IHP SG13G2 from closed-form
equations and carries each sizing through an xschem schematic, ngspice testbenches and a Magic and
KLayout layout to a sign-off after extraction. The blocks so far are a 1.2 V two-stage LNA for
5.4 GHz (`lna_core`) and a passive mixer with a 5.3 GHz LO (`mixer_core`).
The circuit follows "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS Low-Noise
Amplifier" (IEICE Trans. Fundamentals, 2007), moved to sg13_lv_nmos, cap_cmim and rppd.

## The LNA

`lna_core` holds the transistors, resistors and MIM capacitors of the LNA. A common-source stage (M1)
with inductive degeneration drives an internal tank (L1, C1), and Cc couples it into the source of a
common-gate stage (M2) held at DC ground by a second tank (L2, C2). M2 drives the load tank (L3, C3),
and a tapped-capacitor match (C3, Cm) brings the output down to 50 ohm. Cin blocks DC at the input.
Both gates are fed from rppd-referenced sg13_lv_nmos mirrors (M3, M4), M2's gate is bypassed by Cb2,
and Cdec decouples VDD inside the block. The five spirals and both pads sit outside the block, in the
testbenches, as stated models.

| port | direction | connects to |
|---|---|---|
| RFIN | in | Lg from the input pad |
| S1 | inout | M1 source, to Ls |
| D1 | inout | M1 drain, to L1 |
| S2 | inout | M2 source, to L2 |
| D2 | inout | M2 drain, to L3 |
| RFOUT | out | output pad |
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |

Every size and bias is held in `design/lna_core.sizing.toml`, which the sizing tool writes from
the closed-form equations of the method (doc/sizer.md). The schematic, the layout and the
testbenches read their values from it through generated files (`make sizes`). doc/lna_core.md gives
the figures of the block after extraction.

## The mixer

`mixer_core` is a single-balanced, voltage-mode passive mixer: Crf couples RF into the common node
of two sg13_lv_nmos switches, which LOP and LON drive through Clo1 and Clo2 and which lead to IFP
and IFN. The gates are biased from an rppd divider on VDD through Rg1 and Rg2. The tool sizes it
by its own track-and-hold equations into `design/mixer_core.sizing.toml`. doc/mixer_core.md gives
its ports, conditions, sizes and figures after extraction, and doc/sizer.md its equations, design
order and comparison with ngspice.

## Set-up on a fresh machine

    make size    # sizes every block on its specification in signoff/*.limits.toml
    make test    # pytest (the comparisons with ngspice beside the rest), every block's netlist, layout and LEF, make check-layout, signoff run on every configuration, then the pending list

`dhatura-sizer size BLOCK` sizes one block and writes its record, and `make size` runs it on every
block. For mixer_core it prints each step of its design order with the candidates, the predicted
conversion gain, supply current, LO load, gate bias, NF and IIP3 at the four corners with their
margins, and the predicted lo_leak of the fault lo_switch_half_width with its catch margin. For lna_core it prints each step of the design order with every candidate's worst corner for
each binding row, the sizing table, the predicted S21, S11, NF, IIP3 and supply current at the four
corners with every NF term, each row against its limit and margin with the predicted misses, and
the predicted figures of the spec faults. `make test` fails unless each committed record is the one
that `make size` writes. `dhatura-sizer characterise` prints the characterisation of sg13_lv_nmos
and the fit of the drain-current model at the four corners. `dhatura-sizer compare` holds the
record's gain, NF and IIP3 against ngspice on its idealised netlist at the four corners, and
`make check-sizer` runs that comparison as a test. `tests/test_mixer_compare.py` holds the mixer's
gain, NF and IIP3 against ngspice on its idealised netlist at four corners, and
`make check-mixer-ron` holds the mixer's on-resistance against an ngspice `.op` of the kit switch.

`make check-layout` runs our own layout checks: the guard ring of lna_core's M1
(`layout/checks/guard_ring.py`), and on every block's GDS the kit's latch-up rule LU.b
(`latchup.py`) and the space beside wide metal (`wide_space.py`). Each prints what it measured and ends with PASS or FAIL, and `make
test` stops on a FAIL before the sign-off.

`.ci/run` installs what these need (Debian packages and this package with its test extras) and calls
`make test`. The netlists and the LEFs are built into `build/`, and `make views` copies them over the
committed copies, which the sign-off compares with a fresh build. `make views` also compiles the
behavioural model views/lna_core.va with OpenVAF into build/views/lna_core.osdi (`make model` alone).

## Hand-over views and the datasheet

`make datasheet` writes each block's datasheet from its own sign-off run, and fails when a run
folder or a figure is missing. After a `signoff run signoff/mixer.toml` it writes
views/mixer_core_datasheet.md with the IF spectrum and the IF and IM3 power plots in
views/datasheet/. After a `signoff run signoff/lna.toml` that ends in SIGNOFF PASS, it writes from
build/signoff/lna the datasheet views/lna_core_datasheet.md with its plots in views/datasheet/, the
Touchstone files views/lna_core_<corner>.s2p, a copy of the run's values (views/lna_core.values.csv)
and the behavioural model views/lna_core.va, whose parameters are the figures at tt. Each file names
the run it came from, and the script refuses a run whose inputs have changed since. `python3 -m
dhatura_sizer.behavioural` writes the model again from the committed values and Touchstone file,
and `make check-model` runs the model's sp, noise and ip3 benches (benches/lna_core/model_*.sp) and compares
S21, S11, NF and IIP3 with the block's figures at tt, 0.5 dB at most.

## Tools

The flow needs the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI
models, OpenVAF, xschem, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), git, and `signoff`, the
project's sign-off command. `signoff run signoff/lna.toml` and `signoff run signoff/mixer.toml`
run DRC, LVS, extraction with wire resistance, every bench at the four corners of the
specification, the mismatch samples and the faults. Only a last line of SIGNOFF PASS means signed
off. A last line of SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of rows
not met or not built yet, which CI prints.

`signoff/crossings.toml` includes the sign-off configuration and adds the crossings of the
specification's supply, temperature and passive ranges that the locked corners leave out. It runs
outside CI, with `signoff sim signoff/crossings.toml BENCH --corner CROSSING`; doc/crossings.md
gives the commands and the figures.

## Layout of the repository

| folder | holds |
|---|---|
| `src/dhatura_sizer/` | the sizing tool's shared parts: record, ngspice runner, characterisation and fit, two-tone and start-up measurements, and the datasheet and model writers |
| `src/dhatura_sizer/lna/` | the LNA's equations, design order, idealised netlist, comparison with ngspice and sizing record |
| `src/dhatura_sizer/mixer/` | the mixer's switch characterisation, track-and-hold equations, design order, record, idealised netlist and comparison, the conversion post script, the noise bench and the datasheet |
| `design/` | one sizing record per block and the Tcl sizes generated from it |
| `xschem/` | schematics and symbols of every block, and the scripts that draw them |
| `netlist/` | the netlists exported from xschem by `make netlist` |
| `models/` | spiral, pad and bond-wire models and the generated bench parameters |
| `benches/lna_core/` | ngspice testbenches of lna_core (sp, sp_shared, bias, noise, ip3, startup) and those of its behavioural model (model_sp, model_noise, model_ip3); ip3.sp and model_ip3.sp are generated by `python3 -m dhatura_sizer.two_tone` with `--write-bench` and `--write-model-bench` |
| `benches/mixer_core/` | ngspice testbenches of mixer_core (conversion, ip3, bias); ip3.sp is generated by `python3 -m dhatura_sizer.two_tone --grid mixer --write-bench`, and the noise bench is the command `python3 -m dhatura_sizer.mixer.noise`, which writes its deck in the run folder |
| `layout/` | per block, Magic device and LEF scripts and the KLayout placement; the Magic procedures that every block uses in `layout/common/`, and our own layout checks in `layout/checks/` |
| `views/` | each block's LEF view (`make lef`) and datasheet, and lna_core's Touchstone files, values and Verilog-A model, written by `make datasheet` |
| `signoff/` | each block's sign-off configuration, the crossings configuration, the locked limits and the one pending list |
| `doc/` | design notes and the review table |
| `tests/` | pytest, and deliberate test bugs for the sign-off faults in `tests/faults/` |
