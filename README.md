# CODRA

CODRA is a hybrid digital LDO hard macro in IHP SG13G2. It holds VOUT at 1.0 V within 15 mV from 0.5 to 10 mA, from VIN = 1.14 to 1.32 V over -20 to 85 C, and feeds the VCO and LO divider of a radio that sits beside switching logic. A digital integral loop sets how many of 32 PMOS unit switches are on and then parks in a dead zone, and an analog error amplifier sets the on-gate voltage of the enabled switches through VLO, the low rail of their NAND2 drivers (the hybrid fine loop of *Circuits and Techniques for Cell-based Analog Design Automation of Low Dropout Regulators*, section 5.2).

```
 VIN ──────────┬───────────────┬──────────────────────────────┐
               │               │                              │
 IBIAS ─► codra_bias ─ nbias, vfloor                  codra_array (32 units)
 VREF  ─►  RC filter ─ vreff ─────────────┐           PMOS switch + NAND2 driver
 CLK ─► clock gate (PD) ─ ck ─► codra_clkbuf ─► comparators                  │
               │                          │                   ├────────► VOUT
               │      codra_cmp x2 ◄── fb_lo, fb_hi ──┐       │  Cout 250 pF
               │      (StrongARM + SR)                │       │  cap_cmim
               │         │ below, above         codra_divider ◄┤
 PD ──► codra_ctrl (SV, d_cosim) ◄─ at_floor, at_ceiling ─┐  fb │
               │     en[31:0], on ──► array               │    ▼
               │     aen ──► bias, divider, amplifier   codra_ea ── VLO ──► array
 VSS ──────────┴───────────────────────────────────────────────────────────────┘
```

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.14 to 1.32 V | array, analog blocks and controller |
| VSS | ground | 0 V | |
| VOUT | output | 1.0 V, 0 to 10 mA | Cout (250 pF cap_cmim) is inside the macro |
| VREF | input | 0.7 V | filtered inside to VREFF |
| IBIAS | input | 10 uA sunk | |
| CLK | input | 100 MHz | gated by PD with a kit clock-gate cell |
| PD | input | high = off | asynchronous reset of the controller |

## Results

The table below holds the figures of CI's clean-clone run of commit 673e278 (`.ci/run`, 2026-12-23, 3724 s of wall time), which ended in SIGNOFF FAIL because function_typical and pd_current were missed without a pending row and park_exits was met with one. The pending list was then changed to match (commit a470612), and that has not been run again; `python3 scripts/results_table.py RUN_FOLDER...` prints the whole table from a finished run's reports. Every closed-loop and parked-code bench simulates the array's Magic extraction, so their netlist reads "extracted". The other blocks are schematics with estimated wire loads. Rows with samples show the range of the samples, and the verdict is the row's. Rows that are not met are listed, with their reasons, in signoff/pending.

| row | limit | typical | slow_cold | fast_hot | verdict |
|---|---|---|---|---|---|
| function_typical | at most 15 mV | 54.1 mV | | | not met |
| function | at most 15 mV | 54.1 mV | 12.4 mV | 125.7 mV | not met |
| park_exits (own) | at most 0 | 0 | 0 | 0 | met |
| accuracy (20 samples) | at most 15 mV | 0.50 to 3.74 mV | 0.24 to 4.03 mV, sample 4 no value | 2.23 to 7.09 mV | not met (one sample) |
| psrr_1k | at least 30 dB | 29.1 dB | 26.5 dB | 26.6 dB | not met |
| phase_margin (0.5 and 10 mA) | at least 45 deg | 84.6, 92.1 deg | 87.8, 93.4 deg | 52.6, 91.6 deg | met |
| undershoot | at most 50 mV | 135.1 mV | 84.3 mV | 201.2 mV | not met |
| wakeup | at most 2 us | 1.24 us | 2.14 us | no value (VOUT ends outside the 2% band) | not met |
| pd_current | at most 10 uA | 1.24 uA | no value | 5.54 uA | not met (no value) |
| floor_current (codra_array, extracted alone) | at least 15 mA | 31.7 mA | 17.0 mA | 68.2 mA | met |
| comparator_offset (own, mean and 3 sigma of 20 samples) | within 3 mV | -2.42 to +1.68 mV | -2.16 to +1.54 mV | -2.94 to +2.09 mV | met |
| comparator_resolve (own) | at most 4 ns | | | worst 0.91 ns | met |
| amplifier_gain, amplifier_offset (own) | 50 dB, 4 mV | 52.7 dB | 52.3 dB | 38.3 dB, -11.9 to -7.0 mV (helper's run on 962ae7f) | not met |
| iq | at most 300 uA | 239.4 uA | | | met |
| array_current (array_dc, own) | at least 15 mA | 31.7 mA | 17.0 mA | 68.2 mA | met |

The drawn array (signoff/codra_array.toml in the same run) passes DRC, LVS and extraction, and its planted missing-via fault is caught by LVS. It covers 6352.1 um2 and holds 848.2 fF of extracted wiring capacitance, and it carries 31.7, 17.0 and 68.2 mA with VLO at the floor (typical, slow_cold, fast_hot).

![codra_array in Magic](doc/img/codra_array_layout.png)

![VOUT, code and VLO in the regulation run at typical](doc/img/regulation_typical.png)

The regulation plot is made by `make` (scripts/plot_regulation.gp). The committed copy is from the regulation run at typical of the sign-off run on commit 5130ea4, on the schematic array, and shows the wake-up into 0.5 mA and then the 5 and 10 mA plateaus, each reached through a 100 ns load edge. The layout plot is made by `make layout-png`.

The phase-margin, supply-rejection and accuracy figures come from the parked-code bench with both comparator decisions held low. Recorded runs outside CI are in doc/records.rst, the corner crossings in doc/crossings.rst, the design review's faults with the rows that cover them in doc/design_review.rst, and the design's failures with their causes in doc/failures.rst.

## Simulation cost

A closed-loop microsecond of the whole circuit costs about 165 to 210 s of CPU at typical with ngspice-45 on this machine. `make cpu` (1.1 us from the release at 5 mA) took 210 s with eleven other runs on the 8 cores, and the bench runs of 2026-12-22 gave 165 to 185 s a microsecond. The longest CI run is the 8 us regulation bench, about 25 minutes at typical and 34 minutes at slow_cold. The bench lengths were cut to these values from it (regulation 8 us, load step 4.5 us, wake-up 3 us, quiescent 4 us). The whole sign-off run does not stay under the 30 minutes aimed at. The clean-clone CI run of commit def6c64 took 2886 s. The clean-clone run of commit 0f40379 spent 2165 s in the sign-off's simulations, where the three regulation runs (about 34 minutes each beside the other benches) set the length. That run failed on one loop-gain run, which the next commit mended (doc/failures.rst).

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file, the top level (codra.spice, codra_core.spice), the controller's d_cosim wrapper and the wire loads |
| rtl/ | the controller (SystemVerilog) and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a figure family |
| scripts/ | measurement of waveforms (Tcl), controller synthesis (Yosys Tcl), plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script and the controller testbench |
| layout/ | the Magic script that draws codra_array, and its plot |
| doc/ | design review table, design failures, recorded runs, corner crossings |

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (with libvvp for d_cosim), Yosys with read_slang, Magic, netgen and KLayout for the drawn array, tclsh 8.6, and gnuplot and $PYTHON_EXE with its klayout module for the plots. `signoff` judges every row of the specification from the benches; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists each unmet row and each part not built yet with its reason. The last clean-clone CI run that ended in SIGNOFF OPEN was on commit ea3f7cf. The run on commit 673e278 ended in SIGNOFF FAIL, and the pending list now matches it, so the macro is not signed off.

## Running

The test command, which CI runs through `.ci/run`:

    make rtl test layout && signoff run signoff/codra_array.toml && signoff run signoff/codra.toml

`make` runs the main job, the regulation bench at the typical corner, and plots VOUT, the code and VLO to doc/img/regulation_typical.png. `make layout` draws codra_array in Magic into build/layout, and `make layout-png` plots it to doc/img/codra_array_layout.png. `make crossings` runs the block benches at the corner crossings (doc/crossings.rst). `make test` runs the controller testbench on the RTL and on the kit-cell netlist, and the tests of the measurement script. One bench at one corner runs with `signoff sim signoff/codra.toml BENCH --corner typical`.
